# PFD, charge pump, loop filter and bias

Every figure below is from schematic simulation. The figures of the decks that hold tq_cp alone
(benches/cp_dc.sp, benches/dev/cp_off.sp and benches/dev/cp_enable.sp, each run with `benches/run DECK
CORNER`) come from runs at tt, slow and fast recorded with 7a54e73, and tq_cp has not changed since. The
PFD's figures are from development runs of benches/pfd_reset.sp on the cells of 4609bc3. The figures
of bench pump, and every other figure at the four crossings, are from `make -k -j3 crossings` on the
cells of 8689404, whose varactors still had the gate resistors that 8a10efd removed.

| cell | ports |
|---|---|
| tq_pfd | ref div up upb dn dnb vdd vss |
| tq_cp | up upb dn dnb out cp_en ib vdd vss |
| tq_lf | in vtune hold vdd vss |

## PFD (tq_pfd)

Each side is a precharged flop. The clock low precharges node X, and the rising clock pulls the internal
output (nu or nd) low through an NMOS stack gated by the clock and X. A NOR of the two internal outputs
starts the reset. Its output passes through about 4 kohm of rppd into 6 fF of cap_cmim and an inverter,
whose output (rstb) lifts both internal outputs through a PMOS each. A second inverter then pulls X low
(rst), so the internal outputs stay high once rstb lets go. The loop from an internal output back to
itself is therefore the NOR, the RC, one inverter and one PMOS. The RC spreads about 1.3 times from fast
to slow_cold against 1.8 to 2.4 times for the gates, and carries a fifth to a quarter of the loop. The NOR's
PMOS are 8 um wide, because series PMOS are the slowest gate of the loop at slow_cold. The late input in
lock (nd, with REF ahead) drives the PMOS at the rail, which must charge the middle node too, so the pulse
in lock is no shorter than with the edges together. up goes through a pass gate and one inverter and upb
through two inverters. The cell holds 36 MOSFETs, one rppd and one cap_cmim.

benches/pfd_reset.sp drives ref and div through kit buffers into tq_pfd with tq_cp as its load. It reads
the pulse with the edges together (the overlap of up and dn) and then with REF 1.44 ns ahead as in lock
(from the rise of dn to the first fall of up or dn, as bench model reads it).

| figure (benches/pfd_reset.sp, schematic, cells of 4609bc3) | fast | tt | slow |
|---|---|---|---|
| reset pulse, edges together, ps | 167.1 | 218.4 | 283.2 |
| reset pulse, REF ahead by 1.44 ns, ps | 169.9 | 221.4 | 288.3 |
| delay ref to up, ps | 195.1 | 267.7 | 380.1 |
| delay div to dn, ps | 186.1 | 256.0 | 363.3 |
| up rise to upb fall, ps | 2.4 | 2.1 | 3.0 |
| up fall to upb rise, ps | 5.8 | 7.6 | 7.7 |

Over the seven corners and crossings the pulse runs from 167.1 ps (fast, edges together) to 291.1 ps
(slow_cold, REF ahead), 17 ps and 9 ps inside the limits of 150 and 300 ps. The precharged nodes hold
their level dynamically and have no DC level, so a transient deck must start the flops reset with .ic
(X and the internal outputs at vdd, the reset at 0).

## Charge pump (tq_cp)

The up source is 67 units of a long PMOS (2 um by 2 um) under 67 units of a small cascode (2 um by
0.3 um), whose gate sits on its own bias line (vcp, a PMOS diode fed by a unit from ib, 2 pF to vdd).
The top of the PMOS reference is made of the same cascode unit on the same line, so the drains of the
up bottoms follow the reference's drain and the ratio of 67 to 11 units holds across the window. The
down source and Ioff keep the weak-inversion self-biased cascodes, fed from a PMOS copy of the reference,
with 67 and 10 units. Their cascode gates (vcn) come from a replica of the NMOS reference, so kicks from
out and from the switched drains never reach the gates that set the currents. A 0.5% wider bottom in the
NMOS reference trims Idn onto Iup.

Each source is steered at its drain between out and a dummy node. The pump ignores the reset overlap:
the up switches move only while up is high and dn is low, and the down switches only while dn is high and
up is low (two NAND gates, each with an inverter and a matched pass gate). With REF leading DIV in lock
the down switches never move, and the charge of a cycle is Iup times the lead less Ioff times Tref. Near
zero phase error both pulses are shorter than the switches' edges, so the characteristic has a dead zone
there (not measured), which the loop can reach only while it acquires.

Two complementary followers hold the dummy at out: an NMOS pair for the upper part of the window and a
PMOS pair for the lower part, each with a 25 uA tail and a mirror load, with 2 pF of cap_cmim on the
dummy. cp_en low pulls the PMOS rail to vdd and both NMOS rails to vss. The cell holds 56 MOSFETs and
two cap_cmim.

| figure (benches/cp_dc.sp) | fast | tt | slow |
|---|---|---|---|
| Iup at vdd/2, uA | 70.43 | 66.93 | 64.20 |
| Idn at vdd/2, uA | 70.78 | 67.15 | 64.29 |
| Ioff at vdd/2, uA | 10.57 | 10.03 | 9.61 |
| worst Icp deviation from vdd/2, 0.25 V to vdd - 0.25 V, % | 1.14 | 1.16 | 1.28 |
| same to vdd - 0.20 V, % | 1.14 | 2.06 | 3.52 |
| worst up/down mismatch, 0.25 V to vdd - 0.25 V, % | 1.08 | 1.13 | 1.46 |
| same to vdd - 0.20 V, % | 1.78 | 2.59 | 3.88 |
| worst Ioff deviation from vdd/2, 0.25 V to vdd - 0.25 V, % | 1.18 | 1.22 | 1.35 |

The aim of 2% up to vdd - 0.20 V is met at fast only. Iup falls by 2.1% at tt and 3.5% at slow there,
because the up cascode leaves the bottoms about 0.13 V and itself runs out of headroom.

| figure (benches/dev/cp_off.sp, cp_enable.sp) | fast | tt | slow |
|---|---|---|---|
| output current with cp_en low and up on, nA | 0.17 | 0.95 | 0.97 |
| same with dn on, nA | 1.37 | 9.76 | 30.9 |
| supply current with cp_en low, uA | 33.9 | 32.7 | 31.8 |
| cp_en rising to 98% of the output current (up on, out at vdd/2), ns | 87 | 97 | 106 |

### Charge of a cycle

benches/dev/cp_step.sp drives tq_pfd, tq_cp (biased by tq_bias) and either tq_lf or a held output with
a lead that steps after a given cycle, and prints the charge of every cycle. With the output held by
5 nF and a 1.44 ns lead at tt (recorded with 7a54e73, whose tq_bias differs from the current one only in the
oscillator's base reference), the charge of a cycle changes by less than 0.05 fC from the third cycle to
the twenty-fifth. The net charge falls by 3.4 fC a volt of output, which the loop sees as an output
conductance of 0.35 uS.

## Loop filter (tq_lf)

| part | kit device | value |
|---|---|---|
| C1 | cap_cmim 182.5 by 182.5 um | 50 pF |
| R1 | rppd w=1 um, l=124.3 um | 32 kohm |
| C2 | cap_cmim 22.83 by 22.83 um | 0.785 pF |
| R3 | rppd w=1 um, l=58.1 um | 15 kohm |
| C3 | cap_cmim 18.2 by 18.2 um | 0.5 pF |
| hold divider | two rppd w=1 um, l=76 um | about 19.6 kohm each |

C2 is sized with the pump's output capacitance, which bench pump measures at 0.17 to 0.23 pF at the
crossings, and about 25 fF of wiring, so the node totals about 1.0 pF. C3 sits beside the varactor's
load on vtune, 0.46 to 0.57 pF at the lock point (bench pump at the crossings), and R3 puts the third
pole near 10 MHz with both at their nominal values. C3 is drawn because the varactor alone put the pole
near 16 MHz, where the reference spur came within 6 dB of its limit at fast (Design notes, PFD, pump,
filter and bias).

With hold high two NMOS switches (2 um by 0.5 um) tie vtune and the C1 node to the divider, which gives
0.602 V at tt, 0.573 V at slow and 0.632 V at fast and draws 30 uA at tt (benches/dev/lf_values.sp with
7a54e73, and C3 does not change these DC figures). With hold low an NMOS foot switch opens it.

## Bias line for the pump (ib_cp in tq_bias)

One unit copy of iref feeds a PMOS diode, and a PMOS copy of that feeds the unit diode of ib_cp, which is
switched off by en low. The pump takes two units from ib_cp: one for its PMOS reference and one for the
bias of the up cascode, so it starts without help once cp_en rises.

## Pump bench (row ref_spur)

tq/pumpbench.py runs three decks, each at the corner. Each oscillator deck loads tq_vco through
benches/osc_load.spice (tq_quad with its mixer loads and the MMD's first cell), as bench osc does.

- benches/pump_vco.sp runs tq_vco in band 16 with tq_coil, vtune stepping through 1 kohm from
  vdd/2 - 50 mV to vdd/2 + 50 mV. It gives the oscillator's gain at the lock point (vdd/2, band 16) and
  the varactor's load on vtune from the charge of the step.
- benches/pump_curve.sp runs tq_pfd, tq_cp and tq_lf with the measured varactor load as a capacitor. The
  divided clock comes from a file that the script writes, one lead a cycle. At vdd/2 a 0.3 ns lead step
  gives the charge gain and the pump's own output capacitance (each cycle's extra charge is the gain
  times the step less that capacitance times the rise of out over the cycle), and the zero-charge lead.
  At 0.35 V and vdd - 0.35 V single cycles at leads from 0.4 to 2.5 ns, each followed by a cycle at the
  zero-charge lead, give the curve of net charge against lead. The curve is written to pump_curve.csv.
- benches/pump.sp runs tq_pfd, tq_cp and tq_lf into the running oscillator from vdd/2 and reads the last
  five of nine cycles. DIV does not come from the oscillator. It comes from the file of edges at the
  zero-charge lead, through 200 ohm and a kit buffer, so this is a block bench at a held lead and not a
  closed loop. The tones of vtune at fref, 2 fref and 3 fref, each the exact integral of the
  piecewise-linear waveform under a Hann window over whole reference cycles, give the spurs at the LO by
  narrow-band FM with the gain above (divided by 2), and ref_spur_dbc is the worst. Bench loop prints
  ref_spur_loop_dbc from its own vtune at fref in lock as a cross-check.

## Results at the crossings

Figures at tt, slow and fast on the current cells are in the datasheet (Specification rows and Block
figures), and the crossings of every block in Corner crossings. The table below is from
`make -k -j3 crossings` on the cells of 8689404 (bench pump, benches/cp_dc.sp and benches/pfd_reset.sp,
once each).

| figure | slow_cold | fast_hot_low | fast_dev_slow_rc | slow_dev_fast_rc |
|---|---|---|---|---|
| ref_spur_dbc (bench pump), at the LO | -61.7 | -56.1 | -61.6 | -56.8 |
| spur at 2 fref and 3 fref, dBc | -80.5, -92.6 | -75.0, -87.4 | -80.6, -93.0 | -75.6, -87.8 |
| vtune tone at fref, mV | 1.95 | 3.26 | 2.21 | 3.17 |
| vtune tone at 2 fvco, mV | 8.0 | 15.2 | 12.6 | 10.7 |
| vtune peak to peak at the held lead, mV | 21.5 | 42.7 | 34.7 | 30.5 |
| oscillator at the lock point (band 16, vdd/2), MHz | 4667.5 | 5053.6 | 4656.6 | 5068.7 |
| oscillator gain there, MHz/V | 174.7 | 200.5 | 157.2 | 188.7 |
| varactor load on vtune, fF | 459 | 567 | 541 | 470 |
| zero-charge lead, ns | 1.511 | 1.536 | 1.521 | 1.513 |
| charge gain after a lead step (icp_loop_ua), uA | 59.6 | 65.4 | 67.9 | 59.8 |
| pump output capacitance from the same step, fF | 226 | 227 | 217 | 167 |
| extra charge of the first and third cycle after a 0.3 ns step, fC | 15.4, 16.7 | 16.9, 18.3 | 17.7, 19.0 | 15.9, 17.1 |
| slope of the curve at 0.35 V and at vdd - 0.35 V, uA | 60.2, 55.4 | 69.1, 60.7 | 71.3, 64.0 | 61.2, 54.4 |
| largest departure from a line at the same ends, fC | 1.58, 0.21 | 1.66, 2.04 | 1.06, 1.07 | 1.12, 0.29 |
| CPU of bench pump, s | 251 | 233 | 239 | 240 |
| worst Icp deviation, 0.25 V to vdd - 0.25 V (cp_dc.sp), % | 0.98 | 1.23 | 1.12 | 1.19 |
| worst up/down mismatch, same range, % | 1.18 | 1.94 | 1.36 | 1.11 |
| same to vdd - 0.20 V, % | 1.18 | 4.06 | 2.75 | 2.38 |
| PFD reset pulse, edges together / REF ahead (pfd_reset.sp, development runs on 4609bc3), ps | 276.3 / 291.1 | 186.3 / 186.3 | 200.2 / 202.4 | 234.9 / 241.8 |

The reference spur keeps at least 11 dB to -45 dBc at every crossing, and 5.1 dB to the project's
-51 dBc at fast_hot_low (row ref_spur_fast_hot_low). The pump's DC limits hold at every crossing, the
mismatch at fast_hot_low with 0.06% to spare. The aim of 2% to vdd - 0.20 V is missed at three
crossings, as at tt and slow (listed as pump_window_top). The PFD's reset pulse holds 150 to 300 ps at
every crossing since the reset path was rebuilt (PFD above).

The first and third cycles after the step count less than the gain times the step, because the pump's
output capacitance takes part of the charge while out rises and gives it back later. The loop sees that
capacitance as part of C2, so the loop model takes the gain (icp_loop_ua) with C2 at its total.

For the loop model, each cycle's charge into the C2 node is q = G (t_lead - t0) - g_out (v_out - vdd/2)
Tref, with G the charge gain above, t0 the zero-charge lead at vdd/2, g_out = 0.35 uS (tt, held output)
and the pump's output capacitance inside C2. The gain falls across the window by the ratio of the two
slopes, 8 to 12% from 0.35 V to vdd - 0.35 V at the crossings.
