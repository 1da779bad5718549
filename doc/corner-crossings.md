# Corner crossings

The specification's ranges allow corners beyond the three that CI runs. Each block's shortest bench was
run once at four crossings, on the schematic. `make -k -j4 crossings` (mk/crossings.mk) runs them all and
writes every log and build/crossings/figures.txt. The bench osc, bench pump, cp_dc, pfd_reset and mmd_seq
rows below came from its targets, and the bench iq rows from `python3 -m tq.iqbench --corner NAME` on
the final quadrature cells. The logs are not kept.

| crossing | MOS | vdd, vdd_osc | temperature | passives and npn13G2 |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V, 1.425 V | -40 C | worst case |
| fast_hot_low | ff | 1.14 V, 1.425 V | 85 C | best case |
| fast_dev_slow_rc | ff | 1.2 V, 1.5 V | 27 C | worst case (npn13G2 best case) |
| slow_dev_fast_rc | ss | 1.2 V, 1.5 V | 27 C | best case (npn13G2 worst case) |

## Results

| figure (bench or deck) | limit | slow_cold | fast_hot_low | fast_dev_slow_rc | slow_dev_fast_rc |
|---|---|---|---|---|---|
| LO range in the window (bench osc) | 2400 to 2483.5 MHz | 2174.8 to 2527.9 | 2368.5 to 2718.7 | 2174.7 to 2527.1 | 2366.2 to 2725.6 |
| least band overlap (bench osc) | at least 25% | 79.6% | 80.3% | 77.8% | 83.6% |
| least oscillator gain (bench osc) | at least 110 MHz/V | 167 MHz/V | 179 MHz/V | 132 MHz/V | 189 MHz/V |
| greatest oscillator gain (bench osc) | reported | 279 MHz/V | 289 MHz/V | 246 MHz/V | 292 MHz/V |
| least band step (bench osc) | above zero | 15.5 MHz | 15.8 MHz | 15.3 MHz | 15.6 MHz |
| frequency change for vdd +-5% (bench osc) | reported | 0.69 MHz | 0.73 MHz | 1.08 MHz | 0.67 MHz |
| reference spur (bench pump) | at most -45 dBc | -55.4 dBc | -46.2 dBc | -57.6 dBc | -57.2 dBc |
| pump charge gain after a lead step (bench pump) | reported | 59.1 uA | 65.0 uA | 67.3 uA | 59.3 uA |
| Icp within 2%, 0.25 V to vdd - 0.25 V (benches/cp_dc.sp) | 2% | 0.98% | 1.23% | 1.12% | 1.19% |
| up/down mismatch, same range (benches/cp_dc.sp) | 2% | 1.18% | 1.94% | 1.36% | 1.11% |
| up/down mismatch to vdd - 0.20 V (benches/cp_dc.sp) | 2% (aim) | 1.18% | 4.06% | 2.75% | 2.38% |
| PFD reset pulse (benches/pfd_reset.sp) | 150 to 300 ps | 304.0 ps | 175.6 ps | 170.3 ps | 262.8 ps |
| MMD periods off at 2.8 GHz (benches/mmd_seq.sp) | 0 | 0 | 0 | 0 | 0 |
| MMD chain power (benches/mmd_seq.sp) | reported | 1.18 mW | 1.39 mW | 1.49 mW | 1.36 mW |
| I/Q error at the best trim code (bench iq) | at most 1.5 deg | 0.32 deg | 0.08 deg | 0.28 deg | 0.16 deg |
| worst duty, untrimmed (bench iq) | 50 +-2% | 49.80% | 50.19% | 50.55% | 49.37% |

Every row of the specification that these benches measure holds at the four crossings. The reference
spur at fast_hot_low keeps only 1.2 dB to its limit. Its vtune tone at fref is 9.8 mV there, against
4.7 mV at tt, with 208 MHz/V of oscillator gain at the lock point.

## Misses

- The PFD's reset pulse is 304.0 ps at slow_cold, 4 ps over the plan's 300 ps, and 152.5 ps at fast, so
  the pulse spans a ratio of 2.0 over the corners and crossings while the plan's window allows exactly 2.
  A plain gate delay cannot hold both ends. It stays listed in signoff/pending (pfd_reset_window).
- The pump's up/down mismatch to vdd - 0.20 V, which the second review's third case aims for, is 2.75 to
  4.06% at three crossings, as at tt and slow. At vdd - 0.20 V the up path's cascode keeps about 25 mV
  across it (benches/dev/cp_nodes.sp at tt and slow). It stays listed (pump_window_top).

The loop and cycles benches and the mismatch seeds of bench iq were not run at the crossings.
