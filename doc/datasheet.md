# TumbleQuad datasheet

TumbleQuad generates the quadrature LO (2400 to 2483.5 MHz) of a low-IF receiver from a 104 MHz reference
in IHP SG13G2. An npn13G2 LC oscillator runs at twice the LO and a CML divide-by-two makes I and Q. The PLL
is fractional-N with a third-order MASH, and a constant offset current keeps REF ahead of DIV in lock.

Every analog block is drawn as a schematic only, so every figure here is from schematic simulation with
estimated wire loads, or from the linear model where the source column says so. No layout is extracted
yet. Each figure names the bench or deck that made it. Figures of bench osc, bench pump and the
development decks come from the runs that the block notes record. Those of bench iq and bench loop come
from runs on the cells of this issue, and those of bench cycles from the clean-clone CI run of c269914. CI runs every bench of signoff/tumblequad.toml again
at the three corners on each landing and prints its figures; the other runs were made outside CI and
their logs are not kept. Rows of the specification that no bench measures yet are marked pending and
stand in signoff/pending.

## Ports

| port | direction | use |
|---|---|---|
| ref | in | 104 MHz reference, CMOS at vdd |
| lo_ip, lo_in, lo_qp, lo_qn | out | LO phases to the mixer switches, CMOS at vdd |
| iref | in | 10 uA bias current from the SoC |
| vdd | supply | 1.2 V +-5% for every block but the oscillator core |
| vdd_osc | supply | 1.5 V +-5% for the oscillator core, through the coil's centre tap |
| vss | supply | ground |
| psel, pwrite, paddr[3:0], pwdata[31:0], prdata[31:0] | in, out | register port, synchronous to ref (registers in doc/blocks/logic.md) |
| rst_n | in | reset, released synchronously to ref and to div inside |
| locked, lol, cal_fail | out | status |

Inside the analog top (cells/top/tq_analog.spice) the logic reaches the blocks through kit buffers on
band[4:0], trim[4:0], p[3:0], hold, cp_en and en, and div returns to the MASH.

## Operating conditions

| quantity | value |
|---|---|
| reference | 104 MHz |
| oscillator and LO | 4800 to 4967 MHz and 2400 to 2483.5 MHz |
| division ratio N | 23.077 to 23.880 (nint 23, 20-bit fraction with an extra LSB held at 1) |
| tuning window | 0.35 V to vdd - 0.35 V |
| temperature | -40 to 85 C |

| corner | process | vdd, vdd_osc | temperature | passives and npn13G2 |
|---|---|---|---|---|
| tt | tt | 1.2 V, 1.5 V | 27 C | typical |
| slow | ss | 1.14 V, 1.425 V | 85 C | worst case |
| fast | ff | 1.26 V, 1.575 V | -40 C | best case |

## Performance

| figure (row) | limit | tt | slow | fast | source and run |
|---|---|---|---|---|---|
| LO range in the window (lo_cover_low, lo_cover_high) | 2400 to 2483.5 MHz | 2265.0 to 2621.8 MHz | 2176.4 to 2524.6 MHz | 2367.0 to 2731.2 MHz | schematic, bench osc |
| least overlap of adjacent bands (band_overlap) | at least 25% | 80.8% | 77.7% | 83.6% | schematic, bench osc |
| oscillator gain over the window, every band | at least 110 MHz/V | 158 to 266 MHz/V | 164 to 255 MHz/V | 153 to 289 MHz/V | schematic, bench osc |
| least band step | above zero | 15.7 MHz | 15.5 MHz | 15.4 MHz | schematic, bench osc |
| frequency change for vdd +5% / -5% (band 16) | reported | +0.94 / -0.82 MHz | +0.08 / +0.15 MHz | +1.53 / -1.59 MHz | schematic, bench osc |
| frequency change for vdd_osc +5% / -5% | reported | -5.0 / +9.3 MHz | -5.6 / +11.2 MHz | -4.6 / +7.0 MHz | schematic, benches/dev/vco_point.sp |
| reference spur at the LO (ref_spur) | at most -45 dBc | -53.8 dBc | -56.4 dBc | -50.9 dBc | schematic, bench pump |
| Icp up and down, Ioff at vdd/2 | 67 and 10 uA | 66.9, 67.2, 10.0 uA | 64.2, 64.3, 9.6 uA | 70.4, 70.8, 10.6 uA | schematic, benches/cp_dc.sp |
| Icp within 2%, 0.25 V to vdd - 0.25 V | 2% | 1.16% | 1.28% | 1.14% | schematic, benches/cp_dc.sp |
| up/down mismatch, same range | 2% | 1.13% | 1.46% | 1.08% | schematic, benches/cp_dc.sp |
| up/down mismatch to vdd - 0.20 V | 2% (aim) | 2.59% | 3.88% | 1.78% | schematic, benches/cp_dc.sp; listed in signoff/pending |
| pump charge gain after a 0.3 ns lead step | 67 uA | 62.4 uA | 57.7 uA | 69.5 uA | schematic, bench pump |
| PFD reset pulse | 150 to 300 ps | 213 ps | 296 ps | 152.5 ps | schematic, benches/dev/pfd_reset.sp |
| I/Q error at the best trim code, worse pair (iq_phase) | at most 1.5 deg | 0.12 deg (code 13) | 0.18 deg | 0.15 deg | schematic, bench iq |
| duty, worst phase, untrimmed (duty) | 50 +-2% | 50.35% | 49.36% | 50.73% | schematic, bench iq |
| I/Q error at the best code, 8 mismatch seeds (iq_phase_mismatch) | at most 1.5 deg | 1.26 deg (worst of 8, seed 3) | | | schematic, bench iq; met at all 8 seeds |
| duty, 8 mismatch seeds (duty_mismatch) | 50 +-2% | 50.59% (worst of 8) | | | schematic, bench iq |
| divide-by-two, every trim code | 4.2 to 5.6 GHz | 32 of 32 codes | 32 of 32 codes | 32 of 32 codes | schematic, benches/dev/quad_range.sp |
| MMD moduli 16 to 31 at 2.8 GHz | every period right | none off | none off | none off | schematic, benches/dev/mmd_seq.sp |
| ten cycles from lock, divided periods off (lock_count) | 0 | 0 | 0 | 0 | schematic, bench cycles |
| ten cycles from lock, charge of the wrong sign (lock_sign) | 0 | 0 (9 judged) | 0 (8 judged) | 0 (9 judged) | schematic, bench cycles |
| power from vdd and vdd_osc in lock, loop and quadrature path (power) | at most 24 mW | 14.6 mW | 11.9 mW | 17.6 mW | schematic, bench cycles (judged at tt) |

Bench cycles starts the whole loop in lock and runs ten reference cycles. A cycle whose lead lies within
50 ps of the static offset is not judged for its sign, because the charge that the pump's output carries
from one cycle to the next is worth about that much lead.

The loop on transistors runs at typical alone (bench loop). It starts locked at 2440 MHz, holds within
10 ps of its static offset for 8 reference cycles, and then takes a 0.3 ns step of the reference's phase.
It runs 0.36 us past the step, and lock is judged on the error referred to its last 8 cycles. That shows
that the loop has stopped moving, not that it is back at its old offset: the transistor loop returns more
slowly than the model, without its overshoot, and ends 40 ps short of the old offset where the model
ends 10 ps past it (design notes, Closed loop). Row model_agreement_tt bounds that difference.

The same bench was run once outside CI, unchanged but for its channel, at 2400.0 and 2483.5 MHz. The
2440 MHz column is a run of `python3 -m tq.loopbench` at tt on the final cells with the bench of this
stop (sources for the static inputs, the gain's chord placed by the nominal gain). The other two are runs
of `python3 -m tq.loopbench --lo` on the cells before the quadrature buffers became two-output cells, with
the bench before those changes.

| figure (row) | limit | 2440 MHz | 2400.0 MHz | 2483.5 MHz | source and run |
|---|---|---|---|---|---|
| locked after the 0.3 ns step (lock_tt at 2440 MHz) | 1 | 1 | 1 | 0 (error before the step 13.6 ps, over the 10 ps hold band) | schematic, bench loop |
| largest gap to the linear model after the step (model_agreement_tt at 2440 MHz) | at most 20% | 18.1% | 10.3% | 12.2% | schematic and model, bench loop |
| error before the step, 8 cycles | within 10 ps | 7.6 ps | 4.3 ps | 13.6 ps | schematic, bench loop |
| mean error over the last 8 cycles, from the offset before the step, run and model | reported | -40, +10 ps | -68, -41 ps | -14, +18 ps | schematic and model, bench loop |
| static offset, REF ahead of DIV, measured and predicted | reported | 1.531, 1.530 ns | 1.529, 1.521 ns | 1.522, 1.536 ns | schematic, bench loop |
| band, oscillator gain at the lock voltage | reported | 19, 192 MHz/V | 15, 126 MHz/V | 23, 210 MHz/V | schematic, bench loop |
| pump gain from the charge a cycle | reported | 53.4 uA | 53.8 uA | 53.9 uA | schematic, bench loop |
| vtune averaged over a cycle | 0.35 V to vdd - 0.35 V | 0.551 to 0.599 V | 0.533 to 0.585 V | 0.577 to 0.633 V | schematic, bench loop |
| vtune ripple at fref and at 2 fvco (amplitude) | reported | 4.1 and 20.3 mV | 4.1 and 21.0 mV | 4.6 and 18.7 mV | schematic, bench loop |
| slips | 0 | 0 | 0 | 0 | schematic, bench loop |
| CPU of the bench run | 35 minutes | 1859 s in the clean-clone CI run of c269914, 2000 s in the run of this column | 1967 s | 2229 s | bench loop, figure cpu_total_s (ngspice's analysis time); the 2229 s run shared the machine with seven others |

The linear loop at the first-cut values has a 1.01 MHz bandwidth, 64.4 degrees of phase margin and
0.71 dB of peaking (model, tests/test_loop.py). The MASH RTL matches the Python reference bit for bit over
20,000 cycles at fractions 0.077, 0.25, 0.5 and 0.880 (RTL in Icarus, tests/test_mash.py).

## Model, settling run and logic

Bench model measures the blocks at the corner (oscillator table, pump currents and charge curve, filter,
hold, divider delay), writes the model's parameter file and runs tq.budget and the real-number model
around the logic. Its peaking, jitter and spur figures are estimates: ngspice has no periodic noise
analysis, so jitter comes from the oscillator's impulse sensitivity and from .noise of each source
through its own transfer function. Bench settle runs tq_pfd, tq_cp, tq_lf and tq_bias on transistors
around model/tq_phase.va fitted at the corner. The figures below are from `signoff sim` runs of each
bench made while these parts were built (bench model on the cells of bed1479 with the tables of
06b9a9a, bench settle at 71b17a5, bench logic at cab831d, bench dn_sample at bed1479). The clean-clone
CI run of the landing commit repeats them all.

| figure (row) | limit | tt | slow | fast | source and run |
|---|---|---|---|---|---|
| closed-loop peaking, worst over channels and reachable vtune (peaking) | at most 1.5 dB | 0.75 dB | 1.08 dB | 1.01 dB | model, bench model (estimate) |
| jitter 10 kHz to 10 MHz, worst fractional channel (jitter) | at most 3 ps | 2.58 ps | 2.78 ps | 2.43 ps | model, bench model (estimate) |
| worst fractional spur over 85 channels (frac_spur) | at most -40 dBc | -65.7 dBc | -59.7 dBc | -64.6 dBc | model with the measured pump, bench model (estimate; no tone stands out, so each is a bound) |
| worst fractional spur, 8 mismatch seeds (frac_spur_mismatch) | at most -40 dBc | -65.8 to -64.1 dBc | | | model with the pump's mismatch from transistors, bench model |
| enable to lock at 2440.3 MHz (lock_time, stretch) | 15 us | 36.9 us | 23.8 us | 23.5 us | model with the RTL, bench model; missed, listed as lock_search_time |
| free-running oscillator at 1 MHz from the LO | reported | -117.1 dBc/Hz | | | model, tq.budget (estimate) |
| oscillator drift | reported | -2.9 ppm/K | -3.8 ppm/K | +2.1 ppm/K | schematic, bench model (tq_coil has no drift of its own) |
| range the chosen band leaves above and below | reported | 20.1, 18.3 MHz | 18.3, 18.2 MHz | 22.8, 18.0 MHz | schematic, bench model |
| settling run locked after a 0.3 ns step (lock_settle) | 1 | 1 | 1 | 1 | schematic PFD, pump and filter with tq_phase.va, bench settle |
| gap between model and settling run (model_agreement) | at most 20% | 10.7% | 10.4% | 7.4% | schematic and model, bench settle |
| DN flop reads DIV 0.3 ns early as 1 and 0.5 ns late as 0 (dn_sample_early, dn_sample_late) | 1 and 0 | 1, 0 | 1, 0 | 1, 0 | schematic, bench dn_sample |
| DN flop margins, early and late | reported | 212, 578 ps | 179, 611 ps | 234, 556 ps | schematic, bench dn_sample |
| logic bench failures (logic_bench) | 0 | 0 | 0 | 0 | model with the RTL at each corner's table, bench logic (judged once) |
| worst residual band error after a search | reported | 0.501 step | 0.450 step | 0.486 step | model with the RTL, bench logic |
| search time, mean and longest | reported | 27.7, 37.9 us | 22.3, 35.4 us | 26.9, 37.6 us | model with the RTL, bench logic |
| outputs unknown after reset (logic_reset) | 0 | 0 of 53 bits | | | RTL in Icarus, bench reset |

The jitter is dominated by the flicker noise of the bias (1.98 ps at tt) and the pump (1.54 ps), ahead of
the MASH (0.51 ps), the filter (0.19 ps) and the oscillator (0.18 ps). The logic's timing through the
stock OpenROAD flow is not run yet, so rows logic_setup, logic_hold and logic_routed stand in
signoff/pending.

## Plots

- doc/tuning.png: every band's tuning curve at tt, slow and fast (bench osc, schematic), drawn by
  tq/plot_tuning.py.
- doc/phase_noise.png: phase noise at the LO by source at tt (model, estimate from model/params/tt.txt),
  drawn by tq/plot_noise.py (`make budget-plots`).
- doc/frac_spurs.png: the worst fractional spur of each judged channel at tt (model, estimate), drawn by
  tq/plot_spurs.py (`make budget-plots`).
- doc/lock_tt.png: the phase error and the cycle-mean vtune of the typical loop run against the linear
  model (bench loop, schematic; the run of the 2440 MHz column above), drawn by tq/plot_lock.py.
