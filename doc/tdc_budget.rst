TDC error budget
================

The specification's running-sum row (``tdc_running_sum``) compares the sum of 64 gated codes with the input time at the gate pins and allows 1.5 raw steps, so an error that repeats in every gate counts 64 times while an error that stays bounded counts once. This page lists every term of that sum, measured on the schematic with wire loads estimated and no layout, and shows the budget with the enable's polarity chopped.

The chopped gate described here was built on commits c88c929 to 7e6f633 and is not in the product yet. The product's gate (circuits/gro_gate.sp) still opens ``en`` through the XOR of the two flops without a polarity mux, so every repeating term listed below stands in it, and the part that the chop reverses repeats as well. The figures of the chopped gate come from those commits.

The product's GRO terms (the ``gro_fixed`` bench and the hold-loss deck) and the product's running sum were measured again on decks that run under ngspice's own error control, without the bench-only sources that used to hold their time step down (Error control, below). The gate's terms were not measured again and come from decks of the older kind.

Enable path
-----------

Each gate opens on the first of ``ref`` and ``div`` and closes on the other. Two TSPC flops take the inputs, and ``swap`` exchanges the inputs between the flops on alternate gates. Each flop drives the XOR through a one-inverter true path and a two-inverter complement path. The XOR and its driver feed a mux that undoes the polarity, and a skewed inverter pair after the mux gives ``en`` its fixed extra width. The GRO buffers ``en`` through three inverters of its own to its footers, headers, stage-0 latch and rest-timer clear.

The gate's ports are unchanged (``ref``, ``div``, ``swap``, ``en``, ``strobe``, ``sign``), so the chopped gate needs no change in the top level or in any deck.

Chopping
~~~~~~~~

A static toggle, clocked by the latched ``swap``, holds ``chop``. It changes on every second gate, in the idle window where ``swap`` is latched (both inputs low and both flops clear). While ``chop`` is high, flop a reaches the XOR with its true and complement paths exchanged, which makes the XOR an XNOR, and the mux takes the complement of the driver in place of the driver. The XOR and the driver then carry the opposite edges to those of a gate with ``chop`` low, so their rise-against-fall offset, and the difference of the true and complement paths, change sign with ``chop``.

.. list-table::
   :header-rows: 1

   * - ``chop``
     - XOR input of flop a
     - XOR output at the opening edge
     - Mux takes
   * - low
     - true path to the true input
     - falls
     - driver
   * - high
     - complement path to the true input
     - rises
     - complement of the driver

Flop b passes an always-on and an always-off pair of switches, so both flops see the same load at the XOR. The driver and its complement drive equal loads in both states, because the side that the mux does not take drives a copy of the mux's load.

Because ``chop`` toggles at half the rate of ``swap``, the gates cycle through the four states of the two bits. A term that changes sign with ``swap``, one that changes sign with ``chop``, and the cross term that changes sign with their product all cancel over four gates. Had ``chop`` followed ``swap`` itself, the product would be the same in every gate, and the cross term (the difference between the XOR's two pull-down stacks, and between the straight and crossed switches of flop a) would add up over 64 gates. The ``gate_chop`` bench below reads that term at -1.16 ps a gate at tt without mismatch, and -0.91 to -1.69 ps over the corners and seeds, so it would have added about 2.9 raw steps at tt.

The polarity is undone inside the gate, ahead of ``en``. Inverting ``en`` itself would run the ring during the rest, because the GRO's gating takes ``en``'s edges directly. The skewed pair that sets the fixed width sits after the mux, so the chop does not cancel it.

Changing ``chop`` moves the XOR's resting level, so the change is sequenced. The open pass closes on ``chop`` itself and a pull-down holds the mux low, the XOR's inputs are exchanged one and two slow inverters later, and the new pass opens five or six slow inverters later, after the driver and its complement have settled. The passes are also closed while ``reset`` is high. With ``chop`` high, a flop that clears drops its true output one inverter before its complement rises, and in that moment the XNOR leaves its resting level. Counted in stages, reset reaches the passes about three stages before that state reaches the mux.

Terms that repeat every gate
----------------------------

Without the chop four terms repeat in every gate: the rise-against-fall offset of the XOR and the driver together with the difference of the true and complement paths, the part of the gate that the chop does not reverse, the GRO's own enable chain and gating, and the hold loss of the resting GRO. The chop turns the first into an alternating term.

The gate's terms come from benches/gate_chop.py (``signoff sim -j 1 benches/sweeps.toml gate_chop --corner C`` on commit d1384b9, whose circuits are those of commit 02be189). It drives the gate and a GRO through the reference buffers with nine 200 ps gates, 2 ns apart, with ``swap`` toggling 100 ps after each reference edge as the logic drives it, and reads the width of ``en`` at the GRO pin against the input time at the gate pins. The first gate is dropped and the other eight are two whole cycles of the four states. It runs without mismatch and with seeds 1, 2 and 3. The GRO's term comes from the ``gro_fixed`` bench and the hold loss from the ``gro_hold_loss`` deck, both described below. Every figure is in ps a gate, with the raw step a gate in parentheses, taken at 25.7, 34.2 and 20.2 ps (tt, ss_hot, ff_cold). A positive figure is a count longer than the input time.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_hot
     - ff_cold
   * - Gate, part the chop leaves (mean of the four states), no mismatch
     - +1.82 (+0.071)
     - +2.14 (+0.063)
     - +2.23 (+0.110)
   * - Gate, part the chop leaves, seeds 1 to 3
     - +1.70 to +2.15 (+0.066 to +0.084)
     - +2.00 to +2.81 (+0.058 to +0.082)
     - +2.07 to +2.36 (+0.102 to +0.117)
   * - XOR, driver and true against complement paths (the part the chop reverses), no mismatch
     - 1.87 (0.073)
     - 2.66 (0.078)
     - 1.38 (0.068)
   * - The same, seeds 1 to 3
     - 0.93 to 3.15 (0.036 to 0.123)
     - 1.13 to 4.46 (0.033 to 0.130)
     - 0.72 to 2.24 (0.036 to 0.111)
   * - GRO enable chain and gating, no mismatch, forced deck
     - -0.93 (-0.037)
     - -1.67 (-0.049)
     - -0.32 (-0.016)
   * - GRO enable chain and gating, seeds 1 to 3
     - +0.08, -2.13, -1.89 (+0.003, -0.083, -0.074)
     - +0.05, -2.64, -2.25 (+0.001, -0.077, -0.066)
     - +0.46, -0.59, -0.69 (+0.023, -0.029, -0.034)
   * - Hold loss over each 3.8 ns rest
     - +0.51 (+0.0202, a gain)
     - +0.98 (+0.0289, a gain)
     - +0.003 (+0.0001, a gain)

The part the chop reverses is a repeating term only without the chop. It is half the difference between the mean of the two states with ``chop`` low and the mean of the two with ``chop`` high, so a gate held at ``chop`` low would carry it on top of the part that the chop leaves.

The GRO's term comes from benches/gro_fixed_term.py (the ``gro_fixed`` bench, ``signoff sim -j 1 signoff/rovic.toml gro_fixed --corner C`` on commit f06a202, schematic). Two GRO instances share every transistor's threshold shift and are driven through 500 ohm from ideal sources with 30 ps edges. After a common 0.8 ns gate, instance a runs five 190 ps gates 0.5 ns apart and instance b one 950 ps gate that ends with a's last, and both then run a 1 ns gate in which the phase of ``ring0`` is read. The phase advance of a over b, less the difference of their ``en`` widths at the GRO pins, is four starts and stops, and the bench prints a quarter of it in raw steps, worst magnitude over the seeds, against the ``gro_fixed_term`` row (at most 0.005). The step ceiling is 1.4 ps, 200 steps a ring cycle at ff_cold. A rise of ``ring0`` is counted again only after the node has fallen below 0.1 vdd, because at ff_cold a held high ``ring0`` of seed 2 sagged to 0.4 vdd in a 0.5 ns rest and rose again with the next gate, which the earlier threshold of 0.4 vdd counted as a whole extra ring cycle (+3.47 raw steps a gate). The short gates are 190 ps, about seven and a half raw steps at tt, so that their stops fall on rising and falling stages alike. With 200 ps, close to an even number of raw steps at all three corners, every stop fell on the same kind of stage, and the figure then moved by up to 3.8 ps a gate between the run without mismatch and the seeds at ss_hot and ff_cold. The figures without mismatch were read from the forced deck of commit 49a7fd0, outside the sign-off, and were not read again.

The hold loss comes from the ``gro_hold_loss`` deck (``signoff sim -j 1 signoff/rovic.toml gro_hold_loss --corner C`` on commit c10e94b, schematic), which reads the phase of the held ring under a 1.4 ps ceiling. In every corner the held ring gains phase over the long rest. The forced figures are those of the deck before the change of error control (commit 0ef1c11, rerun here).

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
   * - ``gro_hold_loss``, converged
     - 0.0202
     - 0.0289
     - 0.0001
   * - ``gro_hold_loss``, forced deck
     - 0.0101
     - 0.0283
     - 0.0044
   * - ``gro_hold_loss_hot`` (125 C, 0.735 V), converged
     - 0.0351
     - 0.0333
     - 0.0209
   * - ``gro_hold_loss_hot``, forced deck
     - 0.0328
     - 0.0326
     - 0.0197

The hold loss at tt doubled. The same deck without the 10 fF of source capacitance (commit 0659db1) read 0.0197 there, so the change comes from the error control and not from the capacitance. At ff_cold the loss nearly vanished and now meets the row's 0.005 raw step, while tt, ss_hot and every corner of the hot crossing still miss it.

Bounded terms
-------------

A bounded term does not grow with the number of gates. The GRO is never reset, so each count runs from the phase at which the last one stopped.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_hot
     - ff_cold
     - Source
   * - Quantization of the first start and the last stop
     - 1
     - 1
     - 1
     - bound
   * - Edges of the running ring against even steps, seeds 1 to 3
     - 0.19 to 0.25
     - 0.20 to 0.25
     - 0.17 to 0.22
     - ``gro_fixed``, commit f06a202
   * - Alternating part of the gate, largest partial sum, no mismatch
     - 0.16
     - 0.17
     - 0.15
     - ``gate_chop``, commit d1384b9
   * - The same, seeds 1 to 3
     - 0.14 to 0.25
     - 0.15 to 0.26
     - 0.13 to 0.22
     - ``gate_chop``, commit d1384b9

All figures are in raw steps. The edge spread is the range, over the fourteen edges of the last whole period of the gate that the ``gro_fixed`` bench reads, of each edge's time against fourteen even steps. It holds the difference of rising and falling stages as well as the stage mismatch. The alternating part is taken from the four states' mean widths in the order that the gate runs them (swap and chop at 00, 11, 01, 10), as the largest magnitude of a partial sum of their deviations from the mean, over every start and length up to eight gates.

Quantization of the first start and the last stop takes at most one raw step. The spread of the ring's edges against even steps enters the sum at the first start and the last stop only. The alternating part of the gate's error is what a sum over a number of gates that is not a multiple of four leaves of the four-gate cycle.

Budget
------

The budget adds the repeating terms 64 times and the bounded terms once, in raw steps, from the schematic runs named above (the gate on commit d1384b9, the GRO on commit f06a202 and the hold loss on commit c10e94b). The repeating terms are the gate's part that the chop leaves, the GRO's term and the hold loss. The gate's part of each seed is taken from the earlier budget, less the GRO's term and the hold loss that it held, and the row without mismatch keeps the GRO's forced figure.

.. list-table::
   :header-rows: 1

   * - Item
     - tt
     - ss_hot
     - ff_cold
   * - Repeating terms a gate, no mismatch
     - +0.054
     - +0.043
     - +0.094
   * - The same over 64 gates
     - +3.47
     - +2.75
     - +6.02
   * - Repeating terms over 64 gates, seeds 1, 2 and 3
     - +5.71, +0.64, +1.93
     - +5.71, +1.10, +2.91
     - +8.01, +5.08, +5.29
   * - Bounded terms, worst seed
     - 1.50
     - 1.51
     - 1.44
   * - Budget, worst seed
     - 7.20
     - 7.22
     - 9.46
   * - Specification
     - 1.5
     - 1.5
     - 1.5

Without the chop, the part of the gate that the chop reverses would repeat as well. With the present sizes that is 0.036 to 0.123 raw step a gate over the seeds at tt, or 2.3 to 7.9 raw steps over 64 gates, which the chop turns into the alternating term of at most 0.25 raw step.

The chop therefore removes the gate's shared offset, and the budget is then held by two things. The bounded terms alone take the whole 1.5 raw steps in the worst case, because quantization may take one step and the ring's uneven edges and the gate's alternating part add about half a step. With the bounded terms at their worst nothing is left for the repeating terms, and with quantization at half a step about 0.5 raw step is left, 0.008 raw step a gate for all repeating terms together (0.2 ps at tt). The gate's remaining part and the GRO's term each move by 1 to 3 ps a gate with corner and mismatch, and the hold loss alone gives 1.29 raw steps at tt and 1.85 at ss_hot.

On the converged decks the budget grows by 0.12 to 0.67 raw step at its worst seed against the forced figures (6.53, 7.07 and 9.34). The GRO's term moved by at most 0.006 raw step a gate at tt and ss_hot, and at ff_cold the seeds read +0.023, -0.029 and -0.034 against +0.021, -0.025 and -0.044. The hold loss doubled at tt, stayed at ss_hot and nearly vanished at ff_cold, so the ff_cold column now carries it.

The GRO's term is the least certain row. The bench samples four stop positions, and at tt its seeds agree with the drift that the tdc bench reads within 1.1 ps a gate (see below).

Running-sum bench
-----------------

The runs of the chopped gate in this section were made on the forced deck and were not repeated. The tdc bench at tt with the chopped gate (``TDC_WORKERS=2 signoff sim -j 1 signoff/rovic.toml tdc --corner tt`` on commit 02be189, schematic, 34.6 CPU minutes) is given beside the figures of the same seeds with the unchopped gate, from the Mismatch sweeps page. The mean error is the bench's own figure, the drift of the running sum a gate.

.. list-table::
   :header-rows: 1

   * - Seed
     - Raw step (ps)
     - Running sum (raw steps)
     - Misread words
     - Mean error a gate (raw step)
     - Unchopped gate: running sum, misread words
   * - 1
     - 25.70
     - 6.37
     - 1 (gate 18, +2.33 raw steps)
     - +0.090
     - 3.80, 0
   * - 2
     - 25.65
     - 2.38
     - 0
     - +0.036
     - 4.07, 0
   * - 3
     - 25.72
     - 3.58
     - 1 (gate 35, +2.16 raw steps)
     - +0.047
     - 3.04, 1

For seeds 1, 2 and 3 the gate's term and the GRO's term add up to +1.8, -0.4 and +0.3 ps a gate, and to +2.0, -0.2 and +0.5 ps with the hold loss at tt taken as a gain, against +2.3, +0.9 and +1.2 ps read by the bench. The seeds fall in the same order, and the bench reads 0.3 to 1.1 ps a gate more. Seed 1 is worse than with the unchopped gate, and its GRO term is about 2 ps above those of seeds 2 and 3.

At ss_hot the same bench (``TDC_WORKERS=2 signoff sim -j 1 signoff/rovic.toml tdc --corner ss_hot`` on commit ab13550, whose circuits are those of commit 02be189 apart from comments, 35.1 CPU minutes) read:

.. list-table::
   :header-rows: 1

   * - Seed
     - Raw step (ps)
     - Running sum (raw steps)
     - Misread words
     - Mean error a gate (raw step)
     - Unchopped gate: running sum, misread words
   * - 1
     - 34.25
     - 7.29
     - 0
     - +0.114
     - 10.31, 0
   * - 2
     - 34.18
     - 5.20
     - 2 (gates 43 and 49, +2.04 and +2.46 raw steps)
     - +0.071
     - 4.57, 1
   * - 3
     - 34.27
     - 6.34
     - 4 (gates 5, 6, 8 and 9, -2.29, +2.62, -2.58 and +2.33 raw steps)
     - +0.094
     - 7.04, 1

For these seeds the gate's term, the GRO's term and the hold loss (+0.96 ps) add up to +3.0, +0.6 and +1.5 ps a gate, against +3.9, +2.4 and +3.2 ps read by the bench, so at ss_hot the bench reads 0.9 to 1.9 ps a gate more than the terms measured one by one, and the budget does not account for that part. The fixed width was set against the GRO's -1.98 ps at tt from the first deck with 200 ps gates, and the deck with 190 ps gates reads -0.93 ps there, so the gate's pair is about 1 ps too wide at tt as well (the tt drifts of +0.9 to +2.3 ps a gate agree). The pair of one and one fins then three and one, +0.47 ps in the same copy of the gate, would centre tt, but it was not run in the tdc bench.

Running sum of the product
--------------------------

The product's gate and GRO were run through the tdc bench at the three corners with the error control of the sign-off header and no forcing source (``signoff sim -j 1 signoff/rovic.toml tdc --corner C`` on commit c10e94b, schematic). The forced columns are the same seeds on the forced deck, from the Mismatch sweeps page (commits 1698249 at tt, ab50fbb at ss_hot and c918d81 at ff_cold, the same circuits).

.. list-table::
   :header-rows: 1

   * - Corner, seed
     - Raw step (ps)
     - Running sum (raw steps)
     - Misread words
     - Mean error a gate (raw step)
     - Forced deck: raw step, running sum, misread words
   * - tt, 1
     - 25.65
     - 2.83
     - 1 (gate 28, +2.03)
     - +0.0217
     - 25.70, 3.80, 0
   * - tt, 2
     - 25.60
     - 2.34
     - 1 (gate 36, -2.02)
     - -0.0176
     - 25.65, 4.07, 0
   * - tt, 3
     - 25.67
     - 2.52
     - 1 (gate 7, -2.25)
     - +0.0303
     - 25.72, 3.04, 1
   * - ss_hot, 1
     - 34.24
     - 9.99
     - 0
     - +0.1560
     - 34.25, 10.31, 0
   * - ss_hot, 2
     - 34.18
     - 4.27
     - 2 (gate 3, -2.10, and gate 62, +2.21)
     - +0.0668
     - 34.18, 4.57, 1
   * - ss_hot, 3
     - 34.26
     - 7.33
     - 1 (gate 3, -2.09)
     - +0.1146
     - 34.27, 7.04, 1
   * - ff_cold, 1
     - 20.20
     - 3.97
     - 0
     - +0.0498
     - 20.23, 2.19, 0
   * - ff_cold, 2
     - 20.17
     - 1.83
     - 1 (gate 19, -2.13)
     - -0.0101
     - 20.19, 3.92, 0
   * - ff_cold, 3
     - 20.23
     - 1.84
     - 2 (gates 12 and 54, +2.04 and +2.19)
     - +0.0279
     - 20.25, 1.26, 0

Every seed still misses the row's 1.5 raw steps. Against the forced deck the running sum fell by 0.5 to 1.7 raw steps at tt, moved by -0.3 to +0.3 at ss_hot, and at ff_cold rose by 1.8 and 0.6 for seeds 1 and 3 and fell by 2.1 for seed 2. The raw step moved by 0.05 ps at most.

The misread words changed more. Each seed now reads one at tt, and at ff_cold seeds 2 and 3 read one and two where the forced deck read none, so the three CI seeds no longer read clean at any corner. Every misread word lies 2.02 to 2.25 raw steps from its input time, just beyond the bench's threshold of 2 raw steps, and in eight of the nine a neighbouring gate reads 1.65 to 1.85 raw steps the other way, so the running error dips or peaks for one gate and returns. That is the pattern of a stop on a stage-0 edge (Design failures, "Words read short after a stop on a stage-0 edge"), and it shows that the decoder change planned for it is needed at every corner, not only at tt and ss_hot.

The bench took 16.7 CPU minutes at tt, 12.8 at ss_hot and 19.6 at ff_cold for the three seeds, on a machine shared with other runs. The forced deck was recorded at 25.5 to 26.6 CPU minutes at tt and ss_hot on earlier commits (Design failures, "tdc bench stopped on a late sense flop"), and it was not run again on this machine.

Error control
-------------

ngspice checks the truncation error only on charges above ``chgtol``, 1e-14 C by default, and every device and wire charge of these blocks is about 1e-16 C. Until commit f3b1dba the decks therefore held their time step down with bench-only sines on 1 pF capacitors (tdc, gro_hold, gro_hold_loss) or with a fixed 2 ps ceiling (gro_fixed, gate, gate_close, refbuf), and their figures depended on that forcing (Design review, T7). The sign-off header now sets ``chgtol`` to 3e-18 C, and no deck carries a forcing source. The ceilings that remain are these:

.. list-table::
   :header-rows: 1

   * - Deck
     - Ceiling
     - Reason
   * - tdc
     - 40 ps
     - binds only in the rests, the truncation error sets the step in the gates
   * - gro_fixed, gro_hold_loss
     - 1.4 ps
     - both read a phase of the ring, 200 steps a ring cycle at ff_cold
   * - gro_hold
     - 200 ps
     - the rest timer switches out of a slow ramp a few ns after the short gate
   * - gate_close
     - 40 ps
     - reads edge times only
   * - gate, refbuf
     - 2 ps
     - the step collapsed at 40 ps (below)

In the ramp gates of the tdc deck the truncation error holds the median step at 1.33 ps at tt, 1.8 ps at ss_hot and 0.97 ps at ff_cold, which is 240, 230 and 265 steps a ring cycle on average, and no single step exceeds 4.8, 7.4 and 3.4 ps. In the two long gates that set the raw step the mean step is 2.0, 3.1 and 1.4 ps (180, 155 and 200 steps a ring cycle). A seed takes 37,100, 31,100 and 44,000 time points.

Without the sines, or with the 2 ps ceiling relaxed, four decks lost the time step:

.. list-table::
   :header-rows: 1

   * - Deck, corner
     - Where the step collapsed
     - Change
   * - tdc, ff_cold
     - ``ref_in``, seed 1 at 153.47 ns, while a sense flop of ramp gate 35 resolved with the step grown to 14 ps
     - 10 fF of source output capacitance on ``ref_in``, ``div_in`` and ``swap``
   * - gate and refbuf, tt and ff_cold
     - ``ref`` and ``ref_in``, 0.15 ns into the start while the sense flops settled from zero, or 0.2 to 0.3 ns after a gate closed
     - the 2 ps ceiling kept
   * - gro_hold, ff_cold
     - ``xh0.en_in`` at 1006.4 ns, after 1 ns steps over the rest timer's slow ramp
     - 200 ps ceiling in place of 1 ns

In each case the step had grown to 10 ps or more while a sense flop or the rest timer was still moving, and ngspice then named an input node behind a source resistor. Such a node carries only a gate or a pass device, so its time constant is a fraction of a picosecond. A real driver has output capacitance, so the sources of the tdc, gate_close and hold decks now carry 10 fF (scaled by ``cscale``), and the tdc deck then ran at every corner. With the capacitance the gate and refbuf decks still stopped at tt, and with trap damped by ``xmu=0.4`` as well they ran at tt and ss_hot and stopped at ff_cold, so both decks keep their 2 ps ceiling, which costs under two CPU minutes a corner. In the hold deck neither damping nor gear held, and a 200 ps ceiling (or 100 ps) did, with the same held levels to 0.01 uV. The ``gro_fixed`` deck drives the GRO's ``en`` pin directly and keeps it bare, because the edge at that pin is part of what it measures.

The other decks of the gate and the GRO read these rows, converged against forced (``signoff sim -j 1 signoff/rovic.toml BENCH --corner C``, schematic; gate_close on commit c10e94b, gate and refbuf on commit 8eedd78, gro_hold on commit f06a202, the forced figures on commit 0ef1c11):

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
   * - ``gate_word_delay`` (ps)
     - 156.2 against 156.3
     - 197.0 against 199.4
     - 124.6 against 125.0
   * - ``gate_swap`` (ps)
     - -5.02 against -4.89
     - -7.51 against -7.53
     - -3.38 against -3.28
   * - ``refbuf_duty`` (%)
     - 50.00 against 50.00
     - 49.95 against 49.95
     - 50.02 against 50.02
   * - ``gro_hold_errors``, ``gro_hold_errors_hot``, ``gro_hold_cover``
     - 0, 0, 3
     - 0, 0, 3
     - 0, 0, 3

The hold deck's forced run was not repeated here, and the datasheet gives 0, 0 and 3 at every corner for it. Its held ring drifts by at most 0.20 mV over 1 us (ss_hot) and 0.17 mV at 125 C and 0.735 V.

Convergence
~~~~~~~~~~~

Each figure was run again at its worst corner with the tightened control of benches/control_tight.sp (``-D control=tight``, ``chgtol`` halved and ``reltol`` a tenth), on the same commit. A figure is taken as converged when it moves by less than 0.1 raw step.

.. list-table::
   :header-rows: 1

   * - Figure, corner
     - Seed
     - Normal control
     - Tightened control
     - Move (raw step)
   * - Raw step, ss_hot
     - 1, 2, 3
     - 34.24, 34.18, 34.26 ps
     - 34.19, 34.13, 34.22 ps
     - -0.0015, -0.0015, -0.0012
   * - Running sum, ss_hot
     - 1, 2, 3
     - 9.99, 4.27, 7.33
     - 8.81, 2.98, 6.92
     - -1.17, -1.29, -0.42
   * - Mean error a gate, ss_hot
     - 1, 2, 3
     - +0.1560, +0.0668, +0.1146
     - +0.1377, +0.0466, +0.1081
     - -0.018, -0.020, -0.007
   * - Misread words, ss_hot
     - 1, 2, 3
     - 0, 2, 1
     - 0, 2, 1
     - none
   * - Raw step, ff_cold
     - 1, 2, 3
     - 20.20, 20.17, 20.23 ps
     - 20.19, 20.16, 20.21 ps
     - -0.0006, -0.0007, -0.0007
   * - Running sum, ff_cold
     - 1, 2, 3
     - 3.97, 1.83, 1.84
     - 4.01, 1.90, 1.98
     - +0.04, +0.07, +0.14
   * - Mean error a gate, ff_cold
     - 1, 2, 3
     - +0.0498, -0.0101, +0.0279
     - +0.0504, -0.0117, +0.0239
     - +0.001, -0.002, -0.004
   * - Misread words, ff_cold
     - 1, 2, 3
     - 0, 1, 2
     - 0, 1, 2
     - none
   * - GRO fixed term a gate, tt
     - 1, 2, 3
     - +0.00307, -0.08323, -0.07374
     - +0.00307, -0.08096, -0.07452
     - 0.0000, +0.0023, -0.0008
   * - Hold loss, ss_hot
     - none
     - 0.0289
     - 0.0287
     - -0.0002
   * - Hold loss, tt
     - none
     - 0.0202
     - 0.0204
     - +0.0002
   * - Hold loss at 125 C and 0.735 V, tt
     - none
     - 0.0351
     - 0.0349
     - -0.0002

The tdc bench ran at ss_hot, where the running sum is largest, and at ff_cold, where the seeds lie nearest the limit, the ``gro_fixed`` bench at tt, where its term is largest, and the hold-loss deck at ss_hot and tt, its worst corners without and with the hot crossing. The raw step, the GRO's fixed term and the hold loss each move by less than 0.003 raw step, the edge spread of the ``gro_fixed`` bench by at most 0.001 raw step, and the mean error a gate by at most 0.020 raw step, of which 0.016 comes from the first word (below). All of these meet the 0.1 raw step.

The running sum moves by 0.42 to 1.29 raw steps and misses the 0.1 raw step. For seeds 1 and 2 the word latched after the 3 ns gate, from which the ramp starts, differs by one code between the two runs, so the whole running error shifts by one raw step; that stop fell within a small fraction of a picosecond of a stage edge. The ramp words agree in 60 to 63 of 64 gates, and each word that differs is one code off. The rest comes from the scale. The raw step moves by 0.04 to 0.05 ps (0.13%) and the ramp adds up about 458 raw steps of input time, so the running error at the last gate moves by about 0.55 raw step, less 0.1 to 0.2 raw step because the input widths at the gate pins read 0.09 to 0.23 ps a gate shorter under the tightened control. The running sum is therefore known to about one raw step. Every seed at ss_hot stays above the row's 1.5 raw steps (2.98 at best under the tightened control), but the best seed at tt (2.34) lies within that uncertainty of the limit. No tightened tdc run was made at tt.

At ff_cold the running sum moves by 0.04 to 0.14 raw step, so seed 3 misses the 0.1 raw step narrowly. There the first word held for seeds 1 and 3, but 2, 3 and 13 of the 64 ramp words differ by one code, and seed 2's first ramp word differs, so the agreement of the figure is partly a matter of where the extreme of the running error falls. Seeds 2 and 3 read 1.90 and 1.98 under the tightened control, still above 1.5 raw steps. Seed 3's misread words moved from gates 12 and 54 to gates 24 and 54.

.. list-table::
   :header-rows: 1

   * - Run
     - Normal control (CPU minutes)
     - Tightened control (CPU minutes)
   * - tdc, ss_hot, three seeds
     - 12.8
     - 36.0
   * - tdc, ff_cold, three seeds
     - 19.6
     - 60.3
   * - gro_fixed, tt, three seeds
     - 3.2
     - 6.3
   * - gro_hold_loss, ss_hot, both rows
     - 5.7
     - 7.6
   * - gro_hold_loss, tt, both rows
     - 6.0
     - 8.7

The tightened tdc run takes 79,200 time points a seed against 31,100 at ss_hot, with a median step of 0.67 ps in the ramp gates, and 131,200 against 44,000 at ff_cold, with a median of 0.30 ps. The CPU minutes are those of ``/usr/bin/time`` around each ``signoff sim`` command, on a machine shared with other runs.

Open items
----------

The running-sum row is not met after three recorded attempts on the circuit (Design failures, Chopped enable): the chopped enable, matched enables for the footers and headers with the fixed-width pair re-trimmed, and sharper enable edges at the gating devices with the pair re-centred. The last read 1.90 to 3.62 raw steps at tt and 1.99 to 4.31 at ss_hot over seeds 1 to 3 on the forced deck. The product on the converged deck reads 2.34 to 2.83 at tt, 4.27 to 9.99 at ss_hot and 1.83 to 3.97 at ff_cold. Four terms hold the sum above 1.5 raw steps.

* Misread words. A word read a ring cycle short or long (Design failures, "Words read short after a stop on a stage-0 edge") costs about 2 raw steps in the sum, and the worst seeds of the last attempt read four and five. On the converged deck the product reads one or two at every corner, ff_cold included.
* The GRO's own start and stop with mismatch. Sharper edges halved its mean, but the seeds still spread by about 0.8 ps a gate at tt and 1 ps at ss_hot and ff_cold, about 2 raw steps over 64 gates, which no fixed width can follow.
* The hold loss of the resting GRO, 1.29 raw steps at tt and 1.85 at ss_hot on the converged deck, whose mend (Design failures, "Hold loss, four changes") moves the GRO's start by about 10 ps a gate.
* The bounded terms, which may take the whole 1.5 raw steps at their worst.

A per-gate offset trimmed in the decoder, the usual remedy for an offset that follows mismatch, is not built. Its calibration must resolve about 0.005 raw step a gate, and because the GRO's count carries its phase from gate to gate, K calibration gates resolve about one raw step over K, so a few hundred gates of known width are needed. A tdc run of 64 gates takes 13 to 20 CPU minutes a corner on the schematic, so such a calibration cannot run on transistors inside the sign-off's time.

The ``gro_fixed`` bench reads the GRO's term at one set of four stop positions, and its figure at one gate width moves by up to 2.2 ps a gate with those positions (Design failures, "Sharper enable edges at the GRO's gating"), so it bounds the term rather than isolating it.

The gate's properties were read again on commit d1384b9 at ff_cold: the ``gate`` deck gave a width shortfall of -0.90 ps (at most 25) with swap toggling inside the gate, and the ``gate_close`` deck put strobe 59.3 and 60.6 ps after ``en`` falls in its two gates, and the word at most 107.3 ps after it (at most 1000). The sign logic and the swap latch are unchanged. The reset delay was not measured again. Its chain is unchanged and carries two more gate inputs. Between gates ``en`` stayed below 7.8 mV at tt, 11.5 mV at ss_hot and 3.0 mV at ff_cold in the ``gate_chop`` runs, through every change of ``chop`` and every clear of the flops.
