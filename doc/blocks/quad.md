# Quadrature path

The quadrature path is tq_div2, four tq_c2c buffers and a tq_dv23cml dummy on Q, put together in
cells/top/tq_quad.spice. The divider is a pair of CML latches in sg13_lv with rppd loads of about
490 ohm. The master latch gives I and the slave gives Q. The clock pairs have no tail of their own.
Their gates are AC-coupled from the tank through 150 fF of cap_cmim and biased through 3 kohm from a
replica (a clock device scaled by 1/8, fed with 50 uA copied from ib), so each clock device idles near
0.4 mA.

Each latch takes its clock through its own rppd feed of about 400 ohm, so a capacitor on a latch's
clock gates delays that latch alone. The skew trim is a binary bank of cap_cmim on the slave's two
clock gates (LSB about 2.3 fF a side), each capacitor switched to vss by its own sg13_lv_nmos, so every
bit has two switches. A higher code delays the slave's clock and so Q. The master's clock gates carry a
fixed capacitor of about 21 LSB, which balances code 16 once the capacitance of the off switches is
counted. The divider's outputs carry no trim capacitance. With the trim on the outputs, as in the first
cut, the divider stopped at slow 5.6 GHz.

Each buffer is an AC-coupled inverter held at its own threshold by a 20 kohm rppd feedback resistor, a
second inverter of the same ratio, and a driver whose input is AC-coupled (180 fF) and biased from its
own output through 7 kohm. The mean of the output then settles at the driver's threshold, which holds
the duty near 50% at every corner, whatever the swing inside. The buffer takes inn, so out follows inp,
and it does not use ib.

## Ports

| cell | ports |
|---|---|
| tq_div2 | ckp ckn ip in qp qn t4 t3 t2 t1 t0 ib vdd vss |
| tq_c2c | inp inn out ib vdd vss |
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
because the first MMD cell's kick repeats every second LO cycle and the buffers settle in about 4 ns at
slow_cold.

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
| tt | 17 | 4867 MHz |
| slow | 24 | 4833 MHz |
| fast | 9 | 4920 MHz |
| slow_cold | 24 | 4837 MHz |
| fast_hot_low | 9 | 4929 MHz |
| fast_dev_slow_rc | 24 | 4829 MHz |
| slow_dev_fast_rc | 9 | 4926 MHz |

## Results

All figures are schematic, from bench iq (`python3 -m tq.iqbench --corner NAME`), with the cells as
committed with this page and the tq_vco and tq_dv23cml in the tree at the time of the run. Errors are in
degrees at the LO.

| corner | best code | error at best code (ip/qp, in/qn) | untrimmed, code 16 | divider's own, code 16 | codes 0 and 31 (ip/qp) | step a code | worst duty, code 16 | tq_quad supply |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | -0.02, -0.03 | -0.02, -0.03 | -0.06, -0.05 | -4.76, +1.95 | 0.22 | 50.02% | 6.58 mW |
| slow | 18 | +0.03, +0.02 | -0.22, -0.23 | -0.19, -0.18 | -3.89, +0.61 | 0.14 | 50.22% | 4.87 mW |
| fast | 15 | -0.35, -0.36 | +0.19, +0.18 | +0.11, +0.11 | -4.85, +3.33 | 0.26 | 50.47% | 8.26 mW |
| slow_cold | 16 | -0.13, -0.11 | -0.13, -0.11 | -0.19, -0.18 | -8.96, +3.47 | 0.41 | 50.74% | 4.37 mW |
| fast_hot_low | 17 | +0.03, +0.02 | -0.04, -0.06 | 0.00, +0.01 | -2.21, +0.53 | 0.09 | 50.00% | 6.62 mW |
| fast_dev_slow_rc | 17 | +0.16, +0.13 | -0.15, -0.16 | -0.21, -0.21 | -6.33, +3.27 | 0.31 | 50.37% | 7.19 mW |
| slow_dev_fast_rc | 16 | +0.02, +0.01 | +0.02, +0.01 | +0.06, +0.07 | -3.33, +1.13 | 0.14 | 50.05% | 5.69 mW |

The two pairs agree within 0.03 degrees at every corner before mismatch. At fast the parabola picks
code 15, one code past the best, because the trim flattens above code 16.

Under the kit's mismatch at tt, seeds 1 to 8:

| seed | best code | error at best code (ip/qp, in/qn) | untrimmed, code 16 | divider's own, code 16 | worst duty, code 16 |
|---|---|---|---|---|---|
| 1 | 31 | -0.46, -0.31 | -3.42, -3.27 | +0.71, +0.61 | 50.22% |
| 2 | 9 | -1.59, +0.86 | +0.80, +3.20 | +0.89, -1.00 | 49.74% |
| 3 | 31 | -4.23, +0.35 | -5.55, -1.06 | +0.02, -2.86 | 49.61% |
| 4 | 0 | +2.07, -1.86 | +6.87, +2.94 | +1.73, +2.18 | 49.70% |
| 5 | 10 | -2.46, +2.01 | -0.74, +3.72 | +2.23, -0.20 | 49.67% |
| 6 | 31 | -0.97, -1.44 | -2.65, -3.11 | -1.49, -1.17 | 49.66% |
| 7 | 18 | +2.08, -2.04 | +1.71, -2.43 | +0.50, -0.90 | 50.67% |
| 8 | 10 | -4.54, +3.99 | -2.45, +6.08 | +0.72, +1.67 | 50.38% |

The worst seed reads 4.54 degrees at its best code (row iq_phase_mismatch, limit 1.5, missed at six seeds of eight) and 0.67% of duty error (row duty_mismatch, limit 2, met at every seed). Bench iq takes 150 to 210 CPU seconds a run (`cpu_s`), two transients of 34.5 and 19.5 ns at 4 ps.

## Division over the bank's range

benches/dev/quad_range.sp drives tq_quad through 200 ohm with a sine that rises over 5 ns to 0.8 Vpp
differential, loads it as bench iq does, and steps the trim through all 32 codes in one run. It counts
the I and Q edges in two LO periods at every code.

| corner | clock | codes that divide by two | least differential swing at I (code) | CPU |
|---|---|---|---|---|
| tt | 4.2 GHz | 32 of 32 | 0.50 V (16) | 136 s |
| tt | 5.6 GHz | 32 of 32 | 0.41 V (16) | 118 s |
| slow | 4.2 GHz | 32 of 32 | 0.30 V (0) | 178 s |
| slow | 5.6 GHz | 32 of 32 | 0.23 V (16) | 161 s |
| fast | 4.2 GHz | 32 of 32 | 0.61 V (16) | 137 s |
| fast | 5.6 GHz | 32 of 32 | 0.53 V (16) | 120 s |

The swing is least just after the step to code 16, which switches the largest capacitors. The osc bench
measures the oscillator from 4353 to 5049 MHz at slow, 4530 to 5243 MHz at tt and 4734 to 5462 MHz at
fast, and at most 5451 MHz at the crossings, all inside 4.2 to 5.6 GHz. The crossings were not run in
this deck, only in bench iq near 4.9 GHz.

With ideal 4.9 GHz drive at tt and code 16 (benches/dev/quad_power.sp), tq_div2 draws 2.05 mA
(2.46 mW), each tq_c2c with its mixer load 0.67 mW and the dummy cell 1.05 mW. The deck sets
rshunt = 1e9, without which the dummy cell's operating point stops on a singular matrix.

## Open

- The mismatch row (1.5 degrees at the best code) is not met. The buffers take single-ended crossings of
  a divider waveform that has not settled at 4.9 GHz, and these move by about 0.38 degrees for each fF
  of imbalance between ip and in. Device mismatch in the buffers and the divider then sets the pairs
  several degrees apart, which no trim code can correct.
- The trim flattens above code 16. The span above code 16 is 0.5 to 3.8 degrees and the step 0.09 to
  0.41 degrees, across the corners, against +-4.5 degrees and about 0.3 degrees.
- A trim step kicks the slave's clock bias, and the buffers take about 4 ns to settle after it.
- tq_div2 has 36 MOSFET and rppd instances, because the trim needs two switches a bit and every clock
  gate has its own feed.
- The oscillator moves by about 8 MHz over the trim codes at tt, because the trim capacitors load the
  tank through the feeds and the clock coupling.
- tq_div2 draws 2.05 mA at tt, above the 2 mA of the power table.
