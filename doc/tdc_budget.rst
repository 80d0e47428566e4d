TDC error budget
================

The specification's running-sum row (``tdc_running_sum``) compares the sum of 64 gated codes with the input time at the gate pins and allows 1.5 raw steps, so an error that repeats in every gate counts 64 times while an error that stays bounded counts once. This page lists every term of that sum, measured on the schematic with wire loads estimated and no layout, and shows the budget with the enable's polarity chopped.

The chopped gate described here was built on commits c88c929 to 7e6f633 and is not in the product yet. The product's gate (circuits/gro_gate.sp) still opens ``en`` through the XOR of the two flops without a polarity mux, so every repeating term listed below stands in it, and the part that the chop reverses repeats as well. The figures of the chopped gate come from those commits.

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
   * - GRO enable chain and gating, no mismatch
     - -0.93 (-0.037)
     - -1.67 (-0.049)
     - -0.32 (-0.016)
   * - GRO enable chain and gating, seeds 1 to 3
     - +0.07, -2.27, -1.87 (+0.003, -0.089, -0.073)
     - +0.01, -2.65, -2.28 (+0.000, -0.078, -0.067)
     - +0.42, -0.51, -0.90 (+0.021, -0.025, -0.044)
   * - Hold loss over each 3.8 ns rest
     - (0.0097, magnitude)
     - (+0.028, a gain)
     - (0.0044, from the deck that starts from a full state, commit 2b4e73a)

The part the chop reverses is a repeating term only without the chop. It is half the difference between the mean of the two states with ``chop`` low and the mean of the two with ``chop`` high, so a gate held at ``chop`` low would carry it on top of the part that the chop leaves.

The GRO's term comes from benches/gro_fixed_term.py (the ``gro_fixed`` bench, ``signoff sim -j 1 signoff/rovic.toml gro_fixed --corner C`` on commit 49a7fd0). Two GRO instances share every transistor's threshold shift and are driven through 500 ohm from ideal sources with 30 ps edges. After a common 0.8 ns gate, instance a runs five 190 ps gates 0.5 ns apart and instance b one 950 ps gate that ends with a's last, and both then run a 1 ns gate in which the phase of ``ring0`` is read. The phase advance of a over b, less the difference of their ``en`` widths at the GRO pins, is four starts and stops, and the bench prints a quarter of it in raw steps, worst magnitude over the seeds, against the ``gro_fixed_term`` row (at most 0.005). The figures without mismatch were read from the same deck, run outside the sign-off with the GRO of the same commit. The short gates are 190 ps, about seven and a half raw steps at tt, so that their stops fall on rising and falling stages alike. With 200 ps, close to an even number of raw steps at all three corners, every stop fell on the same kind of stage, and the figure then moved by up to 3.8 ps a gate between the run without mismatch and the seeds at ss_hot and ff_cold.

The hold-loss figures at tt and ss_hot are those of the ``gro_hold_loss`` deck as it stood on commit 4e28519. The deck now starts from a full state and runs at ff_cold too, where it reads 0.0044 raw step, and 0.0101 and 0.0283 at tt and ss_hot (commit 2b4e73a, GRO Hold in the design failures). The budget below was added up before that figure existed, so its ff_cold column leaves the hold loss out.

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
     - ``gro_fixed``, commit 49a7fd0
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

The budget adds the repeating terms 64 times and the bounded terms once, in raw steps, from the schematic runs named above (the gate on commit d1384b9, the GRO on commit 49a7fd0). The repeating terms are the gate's part that the chop leaves, the GRO's term and the hold loss, and the hold loss is added at its full magnitude at tt, where its sign was not taken.

.. list-table::
   :header-rows: 1

   * - Item
     - tt
     - ss_hot
     - ff_cold
   * - Repeating terms a gate, no mismatch
     - +0.044
     - +0.042
     - +0.094, hold loss not included
   * - The same over 64 gates
     - +2.80
     - +2.69
     - +6.03
   * - Repeating terms over 64 gates, seeds 1, 2 and 3
     - +5.03, -0.40, +1.31
     - +5.56, +1.00, +2.78
     - +7.90, +5.35, +4.65, hold loss not included
   * - Bounded terms, worst seed
     - 1.50
     - 1.51
     - 1.44
   * - Budget, worst seed
     - 6.53
     - 7.07
     - 9.34
   * - Specification
     - 1.5
     - 1.5
     - 1.5

Without the chop, the part of the gate that the chop reverses would repeat as well. With the present sizes that is 0.036 to 0.123 raw step a gate over the seeds at tt, or 2.3 to 7.9 raw steps over 64 gates, which the chop turns into the alternating term of at most 0.25 raw step.

The chop therefore removes the gate's shared offset, and the budget is then held by two things. The bounded terms alone take the whole 1.5 raw steps in the worst case, because quantization may take one step and the ring's uneven edges and the gate's alternating part add about half a step. With the bounded terms at their worst nothing is left for the repeating terms, and with quantization at half a step about 0.5 raw step is left, 0.008 raw step a gate for all repeating terms together (0.2 ps at tt). The gate's remaining part and the GRO's term each move by 1 to 3 ps a gate with corner and mismatch, and the hold loss at ss_hot alone gives 1.79 raw steps.

The GRO's term is the least certain row. The bench samples four stop positions, and at tt its seeds agree with the drift that the tdc bench reads within 1.1 ps a gate (see below).

Running-sum bench
-----------------

The tdc bench at tt with the chopped gate (``TDC_WORKERS=2 signoff sim -j 1 signoff/rovic.toml tdc --corner tt`` on commit 02be189, schematic, 34.6 CPU minutes) is given beside the figures of the same seeds with the unchopped gate, from the Mismatch sweeps page. The mean error is the bench's own figure, the drift of the running sum a gate.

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

Open items
----------

The running-sum row is not met after three recorded attempts on the circuit (Design failures, Chopped enable): the chopped enable, matched enables for the footers and headers with the fixed-width pair re-trimmed, and sharper enable edges at the gating devices with the pair re-centred. The last read 1.90 to 3.62 raw steps at tt and 1.99 to 4.31 at ss_hot over seeds 1 to 3. Four terms hold the sum above 1.5 raw steps.

* Misread words. A word read a ring cycle short or long (Design failures, "Words read short after a stop on a stage-0 edge") costs about 2 raw steps in the sum, and the worst seeds of the last attempt read four and five.
* The GRO's own start and stop with mismatch. Sharper edges halved its mean, but the seeds still spread by about 0.8 ps a gate at tt and 1 ps at ss_hot and ff_cold, about 2 raw steps over 64 gates, which no fixed width can follow.
* The hold loss of the resting GRO, 1.79 raw steps at ss_hot, whose mend (Design failures, "Hold loss, four changes") moves the GRO's start by about 10 ps a gate.
* The bounded terms, which may take the whole 1.5 raw steps at their worst.

A per-gate offset trimmed in the decoder, the usual remedy for an offset that follows mismatch, is not built. Its calibration must resolve about 0.005 raw step a gate, and because the GRO's count carries its phase from gate to gate, K calibration gates resolve about one raw step over K, so a few hundred gates of known width are needed. A tdc run of 64 gates takes about 27 CPU minutes a corner on the schematic, so such a calibration cannot run on transistors inside the sign-off's time.

The ``gro_fixed`` bench reads the GRO's term at one set of four stop positions, and its figure at one gate width moves by up to 2.2 ps a gate with those positions (Design failures, "Sharper enable edges at the GRO's gating"), so it bounds the term rather than isolating it.

The gate's properties were read again on commit d1384b9 at ff_cold: the ``gate`` deck gave a width shortfall of -0.90 ps (at most 25) with swap toggling inside the gate, and the ``gate_close`` deck put strobe 59.3 and 60.6 ps after ``en`` falls in its two gates, and the word at most 107.3 ps after it (at most 1000). The sign logic and the swap latch are unchanged. The reset delay was not measured again. Its chain is unchanged and carries two more gate inputs. Between gates ``en`` stayed below 7.8 mV at tt, 11.5 mV at ss_hot and 3.0 mV at ff_cold in the ``gate_chop`` runs, through every change of ``chop`` and every clear of the flops.
