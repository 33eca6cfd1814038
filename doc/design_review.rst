Design review findings
======================

This table follows the findings of the design review of the plan (R1 to R12),
the cases of the second review (S1 to S3), the findings of the review of
the comparator redesign (T1 to T5) and those of the review of the
calibration plan (C1 to C5). A finding is closed when the
test or run named beside it exists and passes. A finding whose part is not
built yet names the release step that brings it and stays open; its open
work is also a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - A branch too slow to reach VDD/2 keeps its starting value, so settling
       against the end-of-hold value reads 0 ns.
     - high
     - Reference from a repeated sample of the same code on the same channel,
       and a full period for an output that ends on the wrong side of VDD/2.
     - Settling test on a slow RC branch, step 4.
     - open
   * - R2
     - No static state of ``frontend`` has one channel both transparent and
       selected, so the noise gain is undefined.
     - high
     - The noise deck composes the extracted ``track_hold``, ``ladder`` and
       comparator blocks with DC-held controls and finds each trip point by a
       DC sweep.
     - ``noise`` bench and its RC cross-check, step 4. For the track-and-hold
       part, the ``th_noise`` row on the extracted cell, loaded by block P's
       input, reads 0.548 mV to 0.644 mV against 1.41 mV; the front end's
       noise bench closes the risk.
     - open
   * - R3
     - Steps of 1/4 LSB a channel make each code width uncertain by 1/4 LSB.
     - high
     - Samples 1/16 LSB apart, interpolation on the graded ``C[k]``, and a
       half-step penalty where a branch's linear region holds fewer than two
       samples.
     - Linearity script test on an ideal comparator array, step 4.
     - open
   * - R4
     - ``PH`` has no reset, so benches start in an unknown phase and settling
       sees one channel.
     - high
     - Asynchronous ``RST_N``, ``PH`` labelled in the top cell and checked by
       every bench, and the settling sequence run twice.
     - Encoder bench, step 5; settling bench, step 4; ``flash4`` benches,
       step 6.
     - open
   * - R5
     - The locked corners never visit slow and cold, where a transmission gate
       is ten times more resistive.
     - medium
     - Each block's shortest bench at the four crossings, ``make crossings``.
     - ``doc/crossings.md``, step 7. Until then ``signoff/characterise.toml``
       holds the crossings as corners. In step 4c the tap selector's bench
       at ss and -40 C found the track-and-hold's switches at 250 kohm at
       0.9 V, 27.4 mV of error against a 1.4 mV row. Both switches took
       low-threshold NMOS halves, ``th_sample`` gained steps into the
       window, and the crossing now reads 0.935 mV, with ``th_track``
       0.005 mV there.
     - open
   * - R6
     - The middle tap leaves ``pfet_01v8`` below threshold.
     - high
     - ``pfet_01v8_lvt`` in the PMOS form, the NMOS form weighed against it,
       and the overdrive margin at ff and -40 C in the design note.
     - The NMOS form is chosen. The ``operating`` bench gives 292 mV of
       overdrive at the middle tap at ff and -40 C, against 200 mV asked, and
       every branch of the extracted blocks trips in the ``trip`` bench at all
       five corners.
     - closed
   * - R7
     - Switching the holding channel's drain on moves its held gate by up to
       39 mV.
     - high
     - Steering: both input transistors conduct in both phases and each drain
       moves between the mirror diode and a matched dummy diode.
     - ``hold_kick`` row on the extracted blocks: the held gate moves by at
       most 0.81 mV from before its hold edge to 4 ns after, at ss_hot, while
       the other channel's input crosses full scale. The
       layout keeps every wire off both input gates, which a first drawing
       did not (10.7 mV).
     - closed
   * - R8
     - Output noise divided by gain cannot see the sampled kT/C noise, and a
       1 fF hold node gives 4 mV.
     - high
     - Noise figure as the rms sum of the tracking hold-node noise, doubled,
       and the comparator's own noise; hold capacitance of at least 10 fF.
     - ``noise`` bench and its RC cross-check, step 4. For the track-and-hold
       part, the ``th_noise`` row on the extracted cell, loaded by block P's
       input, reads 0.548 mV to 0.644 mV against 1.41 mV; the front end's
       noise bench closes the risk.
     - open
   * - R9
     - A minimum input transistor spreads the middle code by 0.52 LSB.
     - high
     - The input transistor sits in a window set by the middle-code DNL under
       mismatch and by the 50 fF row.
     - ``trip_mc`` row and the window in the design note. The input window
       holds, but the mirror's mismatch leaves every sample over 0.25 LSB
       (worst 1.197 LSB on the extracted blocks). The redesign ran designs
       13 to 16 whole through ``signoff run signoff/flash4.toml``; the best
       reads 1.016 LSB (design 14), and the budget shows the input alone
       spending the spread that the row allows. With the trim of step 4b the
       extracted blocks read 0.127 LSB in the worst of 40 samples, and
       ``trip_mc`` is met; the middle code's DNL itself waits for the
       linearity bench.
     - open
   * - R10
     - Widening the references for sf settling raises the blocks to 0.95 mW at
       fs.
     - medium
     - One trip current for all branches, a current and power table at every
       corner on the schematic, and ladder current traded against tap kick.
     - ``block_settle`` and ``block_power`` rows, and the current and power
       table in the design note. On the extracted blocks power is met
       (0.587 mW at ff_cold) and settling is not (8.69 ns at fs, 7.71 ns at
       ss_hot, with the ladder stand-in). Designs 14 to 16 of the redesign,
       each run whole, trade one row against the other: design 16 settles
       in 4.1 ns at tt but draws 0.646 mW at ff_cold and leaves a wrong code
       at fs. On the extracted ladder (``ladder_settle``) the outputs kick
       the middle tap by 42 mV at fs and settle in 9.30 ns. With 1 pF of
       decoupling on each tap the kick is 3.8 mV. The trimmed blocks of step
       4b miss both rows in the sign-off run: the output clamps that keep the
       trim's channel charge off the outputs draw 0.791 mW at ff_cold, and
       ``block_settle`` reads 13.55 ns at ss_hot. Step 4c puts 2.14 pF of
       MIM on each tap: in a one-off run at fs the taps stay within 4.9 mV
       at the end of every hold, and ``ladder_settle`` reads 13.57 ns at
       ss_hot, set by the blocks.
     - open, in ``signoff/pending``
   * - R11
     - ``flash4`` alone needed 150 to 320 CPU minutes.
     - high
     - A budget of 120 CPU minutes, settling on ``frontend`` with the
       encoder's loads, short forms of fixed length and step, and the CPU time
       of each run printed.
     - ``.ci/run`` prints the CPU time of each sign-off run from step 1; the
       bench budget is measured from step 2a. On a clean clone at step 3b,
       ``flash4`` with its faults read 3605 s of user CPU of its 4500 s with
       two workers, 1763 s of them in ``ladder_settle``, whose 34 kit
       resistors make each run about 2.5 times as long as the stand-in's.
       With eight workers the same run read 4926 s, so ``make`` runs the
       sign-off with two, as on the two-core machine of the budget.
     - open
   * - R12
     - A 2 V full scale cannot be tapped from a string of equal units.
     - medium
     - Full scale of VDD peak to peak differential, so 32 equal units give
       every tap.
     - Rows ``tap_err``, ``tap_mc`` and ``ladder_power`` in
       ``signoff/flash4.toml`` on the extracted 32-unit ladder, all met
       (0.0045 LSB, 0.065 LSB in 40 samples, 0.066 mW at ff_cold).
     - closed
   * - S1
     - Every input lies within 0.5 LSB of some transition, so the ramp proof
       lets a thermometer bit trip almost 1 LSB late without a failure.
     - high
     - Each ``T[k]`` is compared with the model on its own and may differ only
       within 0.5 LSB of level k; ``D`` may differ only by the count of such
       bits.
     - Ramp proof, step 6; row ``unbuilt:case:ramp_bit_tolerance``.
     - open
   * - S2
     - Each code centre is approached only from the opposite end of full
       scale, so a near-threshold fall from the high-current end is never run.
     - medium
     - Every code centre approached from both ends of full scale on each
       channel, 32 steps a channel, reporting the longest time.
     - The ``block_settle`` bench approaches every centre from both ends on
       both channels, and the case held there: on the extracted blocks its
       slowest step at all five corners is the middle branch falling from
       full scale to code 7. The front-end settling bench comes with step 4; row
       ``unbuilt:case:settling_both_ends``.
     - fixed in the block bench, open for step 4
   * - S3
     - ``PH`` driven by an ideal source at the clock edge leaves the encoder's
       clock-to-``PH`` delay out of the settling figure.
     - medium
     - In the front-end benches ``PH`` follows ``CLK`` by the delay measured
       on the extracted ``flash4`` at the same corner, kept as a checked
       fixture.
     - Settling bench, step 4, with the fixture from step 6; row
       ``unbuilt:case:settling_phase_delay``.
     - open

   * - T1
     - A lower tap window for the NMOS form leaves the far branches in weak
       inversion, where the mirror's leakage keeps a branch high.
     - high
     - The window stays with the form, NMOS inputs on the taps from VDD/2
       upwards.
     - The ``trip`` bench finds every branch's crossing at all five corners
       on the extracted blocks of designs 13 to 16.
     - closed
   * - T2
     - The kit's binned models spread a small lvt PMOS three times as much as
       the combined models that the sign-off runs.
     - high
     - The budget uses the sign-off's set and gives the binned figure beside
       it. With the mode that the kit and the sign-off set, the binned set
       spreads 1.6 to 2.0 times more; the threefold figure comes from running
       without it.
     - ``test_series_source_against_hand_value`` in ``tests/test_trip.py``
       holds the scale (28.125 mV in series with a held gate reads 0.5 LSB),
       and the budget's hand spreads lie 6% to 20% under the 40-sample run.
     - closed
   * - T3
     - A limit of three hand sigmas fails a correct design in most runs of
       many values.
     - high
     - Each output is budgeted with its own spread and the factor that the
       count of values and a 99% yield give; the primitives' ratio rows with
       mismatch take 3.66 for 40 values and 3.93 for 120.
     - Rows ``mirror_ratio_mc`` and ``centroid_ratio_b_mc`` to
       ``centroid_ratio_d_mc`` in ``signoff/primitives.toml``, all met; the
       blocks' budget in the design note.
     - closed
   * - T4
     - The top tap's headroom at sf was stated at the tt current.
     - medium
     - The headroom is given at each corner's own current, and cascodes on
       the NMOS side, biased from a tap, were tried.
     - The ``operating`` bench's saturation margins at each corner in the
       design note (193 mV for the input at sf), and design 15 run whole.
     - closed
   * - T5
     - The shaped settling row measured a path lighter than the quantiser's
       and fed the references from ideal sources.
     - medium
     - The settling bench loads the second inverter with the encoder's input
       pin and a route, and feeds the references from a ladder stand-in of
       the 0.15 mW budget.
     - Row ``block_settle_shaped`` and ``tests/test_settle.py``. The row is
       missed (7.65 ns at fs) and is in ``signoff/pending``.
     - closed
   * - C1
     - A trim of the input's current on the held node holds three to five
       times the input's gate area and takes the input pin over 50 fF.
     - high
     - No trim device sits on a held node. Every trim finger is a reference
       finger with its gate on tap 17/32, and each branch's code is the mean
       of the codes found on channels A and B, so each channel keeps half of
       the inputs' difference, which the DNL budget carries.
     - The schematic generator puts the trim on the reference side only
       (``MT`` and ``MS`` devices in ``schematics/generate.py``), and
       ``test_search_finds_the_hand_codes_and_loads_their_mean`` in
       ``tests/test_trip.py`` holds the mean. The ``th_cin`` rows of the
       sign-off run are unchanged by the trim. With the calibration switch
       of step 4c (2.85 fF at ss_hot) and without the MIM unit,
       ``th_cin_track`` reads 36.23 fF to 36.46 fF on the extracted cells at
       the five corners, in ``signoff sim`` runs of ``th_cin``, after three
       recorded attempts; ``th_cal`` at the five corners holds the two paths
       within 0.0012 mV.
     - open, in ``signoff/pending``
   * - C2
     - Searches by sampled transients in every bench take 104 to 497 CPU
       minutes.
     - high
     - The benches find the codes from DC sweeps of the held input over the
       taps, one sweep a bit and channel.
     - The search in ``benches/search.py``, used by the trip, drift and
       settling decks. A search costs about 11 CPU seconds of the trip bench's 15 at tt on the extracted blocks. The trimmed blocks' transients are dearer, and the ``flash4`` run took 6392 CPU seconds against the plan's 4500, and 6097 in CI on a clean clone with the cells of step 4c and the decoupled ladder, so CI runs it with four workers until the budget is planned again. The front end's linearity and settling
       benches, step 6a, bring the rest of the budget.
     - open
   * - C3
     - The search cancels a doubled reference, so ``trip_err`` and the DNL
       row pass with the fault in.
     - high
     - Row ``trim_centre`` holds every code found at the five corners within
       24 steps of the middle code, from the corners' own codes, and the
       fault is named against it.
     - The fault's run in ``signoff run signoff/flash4.toml``: branch 1 of
       block P moves to codes 42, 41, 41, 34 and 52 at tt, ss_hot, ff_cold,
       sf and fs against 64, 66, 60, 56 and 76 clean, 30 steps from the middle
       at sf, and the sign-off catches it. Its ``spec:dnl`` entry waits for
       the linearity bench.
     - closed
   * - C4
     - With the order A far, B far, A centre, B centre, channel B's stepped
       hold starts from A's code and reads 0 ns.
     - medium
     - Every stepped hold follows the other channel's hold of a far end, 64
       periods in all.
     - The front end's settling bench, step 6a. The blocks' settling bench
       already steps each channel from both far ends to every code centre.
     - open
   * - C5
     - No setting of ``CLK``, ``PH`` or ``CAL`` closes both channels'
       sampling switches, so a DC sweep on the front end reads a floating
       gate.
     - medium
     - ``clock_gen`` gains ``TM``, which closes both sampling switches and
       selects the channel from ``PH``.
     - ``clock_test_mode`` counts the outputs off their rail in the test
       mode over the four states of ``CLK`` and ``PH``; ``signoff sim`` of
       ``clock_gen`` on the extracted cell reads 0 at the five corners and
       the four crossings, and ``clock_sample_delay`` holds the sampling
       edge with the test logic in place (0.552 ns at ss_hot against
       0.6 ns). ``tests/test_clock_gen.py`` runs the same count on a
       stand-in with one output wrong. The front end's DC sweep in the test
       mode comes with the linearity bench, step 6a.
     - closed

The cases S1 to S3 were found by reading the plan. S2 was run on the
comparator blocks, whose settling bench already approaches every code centre
from both ends. S1 and S3 need the ramp proof and the front end, which are not
built yet.
