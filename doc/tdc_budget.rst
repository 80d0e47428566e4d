TDC error budget
================

The specification's running-sum row (``tdc_running_sum``) compares the sum of 64 gated codes with the input time at the gate pins and allows 1.5 raw steps, so an error that repeats in every gate counts 64 times while an error that stays bounded counts once. This page lists every term of that sum, measured on the schematic with wire loads estimated and no layout, and shows the budget with the enable's polarity chopped.

Enable path
-----------

Each gate opens on the first of ``ref`` and ``div`` and closes on the other. Two TSPC flops take the inputs, and ``swap`` exchanges the inputs between the flops on alternate gates. Each flop drives the XOR through a one-inverter true path and a two-inverter complement path. The XOR and its driver feed a mux that undoes the polarity, and a skewed inverter pair after the mux gives ``en`` its fixed extra width. A copy of the mux, which carries the complement, feeds a mirrored pair that gives ``en_n``. The GRO buffers ``en`` through two inverters to its footers, stage-0 latch and rest-timer clear, and ``en_n`` through two equal inverters to its headers, so that footers and headers switch together.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports, in order
   * - ``gro_gate``
     - ``ref``, ``div``, ``swap``, ``en``, ``en_n``, ``strobe``, ``sign``, ``vdd``, ``vss``
   * - ``gro_tdc``
     - ``en``, ``en_n``, ``strobe``, ``p0`` to ``p6``, ``c0`` to ``c3``, ``vdd``, ``vss``

``en_n`` rests high between gates, because a pull-up holds the copy of the mux while its passes are closed. The copy takes the driver's complement while the mux takes the driver, and the other way round, and the complement is one inverter behind the driver. ``en_n`` therefore lags ``en`` by about 4 to 5 ps while ``chop`` is low and leads it by as much while ``chop`` is high (a copy of the ``gate_chop`` deck at tt without mismatch, commit ec5b8e2). Over four gates the skew averages to -0.18 ps at the opening and +0.67 ps at the close at the gating devices.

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

Without the chop four terms repeat in every gate: the rise-against-fall offset of the XOR and the driver together with the difference of the true and complement paths, the part of the gate that the chop does not reverse, the GRO's own start and stop, and the hold loss of the resting GRO. The chop turns the first into an alternating term.

The gate's terms come from benches/gate_chop.py (``signoff sim -j 1 benches/sweeps.toml gate_chop --corner C`` on commit d1384b9, whose circuits are those of commit 02be189, with ``en`` alone driving the GRO and the pair of one and two fins then two and one). It drives the gate and a GRO through the reference buffers with nine 200 ps gates, 2 ns apart, with ``swap`` toggling 100 ps after each reference edge as the logic drives it, and reads the width of ``en`` at the GRO pin against the input time at the gate pins. The first gate is dropped and the other eight are two whole cycles of the four states. It runs without mismatch and with seeds 1, 2 and 3. The GRO's term comes from the ``gro_fixed`` bench and the hold loss from the ``gro_hold_loss`` deck, both described below. Every figure is in ps a gate, with the raw step a gate in parentheses, taken at 25.7, 34.2 and 20.2 ps (tt, ss_hot, ff_cold). A positive figure is a count longer than the input time.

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
   * - Gate with ``en_n`` added, part the chop leaves, no mismatch
     - +1.87 (+0.073)
     - not run
     - not run
   * - GRO start and stop, matched enables, no mismatch
     - not run
     - not run
     - not run
   * - GRO start and stop, matched enables, seeds 1 to 3
     - -1.67, -2.27, -2.57 (-0.065, -0.089, -0.100)
     - -2.32, -2.57, -3.29 (-0.068, -0.075, -0.096)
     - -1.54, -1.14, -2.43 (-0.076, -0.056, -0.120)
   * - Hold loss over each 3.8 ns rest
     - (0.0097, magnitude)
     - (+0.028, a gain)
     - not measured

The part the chop reverses is a repeating term only without the chop. It is half the difference between the mean of the two states with ``chop`` low and the mean of the two with ``chop`` high, so a gate held at ``chop`` low would carry it on top of the part that the chop leaves.

The gate with ``en_n`` added was read with ``CHOP_NOMINAL_ONLY=1 signoff sim -j 1 benches/sweeps.toml gate_chop --corner tt`` on commit ec5b8e2, whose pair is still that of commit 02be189. The GRO's term comes from benches/gro_fixed_term.py (the ``gro_fixed`` bench, ``TDC_WORKERS=2 signoff sim -j 1 signoff/rovic.toml gro_fixed --corner C`` at tt on commit bbe7cc5, and with one worker at ss_hot and ff_cold on commits ec5b8e2 and 71c405e, which hold the same GRO and bench). Two GRO instances share every transistor's threshold shift and are driven through 500 ohm from ideal sources with 30 ps edges, ``en_n`` from the exact complement of ``en``'s source. After a common 0.8 ns gate, instance a runs five 190 ps gates 0.5 ns apart and instance b one 950 ps gate that ends with a's last, and both then run a 1 ns gate in which the phase of ``ring0`` is read. The lead of a over b, less the difference of their ``en`` widths at the GRO pins, is four starts and stops, and the bench prints a quarter of it in raw steps, worst magnitude over the seeds, against the ``gro_fixed_term`` row (at most 0.005). The short gates are 190 ps, about seven and a half raw steps at tt, so that their stops fall on rising and falling stages alike. With 200 ps, close to an even number of raw steps at all three corners, every stop fell on the same kind of stage, and the figure then moved by up to 3.8 ps a gate between the run without mismatch and the seeds at ss_hot and ff_cold.

The hold-loss figures are those of the ``gro_hold_loss`` deck on the main line, not rerun here. The deck has no operating point at ff_cold (see Hold deck without an operating point in the design failures).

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
     - ``gro_fixed``, commit bbe7cc5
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

The budget adds the repeating terms 64 times and the bounded terms once, in raw steps, from the schematic runs named above (the gate's seeds on commit d1384b9, the GRO with matched enables on commit bbe7cc5). The repeating terms are the gate's part that the chop leaves, the GRO's term and the hold loss, and the hold loss is added at its full magnitude at tt, where its sign was not taken. The gate's seeds were not read again with ``en_n`` added or with the re-trimmed pair, so the budget holds the pair of one and two fins then two and one.

.. list-table::
   :header-rows: 1

   * - Item
     - tt
     - ss_hot
     - ff_cold
   * - Repeating terms over 64 gates, seeds 1, 2 and 3
     - +0.68, -0.37, -0.42
     - +1.23, +1.18, +0.92
     - +1.69, +3.33, -0.21, hold loss not included
   * - Bounded terms, worst seed
     - 1.50
     - 1.51
     - 1.44
   * - Budget, worst seed
     - 2.18
     - 2.74
     - 4.77
   * - Specification
     - 1.5
     - 1.5
     - 1.5

Without the chop, the part of the gate that the chop reverses would repeat as well. With the present sizes that is 0.036 to 0.123 raw step a gate over the seeds at tt, or 2.3 to 7.9 raw steps over 64 gates, which the chop turns into the alternating term of at most 0.25 raw step.

The chop therefore removes the gate's shared offset, and the budget is then held by two things. The bounded terms alone take the whole 1.5 raw steps in the worst case, because quantization may take one step and the ring's uneven edges and the gate's alternating part add about half a step. With the bounded terms at their worst nothing is left for the repeating terms, and with quantization at half a step about 0.5 raw step is left, 0.008 raw step a gate for all repeating terms together (0.2 ps at tt). The gate's remaining part moves by 1 to 3 ps a gate with corner and mismatch, the GRO's term by 0.9 to 1.3 ps a gate over the seeds, and the hold loss at ss_hot alone gives 1.79 raw steps.

The budget no longer predicts the bench. With matched enables the tdc bench at tt read 0.8 to 2.3 ps a gate more than the sum of the terms (see below), against 0.3 to 1.1 ps with the GRO's former term. The skew of ``en_n`` against ``en`` in the real gate and the gate's terms with ``en_n`` added, neither of which the budget holds, are the first candidates.

Running-sum bench
-----------------

With matched enables the tdc bench read the figures below at tt, first with the fixed-width pair unchanged (one and two fins then two and one, commit 71c405e) and then with the pair re-trimmed to one and one fins then three and one, mirrored on ``en_n`` (commit 5a9e24c). The mean error is the bench's own figure, the drift of the running sum a gate. The runs were ``TDC_WORKERS=2 signoff sim -j 1 signoff/rovic.toml tdc --corner tt`` on commit 71c405e (28.9 CPU minutes) and ``TDC_WORKERS=3`` with the same command on commit 5a9e24c (29.3 CPU minutes), on the schematic.

.. list-table::
   :header-rows: 1

   * - Seed
     - Pair
     - Raw step (ps)
     - Running sum (raw steps)
     - Misread words
     - Mean error a gate (raw step)
   * - 1
     - unchanged
     - 25.70
     - 3.35
     - 1 (gate 28, +2.04 raw steps)
     - +0.043
   * - 2
     - unchanged
     - 25.65
     - 5.31
     - 3 (gates 17, 48 and 49, +2.45, -2.54 and +2.34 raw steps)
     - +0.083
   * - 3
     - unchanged
     - 25.72
     - 4.56
     - 0
     - +0.063
   * - 1
     - re-trimmed
     - 25.70
     - 3.10
     - 0
     - +0.043
   * - 2
     - re-trimmed
     - 25.65
     - 1.98
     - 0
     - +0.020
   * - 3
     - re-trimmed
     - 25.72
     - 2.56
     - 2 (gates 52 and 64, -2.02 and -2.56 raw steps)
     - +0.000

The re-trimmed pair took the mean error of seeds 2 and 3 down by 1.6 ps a gate and left seed 1 at +1.10 ps, so the three seeds now spread over 1.1 ps a gate, about the spread of the GRO's term. Every seed still misses the 1.5 raw steps of the running-sum row, and seed 3 reads two misread words. The ``gate_chop`` bench was not run on the re-trimmed pair.

At ss_hot the re-trimmed gate (``TDC_WORKERS=3 signoff sim -j 1 signoff/rovic.toml tdc --corner ss_hot`` on commit eae84af, whose circuits are those of commit 5a9e24c, schematic, 28.8 CPU minutes) read:

.. list-table::
   :header-rows: 1

   * - Seed
     - Raw step (ps)
     - Running sum (raw steps)
     - Misread words
     - Mean error a gate (raw step)
   * - 1
     - 34.25
     - 2.00
     - 1 (gate 63, +2.11 raw steps)
     - +0.004
   * - 2
     - 34.18
     - 5.52
     - 3 (gates 3, 49 and 64, -2.10, +2.46 and +2.02 raw steps)
     - +0.086
   * - 3
     - 34.27
     - 4.92
     - 0
     - +0.063

Against the ss_hot run before the change (below), seeds 1 and 3 improved and seed 2 did not. At ss_hot the seeds spread over 2.8 ps a gate, so the pair that centres tt leaves seed 2 at +0.086 raw step a gate there.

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

The running-sum row is not met. Four pieces of work stand before it.

* The GRO's own start and stop. With footers and headers on matched enables the seeds still move the term by 0.9 to 1.3 ps a gate, which no trim of the gate's width can follow.
* The skew of ``en_n`` against ``en``, which alternates by about 10 ps with ``chop``, and the part of the bench's drift that the measured terms do not explain.
* The hold loss of the resting GRO, which alone spends 1.79 raw steps at ss_hot.
* A ``gro_fixed`` deck that averages over more stop positions than four, so that its figure is the fixed term alone.

The gate's properties were read again at ff_cold on commit eae84af, whose circuits are those of commit 5a9e24c with ``en_n`` and the re-trimmed pair. The ``gate`` deck gave a width shortfall of +0.05 ps (at most 25) with swap toggling inside the gate, and the ``gate_close`` deck put strobe 59.0 and 60.3 ps after ``en`` falls in its two gates and the word at most 107.0 ps after it (at most 1000), both with ``signoff sim -j 1 signoff/rovic.toml BENCH --corner ff_cold``. The sign logic, the swap latch and the reset chain are unchanged, and the reset delay was not measured again. The new inverter that holds the copy of the mux hangs on the hold signal, not on reset. The GRO's stage-0 latch and rest-timer clear still take ``en_foot`` and ``en_bar``. The hold decks and the closed loop were brought to the new ports but not run. Between gates ``en`` stayed below 7.8 mV at tt, 11.5 mV at ss_hot and 3.0 mV at ff_cold in the ``gate_chop`` runs, through every change of ``chop`` and every clear of the flops.
