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
     - Pending: row band_overlap needs the osc bench. Gain at typical is measured by the loop bench.
   * - 2
     - Five band decisions in 8 us leave one count worth 29 MHz, more than a band step.
     - serious
     - Each probe runs to a count difference of 2 or 1024 cycles; the closer of the last two bands is kept.
     - Pending: tq_bandcal and the logic bench are not built.
   * - 3
     - A loop railed one band off slips once in 195 to 497 cycles and still reads as locked; a second failure searches forever.
     - serious
     - Running count difference and DN sampled on ref; lock after 512 clean cycles; a second failure ends in FAIL.
     - Pending: tq_lockdet, tq_seq and the logic bench are not built.
   * - 4
     - div sampled on ref reads one level every cycle in lock, and the search walks away.
     - serious
     - A counter on div beside the MASH, crossed to ref in Gray code.
     - Pending: the counter and its crossing are not built.
   * - 5
     - The top bands overrun the dividers and the logic.
     - serious
     - tq_div2 4.2 to 5.6 GHz, tq_dv23cml 2.8 GHz, tq_dv23tspc 1.4 GHz, div timed at 7.0 ns.
     - Development decks of tq_div2 and tq_mmd at typical. The corner bench and the flow are pending.
   * - 6
     - The judged channels skip 2400.0 MHz and the IF offsets.
     - serious
     - Every MHz from 2400 to 2483 and 2483.5 MHz.
     - Pending: the model bench is not built.
   * - 7
     - An undithered MASH repeats every 8 cycles at a quarter fraction, with a -45 dBc tone at 13 MHz.
     - serious
     - The modulator input carries an extra LSB that is always 1, in tq_mash and in tq/mash.py.
     - tests/test_mash.py: RTL against the Python reference bit for bit for 20,000 cycles at 0.077, 0.25, 0.5 and 0.880.
   * - 8
     - The settling run shares the model's oscillator fit, so a wrong gain moves both alike.
     - serious
     - A second agreement row against the whole-transistor loop at typical.
     - Bench loop, row model_agreement_tt. Row model_agreement is pending with the settle bench.
   * - 9
     - The benches sum to 304 CPU minutes, and a whole-transistor run of lock windows may not end.
     - serious
     - The loop run starts locked, takes a 0.3 ns step and lasts 2 us.
     - Bench loop; its time is recorded in the closing note of each run.
   * - 10
     - A loop equation with N in place of the oscillator's 2N gives 1.8 MHz and 53 degrees.
     - serious
     - G(s) uses M = 2N with the oscillator's gain.
     - tests/test_loop.py: 1.0 MHz and 64 degrees for the first-cut values, and the N form rejected.
   * - 11
     - The pump node rides 0.15 V above vtune, leaving the up source 0.23 V at the top of the slow window.
     - minor
     - Icp within 2% from 0.25 V to vdd - 0.25 V.
     - benches/cp_dc.sp, a DC sweep of tq_cp across the window at typical.
   * - 12
     - Four tq_c2c at 0.7 mW make 2.8 mW, not 2.5 mW.
     - minor
     - Power table corrected to 13.8 mW.
     - Pending: row power needs the cycles bench.

Cases from a second review
--------------------------

A second reading of the plan gave four more cases. Each held for the plan as written. Only the third could
be simulated here, because the logic and the budget that the others concern are not built.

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
     - Pending: tq_lockdet is not built. The check at each corner with DIV 0.3 ns early and 0.5 ns late
       comes with it.
   * - 2
     - A CHAN write in LOCKED keeps the old band. Two 20 MHz hops at slow drive vtune toward 0.93 V, past
       the window, with no slip and no DN sample to end the lock.
     - serious
     - A CHAN write while enabled clears locked and restarts BAND_SEARCH once the word reaches tq_mash.
     - Pending: tq_seq and tq_regs are not built. The logic bench gets successive 10 MHz hops.
   * - 3
     - The spur budget models the pump by constant currents, so its charge is linear in phase by
       construction and cannot fold MASH noise, even where the pump compresses near the top of the window.
     - serious
     - The budget takes the pump's measured charge against phase error, 0.4 to 2.5 ns into tq_lf at both
       window ends. The pump's 2% range is aimed at vdd - 0.20 V.
     - benches/dev/cp_lock.sp and cp_alt.sp show the compression on the schematic at typical (52 and
       47 fC/ns at the two window ends against 67 fC/ns). The spur budget that must use it is pending,
       and so is the vdd - 0.20 V aim (mismatch 2.35% at typical, benches/cp_dc.sp).
   * - 4
     - The jitter estimate leaves out the pump, bias, filter and divider noise that dominates in band.
       The offset makes it worse, since UP conducts 15% of each cycle and Ioff always.
     - serious
     - .noise of pump (UP weighted by its on-time, Ioff continuous), bias, filter and dividers at each
       corner, each through its own loop transfer function, added into jitter_rms_ps.
     - Pending: tq/budget.py is not built.
