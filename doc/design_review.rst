Design review
=============

The findings below come from a review of the plan made before any circuit was drawn, against the
requirements and the plan alone. Each is a case that fails in the plan as first written, and each fix is
in the plan and in the design. A finding is marked pending where the bench that covers it is not built.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 28 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 60 MHz/V a band spans 26.4 MHz of a 25 to 27.5 MHz step in the slow window, so adjacent bands barely overlap.
     - serious
     - Oscillator gain of at least 110 MHz/V in every band (150 MHz/V nominal); Icp 67 uA and Ioff 10 uA keep loop gain and offset.
     - Bench osc at tt, slow and fast, row band_overlap: least overlap 80.8, 77.7 and 83.6%, gain 153 to
       289 MHz/V over every band (schematic).
   * - 2
     - Five band decisions in 8 us leave one count worth 29 MHz, more than a band step.
     - serious
     - Each probe runs to a count difference of 2 or 1024 cycles; the closer of the last two bands is kept.
     - Bench logic (model at the committed tables of tt, slow and fast): cases at 2400.0, 2441.75 and
       2483.5 MHz and 0.2, 0.3 and 0.45 of a step from a band, failures 0; worst residual 0.501, 0.450
       and 0.486 of a band step.
   * - 3
     - A loop railed one band off slips once in 195 to 497 cycles and still reads as locked; a second failure searches forever.
     - serious
     - Running count difference and DN sampled on ref; lock after 512 clean cycles; a second failure ends in FAIL.
     - Bench logic: a loop railed 3 MHz short never reads locked, a slip after lock sets lol, and a
       channel out of reach ends in cal_fail with locked low, at tt, slow and fast (failures 0).
   * - 4
     - div sampled on ref reads one level every cycle in lock, and the search walks away.
     - serious
     - A counter on div beside the MASH, crossed to ref in Gray code.
     - rtl/tq_divcount.sv. Bench logic runs ref and div at unrelated phases with a random phase at every
       probe; bench reset reads no unknown output (unknown_outputs 0); the flow's slack is pending.
   * - 5
     - The top bands overrun the dividers and the logic.
     - serious
     - tq_div2 4.2 to 5.6 GHz, tq_dv23cml 2.8 GHz, tq_dv23tspc 1.4 GHz, div timed at 7.0 ns.
     - benches/quad_range.sp divides at 4.2 and 5.6 GHz at every trim code at tt, slow and fast;
       benches/mmd_seq.sp at 2.8 GHz has no period off at the three corners and four crossings. The
       flow's timing of div is pending.
   * - 6
     - The judged channels skip 2400.0 MHz and the IF offsets.
     - serious
     - Every MHz from 2400 to 2483 and 2483.5 MHz.
     - Bench model: tq.budget runs all 85 channels at every corner; frac_spur_dbc -65.7, -59.7 and
       -64.6 dBc at tt, slow and fast (estimates, signoff sim runs of bench model).
   * - 7
     - An undithered MASH repeats every 8 cycles at a quarter fraction, with a -45 dBc tone at 13 MHz.
     - serious
     - The modulator input carries an extra LSB that is always 1, in tq_mash and in tq/mash.py.
     - tests/test_mash.py: RTL against the Python reference bit for bit for 20,000 cycles at 0.077, 0.25, 0.5 and 0.880.
   * - 8
     - The settling run shares the model's oscillator fit, so a wrong gain moves both alike.
     - serious
     - A second agreement row against the whole-transistor loop at typical.
     - Bench loop, row model_agreement_tt (18.1% at tt). Bench settle, row model_agreement: 10.7,
       10.4 and 7.4% at tt, slow and fast (signoff sim runs of bench settle at 71b17a5).
   * - 9
     - The benches sum to 304 CPU minutes, and a whole-transistor run of lock windows may not end.
     - serious
     - The loop run starts locked, takes a 0.3 ns step and lasts 2 us.
     - Bench loop at tt: 1859 CPU s in the clean-clone CI run of c269914, which took 2341 s in all;
       each bench prints its own CPU time.
   * - 10
     - A loop equation with N in place of the oscillator's 2N gives 1.8 MHz and 53 degrees.
     - serious
     - G(s) uses M = 2N with the oscillator's gain.
     - tests/test_loop.py: 1.0 MHz and 64 degrees for the first-cut values, and the N form rejected.
   * - 11
     - The pump node rides 0.15 V above vtune, leaving the up source 0.23 V at the top of the slow window.
     - minor
     - Icp within 2% from 0.25 V to vdd - 0.25 V.
     - benches/cp_dc.sp at tt, slow and fast: Icp within 1.16, 1.28 and 1.14%, up/down mismatch 1.13,
       1.46 and 1.08%.
   * - 12
     - Four tq_c2c at 0.7 mW make 2.8 mW, not 2.5 mW.
     - minor
     - Power table corrected to 13.8 mW.
     - Bench cycles, row power: 14.6 mW at tt for loop and quadrature path, over the corrected table's
       13.8 mW since the quadrature buffers were rebuilt for mismatch (listed as power_budget).

Cases from a second review
--------------------------

A second reading of the plan gave four more cases. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - tq_lockdet samples DN through the clock tree. In lock DIV follows REF by 0.52 to 2.36 ns, so a
       1 ns tree delay lands the sample on the reset pulse and healthy lock reads as a crossing, while a
       real crossing with DIV leading can fall before the sample.
     - serious
     - DN is sampled by a kit flop beside tq_pfd, clocked by ref ahead of the tree, and then retimed into
       tq_lockdet.
     - Bench dn_sample at tt, slow and fast (and slow_cold, fast_hot_low outside CI): early sample 1,
       late sample 0, no wrong sample; early margin 212, 179 and 234 ps. tq_lockdet retimes the sample on
       the falling edge of ref. cells/top/tq_analog.spice does not instantiate the flop yet (listed).
   * - 2
     - A CHAN write in LOCKED keeps the old band. Two 20 MHz hops at slow drive vtune toward 0.93 V, past
       the window, with no slip and no DN sample to end the lock.
     - serious
     - A CHAN write while enabled clears locked and restarts BAND_SEARCH once the word reaches tq_mash.
     - Bench logic: four 10 MHz hops up from 2420 MHz and three down from 2470 MHz, each written while
       locked, relock on the new channel at tt, slow and fast (failures 0).
   * - 3
     - The spur budget models the pump by constant currents, so its charge is linear in phase by
       construction and cannot fold MASH noise, even where the pump compresses near the top of the window.
     - serious
     - The budget takes the pump's measured charge against phase error, 0.4 to 2.5 ns into tq_lf at both
       window ends. The pump's 2% range is aimed at vdd - 0.20 V.
     - Bench model measures the charge at 17 leads from -0.5 to 3 ns into tq_lf at 0.35 V, vdd/2 and
       vdd - 0.35 V, and tq.budget runs the MASH through it at the lock voltage. The vdd - 0.20 V aim is
       not met (up/down mismatch 2.59% at tt and 3.88% at slow, benches/cp_dc.sp; listed).
   * - 4
     - The jitter estimate leaves out the pump, bias, filter and divider noise that dominates in band.
       The offset makes it worse, since UP conducts 15% of each cycle and Ioff always.
     - serious
     - .noise of pump (UP weighted by its on-time, Ioff continuous), bias, filter and dividers at each
       corner, each through its own loop transfer function, added into jitter_rms_ps.
     - Bench model: jitter_rms_ps 2.58, 2.78 and 2.41 ps at tt, slow and fast (estimates), of which the
       bias gives 1.98 ps and the pump 1.54 ps at tt.

Review of the first loop
------------------------

The first loop that locked at typical was then read as built, with short runs of the oscillator, PFD and
pump and the loop bench at other channels and corners. These are failures of the circuits and benches,
not of the plan. Every fix below has been simulated on the schematic; the figures are from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 28 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The pump ran from t = 0, so the loop was still moving by about 50 ps when it was stepped.
     - serious
     - The pump is enabled from the operating point with an early reference pulse ahead of every divided
       edge, the filter is preset with the locked charge and checked by a pre-run, and the step comes
       after 8 cycles within 10 ps. The pump cannot be enabled at the first periodic edge, because its
       current takes 87 to 106 ns to reach 98% after cp_en (benches/dev/cp_enable.sp).
     - Bench loop at tt: error before the step 7.6 ps over 8 cycles (figure prestep_error_ps).
   * - 14
     - The pump's charge a cycle had memory and fell from 12.9 to 2.2 fC between 0.40 and 0.60 V, and
       the loop ran 30% from its model.
     - serious
     - tq_cp rebuilt with gated steering, followers on the dummy and cascode gates from replicas. The
       loop's pump gain is the slope of the charge a cycle under the MASH's spread, measured behind the
       real filter.
     - Bench pump at three corners: charge at 0.40, 0.50 and 0.60 V -2.20, -2.55 and -2.87 fC with under
       0.05 fC of drift (tt). Bench loop, row model_agreement_tt: 18.1% at tt.
   * - 15
     - The varactor loaded vtune with 0.38 pF where C3 assumed 0.15 pF.
     - serious
     - tq_lf resized with the loads measured at each corner: C2 0.785 pF, R3 15 kohm, and the varactor
       (about 0.62 pF) as C3.
     - Bench pump: varactor load 614 to 624 fF and pump output 165 to 183 fF at the three corners. Row
       peaking waits for the model bench.
   * - 16
     - The two I/Q pairs sat 2.7 degrees apart under one trim.
     - serious
     - One buffer a pair, with a degenerated NMOS pair that compares the two divider outputs ahead of
       drivers that are AC-coupled and biased from their own outputs. Bench iq averages whole pairs of
       LO cycles, because the first MMD cell's kick repeats every second cycle.
     - Bench iq, rows iq_phase and duty at tt, slow and fast: best-code error 0.12, 0.18 and 0.15 deg, worst duty 50.35, 49.36 and 50.73%. Row iq_phase_mismatch: 1.26 deg at the worst of 8 seeds at tt.
   * - 17
     - The varactor's bulk was on vtune, which a substrate device cannot have.
     - serious
     - Bulk at vss, with the tuning bias on source and drain.
     - Bench osc at three corners.
   * - 18
     - The oscillator's gain ran from 34 to 296 MHz/V across the window.
     - serious
     - Two varactor sections on staggered biases.
     - Bench osc: 153 to 289 MHz/V over every band at three corners, overlap at least 77.7%.
   * - 19
     - The band bank's off switches turned on with the swing, and the oscillator deck stopped at fast and
       at the top channel.
     - serious
     - Off plates are lifted to vdd, and each switch's gate takes its bit.
     - Bench osc steps every band at three corners and four crossings. Bench loop ran at 2400.0 and
       2483.5 MHz (bands 15 and 23) outside CI with every deck completing. The 2483.5 MHz run read
       locked = 0, because its error before the step reached 13.6 ps, and stays listed (loop_top_channel).
   * - 20
     - The varactor bias followed the logic's enable, so vdd pushed the oscillator by about 185 MHz/V.
     - serious
     - The bases take a filtered reference from tq_bias, and en only switches it.
     - Bench osc: at most 1.6 MHz for vdd +-5% at every corner. vdd_osc still pushes by 75 to 120 MHz/V
       (benches/vco_point.sp), so it must come from a clean regulator.
   * - 21
     - The first 2/3 cell was a clock receiver in front of TSPC logic, not CML.
     - serious
     - tq_dv23cml in CML latches with CMOS control and output; the dummy on Q is the same cell.
     - benches/mmd_seq.sp at 2.8 and 2.45 GHz at three corners, bench iq and bench cycles at three
       corners.
   * - 22
     - tq_div2 stopped at slow 5.6 GHz with trim codes 16 and 31.
     - serious
     - The trim moved from the outputs to the slave's clock gates.
     - benches/quad_range.sp: 32 of 32 codes divide at 4.2 and 5.6 GHz at tt, slow and fast.
   * - 23
     - The loop bench took about 58 CPU minutes and CI ran to 95 minutes.
     - serious
     - The loop starts locked from a checked preset and ends 0.36 us after the step. Sources drive its
       static inputs, and the short benches run at nice 10 so that the loop keeps a core.
     - Bench loop at tt: 1859 CPU s in the clean-clone CI run of c269914, and that CI run 2341 s. The
       plan's smaller budgets for osc, pump, iq and cycles are still missed (listed as bench_cpu).
   * - 24
     - vtune carried 61 mV p-p, 24 mV of it at twice the oscillator's frequency, and the window was
       judged on it.
     - minor
     - The window is judged on vtune averaged over a reference cycle, and the ripple is printed.
     - Bench loop at tt: ripple 4.3 mV at fref and 20.1 mV at 2 fvco. Bench pump prints the
       tones at each corner.
   * - 25
     - Band 16 lay at or below band 15, so the search's first decision could pick the wrong half.
     - minor
     - A unit-based bank with the MSB's switch matched to its weight.
     - Bench osc: least band step 15.7, 15.5 and 15.4 MHz at tt, slow and fast.

Logic and model against the measured circuit
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 28 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - tq_mash carried bench-only preset ports, a 63-bit multiplexer in the path that div must close.
     - minor
     - The product's ports are div, rst_n, nint, frac and p; the co-simulation wrapper writes the preset
       state by hierarchical assignment as reset releases.
     - tests/test_mash.py and tests/tb_mash_cosim.sv: the old and new wrappers give the same sequence
       over 60 runs of 6000 edges; benches/mash_cosim.sp matches tq/mash.py from edge 100000.
   * - 27
     - The final pair of the search was chosen on a timing that depends on the probe's start phase.
     - serious
     - The pair is timed from the first change of the count difference in the decided direction to the
       third, and the band not yet timed is probed again.
     - Bench logic with a random phase at every probe: channels 0.2, 0.3 and 0.45 of a step from a band,
       three runs each, at every corner; worst residual 0.501 of a step at tt.
   * - 28
     - Probes started before the held vtune had settled.
     - serious
     - hold from reset until RELEASE with cp_en low, a counted wait of 441 ref cycles (5.3 times the
       0.791 us hold time constant at slow, bench model) before the first probe, and rst_n released
       synchronously to ref and to div.
     - Bench logic: power-up and a loss of lock at each rail with the hold's RC; bench reset.
   * - 29
     - The band chosen at vdd/2 may leave too little range for temperature drift.
     - serious
     - Drift measured at each corner and the range left on each side printed.
     - Bench model: -2.9, -3.8 and +2.1 ppm/K; range left 18.3, 18.2 and 18.0 MHz against a drift under
       0.7 MHz at the LO. Bench logic: drift ramps to 85 C and to -40 C. tq_coil has no drift of its own.
   * - 30
     - A loop railed short read as locked, and a loss of lock at a rail returned to the same band.
     - serious
     - Lock needs vtune inside the window (vt_high and vt_low from a window monitor); a loss at an edge
       steps the band toward it, a step that does not lock is followed by a search, failed attempts are
       counted and cleared after 65536 clean cycles.
     - Bench logic: railed 3 MHz short, losses at each rail (one and two bands), two losses 1 ms apart
       and the drift ramps. The monitor's transistor cell is not built (listed).
   * - 31
     - Chord slopes and constant pump currents hid the loop's limits.
     - serious
     - The oscillator table at 9 levels a band from a physical fit with each bank bit's weight, pump
       currents against output voltage, the measured charge curve, vtune clamped at the pump's
       compliance; peaking from local slopes over the reachable vtune.
     - Bench model: peaking_db 0.75, 1.08 and 1.01 dB at tt, slow and fast (estimates) with local slopes
       of 114 to 344 MHz/V in the window.

Review of the corners, the logic and the model
----------------------------------------------

The project was read again after the corners, the logic and the model landed, with short runs of the
oscillator at five corners and runs of bench loop, bench iq and bench pump at other channels, seeds and
corners outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 28 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - Bench logic read committed parameter tables whose header named a commit that nothing compared.
       With the offset sink's fault applied, bench model's fresh tables never locked while bench logic,
       on the old slow table, read failures = 0. model_locked was printed but judged by no row.
     - serious
     - Each table carries a sha256 digest of the cells, the model decks with what they include, and
       tq/modelbench.py, and bench logic fails when a table's digest differs from the tree's. Row
       model_lock judges the model's lock at every corner, and bench model prints the sequencer's hold
       wait over the corner's measured hold time constant (row hold_wait_ratio, at least 5.3).
     - Rows model_lock and hold_wait_ratio (bench model); fault_offset_sink_lock fails model_lock;
       tests/test_logicbench.py rejects a table made from another tq_cp, and tests/test_modelparams.py
       holds the digest to its sources.
   * - 33
     - The jitter budget added each pump and bias device's noise as D times its UP-on density plus 1 - D
       times its UP-off density. The shared 10 uA chain moves Iup and Ioff together, so its flicker
       nearly cancels over a cycle in lock, and the sum overstated it by about 31 dB at slow. Flicker of
       an UP-only device was weighted by D instead of D squared, and the reset state was missing.
     - serious (for the estimate)
     - tq.budget combines each device as a signed amplitude over the three states of a cycle (UP on, both
       on for the reset width, UP off), the sign from the device's transfer to the output current in that
       state. Flicker is weighted by the duty squared and white noise by the duty.
     - tests/test_budget.py: a shared noisy reference under Iup and Ioff gives about zero in band, an
       UP-only mirror scales as D squared, and the real tt pump deck's devices follow both. Row jitter
       (bench model, estimate).
   * - 34
     - Benches loop and settle judged lock on the error less the mean of the run's last 8 cycles, so a
       run that ended 100 ps, or a whole period of I, from its pre-step offset read locked = 1. The runs
       ended 40 ps (2440 MHz) and 68 ps (2400.0 MHz) short of the old offset at tt.
     - serious
     - One judgement for both benches: the error is taken from the offset held over the 8 cycles before
       the step, it must come within 20 ps and stay there for 8 cycles to the end of the run, and the run
       must last until the linear model has done the same, because the type-2 loop overshoots after its
       first return (+28 ps at 0.51 us, back inside 20 ps at 0.94 us after the step at tt and 2440 MHz).
       Bench settle runs 1.5 times the model's settling time plus the hold count. The start of bench loop
       was traced as the cause of its lag behind the model: the pump-off pre-run left the lock voltage
       7 mV high, and a pre-run now corrects it.
     - tests/test_loop.py: a tail 100 ps from the offset gives locked = 0, a response inside 20 ps for
       the hold count gives 1. Row lock_settle at tt, slow and fast. Row model_agreement_tt 9.40% at tt
       (18.05% before). Row lock_tt stands in signoff/pending: the run that 35 CPU minutes allow ends
       0.49 us after the step, before the model settles.
   * - 35
     - Bench loop predicted its static lead once from the oscillator deck's leak and the charge deck's
       parabola and never corrected it; at 2483.5 MHz it was 14 ps off and the error drifted 13.6 ps in
       the hold window. The leak was read during the oscillator's start-up.
     - serious (for the bench)
     - The pump-on pre-run corrects the static lead from the charge that C1's and C2's currents show
       against the charge deck's parabola, with the charge deck run on the same MASH sequence. The leak is
       read from 48 to 60 ns, after start-up.
     - Bench loop at tt outside CI: static lead measured against predicted 1.2, 3.7 and 0.9 ps at 2440,
       2400.0 and 2483.5 MHz, error before the step 2.3, 1.8 and 4.2 ps (6e05cb5).
   * - 36
     - The oscillator's base bias followed the MOS thresholds while the core's Vbe moved the other way,
       so before start-up the tail sat at 36 mV at fast and 74 mV at fast_hot_low and the start-up
       current at fast was 56% of typical.
     - moderate
     - vb is one npn13G2 Vbe above vss plus a resistor drop, with a PMOS diode taking the follower's
       Vsg out again. The tail keeps 0.18 to 0.22 V at seven corners and crossings before start-up.
     - Bench osc prints tail_dc_v and startup_ns at every corner (CI) and at the crossings
       (Corner crossings, Results); benches/dev/osc_bias.sp at seven corners (design notes).
   * - 37
     - Bench settle took the divider's delay from a development deck and its states file, and scaled the
       filter with R1 and C1 parsed from another development deck, so an edit to either could move rows
       lock_settle and model_agreement. The datasheet cited three development decks.
     - moderate
     - Decks that a row, a datasheet figure or a bench script reads are in benches/ (mmd_seq.sp and its
       states, pfd_reset.sp, vco_point.sp, quad_range.sp, quad_power.sp, mash_cosim.sp and the runner
       benches/run), and the filter's values come from cells/tq_lf.spice. benches/dev/ keeps the others.
     - tests/test_tree.py: no file under tq/ or benches/ outside benches/dev/, no make rule, no command
       of a configuration and no line of the datasheet names benches/dev, and every bench path that they,
       the README or signoff/pending name exists.
   * - 38
     - The deck runner's failure detection had no test, so a regression in its patterns would let a
       failed measure or a nan into a figure.
     - moderate
     - tq.spice fails on a failed measure, a stopped time step, a non-zero exit, a file that could not
       be opened, and a nan or infinite figure, and the last value printed under a name wins.
     - tests/test_spice.py on logs recorded from ngspice runs (tests/cases/ngspice_*.log).
   * - 39
     - The band search cannot meet the 15 us lock-time stretch. Half a band step from a channel leaves an
       error of about 0.2%, so the timed probe takes about 12 us and the re-probe about 9.6 us after the
       hold's 4.2 us, and the 512-cycle lock count comes on top.
     - minor (stretch)
     - Taken up by the plan after the specification is built: one timed probe decided at half the
       measured step, a faster prescaler output counted for the last bits, or a stop one band away that
       the window monitor steps, and a lower-impedance precharge to shorten the hold.
     - Row lock_time (stretch, bench model) stays missed and listed as lock_search_time. A tq_bandcal
       unit test at a known error expecting 2/e +- 1 cycles and the logic bench's cycles of each probe
       come with the fix.
   * - 40
     - Bench pump drives DIV from a file of edges through 200 ohm and a kit buffer at a held lead, a
       block bench, but the configuration said that it ran in lock on the running oscillator.
     - minor
     - The configuration, tq/pumpbench.py, benches/pump.sp, the pump's block notes and the datasheet say
       that DIV comes from a file at the measured lead. Bench loop prints the reference spur from its
       own vtune tone at fref and the measured gain as a reported cross-check.
     - Bench pump's text; bench loop at tt, figure ref_spur_loop_dbc, beside row ref_spur.
   * - 41
     - The crossings' reference spur came from older cells, and bench pump's figure moved by 1.3 dB
       between two runs of one deck, because the tone was read from 32 samples a reference cycle and
       the 2fvco ripple folded near fref, and direct runs had no seed for trrandom.
     - moderate
     - The tone is the exact integral of the piecewise-linear waveform under a Hann window over whole
       reference cycles, direct runs carry the nominal seed, and a drawn C3 of 0.5 pF moves the third
       pole from about 16 to 9 MHz.
     - tests/test_measure.py: a 5 mV tone at fref beside a 25 mV tone at 2fvco on uneven time points
       reads 5 mV within 0.2 dB. Row ref_spur_fast_hot_low (max -51 dBc) in the project's
       configuration; bench pump at the four crossings in Corner crossings, Results.
   * - 42
     - Bench osc and the model measured the oscillator with tq_div2 alone as load at trim code 0, the
       loop with tq_quad, the MMD's first cell and trim 16, and no bench or model had the trim's pull.
     - moderate
     - One load subcircuit (benches/osc_load.spice) in every oscillator deck. lo_min is read at trim
       code 0 and lo_max at code 31. Bench model measures the pull at five codes and the model applies
       it. Bench loop's tuning takes band 31 or 0 where no band brackets the target, as the search does.
     - Rows lo_cover_low and lo_cover_high at the trim ends, trim_pull_mhz (bench osc, CI); logic
       bench case skew_writes_locked at each corner's table; tests/test_loop.py for the end bands;
       bench loop at slow and 2483.5 MHz outside CI (datasheet).
   * - 43
     - The loop's oscillator deck stopped the time step at fast during start-up, so bench loop at fast
       ended after one retry at reltol 1e-3.
     - serious (for the corner runs)
     - The rf varactor model's non-quasi-static charge was the cause. The varactors use the
       quasi-static model, and the fixed tank capacitor holds band 19 at tt. This model tunes about
       20% less than the rf model and has no gate resistance.
     - make startup: every band at three tuning voltages at fast and fast_hot_low in the loop's
       oscillator deck, outside CI (Corner crossings, Results); bench loop at fast outside CI with its
       retries printed.
   * - 44
     - The trim's range was short on one side, and one mismatch sample of eight ran off its end at
       1.94 deg. The pairs of a sample sat up to 1.6 deg apart, which no common trim removes.
     - serious
     - The balance was cut to about 13 LSB and the trim switches halved, which centres the range on
       the untrimmed spread. The LO buffers' inverters are four times wider, which brings the pair split
       from 1.54 to 1.12 deg sigma. Bench iq waits 6.5 ns after each code step, and the trim switches
       take their gates through 27 kohm, so a code step no longer costs the divider a cycle at
       slow_cold. The range stays short of +-4.5 deg and its steps are uneven (listed as
       iq_trim_range); two attempts with bridged capacitors are in the design notes.
     - Bench iq prints best_code_from_low and best_code_from_high. make iq-seeds: 30 seeds of our own
       at tt, outside CI (design notes). Rows iq_phase_mismatch and duty_mismatch at signoff's 8 seeds.
       Bench osc checks every divided period, at the corners and the crossings.
   * - 45
     - ngspice lowercases a d_cosim model's sim_args, so from a run folder whose path has capitals the
       MASH's file was not found, the deck ran on with p held at 0, the divider stayed at 16 and bench
       loop printed only locked = 0.
     - serious
     - The co-simulation is compiled into the run folder under a lowercase name that the deck names
       relatively, a sim_args entry that lowercasing would change is refused, any deck whose log says that
       a file could not be opened fails (and a hung ngspice is ended), and each co-simulated run checks
       that the divider's modulus moved.
     - tests/test_spice.py: a short co-simulated deck run from a folder with capitals, the recorded
       "Unable to open input file" log, and the modulus check on a known and a stuck sequence. Benches
       loop, settle and cycles call the modulus check.

Review of the judged figures and the oscillator under load
----------------------------------------------------------

Figures here are from development runs on the schematic (model where marked), before the clean-clone
CI run of this code.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 28 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - The divided edge out of tq_dv23cml moved with the modulus: 2.98 ps at tt and 11.70 ps at slow
       over the MASH's moduli 20 to 27 at 2483.5 MHz, a timing error that the MASH drives and that no
       model carried.
     - serious
     - div is retimed on I by a master-slave flop on m with its own clock amplifier, biased through a
       filtered copy of ib, and the m device sits below p in the q master. Spread 0.23, 0.74, 0.26 and
       0.29 ps at tt, slow, fast and slow_cold. The model, tq_phase.va and the budget carry the delay
       measured at each modulus.
     - Row mmd_edge_spread (bench mmd_edge, every corner, and a crossing run); bench model's
       div_modulus_delay_s; the budget's source "modulus" and its unit test. Bench loop at slow and
       2483.5 MHz, outside CI, on the retimed cell (cells of af33ee8): locked, with the error before the
       step within 3.7 ps. On the final cells that run stopped in its preset (loop_slow_top_channel).
   * - 47
     - The skew trim cannot cover the mismatch spread at slow, and less after extraction.
     - serious
     - Not yet mended. tq_div2 is drawn (layout/tq_div2.py) with the trim bank and its balance as
       mirror images, and on the extracted divider the trim spans -2.48 to +2.90 deg at tt against
       -2.90 to +3.07 deg on the schematic. Screens of capacitors on one latch and a current-steered
       offset between the clock nodes are recorded as attempts 3 and 4 in the design notes. The
       offset was linear at each corner but was not kept, because the specification has switched
       capacitors.
     - Row div2_quadrature in signoff/div2.toml (bench div2 on the extracted divider, every code) and
       fault_trim_latch; iq_trim_range stays listed.
   * - 48
     - The range was centred on the varactor's quasi-static model, 30% below the kit's RF model.
     - serious
     - The varactors use rfmode=1, the fixed capacitor and bank are re-centred, and every end keeps
       1% of the oscillator frequency at the three corners and four crossings. The varactor sections
       were then cut to 12 and 15 units for the peaking row. The loop decks keep rfmode=0 with the
       units scaled by 1.306 to the RF model's capacitance, and state their measured gap.
     - Rows lo_cover_low, lo_cover_high and band_overlap (bench osc on rfmode=1); crossings in the
       oscillator block notes; osc_deck_gap listed.
   * - 49
     - Bench loop locked at tt on band 19, where the table selects band 17.
     - moderate
     - Bench loop runs the table's band and voltage, with its channel moved to the deck's frequency
       there, and fails when the bands differ. The table's own gain was 13% low at band 17 and is now
       read level by level.
     - Bench loop's band_table and band_run; tests/test_loop.py; tests/test_modelbench.py for the
       table's gain.
   * - 50
     - The tables' digest left out the corner headers, the measurements and the kit's models.
     - moderate
     - The digest covers tq/spice.py, tq/measure.py, tq/modelparams.py, the kit's model libraries and
       standard cells, and the plot scripts check it.
     - tests/test_modelparams.py and tests/test_plots.py.
   * - 51
     - Two signed rules of the judge and seven budget terms had no failing test.
     - moderate
     - Cases for an unsettled model, 5 against 8 held cycles, the divider's white edge jitter, the
       oscillator's quarter and high-pass, the kick charge and the stage jitter.
     - tests/test_loop.py and tests/test_budget.py; each listed change, made to a scratch copy, failed
       at least one of them.
