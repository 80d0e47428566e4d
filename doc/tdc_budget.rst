TDC error budget
================

The loop reads the phase error as the GRO's count over the gate, and the filter sums 64 gates before it acts, so an error that repeats in every gate grows 64 times while an error that stays bounded does not. The specification's running-sum row (``tdc_running_sum``) allows 1.5 raw steps between the sum of 64 codes and the input time at the gate pins. This page lists every term of that sum, measured on the schematic with wire loads estimated and no layout, and shows the budget with the enable's polarity chopped.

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

Because ``chop`` toggles at half the rate of ``swap``, the gates cycle through the four states of the two bits. A term that changes sign with ``swap``, one that changes sign with ``chop``, and the cross term that changes sign with their product all cancel over four gates. Had ``chop`` followed ``swap`` itself, the product would be the same in every gate, and the cross term (the difference between the XOR's two pull-down stacks, and between the straight and crossed switches of flop a) would add up over 64 gates.

The polarity is undone inside the gate, ahead of ``en``. Inverting ``en`` itself would run the ring during the rest, because the GRO's gating takes ``en``'s edges directly. The skewed pair that sets the fixed width sits after the mux, so the chop does not cancel it.

Changing ``chop`` moves the XOR's resting level, so the change is sequenced. Both mux passes close on ``chop`` itself and a pull-down holds the mux low, the XOR's inputs are exchanged two slow inverters later, and the new pass opens six slow inverters later, after the driver and its complement have settled. The passes are also closed while ``reset`` is high. With ``chop`` high, a flop that clears drops its true output one inverter before its complement rises, and in that moment the XNOR leaves its resting level. Reset reaches the passes about three stages before that state reaches the mux.

Terms that repeat every gate
----------------------------

A term of fixed sign in every gate adds 64 times into the sum. The chop leaves four such terms: the part of the gate that the chop does not reverse, the GRO's own enable chain and gating, and the hold loss of the resting GRO. The fourth, the rise-against-fall offset of the XOR and the driver, repeats only without the chop.

TERMS_TABLE

Bounded terms
-------------

A bounded term does not grow with the number of gates. The GRO is never reset, so each count runs from the phase at which the last one stopped.

BOUNDED_TABLE

Quantization of the first start and the last stop takes at most one raw step. The spread of the ring's edges against even steps enters the sum at the first start and the last stop only. The alternating part of the gate's error reaches its largest partial sum after two or three gates of the four-gate cycle, which is the residual of a sum over a number of gates that is not a multiple of four.

Budget
------

BUDGET_TABLE

Running-sum bench
-----------------

TDC_RESULT

Open items
----------

OPEN_ITEMS
