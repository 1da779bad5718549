# Corner crossings

The specification's ranges allow corners beyond the three that CI runs. Each block's shortest bench was
run once at four crossings, on the schematic. `make -k -j3 crossings` runs them all and writes every log
and build/crossings/figures.txt. The first four rows of bench osc are from development runs of bench osc
on the cells of a356555, with the varactor sections of 12 and 15 units on the kit's RF model (Oscillator
block notes, Fewer varactor units). The other rows of bench osc and those of bench iq are from that target on the cells of
f013ae4 (`make -k -j3 crossings CROSSING_RUNS='iq osc'`). The PFD's reset pulse is from runs of
benches/pfd_reset.sp on the cells of 4609bc3, whose reset path was rebuilt. The other rows are from the cells of 8689404,
which differ in the varactors' gate resistors, since removed (Design notes, Oscillator and coil), and in
the trim switches' gate resistors, since added (Design notes, Quadrature path); they were not run
again. The logs are not kept.

| crossing | MOS | vdd, vdd_osc | temperature | passives and npn13G2 |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V, 1.425 V | -40 C | worst case |
| fast_hot_low | ff | 1.14 V, 1.425 V | 85 C | best case |
| fast_dev_slow_rc | ff | 1.2 V, 1.5 V | 27 C | worst case (npn13G2 best case) |
| slow_dev_fast_rc | ss | 1.2 V, 1.5 V | 27 C | best case (npn13G2 worst case) |

## Results

| figure (bench or deck) | limit | slow_cold | fast_hot_low | fast_dev_slow_rc | slow_dev_fast_rc |
|---|---|---|---|---|---|
| LO range in the window, trim codes 0 and 31 (bench osc) | 2400 to 2483.5 MHz | 2162.9 to 2513.7 | 2355.2 to 2706.8 | 2156.6 to 2509.0 | 2360.1 to 2716.6 |
| least band overlap (bench osc) | at least 25% | 71.8% | 75.3% | 72.5% | 77.1% |
| least oscillator gain (bench osc) | at least 110 MHz/V | 123 MHz/V | 149 MHz/V | 121 MHz/V | 138 MHz/V |
| greatest oscillator gain (bench osc) | reported | 211 MHz/V | 251 MHz/V | 214 MHz/V | 223 MHz/V |
| least band step (bench osc) | above zero | 15.4 MHz | 16.0 MHz | 15.8 MHz | 15.9 MHz |
| frequency change for vdd +-5% (bench osc) | reported | 0.11 MHz | 1.87 MHz | 1.41 MHz | 0.65 MHz |
| trim's pull, code 0 to 31, band 16 at vdd/2 (bench osc) | reported | -10.1 MHz | -11.4 MHz | -9.9 MHz | -11.9 MHz |
| tail voltage before start-up (bench osc) | about 0.15 V | 0.180 V | 0.199 V | 0.223 V | 0.178 V |
| start-up time after en (bench osc) | reported | 22.8 ns | 19.0 ns | 19.3 ns | 20.8 ns |
| reference spur (bench pump) | at most -45 dBc | -61.7 dBc | -56.1 dBc | -61.6 dBc | -56.8 dBc |
| vtune tone at fref, gain at the lock point (bench pump) | reported | 1.95 mV, 175 MHz/V | 3.26 mV, 201 MHz/V | 2.21 mV, 157 MHz/V | 3.17 mV, 189 MHz/V |
| pump gain in lock (bench pump) | reported | 59.6 uA | 65.4 uA | 67.9 uA | 59.8 uA |
| Icp within 2%, 0.25 V to vdd - 0.25 V (benches/cp_dc.sp) | 2% | 0.98% | 1.23% | 1.12% | 1.19% |
| up/down mismatch, same range (benches/cp_dc.sp) | 2% | 1.18% | 1.94% | 1.36% | 1.11% |
| up/down mismatch to vdd - 0.20 V (benches/cp_dc.sp) | 2% (aim) | 1.18% | 4.06% | 2.75% | 2.38% |
| PFD reset pulse, edges together / REF ahead (benches/pfd_reset.sp) | 150 to 300 ps | 276.3 / 291.1 ps | 186.3 / 186.3 ps | 200.2 / 202.4 ps | 234.9 / 241.8 ps |
| MMD periods off at 2.8 GHz (benches/mmd_seq.sp) | 0 | 0 | 0 | 0 | 0 |
| MMD chain power (benches/mmd_seq.sp) | reported | 1.18 mW | 1.39 mW | 1.49 mW | 1.36 mW |
| I/Q error at the best trim code (bench iq) | at most 1.5 deg | 0.01 deg | 0.06 deg | 0.10 deg | 0.10 deg |
| trim's span, codes 0 to 31 (bench iq) | +-4.5 deg (aim) | -3.63 to +2.99 deg | -1.96 to +1.10 deg | -4.26 to +3.93 deg | -1.88 to +1.11 deg |
| worst departure from 50% duty, untrimmed (bench iq) | 2% | 0.18% | 0.08% | 0.08% | 0.33% |
| quadrature path power (bench iq) | reported | 7.31 mW | 14.18 mW | 15.28 mW | 9.93 mW |

Every row of the specification that these benches measure holds at the four crossings. The reference
spur keeps at least 11 dB to its limit, and bench pump at fast_hot_low is also a row of the project's
configuration (ref_spur_fast_hot_low, at most -51 dBc). The tail sits at 0.18 to 0.22 V before start-up.
Bench osc checks that every divided period holds exactly two oscillator cycles. Before the trim
switches had gate resistors, the step from code 0 to 31 at 5.0 GHz swallowed one cycle at slow_cold
(Design notes, Quadrature path). With them, the divider holds through every step at the four crossings.

## Start-up at the fast corners

`make -j3 startup` runs the loop's oscillator deck (benches/loop_osc.sp, the IP's load on tq_vco, en high
from the operating point as in every loop deck) at all 32 bands and three tuning voltages (0.35 V, vdd/2
and vdd - 0.35 V) at fast and fast_hot_low, with the varactors on the kit's RF model (rfmode=1) at a 4 ps
step and the deck's reltol of 3e-3. On the cells of e471ee0 all 192 runs started and measured their
frequency, with no stopped time step and no singular matrix. The bands spanned 4677.2 to 5450.9 MHz at
fast and 4688.3 to 5429.6 MHz at fast_hot_low, and the runs took 12488 s of simulation in all, at most
85.2 s one.

At the loop's own 10 ps step the RF model stops the time step at fast (band 19 at 0.63 V), which is why
the loop decks keep the quasi-static model (Design notes, Oscillator and coil).

## Bench loop at the corners

Bench loop ran once at fast (2440 MHz) and once at slow (2483.5 MHz) outside CI on 8a10efd, and the
datasheet's section Loop on transistors gives both runs in full. At fast no oscillator deck needed a
retry (985 CPU s), the error before the step was 7.2 ps and the response stayed within 10.11% of the
model. At slow and 2483.5 MHz no band brackets the target at vdd/2, so the tuning takes band 31 at
0.619 V, as the band search does. That run held only within 20.5 ps of its offset before the step and
ended 34.07% from its model, and it stands in signoff/pending (loop_slow_top_channel).

## Misses

- The pump's up/down mismatch to vdd - 0.20 V, which the second review's third case aims for, is 2.38 to
  4.06% at three crossings, as at tt and slow. At vdd - 0.20 V the up path's cascode keeps about 25 mV
  across it (benches/dev/cp_nodes.sp at tt and slow). It stays listed (pump_window_top).
- The skew trim spans only 3.1 and 3.0 deg at fast_hot_low and slow_dev_fast_rc, where the best-case
  passives make its RC shortest, against 6.6 to 8.2 deg at the other two. It stays listed
  (iq_trim_range).

The cycles bench and the mismatch seeds of bench iq were not run at the crossings.
