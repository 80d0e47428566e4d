Power
=====

ROVIC's analog power is mostly standing bias. The DAC's bleed holds the pass devices of its two reference followers near 0.6 mA and the regulator's amplifier runs a 400 uA tail, so at 4.0 GHz the DAC and the regulator take 84% of the analog supply power. The ring, its output buffer and the clocked blocks take the rest.

Power by block
--------------

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Power at tt (mW)
   * - refbuf
     - ``refbuf_mw``
     - 0.000506
   * - gro_gate
     - ``gate_mw``
     - 0.00238
   * - gro_tdc
     - ``tdc_mw``
     - 0.00678
   * - dac
     - ``dac_mw``
     - 0.979
   * - regulator, own share
     - ``regulator_mw``
     - 0.313
   * - ring
     - ``ring_mw``
     - 0.129
   * - outbuf
     - ``outbuf_mw``
     - 0.104
   * - divider
     - ``divider_mw``
     - 0.00526
   * - Analog total
     - ``total_mw``
     - 1.540
   * - Logic, routed, at 250 MHz
     - ``flow.power_mw``
     - 0.830

Every analog figure is from the schematic transistors, because nothing analog is laid out. The figures were printed by ``make power-blocks``, which runs ``signoff sim -j 1 benches/sweeps.toml power_blocks --corner tt --out build/power_blocks``, on commit 92a9d9a. The run took 2.4 minutes on one core. The ``power_blocks`` bench sits in the configuration for runs outside CI, because no row of the specification reads it. The logic's figure is the total of the flow's power report at the typical library, from the ``flow`` bench (``signoff sim -j 1 signoff/rovic.toml flow`` on commit 53adf57, the routed logic with the flow's RC extraction, at the flow's default switching activity).

The deck connects the blocks as the macro does, with the same wire loads, the logic's clock root on ref and 20 fF of fabric load on clk_out. The ring runs in band 5 at DAC code 575 with the divider at N = 16 (s1 high, s0 low), and it measured 4.0022 GHz, 550 ppm fast, on a rail of 0.4907 V. The band, code and mode pins are tied to the supply or to ground through 100 ohm. Restart falls at 0.5 ns through 2 kohm, before the first reference edge. A 250 MHz reference with 30 ps edges comes through 500 ohm into the reference buffer, and swap toggles through 2 kohm 100 ps after every rising reference edge, as the logic drives it. The supply is the ideal 0.7 V source connected straight to the blocks, without the package lead and without the decoupling cell, whose capacitors carry no average current.

Each block's vdd pin is fed through its own zero-volt source, and so are the ring's vreg pin and the vreg pin of the output buffer's squarer. Rail current is counted at 0.7 V, because the regulator's pass device draws it from the supply. The ring and outbuf rows therefore hold their rail current, and the regulator row keeps only its bias, amplifier and bleed. On the rail itself the ring takes 0.091 mW, and the other 0.039 mW of its share is dropped across the pass device. The figures are averages over four reference cycles, from 9 ns to 25 ns, and the block figures add up to the current drawn from the source. The start has settled by 9 ns, since the totals over the first and the last two of those cycles agree within 0.01%.

The DAC draws 1.40 mA at code 575, more than the 1.2 mA that the ROVIC datasheet (Power) gives from the ``dac_zout`` deck. The regulator draws 0.447 mA of its own, against the 0.46 mA given there.

The loop is open and no logic runs. div runs free against the reference, so every gate opens on ref and closes on div about 300 ps later, and the width drifts by about 2 ps a cycle (301 ps at the first gate of the window, 295 ps at the fourth). In lock the gate is near the set point of 8 raw steps, about 206 ps at tt. The gro_gate and gro_tdc figures are therefore an upper estimate, though the two together stay under 0.01 mW.

The total of 1.540 mW lies 1.3% under the 1.56 mW of the ``loop`` bench at tt, locked at 4.0 GHz on transistors (ROVIC datasheet, Power). That run feeds vdd through 1 nH and 0.5 ohm with the decoupling cell, and the resistor alone takes about 2.5 uW at 2.2 mA. Its reference edges take 150 ps rather than 30 ps, which lengthens the crossing current in the reference buffer's first stage. In lock the delta-sigma modulator also moves the DAC code every reference cycle, so the bit drivers and the ladder switch. The gap has not been split among these differences.
