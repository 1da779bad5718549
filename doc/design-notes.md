# Design notes

Each note below is a design failure met while building the first loop, with its cause and fix. Figures are from schematic runs at typical unless a note names another corner. The block descriptions and their results are in doc/blocks/.

## Oscillator and coil
- An AC sweep of the rfmode NMOS showed that a gate on the tank (1.5 V) stays in strong inversion over
  the whole window, so it would barely tune. We moved the gates to the AC-coupled base nodes, whose DC
  the divider sets.
- The accumulation side of the rfmode NMOS shows only 10 to 14 fF per 10 um2 with a Q of 1 to 4 at
  4.9 GHz, so it cannot tune. Only the inversion step is used.
- An NMOS switch with its gate on the bit adds capacitance for a high code, which is the wrong sense, and
  PMOS switches leave the plates floating. The sources now sit on the bit lines with the gates at vdd.
- The first bank had no fixed capacitor and ran at 7 GHz. A fixed 0.63 pF now centres band 16.
- With the bases at vdd the varactor step sat near vtune = 0.85 V, and the gain was 50 MHz/V at the
  bottom of the window. A divider puts the bases near 0.98 V, which leaves the tail 0.16 V at rest and
  0.33 V in oscillation.
- The base time constant (6 kohm, 2 pF) is about 12 ns, and a step in vtune moves the base bias through
  the varactor charge. Gains read 4 ns after a step were wrong by up to a factor of two. The gain deck now
  waits 25 ns after each step of 0.125 V and alternates its direction from band to band, and the band
  table steps vtune only twice.
- Turning the pair on from en pulls the tail out of triode, and the charge through the tail gate lifts
  ib by 45 mV. The current reaches 4.9 mA at 50 ns and settles with a time constant of about 30 ns on the
  10 uA diode (3.4 mA at 100 ns, 3.06 mA at 400 ns). The tuning decks therefore start with en high from
  the operating point. Band search must wait at least 300 ns after the oscillator is enabled, or the
  first probes read a frequency that is still falling.
- A 3 pF base coupling capacitor with a 10 kohm divider gave a slightly flatter gain but a start-up of
  78 ns. It is now 1.5 pF with a 6 kohm divider.
- The varactor was one instance of 90 fingers. The kit's rf model gives every instance a fixed gate
  resistance of 40 ohm (rgo), so an AC run of the device alone showed a Q of only 3 to 5 at 5 GHz.
  Split into m=30 instances of 3 fingers, the same area gives a Q of 27 to 53. Each section is now
  split with m.
- With the bulk moved to vss, the body effect pulled the inversion step about 0.1 V down. With the
  gates on the bases (vb near 0.94 V) the first sweep of the osc bench at tt read 250 to 317 MHz/V in
  the lower half of the window and 88 to 193 MHz/V in the upper half, and a 9-point run of band 0
  fell to about 60 MHz/V at 0.79 V. vb cannot rise much, because it must regulate from vdd = 1.08 V
  at slow. The varactor now sits in two sections on gates of their own, coupled from the tank: one
  biased at 0.82 of vb, centred near the bottom of the window, and one between vb and vdd_osc,
  centred near the top. Two sections whose steps sit at the window ends gave 163 to 218 MHz/V over
  band 0 at tt (benches/dev/vco_tune.sp with ideal gate biases), where a second section at 1.25 V next
  to the base section still peaked at 310 MHz/V in the middle.
- The first base reference was a diode NMOS over an rppd fed with 20 uA. Its 25 kohm source could not
  hold vb against the base current: vb fell by 40 mV over 60 ns after start-up and the frequency crept
  by 17 MHz. A flipped PMOS follower now gives a low source impedance.
- The follower's gate first came from a drop of 10 uA in rppd, fed from the shared PMOS gate of
  tq_bias. That gate takes about 30 ns to settle after en, and vb reached its value only after 80 ns.
  The gate now reads the iref diode through an RC that iref keeps charged with en low, and vb settles
  within 10 ns.
- The follower (2 um by 1 um) needed more Vgs than vdd left it, and vb went to vdd. At fast the shunt
  PMOS then carried so little current that the follower was left 0.06 V and vb followed vdd by
  0.3 V/V, because the high varactor divider pushes about 60 uA into vb. The follower now sinks
  60 uA, the shunt device is 12 um by 0.5 um and the follower 40 um by 1 um. vb moves by 0.05 to
  0.1 V/V with vdd over 1.08 to 1.32 V (DC runs of tq_bias with tq_vco, every corner).
- The oscillator first started 122 ns after en (benches/dev/vco_point.sp, tt). ib_vco came from the
  shared PMOS gate and charged the 315-unit tail gate (about 6 pF) with 10 uA. ib_vco now has its own
  40 uA copy of iref and the tail 84 short units of 4 um by 0.5 um (about 1.6 pF), and the swing reaches
  0.8 Vpp 20 ns after en.
- The varactor gate biases first had 6 kohm dividers with 2 pF, and after en the frequency crept for
  about 150 ns while they charged. The dividers are now 2.4 kohm with no capacitor.
- The first bank pulled the off plates from the bit line itself. With 2 kohm drivers, b3 took 4 ns to
  switch, because the bit line also charged the plates through its pull resistors. A local PMOS on each
  bit now drives the pulls.
- When a bit turns off, its plates charge to vdd through 30 kohm with about 1 ns, and the junctions of
  the off switches keep the frequency creeping after the step, by about 25 MHz for the MSB. The bench
  gives a step that turns bit k off k times 0.7 ns more before reading it.
- Reading each step over its last 1.2 ns, the osc bench first returned vtune to mid after the sweep
  and then stepped vdd. The varactor gates were still settling from the vtune move, and the pushing
  read -2.7 MHz at tt, against -0.4 MHz from a 20 ns phase in benches/dev/vco_point.sp. The sweep
  now ends at mid and steps vdd at once.

- The base reference followed the MOS thresholds while the core's Vbe moved the other way, so before
  start-up the tail sat at 36 mV at fast and 75 mV at fast_hot_low, and the core drew 1.33 mA at fast,
  54% of typical (benches/dev/osc_bias.sp, DC, band 16 at vdd/2). vb now sits one npn13G2 Vbe (Nx=1,
  30 uA) above vss plus the follower's 60 uA through 2.4 kohm, and a PMOS diode at a sixth of the
  follower's current density takes the follower's Vsg out again. The tail keeps 0.18 to 0.22 V at all
  seven corners and crossings before start-up, with 0.87 to 1.08 of the typical start-up current. We
  chose about 0.2 V rather than 0.15 V, because the stiffer vb no longer rises in oscillation, and with
  0.16 V the swing at slow fell 9%.
- The loop's oscillator deck stopped the time step at fast during start-up (band 19 at 0.63 V at
  5.6 ns, "trouble with xvco.xqp" after the retry). The swing overshoots to 2.4 to 2.75 Vpp differential
  against 1.4 to 1.5 Vpp settled, and Newton failed at vtune, at a varactor gate or at a core HBT. The
  new bias alone did not help, nor did moving the tail capacitor, the base resistors or a decoupling
  capacitor on vtune. The deck runs through with the varactor on the kit's quasi-static model
  (rfmode=0), with gear, or at reltol 1e-3, so the rf model's non-quasi-static channel charge is the
  cause. The varactors now use rfmode=0, and the fixed tank capacitor went from 20.4 to 20.73 um a side
  to hold band 19 at tt. The quasi-static model also leaves out the rf model's gate resistance (40 ohm
  an instance). We put it back as a resistor beside each section (2.35 and 1.9 ohm), but the operating
  point of bench pump's oscillator deck at tt then read a singular matrix at the varactor's internal
  gate node (CI run of 45c4acc), so the resistors went again. The tank's loss, and with it the
  oscillator's share of the jitter estimate, is therefore somewhat optimistic. The quasi-static varactor tunes about 20% less at tt (bench osc's least gain 140
  against 166 MHz/V in the low half of the window) and loads vtune about 16% less. Every band then
  started at three tuning voltages at fast and fast_hot_low at the deck's reltol of 3e-3 (make startup,
  Corner crossings, Start-up at the fast corners).
- Bench osc and the model's oscillator deck loaded tq_vco with tq_div2 alone, its outputs on 20 fF and
  its trim at code 0, while the loop's deck loaded it with tq_quad, the MMD's first cell and trim 16. At
  slow and vdd/2 band 31 read 4992.3 MHz in bench osc and 4959.6 MHz in the loop's deck. Every
  oscillator deck now loads it through one subcircuit (benches/osc_load.spice).
- The skew trim pulls the oscillator through the divider's clock: from code 0 to 31 by 10.9, 9.5 and
  11.7 MHz at tt, slow and fast in band 16 at vdd/2, and 10.7 to 14.3 MHz in band 31 at the top of the
  window (bench osc, schematic, CI run of 8a10efd). lo_min is read at code 0 and lo_max at code 31,
  their worst ends.
- One load did not close the gap between the loop's oscillator deck and the other two. In the CI run of
  8a10efd band 19 at tt and 0.6 V reads 4873.6 MHz in the loop's deck, 4911.0 MHz in the model's table
  (both at trim 16) and 4920.0 MHz in bench osc (trim 0), and band 31 at slow and 0.57 V reads 4954.9,
  4992.0 and 4999.7 MHz. The trim explains about 8 MHz. The cause is the time step: the trapezoidal
  rule reads an LC oscillator low by about (w h)^2/12, 0.79% at the loop decks' 10 ps and 0.13% at the
  4 ps of bench osc and the model's decks. The loop's deck at tt read 4873.6 MHz at 10 ps, 4909.2 MHz
  at 4 ps, 4873.5 MHz read at 200 ns instead of 24 to 58 ns, and 4877.5 MHz with vtune driven through
  1 kohm in place of tq_lf (development copies of the deck in build/, band 19 at 0.6 V). Bench loop tunes
  from its own deck at its own step, so its lock voltage is self-consistent, but its oscillator runs
  about 0.66% below the model's table.
- Bench loop now hands its step to the oscillator deck too, which had kept its own 10 ps default. A
  finer step closes the gap: band 19 at 0.6 V at tt reads 4905.4 MHz at 5 ps (0.12% below the table) and
  4900.7 MHz at 6 ps (0.21%), against 4873.6 MHz at 10 ps (development runs of benches/loop_osc.sp, tt).
  But bench loop at 5 ps, run long enough for lock_tt, took 2213 CPU s at tt, past its 35 minutes, and a
  run at 6 ps read 1.53 CPU s a simulated nanosecond with other runs on the machine and was on course for
  about 2450 s, so it was stopped. The loop decks stay at 10 ps, and the gap stays listed
  (osc_deck_gap).
- The highest LO at code 31 was first read from a step at the end of bench osc, band 31 at the top of
  the window after the supply steps, held for 12 ns. At tt it read 5208 MHz and was still rising by
  0.35 MHz/ns, against 5224 MHz for the same band read in the sweep about 45 ns after its vtune move.
  Band 31 at the top is now read at codes 0 and 31 back to back inside the sweep's top row, so both
  share the same vtune history, and the reading after the trim's return agrees within 0.2 MHz.
- The vtune moves of bench osc settle for 12 ns, and band 16 still climbs 0.45 to 0.6 MHz/ns 13 ns after
  the move to the top (tt), so the first bands of each row read a few MHz low. That touches the gain and
  overlap figures, not the range rows, which are read late in their rows. Not changed yet.
- The range had been centred on the quasi-static varactor, which has about 30% less capacitance than
  the kit's RF model. Bench osc with rfmode=1 on the old sizes read the top of the range at 2493.3 MHz at
  slow and the bottom at 2338.7 MHz at fast (development runs on the cells of 54957ca with rfmode=1), so
  the top kept only 9.8 MHz above 2483.5 MHz. The varactors now use rfmode=1 by default, the fixed
  capacitor went from 20.73 to 20.3 um a side and the bank's plates from 3.93 to 4.03 um (24 to 25 fF).
  We sized both from a fit of the tank capacitance to the bands of those runs (1/f^2 is linear in the
  band within 1.6 fF), and the new tables landed within 2 MHz of the fit at slow and fast. Each end of
  the range now keeps at least 1% of the oscillator frequency beyond the specification's range at every
  corner and crossing, as an allowance for the drawn tank (Oscillator block notes, Results).
- On rfmode=1 the loop's oscillator deck stopped the time step at fast (band 19 at 0.63 V): at 3.0 ns on
  vtune with the trapezoidal rule at 10 ps and reltol 3e-3, and at 2.8 ns on tq_bias's npn13G2 diode at
  reltol 1e-3. Gear at 10 ps ran through in 86 CPU s against 34 s for rfmode=0, but gear at that step
  also reads the quasi-static oscillator 2.5% low (4949 against 5074 MHz). The trapezoidal rule at 4 ps
  runs rfmode=1 through (66 CPU s) and reads 5048 MHz against 5116 MHz on rfmode=0 at 4 ps (development
  runs of benches/loop_osc.sp, fast). The loop decks, benches/loop_osc.sp and benches/loop.sp through
  tq_analog, therefore pass rfmode=0, and make startup runs the loop's oscillator deck on rfmode=1 at
  4 ps.
- Bench osc on rfmode=1 then failed at tt and fast_dev_slow_rc on a singular matrix in the operating
  point (at xload.xquad.xdiv.gp and at xvco.vla), although gmin stepping went on to find the point. The
  cause is the first plain Newton step from zero volts, in which an npn13G2's self-heating node goes to
  NaN ("The temperature limiting function received NaN"). It happens on both varactor models and at
  every corner. With self-heating off in all three npn13G2 the NaN is gone, and with it off in the core
  pair alone or in tq_bias's diode alone it stays (development operating points at tt). The node at
  which the NaN surfaces as a singular matrix depends on the matrix, so the explicit gate resistors
  beside the quasi-static varactors, which tripped it in bench pump's oscillator deck at tt, were not at
  fault. Every deck with tq_vco on rfmode=1 now sets noopiter, so the operating point starts from gmin
  stepping. At all seven corners and crossings that gives the same point to 1e-10 V with no singular
  matrix. The kit's RF model has its own gate resistance (rgo, 40 ohm an instance, and rshg), so no
  resistor is added beside the varactors.

## Quadrature path
- The first latches carried 5 to 6 um devices and never regenerated. The lv NMOS gives only about
  85 uA/um at 0.75 V, so gm times the load stayed below one. We widened every pair to 12 um.
- A perfectly symmetric deck sits at the metastable point forever. The dev decks set an initial
  differential on ip/in.
- One switch between two series caps (qp to switch to qn) leaves the switch channel with no DC path.
  Gate leakage lifted it to 1.09 V in the operating point, so the switch never turned on. Every bit now
  has a switch to vss on each side.
- Caps on one side only (bits alternating between qp and qn) gave a non-monotonic trim, because the
  latch loop is nonlinear and the asymmetric load changes the rise and fall differently.
- Inside the divider the trim moves Q very little (about 0.05 deg per fF at 4.9 GHz). The loop of two
  latches pulls itself back toward quadrature. Caps on the slave's tail, track or hold nodes were
  weaker still, and isolating the caps behind series rppd cost the loop so much gain that it stopped
  at slow 5.6 GHz. The trim works at the LO outputs (0.25 deg a step) because the buffers turn the
  change in the waveform of Q into delay.
- With a tail current source under the clock pair, the stack of tail, clock pair, data pair and load
  left 0.1 to 0.15 V across the tail at 1.14 V. We removed the tails and bias the clock gates from the
  replica instead.
- A diff-pair and mirror buffer gave 55% duty, because the mirror delays one edge only. Two inverters
  after a self-biased stage gave 73% duty when the driver's ratio differed from the first stage's, since
  the first stage did not reach the rails. Three stages with equal P/N ratios fixed it.
- The review's I/Q figures (-1.66 and +1.03 deg at code 16) came from two edges eight LO cycles
  apart. The first MMD cell divides I by two, so its kick on ip and in repeats every second LO cycle,
  and two edges of the same parity see only one half of it. Averaged over an even number of cycles the
  same buffers read -0.45 and +0.01 deg at tt (ideal 4.9 GHz drive, 22 ns). Bench iq averages whole
  pairs of cycles.
- Pseudo-differential buffers (a self-biased inverter on each input, cross-coupled keepers of a quarter
  of its size) held each other at slow, and the outputs swung only 0.7 to 1.1 V. With longer keepers
  (0.5/1 um at l = 0.3 um) the pairs still sat 0.45 deg apart at tt, since most of that split was
  already in the divider's own outputs, and two fronts on every divider output loaded it so much that
  it stopped dividing at slow 4.9 GHz.
- A DC-coupled NMOS pair with a tail in front of the inverters gave 65% duty at tt. Its output sat
  25 mV above the next inverter's threshold with only 0.4 V of swing, and every inverter after it
  added to the error. Stages biased from tails or AC-coupled between every inverter lost a third of the
  swing at each coupling, and at slow the output swung only 0.41 to 0.69 V.
- The old buffers ran at 52 to 53% duty at slow (ideal drive), because their inner nodes never reach
  the rails there and the driver's threshold sits below the second stage's. The driver is now
  AC-coupled and biased from its own output, which holds the duty within 0.8% of 50% at every corner
  and crossing of bench iq.
- With the trim caps on qp and qn and the balance caps on ip and in (up to 53 fF and 37 fF), the
  divider stopped at slow 5.6 GHz for codes 16 and 31. Without them it divided with 0.47 V of
  differential swing. The trim now sits on the slave's clock gates, each latch taking its clock through
  about 400 ohm, so the outputs carry no trim load (benches/dev/quad_range.sp divides at every code).
- A lower load resistor (350 ohm for 490 ohm) stopped the divider at tt code 31, because gm times the
  load fell below one.
- A full clock from time zero left the divider in its symmetric dead state at slow 5.6 GHz for good.
  With the clock rising over 5 ns, as the oscillator's does, it divides, so the range deck ramps its
  drive.
- A trim step kicks the clock gate bias, which settled through the 10 kohm bias resistors in about
  2.5 ns, and a short bench segment read 0.25 deg off. The bias resistors are now 3 kohm.
- The driver's 20 kohm self-bias settled with a time constant of about 4 ns at slow, and the first slow
  run of bench iq failed its spread check after the trim steps. With 7 kohm slow settles within 2 ns,
  but slow_cold still swung by 30 deg just after a step and took about 4 ns, so bench iq now leaves
  4 ns out after every code step and measures code 16 first.
- The trim through the slave's clock flattens towards the top codes. Bench iq reads -4.8 to +2.0 deg
  over codes 0 to 31 at tt (0.22 deg a step), -3.9 to +0.6 deg at slow (0.14) and -2.2 to +0.5 deg at
  fast_hot_low (0.09), against the aim of +-4.5 deg about code 16 and 0.3 deg a step. Attempts, each at tt: capacitors 1.4 times
  larger (bench iq, -5.1 to +2.3 deg, kept), 2.4 times larger (ideal drive, codes 0 to 31 moved only
  from -3.9 to -0.4 deg, and slow 5.6 GHz at code 31 nearly stopped), and feed resistors of 950 ohm
  (ideal drive, 1.1 deg in all) or 250 ohm with 1.6 times the capacitors (bench iq, -5.5 to +1.8 deg).
- Under the kit's mismatch (bench iq, tt, seeds 1 to 8) the error at the best code reaches 4.54 deg,
  and six seeds of eight miss the 1.5 deg row. The pairs sit up to 8.5 deg apart before trimming (seed
  8: -2.45 and +6.08 deg), while the divider's own outputs sit 0.95 deg apart in that run and at most
  2.9 deg apart (seed 3). Four seeds end at code 0 or 31, short of trim. The buffers take
  single-ended crossings of a waveform that has not settled, and these move by about 0.38 deg for each
  fF of imbalance between ip and in (ideal drive, 4 fF added to one side). This is not mended yet. A
  front that compares inp with inn at their crossing, with an offset below about 1 mV, and a divider
  whose outputs settle further within a half cycle are the next steps.
- Earlier exploration at one trim code (build/iqmm/explore.py, bench iq held at code 16, tt, seeds
  1 to 8, one line a seed in build/iqmm/run_*.txt). With mismatch-free buffers and a mismatched
  divider (run_c2cideal.txt) the pairs sat at most 0.66 deg apart, but their common error reached
  4.6 deg. With a mismatch-free divider and mismatched buffers (run_divideal.txt) they sat up to
  6.3 deg apart, so the split came from the buffers' single-ended slicing. An NMOS pair with rppd
  loads and a tail from ib, followed on each side by two AC-coupled self-biased inverters
  (build/iqmm/cellsA, run_A.txt), split them by 0.36 to 3.48 deg, but every output ran at 46.0 to
  46.5% duty and tq_quad drew 8.8 to 9.75 mW.
- The kit's mismatch spreads the drawn length of every device by 2 nm (one sigma), and this term
  does not shrink with area. At l = 0.13 um it moves the lv current by about 2% on its own (NMOS
  near Vgs = 0.6 V, PMOS at any bias), so a wider device does not help. At l = 0.2 um the same
  spread gives 0.5% for the NMOS and 0.85% for the PMOS (operating point, tt, build/iqmm2/dc/ls.sp).
  The new buffer has every signal device at l = 0.2 um.
- Screens at code 16 (build/iqmm2/explore.py, tt, seeds 1 to 8, schematic). The present buffer
  with every device at l = 0.2 um still split the pairs by up to 4.24 deg (run_V1.txt). The pair of
  cellsA at l = 0.2 um, with a driver ratio that gives 50% duty, split them by 0.29 to 4.12 deg
  (run_A2.txt). Splitting the tail in two, joined by a 600 ohm rppd, keeps the pair nearly linear
  over the divider's swing, so its offset only moves the DC level that the coupling capacitors
  remove. The split fell to 0.25 to 2.04 deg (run_A3.txt).
- The kit draws its mismatch values in instance order. Once a cell gains devices, or a cell's
  mismatch is turned off, a seed is a different sample, so screens of different cells compare
  spreads and not seeds.
- Attempt 1 at the row (bench iq, tt, seeds 1 to 8, schematic, build/iqmm2/att1) used the
  degenerated pair with two self-biased inverters on each side, one tq_c2c for I and one for Q,
  and a driver PMOS of 20 um against 18.6 um in the screen, which read 48.7% duty at slow. The error at
  the best code was 0.37, 0.48, 1.76, 0.50, 1.00, 1.84, 0.40 and 0.57 deg, duty stayed within
  0.57% of 50%, and tq_quad drew 7.8 to 8.8 mW. Seeds 3 and 6 ended at code 31, short of trim. The
  differential front turns less of the slave's change of waveform into delay than the
  single-ended buffers did, so the trim spanned only 4.1 to 6.8 deg over the seeds, 1.0 to 2.3
  deg of it above code 16, against common errors down to -2.4 deg.
- Attempt 2 (same runs, build/iqmm2/att2) kept the buffers of attempt 1 and reduced the master's
  balance capacitors from about 21 to about 18 LSB (5.05 um square). Code 16 then reads +0.64 deg at tt
  and the trim runs from -3.2 to +2.3 deg. The error at the best code was 0.26, 0.48, 1.26, 0.46,
  1.12, 1.18, 0.64 and 0.48 deg, so row iq_phase_mismatch is met at every seed, and the worst
  duty was 50.59%. Four seeds still end at code 0 or 31. A larger cut, to about 16 LSB (4.9 um),
  moved code 16 to +1.35 deg and the trim to -2.86 to +2.90 deg (tt, no mismatch,
  build/iqmm2/att2_try49). Its low end sits 0.37 deg higher, which seed 5, at code 0 with
  1.12 deg, cannot spare. Attempt 2 is the version kept, and a third attempt was not made.

- The trim through the slave's clock flattens towards code 31, because each capacitor lowers the
  slave's clock swing as it delays it (0.39 V at code 0, 0.27 V at code 31 at tt). Larger capacitors or
  feed resistors delay the clock more but move Q less. At tt with no mismatch (bench iq deck, codes 0,
  16 and 31) the cell as it stood spanned 6.75 deg, capacitors 1.4 times larger 5.2, 560 ohm feeds 4.7,
  capacitors 0.7 times as large 5.6, and 300 ohm feeds with capacitors 1.8 times larger 5.1. Switches at
  half width, with less off capacitance, gave 6.9 deg and are kept; at 0.35 times the width (7.4 deg)
  the bottom steps passed 0.3 deg. The balance went from about 18 to about 13 LSB, which puts codes 0
  and 31 equally far either side of zero error. The range stays short of +-4.5 deg and its steps run
  from about 0.45 deg near code 0 to 0.1 deg near code 31 (listed as iq_trim_range).
- Over 30 seeds of our own (make iq-seeds, tt, seeds 1001 to 1030) the pair split was 1.54 deg sigma
  before the buffers changed, two seeds missed 1.5 deg, and signoff's sample 2 read 1.78 deg once the
  bias cell's new devices had reshuffled the draws. The buffers' inverters run as linear gain stages at
  the LO, 60 to 80 ps each, so a rising edge moves with its own path's current spread times its delay.
  Weak cross-coupled inverters between the outputs made it worse (2.10 deg sigma over 10 seeds, one at
  -5.7 deg), longer channels and a third inverter took the duty past 2%, and scaling the coupling
  capacitors without the bias resistors left the bias settling in 4 to 8 ns, longer than bench iq's
  4 ns after a code step, so those screens were void. Both inverter stages are now four times wider
  with the coupling capacitors doubled and the bias resistors halved, so the bias still settles in
  about 2 ns. The split is 1.12 deg sigma, the residual at the best code 0.52 deg on average and
  1.38 deg at most, and the worst duty 0.33% (make iq-seeds on 8a10efd, 2035 CPU s for 30 seeds). One
  seed (1006) trims at code 0, the end of the range, with a common error of -0.05 deg there. This costs about
  4.3 mW at tt. The divider's own split (about 0.8 deg sigma at its crossings) and the 2 nm length
  spread are the floor.
- Attempts at a wider, more linear trim (schematic, development runs, not kept). With
  grounded capacitors on the slave's clock gates, Q's swing fell from 0.53 to 0.39 V over the codes
  and its buffer ran 2.5 ps faster, so the LO moved 5.6 deg where the divider's own outputs moved
  8.2 deg (benches/iq.sp with sweep=1, which steps through every code in one run, tt). Screens at tt
  with that sweep: complementary capacitors moved from gp to the slave's gate spanned 5.0 to 5.7 deg,
  a slave with its own coupling capacitors 6.5 to 7.5 deg (its feed node is not stiff), bridges
  through a pass gate 2.3 deg (at the gates' 0.65 V
  neither device turns fully on), and bridges to the oscillator's nodes 10 to 13.6 deg, but they pulled
  the oscillator by 39 to 55 MHz.
- Attempt 1 bridged each slave clock gate to the opposite clock phase (gps to gn, gns to gp) through
  two equal capacitors, with the switch between them at vss, a keeper on its far side, 600 ohm feeds,
  a complement capacitor of 1.5 times the bridge switched onto gp and gn by an off bit, and a fixed
  bridge as the master's balance. It read -3.96 to +5.45 deg at tt but failed bench iq at slow, because
  the switch's charge kicked the bridge's middle node and a 0.15/2 um keeper took several ns to
  restore it.
- Attempt 2 sized each keeper to its bit. Bench iq read -4.98 to +4.52 deg at tt (mean step 0.31 deg,
  0.43 to 0.51 deg near code 0), -4.79 to +2.95 deg at slow, -4.49 to +5.76 deg at fast and
  -3.05 to +1.65 deg at fast_hot_low, with 8.2 MHz of pull at tt. Over 30 seeds (make iq-seeds) the
  best codes ran from 2 to 23 and the residual was 0.58 deg on average and 1.15 deg at most. It was not
  kept. At slow_cold and slow_dev_fast_rc the step from code 0 to 31 at 5.0 GHz stopped the divider
  for about 4.5 ns (bench osc, every divided period checked), at slow 5.6 GHz the least swing after the
  carry from 15 to 16 fell to 0.1 V (benches/quad_range.sp), and the off bits' bridge nodes, held only by
  leakage, made bench osc's operating point singular at slow_cold.
- Bench iq left out 4 ns after each code step. After the step from 0 to 31 the buffers' duty settles in
  about 5.8 ns at slow_cold, and with attempt 2 at tt code 0 read -4.98 deg after 6.5 ns where it read
  -4.52 deg after 4 ns. Bench iq now leaves out 6.5 ns after each step.
- Bench osc counted the divider's cycles over the whole sweep and allowed two too many or too few.
  It now checks that every divided period holds exactly two oscillator cycles. At slow_cold this found
  that the trim's step from code 0 to 31 at the top of band 31 (5.0 GHz) swallowed one oscillator cycle
  in the divider: the buffer's fast edge kicked the slave's clock gates through the switches' overlap
  capacitance. Each bit's switches now take their gate through about 27 kohm (rhigh), an edge of about
  0.5 ns, and bench osc at slow_cold divides through every step.
- Over 30 seeds of our own on the cells of f013ae4 (make iq-seeds, tt, seeds 1001 to 1030, bench iq
  waiting 6.5 ns after each step, schematic) the untrimmed error is +1.25 deg on average with 3.76 deg
  of 3 sigma, the pair split 3.0 deg at 3 sigma, the residual at the best code 0.48 deg on average and
  0.99 deg at most, and the best codes run from 1 to 22 (10.5 on average), so every seed trims inside
  the range. The gate resistors added devices, so the kit draws other mismatch values for the same seed
  and these samples are not those of the earlier runs.
- Screens for a trim on one latch that keeps its range under wiring (schematic, development runs of
  bench iq's deck at tt, build/trim, trim bank and balance removed and fixed capacitors added on each
  side, one code segment). The LO error rose with capacitance on every node we tried, and its slope fell
  with every femtofarad:

  | capacitors on each side | error at the LO, deg | divider's own, deg |
  |---|---|---|
  | Q latch nodes, 20, 40, 80 fF | +3.46, +5.72, +7.18 | +2.83, +4.76, +6.39 |
  | Q track tail (st), 20, 40, 80 fF | +0.81, +1.43, +2.24 | +1.19, +2.22, +3.76 |
  | Q hold tail (sh), 20, 40 fF | +1.07, +1.87 | +0.80, +1.48 |
  | slave clock gates, 400 ohm feeds, 20, 40, 80 fF | +4.46, +7.39, +8.86 | +4.83, +8.63, +12.91 |
  | slave clock gates, 150 ohm feeds, 40, 80, 120, 160 fF | +3.87, +6.68, +8.11, +8.27 | +4.13, +7.60, +10.10, +11.56 |
  | gps to gn and gns to gp, 250 ohm feeds, 15, 30, 45 fF | +4.89, +8.48, +10.52 | +5.27, +9.67, +12.90 |
  | Q ports behind 300 ohm from the latch, 40, 80 fF | +8.50, +12.17 | +7.30, +10.71 |

  On the latch nodes the delay grows more slowly than the load, and I follows Q by about a quarter of
  its delay. On the clock gates the slave's clock loses swing, its latch stays partly transparent and Q
  stops following its clock (Q moved 4.5, 2.8, 1.4 and 0.2 ps for each 40 fF at 150 ohm). The gate
  capacitors also pulled the oscillator by 49 MHz at 160 fF, and the bridges by 57 MHz at 45 fF. The
  error is not a function of the difference between the latches either: 40 fF on Q's nodes with 20 fF
  on I's read +2.26 deg against +3.46 deg for 20 fF on Q alone.
- A concave trim cannot give codes 0 and 31 at 4.5 deg either side of code 16 with steps of at most
  0.3 deg. Fifteen steps of 0.3 deg above code 16 give exactly 4.5 deg, so the target needs a trim
  that is linear to a few percent at every corner, and none of the placements above comes near it.
- Output resistors of about 300 ohm (rppd 2 by 2.1 um) between each latch node and its port, with a
  binary bank on qp and qn (cap_cmim 1.14 to 4.56 um, LSB about 2.1 fF) and its mirror tied to code 11
  on ip and in, spanned -3.55 to +3.63 deg at tt (benches/iq.sp with sweep=1, code 16 at +1.18 deg),
  -2.33 to +2.63 deg at slow and -2.62 to +2.72 deg at fast_hot_low (bench iq's codes 0, 16 and 31).
  Its steps fell from 0.40 to 0.12 deg over the codes, and the oscillator moved by 0.1 MHz over the
  trim. It was not kept, because at slow 5.45 GHz (benches/quad_range.sp) Q stopped at codes 19 to 31,
  since the bank still loads the latch nodes through the resistors. With 400 ohm resistors it stopped
  at the same codes, while the cell as it stands divides there at every code with at least 0.32 V of
  swing. At slow_cold 5.0 GHz the 300 ohm version divided at every code with at least 0.41 V.

## Drawn divider
Every figure here is from `signoff run signoff/div2.toml` (DRC and LVS) or from Magic's extraction of
layout/tq_div2.py, unless a note names a bench.

- The loads' pSD came 0.24 um from the core ring's pSD (pSD.b, 0.31). We moved the loads up 0.3 um.
- The ntaps of the pmos mirror sat 0.20 um inside the well's edge (NW.e, 0.24). The well is wider.
- The LSB rhigh's EXTBlock came within 0.31 um of the bank ring's pSD (EXTB.c). The ring's right side
  moved out.
- The ring's corner contacts were drawn by both sides and overlapped (Cnt.b), and contacts placed at
  computed positions fell off the 5 nm grid. The side rows now stop at the corners, and every shape is
  snapped to the grid.
- The LSB capacitors' TopMetal1 (0.23 um for 1.18 um) is narrower than TM1.a (1.64 um) wherever the strap
  does not cover it, and the strap first ended at the last capacitor's centre. It now runs past the last
  capacitor.
- A load's stub came 0.14 um from a gate stub in the master half (M2.b). Mirroring maps each slave net to
  another master net, so the stubs that clear each other in one half overlap in height in the other. The
  loads now sit in the free lanes between device stubs, clear of both.
- LVS refused the cell's estimated wire loads as ideal elements. LVS reads the cell without them
  (build/gds/tq_div2.spice, written by `make layout`) until the drawn block replaces the schematic in
  signoff/tumblequad.toml.
- vdd and vss were shorted through the Metal2 pads of the substrate ties' vias, which reached the vdd
  rail. The rail is shorter.
- gp and gn were shorted. The feeds' Metal3 drops to the clock tracks crossed the other track and the
  clock shields, which were tied to nothing. The drops are Metal2 now, and the shields are tied to vss.
- The bank's ring reached the core's vss only through the substrate, which LVS reports as a device
  joined through the well. Metal2 links now join the two rings.
- The first extraction read ip 14.9, qp 15.4, qn 15.7 and in 16.0 fF, because each stub ended at its own
  track, and the higher tracks took longer stubs. Every stub from below now runs to the top track and
  every load stub to the bottom one, and the four outputs read 17.36 to 17.48 fF.
- Extraction narrowed the trim. Bench div2 at tt reads codes 0 and 31 at -2.48 and +2.90 deg on the
  extracted layout (signoff run on 247379e) against -2.90 and +3.07 deg on the schematic, and the best code moved from 10 to 9
  at 4800 MHz. The extracted clock gates carry 5.3 (balanced) to 6.3 fF (trimmed) against the 2 fF
  estimate, most of it on the trunks and straps that both latches have. We have not yet run the
  schematic with these loads to separate the causes. The residual at the best code stays at 0.08 to
  0.12 deg over the three corners, so we kept the bank as sized.
- In the clean-clone CI run of 9228623 signoff/div2.toml ran beside signoff/tumblequad.toml, and bench
  div2 at nice 10 had not finished after its 15 minutes at any corner (324 s for all three alone). Its
  time-out now covers the wait, as every bench at nice 10 does (Sign-off run).

- The former capacitor trim, stepped through every code (benches/iq.sp with sweep=1, tt, 1 ns of
  settling after each step, schematic) read -3.85 and +1.34 deg about code 16
  with steps from 0.34 down to 0.03 deg, and the oscillator moved by 10.8 MHz.
- A DC offset between the clock nodes gp and gn shifts each latch's track phase, the master's one way
  and the slave's the other, by the offset over the clock's slope at its crossing. That is linear in the
  offset, loads nothing and needs no capacitance on a clock gate. A screen with ideal currents
  steered between gp and gn (about 3 mV a code, bench iq's deck with sweep=1, tt, schematic)
  moved the error by 1.68 deg a code near code 16, within 1% over codes 12
  to 20, and the oscillator by 0.08 MHz over the codes. The slope fell by 16% only at 24 deg.
- Attempt 4 at iq_trim_range, a candidate, makes that offset with a binary current DAC of 31 PMOS
  units (1.25 uA),
  steered into the first 460 ohm of each clock bias resistor. With one small switch a bit, the MSB's
  switch dropped 0.23 V at slow and bit 4 gave 4% less than 16 units, so the step from code 15 to 16
  was 0.15 deg against 0.29 (sweep, slow). A switch for each unit fixed it. The
  offset's effect on the delay falls with slow devices and when hot, so the mean step over the codes
  spread from 0.29 deg (slow) to 0.39 deg (fast) with a plain rppd (sweeps at six corners). Half of that resistor is now rsil, whose 3100 ppm/K raises the offset when hot,
  and the DAC unit is 1.11 uA. Sweeps of the candidate (schematic):

  | corner | codes 0 and 31 about code 16, deg | steps after the first, deg | mean step, deg | oscillator's pull, MHz |
  |---|---|---|---|---|
  | tt | -5.85, +5.53 | 0.35 to 0.39 (first 0.32) | 0.367 | 0.0 |
  | slow | -5.10, +4.82 | 0.30 to 0.34 (first 0.27) | 0.320 | 0.2 |
  | fast | -5.36, +5.05 | 0.32 to 0.35 (first 0.30) | 0.336 | 0.1 |
  | slow_cold | -5.09, +4.83 | 0.30 to 0.34 (first 0.27) | 0.320 | 0.1 |
  | fast_hot_low | -5.23, +4.97 | 0.31 to 0.35 (first 0.30) | 0.329 | 0.1 |
  | fast_dev_slow_rc | -6.52, +6.18 | 0.39 to 0.44 (first 0.35) | 0.410 | 0.1 |
  | slow_dev_fast_rc | -4.99, +4.73 | 0.30 to 0.34 (first 0.29) | 0.314 | 0.1 |

  The first step reads short at every corner because code 0 had settled for 13 ns and the others for
  1 ns, and by our estimate the offset settles through 3 kohm and the clock node's 250 fF in about
  0.75 ns. After the first, the steps at each corner lie within about 6% of their mean, with no trend
  over the codes, so the trim is linear by design. What misses the row is the
  spread of the mean step between corners (0.31 to 0.41 deg), from the devices' speed and the
  resistors' corner, while the row needs the same 0.29 to 0.30 deg at every corner. With 10 fF more on
  every trim node and 5 fF more on every clock gate (tt) the mean step rose
  from 0.367 to 0.382 deg, since the clock's swing falls. Wiring adds to the range here instead of
  eating it.
- Attempt 4 was not kept. The specification has the skew code set switched capacitors on one latch,
  and this trim has none, so the cell keeps its capacitor trim on the slave's clock gates. On the
  candidate cell, bench iq (schematic, development runs) read codes 0 and 31 at -5.89 and +5.52 deg about
  code 16 at tt, -5.14 and +4.82 at slow, -5.38 and +5.05 at fast, and 4.71 to 6.57 deg either side at
  the crossings, with the error at the best code at most 0.21 deg and the duty within 0.42% of 50%. At
  slow 5.45 GHz (benches/quad_range.sp) every code divided with at least 0.51 V of swing on I. Over 30
  seeds of our own (make iq-seeds, tt) the best codes ran from 10 to 21 and the error at the best code
  was at most 1.44 deg. A capacitor trim that keeps this linearity would need the same slope of delay
  against capacitance at every code, which no placement screened so far gives.

## Multi-modulus divider
- A first version clocked the next cell on q itself. The modulus flop then had one input cycle to see
  modin, and at 2.45 GHz typical the first cell caught modin twice and divided by 24 for 23. Clocking the
  next cell on the inverse of q gives two cycles.
- The first stages had three pmos in series (clock, q, and modout or p). At slow and 2.8 GHz they could not
  charge in the half cycle, and the tied-high cell divided by 4. Ratioed first stages fixed it.
- The receiver's tail of 500 µA with 4 µm pmos loads left the tail in triode at slow. The pair did not
  switch, the clock was a slow triangle and the cell failed at a common mode of vdd − 0.15. A wider pair,
  a larger mirror and a two-inverter buffer fixed it at every tested common mode.
- The operating point of a deck with these dynamic nodes did not converge at fast (gmin and source
  stepping failed). The decks set `option rshunt=1e9`, which leaks 1 nA from a node.
- In the first sequence run the p schedule assumed that p written after edge k sets the period after
  edge k. It sets the period after edge k+1, so the bench now writes each modulus one edge earlier.
- To save devices we replaced the receiver's mirror by a single pmos load with its gate at vss. Its
  current tracks the corner while the tail does not, so no size worked everywhere: strong enough for
  0.2 Vpp at slow, it left rxo at 0.5 to 0.65 V at fast and ck never fell below the inverter threshold
  (mmd_rx.sp). We kept the mirror and dropped only the first inverter, with the mirror gain raised to 1.5.
- Driving the core clock straight from the mirror output saves the inverter, but at slow with 0.2 Vpp ck
  swung only 0.24 to 0.85 V and the cell failed, even with tails of 600 and 800 µA (mmd_rx.sp). The
  inverter stays.
- Driving o straight from q in every cell (so the next cell clocks on q rising) passed the 2.45 GHz
  sequence at tt, but at 2.8 GHz tt the first cell caught mod2 twice and div showed periods of 2 and 22
  (mmd_seq_2g8.sp). With o = q only in the TSPC cells, every corner divided correctly, but the p3 and p2
  samples moved to 0.7 to 2.5 ns after div, so those bits applied to the current period while p1 and p0
  applied to the next. Eleven of 24 periods were off at every corner (mmd_seq.sp, mmd_seq_2g8.sp). The
  inverse of q is kept as o in every cell.
- Negative-edge (pmos logic) TSPC cells with o = q would keep the two-cycle timing. At 2.8 GHz slow the
  first cell's q, loaded by the wire and the large clock pmos of the next cell, swung only 0.14 to
  0.89 V and the next cell's output stalled at 0.7 V (mmd_seq_2g8.sp). We went back to nmos-logic cells.
- The first CML cell had a tail under every latch and took the clock from I directly, with 2 µm data
  pairs at 120 µA. The lv nmos carries only about 15 µA/µm at 0.6 V at slow, so those pairs needed
  0.7 to 0.8 V of gate drive and left no room under them. With the common mode at vdd - 0.45 V the
  tails went into triode, and near vdd - 0.15 V the clock pairs sat in triode with their off side
  still conducting. At typical the tied-high cell missed the divide-by-three at vdd - 0.15 V and
  with 0.2 Vpp (mmd_cml.sp, tt), and at slow also at vdd - 0.45 V (development copies of mmd_cml.sp).
  A clock amplifier inside the cell now takes I at any common mode, and a level-shift resistor sets
  the clock levels that the latches need.
- The nor of q and m (with p) was first a reference pair at half the latch swing. That gives half the
  differential margin of a plain pair, and the q master resolved too late at slow with 0.3 Vpp. q and
  m are never high together, so m and p now pull qm low while mb opens the qb branch. A wide m device
  alone (three times the qb device) lost the race against qb rising at slow and loaded m.
- AC-coupled clocks without tails, as in tq_div2, drew 0.9 mA a cell at typical and missed the
  divide-by-three at slow. With tails and AC coupling the cell still failed at slow with a 0.3 Vpp
  sine, because the clock pairs steered fully only near the peaks of the 0.11 V at their gates.
  tq_div2 gives about 0.28 Vpp at slow and 5.6 GHz into 45 fF (quad_div2.sp, slow), close to a sine,
  so the sequence deck now drives a 0.3 Vpp sine.
- A three-latch cell, with m a single latch on modin and qmb, saved a latch but kept m high through a
  swallow, because qmb stays high while q is held low. Moduli with p0 set came out two or three
  periods long (mmd_seq.sp, slow). m is a master-slave flop on q again.
- With one inverter after each converter, o stayed low for only about 200 ps at slow, and the second
  cell swallowed twice whenever p1 and p0 were both set (23 read 25). The same happened at the
  fast_hot_low crossing with two inverters whose first pmos was 1 µm, where o was low for 200 ps. A
  2 µm pmos in the first inverter and a 4 µm driver keep o low for 280 to 340 ps.
- Cutting power, a 220 µA amplifier left 0.27 Vpp at the latch clocks at slow and a constant modulus
  of 23 read 25. 100 µA in the o converter gave one period off at slow (31 read 35 after a 16). The
  amplifier runs at 240 µA with an 8 µm pair and 3 µm clock pairs, and only the modout converter runs
  at 100 µA.
- The first sequence deck ran twice: a short run measured the third div edge, and the second run
  placed the p steps after it. The start-up differed between the runs, because the latches start
  balanced and the second operating point is not exactly the first, so the steps missed the edges.
  A d_state machine clocked by div now steps p right after each div edge, as the MASH does.
- Started at the clock crossing, the operating point at fast needed source stepping, which the runner
  rejects. The clocks of mmd_seq.sp and mmd_cml.sp start at a peak.
- The divided edge followed p0. On the MASH's moduli of the top channel (mmd_edge.sp at 2483.5 MHz,
  cell of 54957ca) div came 2.98 ps later at tt with p0 clear than with it set, and the loop saw this
  as a timing error that the MASH drives (design review, finding 46). We first put one latch on m,
  transparent while ckp is low, in front of the modout converter. The spread stayed at 3.0 ps at tt
  (development run). The latch tails kick ib, a gate line of one 10 µA unit, and the kicks near the
  launching edge follow p0. ib stood 1.6 mV apart at tt between the two cases, and the converter's
  tail current with it. With ib held by an ideal source the same cell read 0.34 ps (development run,
  tt). The clock amplifiers, the retimer and the modout converter now take their tails from ibl,
  behind a 20 kΩ and 2 pF filter.
- At slow, with ib held, the single retiming latch still left 2.6 ps. m crosses only about 70 ps
  before the falling I edge there, and m itself moved by 4.4 ps with p0, so the latch still passed
  part of it on. Wider input pairs on the latch made it worse (4 µm 3.3 ps, 6 µm 4.9 ps), because m
  settles later under the heavier load, and a 1 µm pair gave 2.5 ps (development runs, slow). We
  moved the m device below the p device in the q master, which gave 1.8 ps, and made the retimer a
  master-slave flop that launches div one I period after m falls, which gave 0.5 ps with ib held.
- With the filtered bias the first bench, which measured from the fourth div edge, read 1.0 ps at
  slow, mostly a slow drift. ib settles from the operating point over about 100 ns once the latches
  switch, and ibl follows it with its 50 ns time constant. The bench now lets 30 periods pass before
  it measures.
- On the main clock amplifier the flop still left 1.1 ps at tt. The q slave toggles at the launching
  edge in either case, but in the direction that p0 chose, and that moved the crossing of ckbp and
  ckbn. The flop now has its own clock amplifier at 100 µA, with which the spread is 0.23 ps at tt.
- The bench first took each delay as the difference of two `meas when` results. meas hands its
  result on with seven digits, which is 0.1 ps this late in the run, so the delays came out in
  steps of 0.1 ps. Each delay is now one trig-targ interval, checked against the difference.
- The cell deck (mmd_cml.sp) with the retimer stopped at slow on a singular-matrix warning at the
  retimer amplifier's level-shift node (rvck) of the tied-high cell, while tt and fast ran. Not yet
  mended, so the cell's power and input capacitance at slow are not measured with the retimer.

## PFD, pump, filter and bias
- A single long source (up to l=8 um) changed Icp by 8% to 20% over the window, because the PSP lv
  devices have a low output resistance. Weak-inversion cascodes fixed it.
- The first self-biased cascode had short top devices and only 60 mV across the bottom devices, so the
  top devices' drain-induced shift moved Idn by 8%. Longer or wider top devices fixed it.
- A single wide device (w=13.4 um) does not mirror the 2 um unit. It carried 103 uA for 67 uA
  (narrow-width effect). Every mirror now uses fingers of one width with m.
- Bench pump read the reference spur 1.3 dB apart in two runs of the same deck at fast. Its tone
  measurement sampled vtune at 32 points a reference cycle (3.33 GHz), so the 2fvco ripple of 22 to
  30 mV folded near fref by an amount set by the oscillator's frequency and phase. At 5043.6 MHz it
  folded onto fref itself and read 33.8 mV for a true 5.5 mV. Direct runs also drew trrandom from the
  clock, because they had no seed. The tone is now the exact integral of the piecewise-linear waveform
  under a Hann window over whole reference cycles, and direct runs carry signoff's nominal seed. Runs
  through signoff and direct runs of one netlist agree within 0.004 dB at tt, fast and fast_hot_low.
- With the corrected tone the spur read -50.6 dBc at fast and -50.9 dBc at fast_hot_low, 5.6 and 5.9 dB
  inside -45 dBc. The varactor alone was C3, with a pole near 16 MHz. A drawn C3 of 0.5 pF puts the
  pole near 9 MHz, and bench pump then read -55.4 and -56.1 dBc there (development runs on the final
  cells). The third pole costs about 4 degrees of phase margin and 0.1 dB of peaking (tq/loop.py).
- PWL sources with r=0 stopped ngspice with "timestep too small" at the repeat. The decks list every edge
  and limit the step to 10 ps.
- The runner fails any log line with the word "error", and a deck title containing "phase error" was
  rejected. Titles avoid the word.
- Gate delay alone gave a reset pulse of 147 ps (fast) to 303 ps (slow). An rppd in the reset path brought
  the spread inside 150 to 300 ps.
- The first replica amplifier (20 uA tail, 4 um PMOS load) left the dummy 100 mV below out at 0.85 V,
  because its input pair went into triode and it had to supply the dummy's 10 uA average. The charge a
  cycle then rose only 13 fC/ns from 0.85 V. A wider load, a 40 uA tail, 8 pF and the Ioff copy into the
  dummy brought the held-output slope to 61 fC/ns.
- The lock deck skipped the first div edge. The first up pulse lasted a whole period, and at cycles 7 to
  10 the filter and the bias rails were still settling. That gave the +10.7 fC at 1.44 ns. The deck now
  starts div with ref and measures cycles 17 to 20.
- Switches at the source side, with a cascode above each of them, removed the ramp loss but made
  things worse (60 fC/ns with the output held, 35 fC/ns through the filter). The cascode of the off
  branch keeps conducting from its floating source, which sags by about 130 mV and then gives its charge
  to out for several nanoseconds, in the following cycle too. Turning it on again pulls the shared
  bottom drain down for about 1 ns, so short pulses delivered up to 15 fC too much. Those steps also
  kicked the weak-inversion gate rails by 5 mV through the bottom devices, which moved Ioff by 8%.
  We kept the drain switches.
- A stronger replica amplifier (80 uA tail), 10 pF on each rail, a 38 pF dummy and a dummy that holds out
  as sampled at the end of the up pulse each moved the slope by 4 fC/ns or less, not always upwards.
  The down source drains 67 uA from the dummy for the whole up pulse, which sags 8 pF by up to 22 mV,
  and the amplifier's input offset followed its output current. The switched copy of Iup into the
  dummy removes that drain and gave the gain in the tables above.
- Shorter or narrower top devices (l=0.25 um to 0.3 um, or a quarter of the width on a longer bottom)
  cut the switched capacitance. They also took Icp outside 2% over the window, through drain-induced
  shift or the headroom lost in moderate inversion.
- The charge of a cycle had memory (review finding 14). With the output held at 0.5 V, the dummy sat
  38 mV above out and was still climbing after 20 cycles (benches/dev/cp_step.sp, tt). The amplifier's
  tail was one uncascoded device at about 0.2 V, so below 0.5 V its current, gain and speed collapsed,
  and 8 pF on the dummy gave it a time constant near 80 ns. Two complementary followers (NMOS and PMOS
  pairs, 25 uA tails) and 2 pF now hold the dummy within 2 to 9 mV of out from 0.4 to 0.6 V.
- With an ideal dummy the charge still fell by about 1 fC over the three cycles after a 0.3 ns lead step
  behind tq_lf. The down switch's drain node (about 1.2 pF of wide cascode drain) joined out at every
  reset, after the up pulse had lifted out by about 95 mV. The pump now ignores the overlap: each source
  switches to out only while its own PFD output is high and the other is low. In lock REF leads, so the
  down switch never moves, and the charge of a cycle is Iup times the lead less Ioff times Tref.
- An RC-isolated gate for the dummy feed did not help. Its gate was kicked by 50 mV at every up pulse and
  fed the dummy up to 95 mV high. We removed the feed, which also removed its 24 mV kick on the PMOS rail.
- The rails still moved by 1 to 2 mV after a lead step and recovered over about 10 cycles. The kick came
  through the drain-gate capacitance of the cascodes, whose gates shared the current-setting rails.
  Three times the reference current changed nothing. The cascodes now have their own rails (a replica
  of the NMOS reference, and a PMOS bias for the up cascode), and with that the charge after a step
  matches a run with ideal rails.
- The wide self-biased up cascode (1340 um) followed out through the switch at the top of the window,
  where the switch conducts fully, so the charge gain fell from 63 uA at 0.35 V to 41 uA at 0.85 V.
  A cascode of 67 units of 2 um by 0.3 um on its own bias, with the PMOS reference's top made of the
  same unit, keeps the bottoms matched and gives 66 uA and 60 uA at the two window ends (bench pump, tt).
- The up switches as cascodes (the gate switched between vdd and a bias) would have removed the switched
  node altogether. An NMOS pull-down to the bias at 0.6 V had no overdrive because of its body effect,
  and with a PMOS pull-down the gate charge lifted the bias by 8 mV at every edge, which recovered over
  several cycles. We kept the switches at the drains.
- The first version left the pump off after cp_en rose (benches/dev/cp_enable.sp). The up cascode's bias
  took its current from the NMOS rail, which itself needs that bias, so both could rest at zero. The bias
  now takes a unit from ib.
- With the lighter inputs of the new pump the PFD's reset pulse grew to 316 ps at slow
  (benches/dev/pfd_reset.sp). The reset rppd went from 9 um to 6 um, which gives 152 to 296 ps.
- benches/dev/pfd_reset.sp had no initial state for the precharged nodes, and its operating point failed
  at tt once the load changed. It now starts the flops reset like the other decks.
- The charge counted at the pump's output looked about 10% low in the first cycles after a step. The
  pump's own output capacitance (about 0.18 pF) is charged as out rises and gives the charge back later,
  so it acts as part of C2. The pump bench fits gain and capacitance together from the step.
- The rebuilt oscillator loads vtune with 0.61 to 0.65 pF (bench pump, three corners), more than the
  0.5 pF that C3 was to total. Without a drawn C3 and with R3 at 12 kohm (a pole near 20 MHz) the
  reference spur rose from -62 to -52 dBc at tt and to -49.6 dBc at fast. R3 is now 15 kohm, which puts
  the pole near 16 MHz with the varactor alone as C3, for 0.7 degrees of phase margin (tq/loop.py).
- With the oscillator running, a maximum time step of 5 ps or 8 ps took 1.5 to 2 times the time points
  of 4 ps in the pump bench's lock run, so the oscillator decks keep 4 ps.
- The operating point of benches/dev/pfd_reset.sp failed gmin stepping at fast_hot_low and needed source
  stepping, which the runner takes as a failure. A nodeset of the dummy at the output voltage fixed it.
- At slow_cold the reset pulse was 304 ps, 4 ps over its budget, while fast gave 152.5 ps with the
  edges together and bench model read 117.9 ps at fast in lock. The loop from an internal output back
  to itself ran through a series-PMOS NOR, the RC, the X pull-down and the restoring PMOS, and only
  33 ps of it was RC. Those gates spread 2.2 times from fast to slow_cold (the X pull-down 3.1 times).
  In lock the NOR's late input sat on the PMOS next to the output, whose middle node was already
  charged, so the pulse there was 12 to 14% shorter. Attempts (benches/pfd_reset.sp at fast and
  slow_cold, schematic, development runs):
  - A NAND of buffered outputs through 10 kohm and 13.5 fF into an inverter, then the X pull-downs,
    read 360 and 668 ps. The inverter behind the RC spread 2.35 times on its slow input, and the gates
    alone took 284 ps at slow_cold.
  - The NOR into the RC and an inverter whose output lifts the internal outputs through a PMOS each,
    which takes the X pull-down and the restoring PMOS out of the loop, read 164 ps (fast, REF ahead) to
    328 ps (slow_cold). With the late input moved to the PMOS at the rail, the lock case read 172 ps.
  - NOR PMOS of 6 um and 8 um read 158 to 286 ps and 149 to 255 ps. With 8 um the ratio is 1.70,
    because the RC (1.3 times over the corners) carries more of the loop. An rppd of 7.5 um (about
    4 kohm) into 6 fF centres it.
  The last version is kept. Over the seven corners and crossings it reads 167.1 to 283.2 ps with the
  edges together and 169.9 to 291.1 ps with REF 1.44 ns ahead (benches/pfd_reset.sp on 4609bc3). It
  adds 42 to 87 ps from ref to up, which cuts the DN flop's early margin from 179 to 110 ps at slow and
  from 234 to 205 ps at fast (benches/dn_sample.sp, development runs, every sample right). Bench pump at
  tt is unchanged (-59.2 dBc, 63.0 uA in lock, zero-charge lead 1.51 ns).
- The pump's 2% window stops at vdd - 0.25 V. benches/dev/cp_nodes.sp holds out at vdd - 0.20 V and
  reads 160 mV across the up source's bottom device, 29 mV across its cascode and 12 mV across the switch
  at tt (23 mV across the cascode at slow), where the up current has fallen by 2.5% (4.3% at slow). A
  window to vdd - 0.20 V needs another 0.1 V or so of headroom on the up side, which the three devices in
  series don't have at 1.14 V. It stays listed with its figures.
- The DN sampling flop (cells/top/tq_dnflop.spice) first took ref through one sg13g2_buf_1. At slow it
  read DN high only for DIV leads above about 0.29 to 0.33 ns (benches/dn_sample.sp, slow, 40 ps steps,
  schematic), so the 0.3 ns early case had no margin, because DN falls a whole reset after the clock.
  Two more buf_1 moved the sampling point about 110 ps later. That left 179 ps of early margin at slow,
  with 142 ps before DN falls at fast.
- PULSE sources in the DN deck stopped on "Timestep too small" at one of their corners (19.0 ns at tt,
  5 ps maximum step), even with only the sources and buffers in the deck. The deck now squares sine
  sources with two kit buffers.
- At trtol 7 and a 50 ps step the flop's switching point moved 18 ps from a run at 10 ps steps. The deck
  runs at trtol 1, which agrees within 4 ps.
- In a `.control` `let` line, `>` is an output redirection, so the sample vector held voltages and a
  file was written. The deck compares with gt, lt, ge and le.

## MASH and linear loop model
- With rst_n tied high from time 0 the co-simulated modulator gave no output at all. The shim sets the inputs
  to 0 at the start and ngspice's first value arrives at the same time, so the flops never saw a reset edge
  and stayed unknown. The wrapper now makes its own reset pulse from 1 ps to 50 ps.
- The reference sequence does not repeat after 2^21 edges as we first assumed. The state returns to zero
  after 2^22 edges, and the mean over 2^21 edges is one count of 2^-21 high.
- We expected the cumulative phase to come back near zero after 200,000 edges. It does not, because it is
  the residue of the last stage, and the test now holds it inside ±2 periods of I instead.
- scipy.signal.step only takes evenly spaced times, so the step response is computed from the closed
  loop's modes at any given times, with expm at each time when the modes are nearly repeated.
- Run from a folder whose path had capitals, bench loop printed locked = 0 and nothing else. ngspice
  lowercases every .model line, so the d_cosim sim_args named a file that did not exist. Icarus said
  "Unable to open input file" and the deck ran on with p3 to p0 at 0, so the MMD divided by 16 in every
  period and vtune railed. The deck runner's log scan let the line through, and benches cycles and settle
  carry the MASH the same way. The co-simulation is now compiled into the run folder under a lowercase
  name, which the deck names relatively, and a sim_args that lowercasing would change raises. The deck
  runner fails any deck whose log says that a co-simulation, include, library or OSDI model could not be
  opened or loaded, and benches loop, cycles and settle fail when their divided periods show only one
  modulus.
- After "Unable to open input file" ngspice sometimes never ends (one short deck in five hung with both
  threads waiting), so a bench would have waited for its time-out. The deck runner now watches a running
  deck's stderr and ends ngspice as soon as a co-simulation reports that it could not load.

## Closed loop

The loop was first closed with every block behavioural (benches/behav/blocks.spice), then the blocks
were swapped for transistors in the order filter, bias and PFD, oscillator and coil, quadrature path,
divider chain, pump. Each step ran the loop bench with the remaining blocks behavioural.

- Two d_cosim instances with Icarus in one deck (the MASH and a behavioural MMD) stopped ngspice with
  "This VVP simulation has already run and can not be reused". libvvp runs one simulation a process, so
  the behavioural MMD now holds the MASH in the same Verilog module.
- The first behavioural run gave a step error of 3494%. The pump-current deck took the current into the
  measuring source with the wrong sign, so the model ran with a negative Icp and diverged. The bench now
  takes i(vout) as the current that the pump delivers.
- The corrected phase error jumped by one period of I every few cycles. The divider takes up a modulus two
  periods after the MASH writes it (one period in the transistor MMD, whose cells sample p late in the
  period after), and the alignment only searched forward. It now searches lags of either sign over one
  window.
- With the transistor PFD the loop fell to vtune 0.1 V and slipped five cycles. The behavioural divider's
  first edge came at 17 ps, before any reference edge, and left DN set, so the PFD ran a cycle behind and
  pumped down until the loop slipped. Each divided edge ahead of the reference train now gets a short
  reference pulse right after it, which clears the PFD before the periodic train starts.
- The model's response to the 0.3 ns step keeps about +18 ps 1 us after the step, because of the filter's
  slow zero, while the static offset is taken from the last 0.4 us. Both responses are now referred to
  their own mean over that stretch.
- The operating point failed with a behavioural oscillator (its phase integrator floats at DC) and with
  the transistor dividers (dynamic nodes). The integrator holds zero until time 0, and the loop deck sets
  rshunt=1e9, 1 nA a volt on every node.
- A .ic across the tank forced 100 mV over the ideal coil and stalled the HBT pair at the first step
  ("timestep too small"). A second transient in one deck after an alter stalled the same way. The gain
  decks now start from the operating point, one deck a point.
- The tank-to-divider wire was counted twice, in tq_analog and in tq_quad. It is now only in tq_quad.
- The whole transistor loop ran 20 ns in 123 s: 350 devices at about 3 Newton iterations and 500 time
  points a nanosecond. Seventeen kit buffers for static register bits cost 68 devices, so one buffer now
  drives every input held high and another every input held low. XSPICE forces trtol to 1, which tripled
  the time points; `set xtrtol=7` restores the default, and reltol is 3e-3 in every run of the bench.
- The first whole-transistor run slipped seven cycles and fell to vtune 0.08 V. The MMD gives two edges
  1.6 ns apart while it starts (5.9 and 7.5 ns), so a divided edge arrived with no reference edge ahead of
  it and the PFD ran a cycle behind, as with the behavioural divider. The periodic reference now starts at
  the first divided edge after 25 ns, and every earlier divided edge gets a short reference pulse right
  after it. The run took 3397 s of CPU for 288,076 time points.
- The gain was first taken as the chord from vdd/2 - 0.1 V to vdd/2 + 0.1 V, while the loop locked at
  0.48 V, where the varactor's gain differs by tens of percent. The bench now takes a second chord of
  +-50 mV about the lock voltage that the first chord gives.
- The preset from the oscillator deck left the loaded oscillator a few MHz off, and the first divided
  edges were predicted by scaling the pre-run's times, which put the first phase error at +460 ps. A
  second pre-run at the corrected preset now gives the divided edges directly.
- The pump delivers less charge in lock than its DC current: 54.4 uA of charge gain against 67 uA DC at
  0.5 V (tt), from the drain nodes that follow the 100 mV ramp on C2. A model with the DC current runs
  about 20% too fast, which alone moves the step response by about 14% of the step. The loop bench now
  measures the charge a cycle into tq_lf at the offset +-0.3 ns and gives the model that gain. The same
  deck with behavioural blocks reads 67.0 uA.

- In the CI run of 85bd8b9 (clean clone) bench cycles at slow stopped in its pre-run with too few
  divided periods to align the modulus. The pre-run of 55 ns held five div edges at slow (8.1 to
  47.5 ns), because the retimed first cell launches div one I period later and its filtered bias
  settles after the start. The alignment needs six. The pre-run now lasts 65 ns, about 16 CPU s more
  a run.

### Loop bench restructured

The figures in these notes come from the loop bench (tq/loopbench.py with benches/loop.sp and its
decks) and the cycles bench (tq/cyclesbench.py) on the schematic. The cells are those of commit
5d35885 or 3ff71d1 where a note says so. With the cells of 049464a the loop bench through
`signoff sim` at typical gave the figures below.

| figure | value |
|---|---|
| locked, before and after the step | 1 |
| gap to the model after the 0.3 ns step (0.36 us) | 13.5% |
| error before the step, 8 cycles | within 7.2 ps |
| static offset, measured and predicted | 1.531 and 1.532 ns |
| error at the end of the run, run and model | -36 and +2 ps |
| vtune averaged over a cycle | 0.557 to 0.606 V |
| vtune ripple at fref and at twice the oscillator's frequency (amplitude) | 4.3 and 20.1 mV |
| oscillator gain, band 19, 0.546 to 0.600 V | 180 MHz/V |
| pump gain from the charge a cycle, and from the step with 0.19 pF of output | 53.3 and 63.5 uA |
| CPU time, time points of the main run | 1892 s, 83,838 |

- Enabling the pump at the first periodic reference edge is not possible with tq_cp, because its gate
  rails charge from 10 uA and the current takes 87 to 106 ns to reach 98% at the three corners (benches/dev/cp_enable.sp). We keep
  cp_en high from the operating point. Every divided edge before the periodic train gets a reference
  edge ahead of it by the static lead scaled to that edge's own period, so each early cycle returns
  the charge that Ioff took in it. An edge too early for that gets the clearing pulse 0.3 ns after it.
- The first preset was solved backwards through those early pulses with an ideal pump, for C2, C1 and
  vtune on the locked ripple. With the transistor pump (5d35885) it came out at C2 0.72 V and vtune
  0.43 V, vtune then sat 60 mV high at the first periodic edge and the phase moved 15 ps a cycle.
  Newton steps through pre-runs did not converge (C2 at 0.72, 0.51 and 0.76 V), because the charge of
  the short early pulses depends on the pump's output voltage. Every filter node now starts at one
  voltage with the locked state's charge, and one pre-run with the pump on corrects that charge. The
  pre-run is the main run up to the first periodic edge, so it also gives the divided edge that sets
  the reference's phase. C2 and vtune then start a few millivolts off their ripple, which dies out in
  three cycles.
- The pre-run with the pump off read 0.35 to 0.55 uA drawn from the filter, which we took for the
  oscillator's leakage and which put the predicted static lead 95 ps off. It was charge sharing with
  the pump's switched nodes, since the PFD still switches with cp_en low. The oscillator deck now reads
  the current that the running oscillator draws from vtune (below 0.1 uA at tt and slow).
- The pump's charge against lead is curved over the MASH's spread (61 fC/ns from 1.0 to 2.1 ns
  against 55 fC/ns for a 0.3 ns step, 5d35885), so a straight line through the charge deck put the
  static lead 25 to 35 ps off. The bench fits a parabola to the charge deck's cycles under the MASH's
  lead modulation and solves for the mean lead with the leads' long-run spread (0.29 ns rms).
- In the full deck the band bits, derived from band in .param lines, kept the deck's default of 16
  whatever the bench set, while the same lines took the bench's value in a short deck. The bits are now
  computed in the element lines themselves.
- The oscillator deck stopped at band 19 and 0.6 V with the cells of 405645c ("timestep too small" on
  the varactor's gate node), so the bench could not choose a band. It runs with those of 5d35885.
- adc_bridge puts up to one time step of jitter on every edge of the behavioural dividers, so
  behavioural runs of the loop deck take a time step of 2 or 4 ps.
- With the cells of 3ff71d1 the cycles run fell from vtune 0.61 V to 0.07 V within 120 ns. The CML
  divider now starts with div high, so the PFD's down flop, preset with its precharge node high, fired
  at the first time point and the PFD ran a cycle behind. Both flops now start with the precharge node
  low, which is a reset state whatever level div starts at.
- The new tq_lf has no C3, so the deck's probe of C3's current failed. The benches take the charge into
  the filter from the currents of C1 and C2 and add what vtune's own load takes, and they read R1, C1,
  C2 and R3 from the cell's netlist.
- The cycles bench counted 4 wrong periods out of 9 at tt with every period right. A divided edge comes
  within 1 to 10 ps of an edge of I, so counting the edges of I between divided edges was decided by
  picoseconds. The count now runs between points half a cycle of I away from the divided edges' phase.
- With the pump of 5d35885 the cycles bench at slow found 3 of 9 cycles charging the wrong way. The
  charge a cycle followed the lead at only 35 fC/ns with 13 fC of scatter, the pump's memory. With the
  pump of 3ff71d1 no cycle has the wrong sign at tt or slow.
- With the cells of 3ff71d1 the model took the pump's gain from the step deck (63.5 uA, with the
  pump's 0.19 pF of output capacitance added to C2) and the oscillator's gain from the chord from 0.5 to
  0.6 V (191 MHz/V). The loop ran 26.3% from it, slower than the model and without its overshoot. In
  that run the charge a cycle into the filter rose 53.9 fC for each nanosecond of lead, as the charge
  deck's parabola gives (53.4 fC/ns), and the oscillator's frequency rose 165 MHz/V over the 50 mV that
  the step sweeps below the lock voltage. Band 19 at tt tunes at 216, 167 and 249 MHz/V over 0.50 to
  0.55, 0.55 to 0.60 and 0.60 to 0.65 V. The same run lies 12.3% from a model with those two gains. The
  bench now takes the pump's gain from the charge deck's slope at the static lead and the oscillator's
  from the chord over the 50 mV below the lock voltage, and prints the step deck's gain and output
  capacitance beside them.

### Cause of the 30% gap

We ran the restructured bench with blocks behavioural (cells of 5d35885). Every step error below is
recomputed the same way, with the sampled model and the bench's values for tq_lf over the first 0.42 us
after the step. The gap follows the start of the run, not a block.

| blocks on transistors | start | step error | pre-step error | overshoot, run and model |
|---|---|---|---|---|
| none | 15 ps off | 7.7% | 4.1 ps | 39 and 35 ps |
| PFD, pump, filter and bias | 125 ps off, moving 15 ps a cycle | 17.5% | 42 ps | 72 and 19 ps |
| PFD, pump, filter and bias | 43 ps off | 7.7% | 10.8 ps | 2 and 22 ps |
| every block | 4 ps off | 12.0% | 7.8 ps | 36 and 24 ps |
| every block, through signoff | 6 ps off | 11.6% | 8.5 ps | 37 and 24 ps |

- A loop stepped while it still moves from its start shows the overshoot that the review saw (72 ps
  here and 105 ps in the review's run, against about 20 ps in the model). It is the start's own
  response added to the step's, and the review measured the old bench's error at -50 ps and moving at
  the step. Started within a few picoseconds of its static offset, the whole-transistor loop agrees
  within 12%.
- PFD, pump and filter on transistors add nothing to the behavioural floor of 7.7%, and the pump does
  not add the pole near 3 MHz. An output conductance in the model, for the pump's charge against its
  output voltage, makes the whole-transistor agreement worse (16.9% at 3 uA/V, 22.6% at 7 uA/V), and
  scaling the model's loop gain by 0.9 and 1.2 gives 17.7% and 13.1%, so the measured gain is close to
  the best. tq/loop.py needs no further term.
- About 3% of the floor is the behavioural filter's own capacitors against the bench's values for tq_lf
  with the oscillator's load (4.8% with its own), and the rest the sampling of a charge-pump loop.
- The whole-transistor run carries 5 ps rms of cycle-to-cycle error, against 1 ps with the oscillator
  and dividers behavioural.

### Bench time

The run above took 1892 CPU seconds: oscillator decks 187 s (four runs of 32 ns), pump-off pre-run
133 s (55 ns), charge decks 68 s (two runs of 26 cycles), pump-on pre-run 88 s (28 ns) and the main run
1417 s for 493 ns. The whole loop now costs 2.9 CPU seconds a nanosecond at 17 ms a time point, against
1.6 s and 10 ms before the oscillator and the CML divider landed, so the main run ends 0.36 us after
the step. A larger time step or reltol saves no time points, because the step is set by the truncation
error, and a reltol of 6e-3 moved the oscillator's frequency by 5 MHz (5d35885).

The cycles bench took 858 s at typical and 808 s at slow with the cells of 3ff71d1, over its budget of
600 s: oscillator decks 160 to 240 s, pump-off pre-run 190 s, charge deck 30 s and the ten cycles
400 s. The pre-run needs 55 ns of divided edges to find which command the divider takes up, and the
ten cycles start 27 ns into the run.

### Corners and channels

- At fast (ff, -40 C, 1.26 V) the cycles bench stopped in its first oscillator deck with "Timestep too
  small" on vtune about 5.8 ns into the start-up, and with the same deck passing, the pump-off pre-run
  then stopped on an npn13G2 of the pair at 5.9 ns. Both run at reltol 1e-3 (band 19 at 0.63 V read
  5113 MHz) and with gear (5096 MHz), so the collapse is the Newton iteration at the start-up's fastest
  swing, not the circuit. A deck with the oscillator now takes reltol as a parameter, and a deck that
  stops on the time step runs again at 1e-3, as does every oscillator deck after it in the same bench
  run. The bench counts the retries (figure retries) and adds the failed run's CPU to its total. At fast
  all five decks of the cycles bench stopped when each was tried at 3e-3 first, and the bench took
  1343 CPU s against 803 s at tt.
- The cycles bench reads no count error and no sign error at tt, slow and fast (10, 8 and 9 cycles
  judged for their sign; 9 at tt with the loop decks of attempt 1 below, CI run of c269914) with the
  two-output quadrature buffers, and 14.6 mW from both supplies at tt
  (11.9 mW at slow, 17.6 mW at fast). With the four single-ended buffers before them it read 13.0 mW at
  tt. The power table's 13.8 mW is now missed by 0.8 mW, and the row's 24 mW is met.
- In the CI run of faed139 the cycles bench found one wrong sign at fast, and a development run on the
  cells with fewer varactor units found the same (a cycle 68 ps below the static offset put in
  +0.24 fC). The offset was the charge deck's prediction, 1.538 ns, while the run's charges crossed
  zero at 1.505 ns, so the prediction took 32 ps of the 50 ps dead band. The bench now runs the pre-run
  with the pump on, as bench loop does, takes the static offset from the charge of its cycles 3 to 8,
  and judges the ten cycles that follow them. At fast it then read 1.499 ns and no wrong sign out of
  7 judged cycles (development run, schematic, 700 CPU s against 358 s before).
- Bench loop at slow and 2483.5 MHz on the cells with fewer varactor units stopped in the operating
  point of its main deck ("Transient op failed", trouble at tq_bias's HBT diode XQVR, whose
  self-heating node read NaN), after its pre-run had needed the retry at reltol 1e-3. Twelve operating
  points of that deck at preset voltages from 0.55 to 0.66 V failed at seven, with and without
  noopiter. A nodeset of 0.8 V on the diode's node (xa.xbias.vra) in benches/loop.sp found all twelve.
- The loop bench judged lock on the error referred to the mean of its last 8 cycles, as the first bench
  referred it to its last 0.4 us, so it showed that the loop had stopped moving, not that it had come back
  to the offset it held before the step (now judged from that offset, below). The transistor loop comes back more slowly than the model and
  without its overshoot. With the two-output quadrature buffers at tt it ends 38 ps below the old offset,
  0.36 us after the step, where the model stands 4 ps above it (40 and 10 ps with the bench of the
  attempts below). We also ran the bench at tt with the run
  extended to 0.46 us and the error referred to the offset before the step: the transistors ended 18 to
  21 ps below it and closing by about 1 ps a cycle, while the model had overshot to 25 ps above it. That
  run read locked = 0, 14.8% from the model, and took 2387 CPU s. Waiting for the old offset would take
  several more microseconds of the filter's slow zero (R1 C1 about 1.6 us) at about 3 CPU s a
  nanosecond. The difference in the return is what row model_agreement_tt bounds (18.1% at tt).
- Unchanged but for its channel, the loop bench at 2400.0 MHz (band 15, 126 MHz/V at the lock voltage)
  locked, 10.3% from the model, in 1967 CPU s. At 2483.5 MHz (band 23, 210 MHz/V) it read locked = 0:
  the static lead came out 14 ps from the prediction (1.522 against 1.536 ns), so the error before the
  step reached 13.6 ps against the 10 ps hold band. After the step it ran 12.2% from the model with no
  slip. The run took 2229 CPU s, over the 35 minutes, with eight other runs sharing the machine; the
  extended tt run above, made at the same time, spent 30% more CPU on its preparing decks than the same
  decks took on a quieter machine (630 against 476 s).

The clean-clone CI run of bench loop at tt with the two-output quadrature buffers took 2366 CPU s, over
the 35 minutes: oscillator decks 306 s, pump-off pre-run 200 s, charge decks 74 s, pump-on pre-run 97 s
and the main run 1688 s. The main run took the same 83,829 time points and 295,000 iterations as the
1417 s run above, but every part of it, the matrix factoring included, took about 19% longer, so the
difference lies in the machine's load and not in the cells. The whole CI run took 3625 s, because
signoff queued the loop behind 18 shorter runs that come before it in the limits and started it 10
minutes in. `make test` now runs signoff with 24 workers so that every run starts at once.

Attempts at the loop bench's 35 CPU minutes (listed as bench_cpu until the CI run of attempt 3):

1. The static inputs, cp_en and the MASH's outputs of the loop decks come from sources behind 500 ohm
   and 1 kohm in place of kit buffers (the reference keeps its buffer). A 25 ns trial of the loop deck at
   tt took 60.8 against 66.2 CPU s minutes apart, 9% less a time point. Band 19 moved by 0.02 to 0.25 MHz.
2. Fewer and shorter oscillator decks: 28 ns in place of 32 ns, the gain's chord placed by the nominal
   gain in place of a third deck, no neighbouring band where the band lies within 6 MHz of the target,
   and one settling cycle fewer before the hold window. The bench at tt then took 2000 CPU s: oscillator
   decks 180 s (four; the committed bench runs three at this channel), pump-off pre-run 166 s, charge
   decks 62 s, pump-on pre-run 84 s and the main run 1507 s for 82,182 time points and 289,869
   iterations (83,829 and 295,335 before). Nine runs of bench iq shared the machine for four minutes
   of it.
3. The short benches (osc, pump, iq) run at nice 10 in the configuration, so that the loop and cycles
   runs each keep a core while all 21 runs share the 8. In the clean-clone CI run of c269914 the loop
   bench took 1859 CPU s (figure cpu_total_s, ngspice's analysis time): oscillator decks 148 s (three),
   pump-off pre-run 172 s, charge decks 82 s, pump-on pre-run 113 s and the main run 1344 s for the same
   82,182 time points. The short runs took 196 to 421 s each at nice 10, the cycles runs 680 to 1192 s,
   and the whole CI run 2341 s (spec 1875 s, faults 440 s). The budget is met with 241 s to spare, less
   than the spread that the host's speed alone gives (below), so a slower host can still miss it.

What bounds it. The main run's time points are set by the truncation error: in the 25 ns trial a maximum
step of 6 to 9 ps or of 12.5 to 15 ps took 5 to 17% more iterations than 10 ps, and 20 ps stopped on the
time step; vntol ten times, abstol a hundred times and chgtol twice as loose saved under 2%. Its
length is the settling it must show, 0.28 us after the step and 8 cycles of hold. The PSP103 evaluation with its pow, log and exp is
about two thirds of the CPU (perf over the trial). And a CPU second is not a fixed amount of work here:
the same trial took 60.8 s and then 76.7 s 33 minutes later on an otherwise idle machine, with the same
iterations, and an 8 ns trial took 25.5 s alone, 28.6 to 32.6 s with eight copies at once and 34.3 to
36.0 s with 21.

The chord placed by the nominal gain spans 0.537 to 0.587 V at tt and reads 192 MHz/V, against 182 MHz/V
over 0.540 to 0.590 V before. The bench's gap to the model rose from 15.0% to 18.1% with attempts 1 and
2 together; the runs do not separate the two. Decks of band 19 at 0.537, 0.540, 0.587, 0.590 and
0.600 V give slopes of 133 to 396 MHz/V between points 3 mV apart: each deck's frequency scatters by
about 0.5 MHz with its time steps, so a 50 mV chord reads the gain within about 5%. Not mended: a
longer chord would read past the voltages the loop sweeps, and more points cost a deck each (about
45 CPU s). The scatter stays inside what row model_agreement_tt bounds.

- With the varactors on the quasi-static model, bench loop at fast and 2440 MHz ran without a retry
  (985 CPU s, 10.11% from its model, 7.2 ps before the step; outside CI on 8a10efd), where it had needed
  reltol 1e-3 and then stopped. At slow and 2483.5 MHz no band brackets the target at vdd/2, and the
  tuning now takes band 31 as the search does. That run held only within 20.5 ps before the step and
  ended 34% from its model (734 CPU s). On the cells of 8689404 the same channel started 280 ps off,
  because the pump-on pre-run's level correction moved vtune 82 mV low, and never settled. The cause is
  not traced (loop_slow_top_channel).
- In the CI run of 8a10efd bench loop at tt took 805 CPU s, 548 s of it for the main run to 0.49 us after
  the step, against about 1500 s for the same run before. The C3 of 0.5 pF halves vtune's 2fvco ripple
  (11.5 against 21.0 mV), and the quasi-static varactor is a lighter model. A run to about 1.5 us after
  the step would now fit the bench's 35 CPU minutes, which lock_tt needs; it is not tried yet.
- The main run now lasts up to 1.3 us after the step, since the model at tt settles in 0.93 to 1.06 us
  and needs eight more cycles in the band. At 1.1 us a run at 5 ps did not lock, because the model with
  band 18's gain had not settled by the run's end; at 1.2 us the same run locked with a step error of
  12.0% (development run, schematic, 2213 CPU s). At 10 ps and 1.5 us (signoff sim, tt, schematic) it
  locked with a step error of 12.4%, 2.4 ps before the step, the transistors settled at 0.28 us and the
  model at 0.93 us, in 1933 CPU s with the machine otherwise idle; 1.3 us keeps about 170 s of that
  out.
- The loop deck started its oscillator from the balanced operating point, where it grew out of
  numerical noise. Its start-up, and every divided edge with it, then moved with the preset: by 0.60 ns
  between pre-runs at 0.589 and 0.604 V at slow, so the reference placed from one run missed the next,
  and the pre-run's corrections came out -109 ps and +55 mV. The deck now starts the tank 30 mV off
  balance, and the divided edges move only with frequency (15 ps for 14 mV at 25 ns).
- Bench loop at slow and 2483.5 MHz, at 5 ps with the tank's start fixed (outside CI, development
  code, schematic): the tuning takes band 30 at 0.601 V, the pre-run's errors fall to 5 ps and -2 mV,
  but the error before the step holds only within 12.8 ps against the 10 ps hold band, and the response
  ends 22.0% from its model (2239 CPU s). A second pump-on pre-run gave 10.4 ps and 17.0%. The cause is
  in the MMD's first cell at slow: tq_dv23cml's output comes 161 ps after the I edge that ends its
  period with p0 set and 171 ps with p0 clear (1.2 ps apart at tt), which the modulus correction does
  not remove, so the corrected phase scatters by about 7 ps either way from cycle to cycle. Not mended
  (loop_slow_top_channel).

### Lock judged from the offset before the step

Benches loop and settle share one judgement (judge in tq/loopbench.py). The static offset is the mean
phase error over the 8 reference cycles before the step. Before the step the error must stay within
10 ps of it with no slip and vtune in its window. After the step it must come within 20 ps of that
same offset and stay there for 8 cycles to the end of the run. The run must also last until the
linear model, run over the same cycles, has done the same, because a run that ends inside the model's
overshoot can read inside the band while it is still on its way out.

- The benches used to refer the error after the step to the mean of the run's last 8 cycles, so a run
  that ended 100 ps, or a whole period of I, from its old offset read locked = 1. The mean of the last
  cycles is now only printed (tail_ps), and a unit test holds a tail 100 ps from the offset to
  locked = 0.
- The model itself leaves the 20 ps band after its first return. At tt and 2440 MHz it crosses the
  old offset 0.30 us after the step, overshoots to +28 ps at 0.51 us and is back inside 20 ps only at
  0.94 us. This is the type-2 loop's charge balance: C1 must end at its old voltage, so the error's sum
  after the step returns to zero, and the undershoot's area comes back as an overshoot that decays with
  the filter's zero (R1 C1 = 1.6 us). A slower loop overshoots later and as much. A run therefore lasts
  1.5 times the model's settling time plus the hold count (1.46 us at tt for bench settle), which leaves
  room for a loop half again slower than its model.
- Bench loop cannot run that long within its 35 CPU minutes. The main run costs 1.4 to 1.6 CPU s a ns
  (897 to 1010 s for 0.62 us at tt on a quiet machine), so 1.46 us after the step would take about
  2400 s for the main run alone. Its run is capped at 0.5 us after the step (run_covers_model = 0), so
  its locked figure fails at every channel, and row lock_tt with it.
- Bench loop now corrects its predicted static lead from a pre-run's charge, as bench settle does. The
  pump-on pre-run runs 8 cycles past the first periodic edge. The charge that cycles 3 to 7 put into
  the filter, read from C1's and C2's currents and vtune's load, is compared with what the charge
  deck's parabola gives at the leads that the cycles had, and the difference a cycle shifts the
  balance that gives the static lead. The charge deck runs the MASH sequence from the first periodic
  edge on, as the pre-run does, so that the pump's departures from the parabola (about 0.5 fC a cycle
  rms at tt, its memory of the sequence) are subtracted with it. A first version read the charge from
  the nodes' voltages over the locked state's, as bench settle does. Its cycle-by-cycle estimate of the
  lead scattered by about 100 ps, against about 20 ps from the capacitor currents, because 0.1 mV on C1
  is already 5 fC. It moved the lead 14.5 ps the wrong way at 2483.5 MHz and 29 ps at fast (2400.0 MHz).
- The same pre-run corrects the lock voltage. The correction from the pump-off pre-run's frequency left
  the lock voltage 7 mV high at tt and 2440 MHz (9 mV at 2483.5 MHz). The loop then drifted about -2 ps a cycle through the
  hold window, the VCO running 1.1 MHz fast, and the offset held before the step was not the one the
  loop settles to. The level at which the oscillator runs at the channel now comes from the frequency
  of I in each of the cycles 3 to 7 against the filter's charge beyond the locked state.
- The oscillator deck read the current drawn from vtune from 16 to 27 ns, while the amplitude was still
  settling: -80 nA at 8 to 24 ns against -3 to +5 nA after 40 ns (band 19 at tt, 0.537 and 0.587 V).
  It now reads it from 48 to 60 ns and the frequency over 140 periods from 24 ns. The frequency read
  0.8 MHz higher over 8 to 24 ns than later, while the chord over 50 mV moved by under 2%.
- Bench loop took tq_lf's values at typical at every corner. At fast R1 and C1 are 28.5 kohm and
  45.0 pF against 32.0 kohm and 50.0 pF. Both benches now read R1, C1, C2 and R3 at the corner from
  benches/loop_filter.sp, which sizes the kit's devices from the cell's netlist.
- Bench loop prints ref_spur_loop_dbc, the reference spur at the LO from vtune's ripple at fref over
  the hold window and the oscillator's measured gain (the narrow-band FM relation that bench pump uses).
  It is a cross-check beside bench pump's ref_spur, not a row: -55.6 dBc at tt and 2440 MHz (3.8 mV,
  attempt 3 below). It does not repeat, because the 8 cycles of the hold window
  also take in the MASH's modulation of vtune: two runs at 2483.5 MHz read 5.39 and 0.90 mV (-51.6 and
  -67.1 dBc).

Attempts at the agreement between the transistor loop and its model (row model_agreement_tt, at most
20%, 18.05% in CI before). Every figure is bench loop on the schematic, outside CI but for the tt rows
through `signoff sim`.

| attempt | change | channel | gap to model | error before step | static offset, measured and predicted | end, run and model | CPU |
|---|---|---|---|---|---|---|---|
| before | CI run (0.36 us, typical filter, 50 mV chord) | 2440 MHz, tt | 18.05% | | | -33 and +2 ps | 1572 s |
| 1 | filter at the corner, 35 mV chord, leak after start-up, lead from the nodes' charge, 0.49 us | 2440 MHz, tt | 16.75% | 8.0 ps | 1.5252 and 1.5262 ns | -22.4 and +26.4 ps | 1369 s |
| 1 | as above | 2483.5 MHz, tt | 19.54% | 14.8 ps | 1.5380 and 1.5526 ns | -27.2 and +28.5 ps | 1507 s |
| 1 | as above | 2400.0 MHz, tt | 16.21% | 1.0 ps | 1.5087 and 1.5075 ns | -27.6 and -32.3 ps | 1508 s |
| 1 | as above | 2400.0 MHz, fast | 12.25% | 2.3 ps | 1.5486 and 1.5200 ns | -6.3 and +23.4 ps | 2493 s |
| 2 | lead from the capacitor currents against the deck's sequence, lock voltage from the frequency | 2440 MHz, tt | 14.33% | 3.8 ps | 1.5423 and 1.5288 ns | -14.4 and +26.3 ps | 1311 s |
| 2 | as above | 2483.5 MHz, tt | 13.57% | 5.7 ps | 1.5423 and 1.5351 ns | -9.0 and +28.3 ps | 1368 s |
| 2 | as above | 2400.0 MHz, tt | 18.63% | 1.3 ps | 1.5248 and 1.5150 ns | -28.4 and -32.3 ps | 1449 s |
| 2 | as above | 2400.0 MHz, fast | 13.11% | 3.0 ps | 1.5635 and 1.5311 ns | -10.5 and +23.5 ps | 2440 s |
| 3 | reference placed for the phase that the level's change and the preset's fast parts move | 2440 MHz, tt | 9.40% | 2.3 ps | 1.5276 and 1.5288 ns | -0.6 and +26.3 ps | 1295 s |
| 3 | as above | 2483.5 MHz, tt | 10.79% | 4.2 ps | 1.5342 and 1.5351 ns | -0.9 and +28.3 ps | 1428 s |
| 3 | as above | 2400.0 MHz, tt | 21.44% | 1.8 ps | 1.5186 and 1.5150 ns | -14.3 and -32.3 ps | 1419 s |
| 3 | as above | 2400.0 MHz, fast | 4.74% | 6.3 ps | 1.5340 and 1.5311 ns | +23.3 and +23.5 ps | 2767 s |

- We first looked for a loop gain or a slow pole that the model lacks. In the runs of attempts 2 and 3 at
  2440 MHz the charge a cycle into the filter rose 54.0 fC for each nanosecond of lead (the charge deck
  gives 53.3 uA), and the frequency of I against vtune's cycle mean over the step's sweep (41 mV) read
  168 to 169 MHz/V against the deck chord's 181 MHz/V. A model with both gains from the run lies 14.0%
  (attempt 2) and 9.0% (attempt 3) from the run, against 14.3% and 9.4% with the bench's own, so the
  gains at the operating point account for under 1% of the gap. Adding the pump's 0.19 pF to C2, or a
  larger load on vtune, moves the model further from the run (19 to 29%), and a 50 mV step of vtune in
  the oscillator deck moves the frequency within 40 ns with no slower part (band 19 at tt), so no slow
  pole was found.
- The gap came from the start. With the lock voltage 7 mV high the oscillator ran 1.1 MHz fast through
  the hold window, the error fell 2 ps a cycle, and after the step the loop also ran toward its own
  frequency's offset. With the level corrected (attempt 2) the error before the step was flat, but the
  change of level moved the divided edges by about 17 ps from where the pre-run placed the reference,
  so the loop held its lead 13.5 ps above the static lead and ran back toward it after the step. With
  the reference placed for that (attempt 3) the measured offset lies within 1.1 ps of the predicted
  one at 2440 and 2483.5 MHz, 3.6 ps at 2400.0 MHz and 2.8 ps at fast, and the gap at tt and 2440 MHz
  is 9.4%. At fast and 2400.0 MHz, where the review's run read 23.4%, the run now follows its model
  within 4.7% and overshoots with it (+23.3 against +23.5 ps at the end). That run took 2767 CPU s with
  one oscillator deck retried at reltol 1e-3, over the 35 minutes; it is outside CI.
- At 2400.0 MHz and tt the gap is 21.4% after attempt 3, over the 20% of the rows (this channel is run
  outside CI). The oscillator deck's chord for band 15 reads 91 MHz/V over 0.546 to 0.581 V, while the
  same band tunes at 150 MHz/V over 0.581 to 0.600 V and the run's own sweep reads 169 MHz/V. A model
  with the run's gain lies 15.2% from it. The chord's two decks disagree with the run by more than their
  scatter, and we have not found why. The best of the three attempts at this channel is 16.2%.
- With the run capped at 0.49 us after the step, the runs of attempt 3 at 2440 and 2483.5 MHz (tt) stay
  inside 20 ps of the offset from 0.32 and 0.28 us to their end, while the model overshoots to +26 and
  +28 ps and is back inside the band only at 0.94 and 0.76 us. The transistor loop shows no overshoot by
  0.49 us, which a type-2 loop must have later (its error's sum after the step is -49 ps us at 2440 MHz,
  against -40 ps us for the model), so the run cannot show lock and bench loop reads locked = 0
  (run_covers_model = 0). Whether the transistor loop overshoots later, as the charge balance requires,
  would need a run of about 1.5 us after the step.
- Two of these rules had no unit test that failed without them, because the case for a run that ends
  inside the model's overshoot used the model's own response as the transistor's. With the model's
  condition taken out of judge(), or the transistor's hold count halved, every test still passed. Two
  cases now cover them: a response that settles within 0.2 us while the model is still above the band
  at the run's end (locked = 0), and an error that comes into the band 5 cycles before the end against
  8 (locked = 0, and 1 with 8 cycles). On scratch copies the first change fails the first case and the
  second fails the 5-cycle case.

### Operating point from the corner's table

Bench loop used to pick its band with its own search over the oscillator deck, and the deck runs about
0.7% slow at its 10 ps step (osc_deck_gap). At tt and 2440 MHz it took band 19 at about 0.62 V, while
the committed tt table, and with it the model and the band search, put the channel on band 17 at
0.658 V. The bench now takes the band and voltage from the committed table of its corner, through the
budget's lock point (the band nearest the channel at hold_v), and first checks the table's digest
against the tree. The oscillator deck is run at that band and voltage and 35 mV below it, and the
run's channel is moved to the frequency that the deck gives there, so the divider and MASH ask for
what the deck's oscillator actually produces. The gap is measured at every run, so a change of the
varactor's model or of the time step moves the channel and leaves the band alone. The bench prints
band_table and band_run, the voltage and gain of each, and stops before the main run when the bands
differ or when the lock voltage lies more than half a band step's tuning from the table's.

With the cells of 54957ca and the code of 8f7695f, `signoff sim` at tt (schematic) gave the figures
below.

| figure | table | run |
|---|---|---|
| channel | 2440.0 MHz | 2422.31 MHz |
| band | 17 | 17 |
| tuning voltage | 0.658 V | 0.664 V |
| oscillator gain | 154.0 MHz/V | 182.0 MHz/V |
| locked, step error (lock_tt, model_agreement_tt) | | 1, 15.2% |
| error before the step, 8 cycles | | 1.2 ps |
| static offset, measured and predicted | | 1.548 and 1.547 ns |
| vtune averaged over a cycle | | 0.618 to 0.664 V |
| CPU, main run and whole bench | | 1175 s and 1405 s |

- The deck read 4844.6 MHz at band 17 and 0.658 V against the table's 4880.0 MHz (-0.72%). The loop
  deck then read 1.9 MHz below the channel in the pump-off pre-run, and the pre-runs moved the lock
  voltage 6.3 mV above the table's, well inside the 64 mV of half a band step there.
- Most of the 21% of extra gain in the old run was not the band's. The oscillator deck at band 17 tunes
  at 176 to 184 MHz/V between points over 0.60 to 0.70 V at 10 ps, and its chord from 0.623 to
  0.658 V reads 186 MHz/V at 4 ps, where the deck's frequency at 0.658 V (4879.6 MHz) meets the table's.
  The tt table gives band 17 only 153 to 163 MHz/V over the same span (development runs of
  benches/loop_osc.sp at tt, schematic). The table's band is fitted from
  band 0 and band 31 by the tank law, and its slope fell short because of how the bench read those two
  bands (Model bench, Oscillator gain in the table). The model
  agreement is not touched by it, because the bench's model takes the deck's own gain, but the model
  rows at tt see a loop gain about 15% below the transistors' at this channel (osc_table_gain).
- The step error rose from 12.4% (band 19, CI run of 2737b5f) to 15.2%. The model at band 17's gain
  settles at 0.98 us, and the transistors stay inside the 20 ps band from 0.30 us.
- The bench printed nothing while it ran. It now writes each deck's name and CPU to stderr as the deck
  ends.
- On the cells with fewer varactor units, bench loop at tt read locked 0 with the transistors inside the
  20 ps band from 0.37 us and 9.5% from their model, because the model itself had not settled by the
  end of the run (1.3 us after the step). The loop deck's quasi-static varactors tuned band 19 at
  130.0 MHz/V where the table, on the RF model, gives 165.3 MHz/V, and the model at 130 MHz/V settles in
  1.54 us against 1.06 us at 165 MHz/V (tq/loop.py at that run's pump and filter). The quasi-static
  model has 1.306 times less gate capacitance than the RF model at 4.9 GHz in both states, so tq_vco now
  scales its varactor units by that much on rfmode=0. The deck then tunes band 19 at 156.3 MHz/V and
  reads 4842.9 MHz against the table's 4880.0 MHz (development runs of the loop's oscillator deck at tt).
- On those cells bench loop at slow and 2483.5 MHz stopped in its preset (bench loop locks at 0.987 V,
  the table at 0.621 V). The pump-off pre-run gave divided edges from 7.43 ns whose periods match the
  MASH at lag -1, but the pre-run with the pump on, started at a vtune 15 mV higher, gave one more
  divided edge at 3.78 ns. The MASH then ran one command ahead of the reference's placement and the pump
  drove vtune to 0.13 V within 100 ns. This is not fixed yet. The bench should check that both pre-runs
  start the divider alike, or start both from the same operating point (listed as loop_slow_top_channel).

### Settling run

Bench settle runs tq_pfd, tq_cp, tq_lf and tq_bias on transistors around model/tq_phase.va, with the
MASH by d_cosim. The model carries the oscillator, the divide-by-two and the MMD as one divided phase
(psi, one volt a divided cycle on its phase node). Its rate is f(vtune) / 2p, with f a parabola about the
lock voltage from three loaded-oscillator decks at the corner. div rises when psi less the MMD's delay
times the rate passes a whole number, through a steep tanh of a sine of psi. The model loads vtune with
the varactor's small-signal load and the oscillator's leakage, both measured at the corner.

- OpenVAF gave a model whose operating point failed (gmin and source stepping both) once the output's
  contribution depended on V(vdd, vss) in a divisor, through the decoded modulus. The decode's high
  level is now the parameter vlogic, set to the corner's vdd by the deck.
- analysis("static") was never true at ngspice's operating point through OSDI, so the phase integrator
  floated and settled on rshunt. The phase is pinned to psi0 while $abstime is 0.
- A ddt inside one branch of an if started its own charge state at 0 when that branch was first taken,
  and the phase jumped from -0.81 to 0 at that moment. The ddt now stands outside the branches.
- The MASH lines read 0 (p = 16) until the co-simulation's first output about 0.3 ns in. With the
  count correction below, that change moved the phase by -0.23 of a cycle, the first divided edge came
  2 ns late and the pre-run pumped vtune from 0.59 V to 0.80 V in 12 cycles. The correction now acts
  from tvalid = 1 ns, and a pre-run takes the first divided edge as measured.
- A phase started just after a cycle's end still gave a divided edge at 0.34 ns, because the output
  lags psi by the MMD's delay, and with no reference edge ahead of it the PFD pumped vtune down to
  0.05 V. The model now starts with div high, 0.9 of a divided cycle before its first edge.
- The MASH moves p about 60 ps after each divided edge through the bridge's ramp. A rate of f / 2p alone
  would count that part of the cycle at the old modulus. The model counts the cycle in oscillator periods
  (psi = k + count / p), which adds -frac(psi) d(ln p)/dt to the rate. In the check deck
  (tests/cases/tq_phase_check.sp) a change from 23 to 27 made 0.1 ns into a cycle gives a period of
  11.25003 ns against 11.25 ns.
- The settling deck at a 10 ps time step cost 0.35 CPU s a ns (tt). There is no oscillator in it, and
  at the charge deck's 25 ps it costs 0.19 s a ns.
- At slow the first cycle's error lay 43 ps from the static offset read before the step, and the loop
  took about 20 cycles to settle there, so the step at cycle 10 failed the 10 ps hold (it held at
  cycle 30, with a gap of 10.3%). The pre-run now reads the charge that the filter gains beyond the
  locked state's over cycles 2 to 9, corrects the static lead by that charge over the pump's gain and
  runs again while the lead moves by more than 5 ps. The first error at slow is now -8.8 ps, and the
  step at cycle 10 holds.
- At fast the oscillator deck at band 7, 0.542 V stopped on the time step at reltol 1e-3, after band
  19 had already used the loop bench's one retry. A point that stops is now moved 10 mV toward the
  middle point and run once more, and its CPU is counted.

With the cells of a980287 and the code of 71b17a5, bench settle through `signoff sim` gave the figures
below (model with PFD, pump, filter and bias on the schematic, LO 2440 MHz). The runs outside signoff
at slow and fast gave 10.37% and 7.43%. They differ from the signoff runs only in the load on vtune
(0.487 against 0.512 pF at slow), because pump_vco.sp starts the oscillator with trrandom and the
runner's own header sets no seed, where signoff's sets seed=1.

| figure | tt | slow | fast |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| gap to the model after the 0.3 ns step (0.8 us) | 10.7% | 10.4% | 7.4% |
| error before the step, 8 cycles from cycle 2 | within 4.6 ps | within 6.6 ps | within 4.9 ps |
| settling to 20 ps after the step | 0.25 us | 0.38 us | 0.27 us |
| band, lock voltage | 19, 0.591 V | 27, 0.607 V | 7, 0.587 V |
| oscillator gain at lock, and chord over the 50 mV below | 204, 184 MHz/V | 290, 287 MHz/V | 160, 194 MHz/V |
| load on vtune | 0.570 pF | 0.512 pF | 0.688 pF |
| MMD delay, I crossing to div (mmd_seq.sp; tt from the run outside signoff) | 457 ps | 555 ps | 388 ps |
| pump gain from the charge deck | 53.6 uA | 48.2 uA | 60.0 uA |
| CPU | 617 s | 656 s | 733 s |

Of the CPU, the oscillator decks take 150 to 335 s (three to six runs, two of them retried at fast),
the MMD delay deck 149 to 172 s, the load, charge and three pre-runs about 150 s, and the settling run
itself 106 to 145 s for 0.9 us.

Bench settle now judges lock from the offset held before the step (Lock judged from the offset before
the step, above) and runs 1.5 times the model's settling time plus the hold count after the step. It
reads tq_lf's R1, C1, C2 and R3 at the corner from the cell's sizes (benches/loop_filter.sp) in place of
scaling the typical values by a development deck's R1 and C1, and the MMD's delay from
benches/mmd_seq.sp. With the cells of 788531e and these benches, through `signoff sim` (schematic, LO
2440 MHz):

| figure | tt | slow | fast |
|---|---|---|---|
| locked, from the offset before the step | 1 | 1 | 1 |
| gap to the model after the 0.3 ns step | 9.63% | 12.18% | 9.15% |
| error before the step, 8 cycles | within 5.1 ps | within 6.9 ps | within 3.5 ps |
| settling to 20 ps of the offset, run and model | 0.93 and 0.94 us | 0.46 and 0.51 us | 1.50 and 1.37 us |
| run after the step | 1.49 us | 0.85 us | 2.13 us |
| error at the end, run and model | +14.5 and +13.9 ps | +11.4 and +12.3 ps | +11.3 and +10.2 ps |
| static offset, measured and predicted | 1.526 and 1.521 ns | 1.525 and 1.548 ns | 1.518 and 1.492 ns |
| static lead from the charge deck alone | 1.531 ns | 1.518 ns | 1.527 ns |
| CPU | 430 s | 508 s | 701 s |

- Every corner overshoots past +20 ps after its first return, as the model does, and comes back inside
  the band 0.46 to 1.50 us after the step. At fast the run settles 0.13 us after its model.
- The corrected static lead misses the measured offset by 23 ps at slow and 26 ps at fast, where the
  charge deck's lead alone is within 6 and 9 ps. The pre-run's correction reads the charge from the
  nodes' voltages, which the loop bench found scatters by about 100 ps a cycle (C1 is 50 pF, so 0.1 mV is
  5 fC), and three pre-runs add their errors. The hold before the step still passes, because a lead off
  by 25 ps moves the phase by under 1 ps in 10 cycles. Not mended here: the loop bench's reading from
  the capacitor currents needs bench settle's deck to save C1's and C2's currents.

## Logic

- The final pair of the band search was first timed from the first change of the count difference in
  either direction. The MASH flicked the difference to -1 at the start of a probe, so the timing read
  3/e, and a channel 0.45 of a step from a band ended on the farther band in 2 of 3 seeds
  (tests/tb_digital.sv). The pair is now timed from the first change in the decided direction to the
  third.
- Timed probes were first cut at 1024 cycles, so both bands of the pair ran out within about 0.6 of a
  step of the target and tied. A decided timed probe now runs on to 2047 cycles.
- A re-probe that stops early once it outlasts the other band gave band 0 a short timing, and the
  off-target rule then called a channel 0.6 of a step below band 0 unreachable. Band 0 always runs to
  its third change.
- On the logic bench's first, provisional tables a loss of lock at the top rail at fast needed more
  than one band step, and the step that did not lock counted as the first of two failures, so the part
  went to FAIL. A band step that runs out of time is now followed by a full search, and FAIL needs two
  timeouts in a row or four failed attempts. The cases rail_top_two_bands and rail_bottom_two_bands
  hold this at tt, slow and fast (failures 0, tq.logicbench with the committed tables).
- In Icarus a `logic rst_n = 1'b0` initialiser gives no falling edge at time 0, so the asynchronous
  resets never ran, p stayed unknown and the testbench's oscillator stopped at a zero period. The
  benches drive rst_n from an initial block.
- The lock-time stretch is missed. In tests/tb_digital.sv (88 searches, ideal loop) a search takes
  1135 to 3611 reference cycles, 2176 on average, and enable to locked takes 20.1 to 44.0 us. The
  plan's 14 us average did not allow for the third change of the final pair and the re-probe. Timing
  every probe to its third change left the mean where it was (2179 against 2158 cycles), so the search
  stays as it is.

## Real-number model and logic bench

- Verilator rounded `$realtime` to whole nanoseconds inside a longer expression, so every model edge
  sat on a 1 ns grid and the lead read 1.000 ns. The time is now copied into a variable first
  (tq_model_pkg::now_s).
- The divider model first fired on an SV event, which was lost while the edge process waited out a
  pulse, so the divider stopped after one edge. It now waits on a pending flag.
- The div-domain flops never ran their asynchronous reset while div stood still, so p read 0 until the
  first edge. The model divider uses 16 + p[3:0] as the chain does, the bench drops rst_n from high,
  and p is judged from the third divided edge.
- A frequency check that began on a falling ref edge counted 4095.5 cycles and read 0.3 MHz low. It
  starts on a rising edge.
- Icarus compiled the model after small changes but stopped at run time with vpip_scope_from_handle
  errors, so the bench runs on Verilator.
- With the band forced and the oscillator shifted so that the loop rails 3 MHz short, a copy of the
  logic without the window test in tq_lockdet read locked and gave 4 failures at tt. The window test is
  what catches a railed loop.

- The calibration cases unreachable_high and unreachable_low shift the oscillator 12% off its table.
  With the range on the RF varactor model, the slow table's band 0 reaches the bench's channel even
  12% high (residual 1.4 MHz, CI run of 85bd8b9), so cal_fail never came and the case failed three
  checks. The channel was no longer out of reach, so the case no longer tested what it names. The
  shift is now 15% either way, which puts the channel beyond every band of all three tables.

## Model bench

- A tuning staircase read 3 to 4 ns after each step was still creeping by 0.5 to 1 MHz/ns. Band 16 read
  6 to 10 ns after a 0.6 V step stood 4.9 MHz below a 250 ns run held at that point, which was flat
  within 0.1 MHz. We first took equal steps as a uniform voltage shift, and that held run disproved it.
  The varactor gates' common mode relaxes through their bias dividers after each step. The bench now
  fits the slow part on a first step held for 12 ns (about 10% of each step arrives with a 7 to 12 ns
  time constant), maps every reading to the vtune that the oscillator sees, and reads band 0 down and
  up again as a check.
- An offset of about 4 MHz after enable was first put down to the base reference's 100 ns RC. The held
  run showed it was the same settling. The table run starts from the operating point, and start-up has
  its own 40 ns run, long enough for slow, which fails if the swing still moves at its end.
- The divider deck's operating point failed on gmin stepping at tt with default options, and on source
  stepping at fast_hot_low with gmin stepping off. A second attempt with gmin stepping and itl1=1000
  serves both. A `uic` start left the MMD stuck.
- With filesource clocks and 100 ps steps the charge curve scattered by about 2 fC. PWL clocks, whose
  corners are breakpoints, agree with 20 ps steps within 0.05 fC at about a third of the CPU.
- In an AC run with the PFD in place, the operating point left UP on at some seeds, because a PFD has
  no DC state. The filter's impedance run uses the static-logic pump deck instead.
- The measured oscillator drift is -2.9 ppm/K at tt, -3.8 at slow and +2.1 at fast (bench model), far
  below the -50 ppm/K that the review assumed. tq_coil is an ideal inductor with a fixed resistance, so
  a real coil's drift is not in these figures. Even at -50 ppm/K the drift from 27 C to either end (7 to
  8 MHz at the LO) fits in the smallest range that a chosen band leaves (18.0 MHz at fast).
- The committed tables named the last commit of cells/ in their header, and nothing compared it, so the
  logic bench passed on tables that older cells had made. With the offset sink's fault patch applied to a
  copy of the tree, bench model at tt read Ioff 1.07 uA, a static lead of 0.21 ns, frac_spur_dbc
  -25.7 and model_locked = 0, while the logic bench still read the unchanged tables. Each table now
  carries a sha256 digest of the cells, the block decks and tq/modelbench.py, and the logic bench fails
  when it differs from the tree's. Row model_lock holds the fresh model to lock at every corner, and the
  fault is run against it as well as against frac_spur.
- The hold wait in tq_seq was typed in from one measurement at slow and checked by a unit test against
  slow.txt alone. Bench model now reads the wait from the RTL and judges it against the corner's own hold
  time constant (row hold_wait_ratio). Verilator 5.046 has no --xml-only, so the wait is read from the
  tree that `--json-only` writes for tq_digital.
- The digest left out code that the tables depend on. On a copy of the tree, the slow corner's
  temperature in tq/spice.py was set to 27 C and the interpolation in measure.rising_edges was halved,
  and the digest did not change, so the logic bench would have taken the old tables. The noise and spur
  plots read tt.txt with no check at all. The digest now also covers tq/spice.py (its corner headers,
  deck assembly and run options), tq/measure.py, tq/modelparams.py, and the kit's files that our corner
  headers and decks load. The plots fail on a table whose digest is not the tree's. Unit tests repeat
  both edits on a copy and expect the digest to change.
- `make model-params` at tt and a second block run at tt on the same tree gave oscillator waves that
  differ from the second time point (vd of 21 nV against 1.0 nV at 40 fs), though the decks and drive
  files were byte for byte the same. The oscillator starts from its balanced operating point, so the
  first step's rounding sets its start. The table's oscillator values then moved by up to 0.3 MHz in a
  band, from -2.84 to -2.96 ppm/K in osc_tc_per_k, by 0.5% in osc_start_s and 0.3% in lf_c3_f. The
  new tables differ from those of 06b9a9a in the same values (at most 13.5%, osc_tc_per_k at fast from
  +2.05 to +2.33 ppm/K), though only tt was repeated on one tree.
  The cause was the seed: without one ngspice seeds trrandom, which starts the oscillator, from the
  clock. Direct runs now carry signoff's nominal seed (.option seed=1), and a mismatch sample replaces it
  with its own.
- The trim's pull is in the model. Bench model reads band 16 at vdd/2 at trim codes 0, 8, 16, 24 and
  31, and the model applies each code as a change of 1/f squared from code 16 in every band and at every
  tuning voltage. From code 0 to 31 that was 9.2, 8.0 and 9.9 MHz at tt, slow and fast on the cells
  before this round's changes, and a check at tt in bands 0 and 31 agreed within 2%. The logic bench
  writes SKEW from 0 to 31 and back while locked at each corner's table, and the loop follows with a
  vtune move of up to 69 mV, holding lock with no slip.

- Bench model measured the divider's delay at modulus 23 alone, and the model and the budget carried
  that one delay, though the first 2/3 cell moves its edge with the modulus. Held-modulus runs of
  benches/model_div.sp at slow (bench model on the tree of 8a18afb, schematic) gave the delays below.
  Clearing p0 delays the edge by 11.6 to 12.2 ps, setting p1 adds 1.0 to 1.5 ps, and p2 and p3 move it
  by at most 0.05 ps. The bench now runs every modulus from 20 to 27 and writes div_modulus and
  div_modulus_delay_s. A mismatch sample runs 20 to 23 only, which covers the four states of p1 and p0.

  | modulus | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 |
  |---|---|---|---|---|---|---|---|---|
  | oscillator crossing to div, ps | 636.16 | 624.54 | 637.64 | 625.49 | 636.18 | 624.58 | 637.69 | 625.52 |
  | I edge to div, ps | 571.53 | 559.92 | 573.00 | 560.86 | 571.55 | 559.95 | 573.06 | 560.88 |

- A held modulus cannot show which period's bits set the delay. We apply the bits that stand on p at
  the edge, which are the modulus of the period that the edge starts, because the first cell samples p0
  on the I edge that drops mod1 and the MASH moves p only after div rises. tq_mmd.sv, the budget and
  tq_phase.va all follow this rule.
- tq_phase.va now carries the delay as terms in p0, p1 and their product, which bench settle measures
  with model_div.sp at moduli 20 to 23 on its own channel (80 CPU s at slow). The terms keep mmd_seq.sp's
  delay as their mean over the channel's MASH sequence. With them, bench settle at slow and 2440 MHz
  (development run on the tree of a62d600, schematic PFD, pump, filter and bias) read locked = 0. The
  terms were -9.87 ps for p0, +2.22 ps for p1 and -1.17 ps for both. The error before the step held
  within 8.8 ps, but after the step the measured error jumps between about 9 and 22 ps with p0, about the
  model's +14.4 ps, so it never stays within 20 ps of the offset. The step response was 13.9% from its
  model (12.2% without the terms, through signoff sim on the cells of 788531e). The divided edge that
  the PFD sees carries the delay directly, and the modulus correction of the error removes only the
  MASH's excursion. This is the failure that loop_slow_top_channel lists for bench loop. The fix is in
  the cell (a retimer that makes the delay independent of the modulus). The settling run keeps the
  terms, so that it shows whatever the cell leaves.
- The eight divider runs cost 145 CPU s at slow against about 17 s for the one run before, and bench
  model took 416 CPU s in all (same run), which adds to the overrun listed in pending as bench_cpu.

### Oscillator gain in the table

The tt table gave band 17 only 153 to 163 MHz/V between 0.60 and 0.75 V, while the loop's oscillator
deck tunes it at 176 to 186 MHz/V, so the model rows saw about 15% less loop gain than the transistors
at 2440 MHz. We ran benches/model_osc.sp at bands 0, 17 and 31 (trim 16, 4 ps), each point held for
16 ns from its own operating point, so that no tuning step comes before the reading. These are
development runs at tt on the schematic, tree of 23d17dd. The table's oscillator run on the same tree
gave back the committed tt table to 0.01 MHz.

| band | table, 0.60 V | held, 0.60 V | table, 0.75 V | held, 0.75 V | table chord | held chord |
|---|---|---|---|---|---|---|
| 0 | 4567.41 MHz | 4567.81 MHz | 4587.35 MHz | 4589.48 MHz | 132.9 MHz/V | 144.5 MHz/V |
| 17 | 4871.17 MHz | 4872.73 MHz | 4895.32 MHz | 4900.64 MHz | 161.0 MHz/V | 186.1 MHz/V |
| 31 | 5173.56 MHz | 5173.51 MHz | 5202.46 MHz | 5208.24 MHz | 193.3 MHz/V | 231.5 MHz/V |

The held band 17 agrees with benches/loop_osc.sp at 4 ps, which reads 4869.0 and 4897.1 MHz at 0.60
and 0.75 V (187.4 MHz/V), 0.07 to 0.08% below the model deck at the same points (same runs). The decks, their
loads and drives and the time step are therefore not the cause, and neither is the 0.15 V grid. The table's
points themselves were wrong, for two reasons.

- Band 0 was read on the staircase 3.2 ns after each 0.15 V step, and each reading was mapped to the
  vtune that the oscillator sees with the lag fitted on the first step down (8.8% of a step with
  11.7 ns at tt). The lag on the way up is larger than that fit. At 0.75 V the raw reading stood
  5.6 MHz below the held point and the mapping made up only 3.5 MHz of it, so band 0's chord came out
  8% low.
- Band 31 was read at vdd/2 and vdd only, and its difference from band 0 in 1/f squared was drawn as a
  line between them. The varactor's share of the tank grows with the bank code. Over 0.60 to 0.75 V
  the held gain over f cubed is 1.51, 1.59 and 1.66 (in units of 1e-21) for bands 0, 17 and 31, and a
  line through vdd/2 and vdd spreads that growth over the whole upper half. Band 31's chord came out
  17% low, and band 17, which takes 55% of the difference, 13% low.

Every level except vdd/2 now has its own run from the operating point, with band 0 for 12 ns and then
band 31 for 6 ns at the same vtune. At vdd/2 both come from the bank steps of the main run, and the
difference between the two end bands is taken level by level. The staircase now gives only the vtune
loads and the lag figures, and its closing band 31 step at vdd is dropped. A unit test with a varactor
part that grows 10% across the bank holds the spline gain of bands 16 and 17 within 0.5% of the exact
slope, where the line through two points missed it by about 2%. Refitted from the same runs, the tt
table gives band 17 186.0 MHz/V over 0.60 to 0.75 V and 185.5 MHz/V at 0.658 V (spline), with
4881.9 MHz there. Band 0 reads 145.5 MHz/V and band 31 232.3 MHz/V over the same span.

- The eight level runs take about 16 CPU s each at tt, about 125 CPU s a corner after the dropped step.
  Bench model at tt on the tree of 66e0ce6 (development run, schematic blocks, model rows) took 527 CPU s,
  285 s of them in the oscillator runs. A mismatch sample also runs the table, so each of the eight
  samples of frac_spur_mismatch costs about 125 CPU s more as well.
- The same run's table puts 2440 MHz on band 17 at 0.648 V with a gain of 184.3 MHz/V there (spline), and
  reads peaking 1.01 dB, jitter 1.76 ps (estimate), a worst fractional spur of -63.9 dBc (estimate) and
  model_locked = 1.
- With the staircase's last step gone, the run ended exactly at the last band 0 step, whose end
  rounded past the waveform's last point, and the load reading failed on it. Every oscillator run now
  lasts one 100 ps edge beyond its last step.


## Noise and spur budget

- The first noise deck gave its sweep to `noise` inside .control, where ngspice does not expand .param
  values, and the run stopped on "Frequency of 0 is invalid". The .noise line now stands outside
  .control.
- ngspice 45 writes every generator of a PSP or r3_cmc device as its own vector beside the device's
  total, all in V/sqrt(Hz). Summing every onoise vector counted each device about twice. The budget
  keeps only the totals and fails unless their squares add up to onoise_spectrum squared within 2%.
- The first divider-stage figure integrated a self-biased inverter's output noise to 200 GHz over its
  slew and gave 124 fs a stage. That noise builds up over the stage's own time constant (about 0.5 ns),
  far longer than a 42 ps edge. The stage's white noise current at its switching point is now
  integrated over the 20 to 80% rise and divided by the charging current, which gives 55 fs at tt.
- A two-buffer chain held at its switching point by a DC sweep and alter did not converge in .noise.
  One inverter now holds itself there through a 1 Gohm feedback resistor with noisy=0. `meas ... deriv`
  is not supported in ngspice 45, so the slew is read from the waveform.
- With a tone threshold of 3 times the median of the neighbouring bins, about 60 noise bins of a
  2^16-point spectrum passed as tones by chance, and a straight charge curve read "tones" at -63 dBc.
  The threshold is now 6 times, and frac_spur_dbc is the largest bin whether or not it stands out, so
  where no tone stands out (frac_spur_is_tone = 0) it is a bound.
- Charge curves from benches/pump_curve.sp, with the test leads in rising order and one cycle at the
  static lead after each, bent from 66 to 59 fC/ns over 0.9 to 2.9 ns because the output climbed
  through the sequence, and folded 1.33 ps of jitter through the budget. The model bench's curve,
  taken with the output held near its voltage, falls only from 65 to 63 fC/ns and folds 0.12 ps. Only
  the model bench's curves feed the figures. bench pump's charge deck uses the same rising sequence.
- The first budget added each device's vtune noise with UP on, weighted by the lead's duty, to its
  noise with UP off, weighted by the rest. A slow change of the shared 10 uA chain moves Iup and Ioff
  together, and in lock the cycle's mean current then moves by the lead's duty times Iup less Ioff,
  which is nearly zero. Adding powers overstated the chain's flicker by 34 dB at tt and 31 dB at
  slow, gave an UP-only device's flicker the duty in place of its square, and left out the reset. The
  noise deck now holds each state of the locked cycle in turn (UP alone for the lead, both for
  pfd_reset_s, neither for the rest). After its .noise it raises the multiplier of each MOS device
  of the pump and the bias by 1% and reads the change of the output current, which gives the sign of
  the device's transfer in that state. The kit's flicker generators give each device's flicker
  part. Flicker adds as an amplitude signed by the transfer and weighted by each state's duty, and the
  white rest adds as power weighted by the duty. Devices without a measured sign (resistors, and MOS
  devices below 1e-4 of the vtune noise) add their flicker as power, which is never less than the
  signed sum.
- With the states combined, the jitter is 1.75, 2.04 and 1.56 ps at tt, slow and fast, from 2.58, 2.78
  and 2.41 ps (estimates, python3 -m tq.budget --parts jitter on model/params of 06b9a9a). The pump
  gives 1.17, 1.35 and 1.02 ps (from 1.54, 1.69 and 1.41 ps) and the bias 1.16, 1.32 and 1.03 ps (from
  1.98, 2.08 and 1.87 ps). Bench model at tt, on the tables of its own run, reads 1.76 ps (estimate).
  In-band phase noise at 10 kHz is about -95 dBc/Hz at every corner (from -81), against the plan's
  -100. The shared chain's flicker now cancels to under 0.3% of the vtune noise at 100 kHz. What is
  left there at tt is
  - the white noise of the shared chain (tq_cp XMPRB and XMNU, tq_bias XMPCP, XMNCP, XMPIN, XMNCOPY
    and XMNIN), 77%,
  - the devices that set Ioff but not Iup (tq_cp XMNOB, XMPCB and XMNRB), 18%, of which half is
    flicker, and
  - the UP source's bottom device XMPUB, 5%.
- The shared chain's white noise reaches the sources through vgp and vgn. Its transfer to the output,
  against that of the offset sink's bottom device, is 3 dB down near 6 MHz and 13 dB down at 20 MHz at
  tt, so at the 104 MHz reference it is slow beside the cycle and cancels much as flicker does.
  Adding it as power by duty bounds it from above. Taken as slow, the estimate falls to 0.84, 1.03
  and 0.79 ps at tt, slow and fast (same tables, from a run outside the budget that signs the white
  parts too), and XMNOB, XMPCB and XMNRB give about 90% of the vtune noise at 100 kHz.
- So larger devices in the shared chain buy little in band, since its noise leaves Iup and Ioff in the
  ratio that lock holds. Margin comes from more gate area in XMNOB, XMNRB and XMPCB, which set Ioff
  alone. The earlier advice to enlarge the whole mirror chain, or to filter vgp and vgn, rested on the
  powers added.
- The first transfer loop kept the output current of the first operating point with let, and lost it
  at the next op, which opens a new plot. echo of a vector also gave only five digits, too few for a 1%
  step of one device. The deck now prints each operating point's current and tq.budget takes the
  differences, and it fails unless the last operating point, after every multiplier is restored,
  repeats the first.
- A transfer for every MOS device of the pump and the bias took 86 operating points a state at about
  0.2 CPU s each, 48 CPU s in all at tt. Only devices that reach 1e-4 of the vtune noise in the lead
  state (25 at each corner) are now measured, and the jitter part of the budget takes 44 to 54 CPU s
  a corner in place of 25.
- The raw file reader cut a vector's name at its first space, so the resistors' generators ("body 1/f
  noise") lost their kind. Names are now read between the tabs of the header.
- With the offset sink's bottom device at m=1 in place of m=10 (tests/faults/offset_sink.patch on a
  copy), Ioff falls to 1.07 uA, the static lead to about 0.2 ns, and frac_spur_dbc rises from -65.9,
  -60.1 and -65.3 dBc to -25.7, -24.8 and -34.7 dBc at tt, slow and fast. The model then never locks
  on the lock-time channel, because DN is sampled high. The first bench stopped with an error there,
  printed no figures, and signoff could not judge the fault, so the bench now prints model_locked = 0
  and keeps its budget figures.
- In the first clean-clone CI run with bench model (c11c512), its three corner runs passed their
  20-minute wall limit and gave no figures. They run at nice 10, and while the loop, cycles and
  dn_sample runs held most of the cores they got little CPU, so each took longer in wall time than
  its 333 to 362 CPU s. The limit is now 60 minutes. In the run of a12082a the corner runs finished
  inside it, and CI took 2566 s.
- The first version of the delay source put its Welch spectrum on NOISE_GRID and integrated it there.
  In a unit test, a single tone over a flat floor kept about a tenth of its power. The grid's cells
  are 2.8% wide, and the log interpolation between a tone's cell and its empty neighbours leaves little
  area. The source's jitter is now summed over the spectrum's own bins, and each grid point shows the
  mean density of the bins in its cell. On the slow table of the run below, the two ways differ by about
  1% for the delay and by 1 to 2.5% for the folded source at four channels (development check), because
  both spectra are broad there, so the folded source stays on the grid.
- The delay by modulus enters the budget as its own source. For each fractional channel, the MASH
  sequence gives each divided edge the table's delay at the modulus that the edge starts. That edge-time
  error is added to the MASH's excursion at the PFD, goes through the charge curve (so it is folded as
  well) and reaches the LO through H. Its jitter adds to the others as power. The spur figure comes
  from the whole edge-time sequence, and modulus_spur_dbc gives the delay's own worst bin.
- Bench model at slow on the tree of 8a18afb (estimates from the model, block runs on the schematic)
  gave the figures below. Without the delay the figures come from the same table with one delay at
  every modulus (python3 -m tq.budget, development run).

  | figure | with the delay by modulus | without |
  |---|---|---|
  | jitter, 10 kHz to 10 MHz, worst channel | 2.23 ps (2432 MHz) | 1.76 ps (2467 MHz) |
  | delay source alone, at 2432 MHz | 1.41 ps | none |
  | worst fractional spur | -48.7 dBc (2432 MHz, 125 kHz, not standing out) | -59.2 dBc (2452 MHz) |
  | delay's own worst bin | -49.5 dBc (2432 MHz, 125 kHz) | none |

  The delay is now the largest single source at slow. Every channel's delay bin lies between -60.7 and
  -49.5 dBc, and none stands out as a tone by the budget's rule, so these levels are bounds.
- Seven changes to tq/budget.py passed every unit test before (review finding 51). Each of them, and two
  changes to the new delay source, was applied to a copy of the tree, and tests/test_budget.py was run
  there without its four noise-deck cases. Every change now fails at least one case, and the unchanged
  copy passes.

  | change | case that fails |
  |---|---|
  | DIVIDER_STAGES from 12 to 1 | test_divider_stages_give_their_known_white_edge_jitter |
  | the divider's carrier at fLO/2 | test_divider_stages_give_their_known_white_edge_jitter |
  | the divider's one-sided factor 2 removed | test_divider_stages_give_their_known_white_edge_jitter |
  | the stage jitter's /2 removed | test_stage_jitter_from_a_white_current_over_the_rise |
  | the oscillator's /4 removed | test_oscillator_noise_reaches_the_lo_at_a_quarter_and_is_held_down_in_band |
  | the oscillator's high-pass made a low-pass | test_oscillator_noise_reaches_the_lo_at_a_quarter_and_is_held_down_in_band |
  | the kick charge doubled in the impulse sensitivity | test_impulse_sensitivity_from_kicks_of_known_charge |
  | the delay by modulus halved | test_delay_that_follows_p0_gives_its_known_jitter (both channels) |
  | the delay by modulus left out of the jitter total | test_jitter_total_carries_the_delay_by_modulus |
- With the oscillator on the RF varactor model and the table's gain read level by level, the CI run
  of 85bd8b9 read peaking 1.68, 2.52 and 1.21 dB at tt, slow and fast (model), against the
  specification's 1.5 dB. At slow the worst band (30 at 0.62 V) tunes at 254 MHz/V with 58.9 uA, which
  is 1.5 times the loop gain of the plan, and the varactors add 0.63 pF to C3, which puts the third
  pole at 7.5 MHz. The phase margin there is 44 deg at 1.33 MHz (tq/loop.py on that run's slow
  table). The earlier tables read the gain up to 17% low, which hid most of this.
- The varactor sections went from 17 and 21 units a side to 12 and 15, and the fixed capacitor from
  20.3 to 20.85 um, which cuts the gain by about 30% and the varactors' load on vtune from 590 to 630 fF
  to 420 to 470 fF (bench osc, development runs at the seven corners and crossings, Oscillator block
  notes). Every end keeps the 1% allowance, the top by only 1.3 MHz at fast_dev_slow_rc. On the tables
  written again from these cells (make model-params, development run) the model reads peaking of 0.85,
  1.15 and 0.97 dB at tt, slow and fast, jitter of 1.70, 1.80 and 1.58 ps and a worst fractional spur
  of -66.6, -61.0 and -66.0 dBc (model, estimates), and the worst band at slow tunes at 187 MHz/V.

## Sign-off run

- The clean-clone CI run of e78a037 failed on other hosts, with band_overlap among the failed rows of
  signoff/tumblequad.toml, so fault_band_bits could not be judged (its row failed without the fault).
  Bench osc alone reads the figures of the CI run of 02544da at each corner (band_overlap 74.69, 68.83
  and 78.96% at tt, slow and fast, schematic) in 564, 600 and 722 CPU s, so the circuit did not fail
  there. The logs of those runs were not read; the cause below is inferred from the times they printed
  and from the CI run of a138eff on this host.
- Cause: under `make test` every run shares the 8 cores, and a run at nice 10 gets what the loop,
  cycles and deck runs leave. In the failed runs bench div2 took 1571 s for about 6 CPU minutes a
  corner. In the CI run of a138eff the three bench osc runs took 41, 43 and 44 minutes of wall time,
  past their former 40 minutes, on about a quarter of a core and with 12 to 38% more CPU than alone
  (bench_cpu), and the main configuration's spec check took 48 minutes. A run at nice 10 takes a wall
  time set by the whole run's load and the host's speed, not by its own CPU.
- Fix: every bench at nice 10 (osc, pump, iq, model, settle, logic, and div2 beside the main
  configuration) has 60 minutes, the length that CI is kept within, and bench div2's own time-out of
  20 minutes a deck, which could end a deck first, is an hour. In the CI run of a138eff (green) the
  longest runs at nice 10 took 47 minutes (bench model at fast; its three corners 39 to 47 and its
  samples 39 to 40), 44 (osc), 36 (settle at tt), 34 (pump) and 26 (div2, whose decks took up to
  874 s of wall time), 13 minutes inside the limit on this host. The benches' CPU against their
  budgets and CI's length are listed (bench_cpu, ci_length).
