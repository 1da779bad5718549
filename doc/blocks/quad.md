# Quadrature path

The quadrature path is tq_div2, two tq_c2c buffers (one for I, one for Q) and a tq_dv23cml dummy on Q,
put together in cells/top/tq_quad.spice. The divider is a pair of CML latches in sg13_lv with rppd
loads of about 490 ohm. The master latch gives I and the slave gives Q. The clock pairs have no tail of
their own. Their gates are AC-coupled from the tank through 150 fF of cap_cmim and biased through
3 kohm from a replica (a clock device scaled by 1/8, fed with 50 uA copied from ib), so each clock
device idles near 0.4 mA.

Each latch takes its clock through its own rppd feed of about 400 ohm, so a capacitor on a latch's
clock gates delays that latch alone. The skew trim is a binary bank of cap_cmim on the slave's two
clock gates (LSB about 2.3 fF a side), each capacitor switched to vss by its own sg13_lv_nmos, so every
bit has two switches. A higher code delays the slave's clock and so Q. The master's clock gates carry a
fixed capacitor of about 18 LSB, about 3 LSB short of the balance at code 16, so Q lags by 0.64 deg
at code 16 at tt and the best code is near 13. The trim reaches further below code 16 than above it,
and the offset centres it on the common errors that mismatch gives. The divider's outputs carry no
trim capacitance. With the trim on the outputs, as in the first cut, the divider stopped at slow
5.6 GHz.

Each buffer takes one differential output of the divider and drives two LO phases (outp follows inp).
Its front is an NMOS pair (12 um at l = 0.2 um) with rppd loads of about 600 ohm. The pair has two
0.5 mA tails copied from ib_c2c, and a 600 ohm rppd joins the two sources. This degeneration keeps
the pair nearly linear over the divider's swing, so the pair's offset only shifts the DC level of its
outputs, and the coupling capacitors after it remove that. Each side then has an AC-coupled inverter
held at its own threshold by a 20 kohm feedback resistor, and a driver whose input is AC-coupled
(about 300 fF) and biased from its own output through 7 kohm. The mean of the output settles at the
driver's threshold, which holds the duty near 50% at every corner. Every device in the signal path is
at l = 0.2 um. At l = 0.13 um the kit's mismatch model moves the current by about 2% through the
spread of length alone, whatever the width.

tq_quad holds 106 MOSFET instances (tq_div2 26, two tq_c2c of 12 and the dummy 56), the same number
as with the four single-ended buffers used before.

## Ports

| cell | ports |
|---|---|
| tq_div2 | ckp ckn ip in qp qn t4 t3 t2 t1 t0 ib vdd vss |
| tq_c2c | inp inn outp outn ib vdd vss |
| tq_mixer_load (benches/mixer_load.spice) | lo vss |
| tq_quad | ckp ckn ip in qp qn lo_ip lo_in lo_qp lo_qn t4 t3 t2 t1 t0 ib_div ib_c2c ib_cml vdd vss |

tq_quad holds the 30 fF tank-to-divider wire on ckp and ckn and 20 fF on ip, in, qp and qn. A deck
that also adds the tank wire outside counts it twice.

## Bench iq

benches/iq.sp runs tq_vco with tq_coil and tq_bias into tq_quad, with the four mixer loads, the first
MMD cell on I dividing by two and 25 fF for its output wire and the next cell's clock. Band, trim and
enable reach the blocks through sg13g2_buf_1 and sg13g2_buf_2, and vtune through 1 kohm. tq/iqbench.py
runs it twice at a corner. The first run holds codes 16, 0 and 31 for 7.5 ns each after 12 ns of
start-up. The second starts again at the best code, which comes from the parabola through the three
codes for each pair. Each code is read over the whole pairs of LO cycles that follow the first 4 ns,
because the first MMD cell's kick repeats every second LO cycle and the buffers' self-bias moves
after each code step.

- An I/Q error is the delay from the rise of lo_ip to the rise of lo_qp (and lo_in to lo_qn) at vdd/2,
  less 90 degrees. A positive error means Q is late.
- phase_err_best_deg is the worse pair at the best code, and duty_err_pct the worst departure from 50%
  over the four phases at code 16.
- The divider's own error (div_err) is read from the differential crossings of ip, in and qp, qn.
- The bench fails where an I period holds other than two oscillator cycles, or where the oscillator runs
  outside 4800 to 4967 MHz.
- Mismatch runs use the kit's mismatch sections with a fixed seed: signoff's header for a sample, or
  `python3 -m tq.iqbench --seed N` outside it. Both runs of a sample see the same devices.

The band and tuning voltage are set for each corner in TUNING in tq/iqbench.py, with vtune at 0.6 V.

| corner | band | oscillator |
|---|---|---|
| tt | 17 | 4868 MHz |
| slow | 24 | 4834 MHz |
| fast | 9 | 4921 MHz |
| slow_cold | 24 | 4838 MHz |
| fast_hot_low | 9 | 4930 MHz |
| fast_dev_slow_rc | 24 | 4830 MHz |
| slow_dev_fast_rc | 9 | 4927 MHz |

## Results

All figures are schematic, from bench iq (`python3 -m tq.iqbench --corner NAME`), with the cells as
committed with this page and the tq_vco and tq_dv23cml in the tree at the time of the run. Errors are in
degrees at the LO. CPU is the bench's own `cpu_s`, both transients together.

| corner | best code | error at best code (ip/qp, in/qn) | untrimmed, code 16 | divider's own, code 16 | codes 0 and 31 (ip/qp) | step a code | worst duty, code 16 | tq_quad supply | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 13 | -0.12, -0.11 | +0.64, +0.65 | +0.83, +0.83 | -3.23, +2.33 | 0.18 | 50.35% | 8.14 mW | 199 s |
| slow | 14 | -0.18, -0.14 | +0.18, +0.22 | +0.52, +0.52 | -2.74, +1.33 | 0.12 | 49.36% | 6.08 mW | 152 s |
| fast | 12 | -0.15, -0.14 | +0.96, +0.97 | +1.02, +1.03 | -3.22, +3.36 | 0.21 | 50.73% | 10.49 mW | 215 s |
| slow_cold | 13 | -0.32, -0.25 | +0.66, +0.74 | +0.77, +0.77 | -4.27, +3.37 | 0.23 | 49.80% | 5.74 mW | 211 s |
| fast_hot_low | 13 | -0.08, -0.07 | +0.27, +0.28 | +0.68, +0.68 | -1.66, +0.71 | 0.08 | 50.19% | 8.29 mW | 206 s |
| fast_dev_slow_rc | 13 | -0.28, -0.27 | +0.76, +0.77 | +0.80, +0.80 | -4.39, +3.41 | 0.25 | 50.55% | 9.18 mW | 206 s |
| slow_dev_fast_rc | 12 | -0.16, -0.15 | +0.42, +0.43 | +0.80, +0.81 | -2.01, +1.16 | 0.10 | 49.37% | 6.99 mW | 195 s |

The two pairs agree within 0.07 degrees at the best code at every corner. Row iq_phase (1.5 degrees)
is met with the worst at 0.32 degrees (slow_cold), and row duty (2%) with the worst at 0.73% (fast).

Under the kit's mismatch at tt, seeds 1 to 8 (`python3 -m tq.iqbench --corner tt --seed N`):

| seed | best code | error at best code (ip/qp, in/qn) | untrimmed, code 16 | divider's own, code 16 | codes 0 and 31 (worst pair) | worst duty, code 16 | tq_quad supply | CPU |
|---|---|---|---|---|---|---|---|---|
| 1 | 6 | +0.26, -0.01 | +2.88, +2.65 | +1.56, +1.55 | -2.04, +5.05 | 50.59% | 8.48 mW | 179 s |
| 2 | 18 | +0.41, -0.48 | +0.03, -0.86 | +1.62, -0.05 | -5.06, +2.10 | 50.35% | 8.28 mW | 169 s |
| 3 | 31 | -0.39, -1.26 | -1.37, -2.31 | +0.43, -1.41 | -5.36, -0.29 | 50.22% | 7.81 mW | 192 s |
| 4 | 0 | -0.46, +0.20 | +3.24, +4.06 | +2.49, +3.02 | -0.37, +5.55 | 50.57% | 7.95 mW | 166 s |
| 5 | 0 | +0.80, -1.12 | +4.72, +2.69 | +2.99, +0.67 | -1.10, +6.38 | 50.50% | 8.19 mW | 182 s |
| 6 | 31 | +0.38, -1.18 | -0.93, -2.49 | -0.64, -0.26 | -5.94, +0.44 | 50.31% | 7.90 mW | 170 s |
| 7 | 12 | +0.18, -0.64 | +1.11, +0.29 | +1.21, +0.18 | -3.52, +2.59 | 50.44% | 8.17 mW | 168 s |
| 8 | 9 | +0.08, -0.48 | +1.96, +1.42 | +1.84, +2.56 | -3.15, +4.20 | 50.59% | 8.84 mW | 210 s |

The worst seed reads 1.26 degrees at its best code (seed 3), so row iq_phase_mismatch (1.5) is met at
every seed, and the stretch row iq_phase_fine (0.5) at four. The worst duty is 50.59% (row
duty_mismatch, limit 2). The pairs sit up to 2.0 degrees apart (seed 5), and one trim code moves
both, so half of that stays at the best code. Seeds 3 and 6 end at code 31 and seeds 4 and 5 at
code 0.

## Division over the bank's range

benches/quad_range.sp drives tq_quad through 200 ohm with a sine that rises over 5 ns to 0.8 Vpp
differential, loads it as bench iq does, and steps the trim through all 32 codes in one run. It counts
the I and Q edges in two LO periods at every code. Time is ngspice's own, on one thread.

| corner | clock | codes that divide by two | least differential swing at I (code) | time |
|---|---|---|---|---|
| tt | 4.2 GHz | 32 of 32 | 0.62 V (16) | 139 s |
| tt | 5.6 GHz | 32 of 32 | 0.48 V (16) | 162 s |
| slow | 4.2 GHz | 32 of 32 | 0.51 V (16) | 208 s |
| slow | 5.6 GHz | 32 of 32 | 0.25 V (16) | 163 s |
| fast | 4.2 GHz | 32 of 32 | 0.72 V (16) | 186 s |
| fast | 5.6 GHz | 32 of 32 | 0.62 V (16) | 164 s |

The swing is least just after the step to code 16, which switches the largest capacitors. The osc bench
measures the oscillator from 4353 to 5049 MHz at slow, 4530 to 5243 MHz at tt and 4734 to 5462 MHz at
fast, and at most 5451 MHz at the crossings, all inside 4.2 to 5.6 GHz. The crossings were not run in
this deck, only in bench iq near 4.9 GHz.

With ideal 4.9 GHz drive at tt and code 16 (benches/quad_power.sp, 82 s), tq_div2 draws 2.07 mA
(2.48 mW), the two tq_c2c with their mixer loads 4.15 mW (2.07 mW each) and the dummy cell 1.05 mW.
The deck sets rshunt = 1e9, without which the dummy cell's operating point stops on a singular matrix.

## Open

- Row iq_phase_mismatch is met with 0.24 degrees to spare, and four seeds of eight end at code 0 or
  31. The differential front turns less of the slave's change of waveform into delay than the
  single-ended buffers did, so the trim spans only 5.6 degrees at tt (2.4 degrees at fast_hot_low).
  A wider trim, or a divider with less common error, would give the row more margin.
- The stretch row iq_phase_fine (0.5 degrees) is missed at four seeds. Half of the split between the
  pairs (up to 2.0 degrees) remains at any code.
- At slow and slow_cold the pairs part at code 31 (ip/qp +1.33 and in/qn +0.52 at slow), although
  they agree within 0.07 degrees at the best code.
- The buffers draw 4.15 mW with their loads against 2.68 mW before (ideal drive, tt), and tq_quad
  8.14 mW in bench iq at tt against 6.58 mW.
- The settling of the buffers after a code step was not measured again for these buffers. Every
  corner and crossing of bench iq passes with 4 ns left out after a step.
- A trim step kicks the slave's clock bias.
- tq_div2 has 36 MOSFET and rppd instances, because the trim needs two switches a bit and every clock
  gate has its own feed.
- The oscillator moves by about 8 MHz over the trim codes at tt, because the trim capacitors load the
  tank through the feeds and the clock coupling.
- tq_div2 draws 2.07 mA at tt, above the 2 mA of the power table.
- The loop and cycles benches were not run with these buffers. With the loop's step settings (maxstep
  10 ps, reltol 3e-3) the first 19.5 ns of bench iq at tt, held at code 16, take 2774 accepted time
  points against 2735 with the four single-ended buffers (57.5 and 55.2 s of ngspice time).
