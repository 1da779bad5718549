# Quadrature path

The quadrature path is tq_div2, two tq_c2c buffers (one for I, one for Q) and a tq_dv23cml dummy on Q,
put together in cells/top/tq_quad.spice. The divider is a pair of CML latches in sg13_lv with rppd
loads of about 490 ohm. The master latch gives I and the slave gives Q. The clock pairs have no tail of
their own. Their gates are AC-coupled from the tank through 150 fF of cap_cmim and biased through
3 kohm from a replica (a clock device scaled by 1/8, fed with 50 uA copied from ib), so each clock
device idles near 0.4 mA.

## Skew trim

Each latch takes its clock through its own rppd feed of about 400 ohm, so a capacitor on a latch's
clock gates delays that latch alone, and the divider's outputs carry no trim load. The trim is a binary
bank of cap_cmim on the slave's two clock gates, 1.18 to 4.73 um a side for 1 to 16 LSB (LSB about
2.3 fF a side). A higher code delays the slave's clock and so Q.

Each capacitor has its own sg13_lv_nmos switch to vss on each side, so every bit has two switches. A
single switch between the two capacitors would leave its channel floating. The switches run from
8.96 um for bit 4 down to 0.56 um for bit 0. The MSB's switch is about 60 ohm against the 1 kohm of its
capacitor at the clock frequency, and the switches are kept narrow for little off capacitance.

The trim flattens towards code 31, because each capacitor lowers the slave's clock swing as it delays
it. Larger capacitors or feed resistors delay the clock more but move Q less. Its step runs from about
0.45 deg near code 0 to 0.1 deg near code 31. The master's clock gates carry a fixed balance of about
13 LSB (4.42 um a side), which puts codes 0 and 31 about equally far either side of zero error, so Q
lags at code 16 by about 1.1 deg at tt (Results below).

## LO buffers

Each buffer takes one differential output of the divider and drives two LO phases (outp follows inp).
Its front is an NMOS pair (12 um at l = 0.2 um) with rppd loads of about 600 ohm. The pair has two
0.5 mA tails copied from ib_c2c, and a 600 ohm rppd joins the two sources. This degeneration keeps
the pair nearly linear over the divider's swing, so the pair's offset only shifts the DC level of its
outputs, and the coupling capacitors after it remove that.

Each side then has two inverters. The first (NMOS 16 um, PMOS 56 um, eight fingers) is AC-coupled
through about 200 fF and held at its own threshold by a 10 kohm feedback resistor. The driver (NMOS
24 um, PMOS 80 um, eight fingers) is AC-coupled through about 600 fF and biased from its own output
through 3.7 kohm. The mean of the output settles at the driver's threshold, which holds the duty near
50% at every corner. The bias resistors set a settling time of about 2 ns after a trim step.

The inverters work as linear gain stages at the LO, 60 to 80 ps each, so a rising edge moves with its
own path's current spread times that delay. They are wide for matching, which costs about 2 mW a
buffer. Every device in the signal path is at l = 0.2 um, because the kit spreads the drawn length by
2 nm, which at l = 0.13 um moves the current by about 2% whatever the width. At l = 0.2 um it still
leaves about 1% a device.

tq_quad holds 106 MOSFET instances (tq_div2 26, two tq_c2c of 12 and the dummy 56).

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

benches/iq.sp runs tq_vco with tq_coil and tq_bias into tq_quad through benches/osc_load.spice, with
the four mixer loads, the first MMD cell on I dividing by two and 25 fF for its output wire and the next
cell's clock. Band, trim and enable reach the blocks through sg13g2_buf_1 and sg13g2_buf_2, and vtune
through 1 kohm. tq/iqbench.py runs it twice at a corner. The first run holds codes 16, 0 and 31 for
10.5 ns each after 12 ns of start-up. The second starts again at the best code, taken for each pair from
the parabola through the three codes. Each code is read over a window of 4 ns that begins 6.5 ns after
its step, because the buffers' self-bias moves after each code step. The window holds exactly four
pairs of LO cycles anywhere from 2400 to 2483.5 MHz, and the first MMD cell's kick repeats every second
LO cycle, so only whole pairs are averaged.

- An I/Q error is the delay from the rise of lo_ip to the rise of lo_qp (and lo_in to lo_qn) at vdd/2,
  less 90 degrees. A positive error means Q is late.
- phase_err_best_deg is the worse pair at the best code, and duty_err_pct the worst departure from 50%
  over the four phases at code 16.
- The divider's own error (div_err) is read from the differential crossings of ip, in and qp, qn.
- The bench fails where an I period holds other than two oscillator cycles, or where the oscillator runs
  outside 4800 to 4967 MHz.
- Mismatch runs use the kit's mismatch sections with a fixed seed: signoff's header for a sample, or
  `python3 -m tq.iqbench --seed N` outside it. Both runs of a sample see the same devices.

The band is set for each corner in TUNING in tq/iqbench.py, with vtune at 0.6 V: band 17 at tt, band 24
at slow, slow_cold and fast_dev_slow_rc, and band 9 at fast, fast_hot_low and slow_dev_fast_rc.

The same deck with sweep=1 steps the trim from code 0 to 31, one code every tseg, which gives the whole
trim curve in one run (for example `benches/run benches/iq.sp tt build/sweep sweep=1 band=17 tosc=12n
tseg=5n maxstep=4p`). It also writes the slave's and master's clock gates (gps, gns, gpm, gnm).

## Results

Every figure below is from the schematic. The tt row is from `signoff sim` of bench iq at tt on the
current tq_div2, tq_c2c, tq_dv23cml and tq_bias. Its tq_vco still had the varactor gate resistors of
8689404. The crossings are from `make -k -j3 crossings` (bench iq, `python3 -m tq.iqbench --corner
NAME`) on the cells of 8689404, which differ from the current cells only by those resistors. Errors
are in degrees at the LO, and CPU is the bench's own cpu_s, both transients together. Figures at slow
and fast are in the datasheet (Specification rows and Block figures), and every block at the
crossings in Corner crossings.

| corner | best code | error at best code (ip/qp, in/qn) | untrimmed, code 16 | divider's own, code 16 | codes 0 and 31 | step a code | duty departure, code 16, % | tq_quad supply, mW | oscillator, MHz | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | +0.13, +0.14 | +1.06, +1.07 | +1.62, +1.63 | -3.12 to +2.59 | 0.18 | 0.03 | 12.55 | 4872.5 | 60 |
| slow_cold | 11 | -0.02, -0.00 | +1.10, +1.11 | +1.59, +1.59 | -3.77 to +3.23 | 0.22 | 0.17 | 7.31 | 4841.8 | 68 |
| fast_hot_low | 11 | +0.05, +0.06 | +0.57, +0.58 | +1.32, +1.32 | -2.06 to +1.06 | 0.10 | 0.08 | 14.17 | 4932.9 | 61 |
| fast_dev_slow_rc | 11 | +0.08, +0.09 | +1.40, +1.41 | +1.74, +1.75 | -4.46 to +3.86 | 0.27 | 0.08 | 15.27 | 4824.2 | 64 |
| slow_dev_fast_rc | 11 | +0.08, +0.09 | +0.61, +0.62 | +1.39, +1.40 | -1.88 to +1.16 | 0.10 | 0.34 | 9.92 | 4940.6 | 65 |

Row iq_phase (1.5 deg) is met with the worst at 0.14 deg (tt), and row duty (2%) with the worst at
0.34% (slow_dev_fast_rc). The oscillator column is at code 16.

The same `signoff sim` run at tt holds signoff's eight mismatch samples:

| sample | best code | error at best code (ip/qp, in/qn) | untrimmed, code 16 | divider's own, code 16 | codes 0 and 31 | step a code | duty departure, code 16, % | tq_quad supply, mW | CPU, s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 13 | +0.47, -0.14 | +1.07, +0.47 | +1.99, +1.34 | -4.21 to +3.14 | 0.22 | 0.08 | 12.85 | 59 |
| 2 | 6 | -1.19, +1.24 | +1.20, +3.65 | +2.32, +2.94 | -3.35 to +5.55 | 0.21 | 0.10 | 12.52 | 58 |
| 3 | 9 | +0.76, -0.39 | +2.20, +1.01 | +1.71, +1.34 | -3.11 to +3.79 | 0.18 | 0.09 | 12.47 | 58 |
| 4 | 19 | -0.03, +0.13 | -0.55, -0.38 | +1.41, +1.05 | -4.88 to +1.36 | 0.20 | 0.21 | 12.41 | 58 |
| 5 | 3 | +0.47, +0.12 | +3.88, +3.46 | +3.87, +3.00 | -1.11 to +5.88 | 0.21 | 0.07 | 12.71 | 60 |
| 6 | 15 | -0.36, +0.30 | -0.22, +0.44 | +0.95, +1.20 | -3.85 to +1.37 | 0.15 | 0.12 | 12.38 | 58 |
| 7 | 14 | -0.13, +0.27 | +0.15, +0.56 | +2.18, +2.25 | -3.75 to +1.72 | 0.16 | 0.09 | 12.39 | 59 |
| 8 | 7 | -0.06, +0.19 | +2.11, +2.34 | +2.18, +1.67 | -2.56 to +4.21 | 0.21 | 0.14 | 12.84 | 63 |

The worst sample reads 1.24 deg at its best code (sample 2), so row iq_phase_mismatch (1.5) is met at
every sample and the stretch row iq_phase_fine (0.5) at six of eight. The worst duty departure is
0.21% (row duty_mismatch, limit 2).

`make iq-seeds` runs bench iq at tt over 30 seeds of our own (1001 to 1030), outside CI, on the same
cells as the tt row above (1947 s of CPU in all).

| figure (make iq-seeds, tt, 30 seeds, schematic) | value |
|---|---|
| untrimmed error at code 16, both pairs, mean and 3 sigma | +1.07 deg, 4.27 deg |
| split between the pairs at code 16, mean and 3 sigma | -0.15 deg, 3.36 deg |
| error at the best code, mean and 3 sigma | 0.53 deg, 0.99 deg |
| error at the best code, worst seed | 1.37 deg (seed 1030) |
| seeds above 0.5 deg at the best code | 15 of 30 |
| best codes | 0 to 26 (seed 1006 at code 0) |
| worst duty departure, code 16 | 0.33% |
| tq_quad supply | 12.00 to 12.91 mW |

## Division over the bank's range

benches/quad_range.sp drives tq_quad through 200 ohm with a sine that rises over 5 ns to 0.8 Vpp
differential, loads it as bench iq does, and steps the trim through all 32 codes in one run. It counts
the I and Q edges in two LO periods at every code. The clock must rise over several ns, as the
oscillator's does, because a full clock from time zero can leave the divider in its symmetric dead
state. benches/quad_power.sp drives tq_quad with an ideal 4.9 GHz clock at code 16 and splits its
power between the divider, the buffers and the dummy. It sets rshunt = 1e9, without which the dummy
cell's operating point stops on a singular matrix. Neither deck was run on the current cells. Their
figures are in the datasheet (Block figures).

## Layout

layout/tq_div2.py draws tq_div2 with klayout.db and the kit's PCells, by explicit coordinates, and
`make layout` writes build/gds/tq_div2.gds in about a second. doc/tq_div2_layout.png is its plot
(`make layout-plot`). signoff/div2.toml judges the drawn block alone, with DRC, LVS, extraction and
bench div2 on the extracted netlist.

The slave latch (Q) is drawn right of the centre line and mirrored into the master latch (I) on the
left, so every device of one latch has its twin at the mirrored place. Each half holds its track and
hold pairs in one row, with the clock pair below them and the tails between. The four outputs run
across both halves on a bus of four Metal3 tracks, each between two vss shields. Every stub from a
drain or gate runs up to the top track and every load stub down to the bottom one, whichever track
it lands on, so ip, in, qp and qn have the same length of wire and the same neighbours. A ptap ring
encloses the latches and the bus. The loads sit above the bus under the vdd rail, and the bias replica
and its pmos mirror above that, with the vb capacitor at the top right.

The coupling capacitors sit either side of the core, and their TopMetal1 top plates are the clock
ports. The four clock feeds stand below the clock devices whose gates they drive, and the clock
tracks gp and gn are mirror images of each other, of equal length. Below them the trim bank hangs
on the slave's clock gates as two columns of capacitors (gps and gns), MSB at the top, each column
under one TopMetal1 strap fed by a Metal4 trunk from its feed. Every switch sits under its own
capacitor's bottom plate. The bits' rhigh gate feeds stand at the bank's right, with the t ports at
their foot. The balance (Cfp, Cfn) is the mirror image on the master's clock gates: the same trunks
and straps with one capacitor each at the MSB's place. A second ptap ring encloses the bank and the
balance and is joined to the core's ring in Metal2. The bank is drawn by one function that takes the
nets it hangs on, so a change of the trim's nets moves the columns and their trunks only.

| port | layer | place |
|---|---|---|
| ckp, ckn | TopMetal1 | top plates of the coupling capacitors, left and right |
| ip, in, qp, qn | Metal3 | ends of the output tracks |
| t4 to t0 | Metal2 | foot of the rhigh gate feeds |
| ib | Metal3 | above the replica's input device |
| vdd | Metal2 | rail above the loads |
| vss | Metal1 | core ring |

| figure (extracted layout, signoff run of signoff/div2.toml on 247379e) | value |
|---|---|
| area (tq_div2.area_um2) | 4147.5 um2 |
| wiring capacitance, all nets (tq_div2.wiring_fF) | 187.0 fF |
| ip, in, qp, qn | 17.42, 17.39, 17.48, 17.36 fF |
| gps, gns (trimmed clock gates) | 6.29, 6.28 fF |
| gnm, gpm (balanced clock gates) | 5.41, 5.33 fF |
| gp, gn | 10.24, 10.82 fF |

The schematic's estimated loads were 5 fF on each output and 2 fF on each clock gate, and they stay in
cells/tq_div2.spice until the drawn block replaces it in signoff/tumblequad.toml. LVS reads the cell
without them (build/gds/tq_div2.spice, written by `make layout`).

### Bench div2

benches/div2.sp clocks tq_div2 through 200 ohm from an ideal differential sine of 1.1 Vpp (the tank's
least swing at tt) that rises over 5 ns, loads it as tq_quad does (both tq_c2c with mixer loads, the
dummy tq_dv23cml on Q, the first MMD cell on I and tq_quad's wires), and steps the trim from code 0 to
31 with 3.7 ns a code, 1.2 ns of which are left out to settle. tq/div2bench.py runs it at 4800 and
4967 MHz and reads the error of Q against 90 deg from the differential crossings of ip-in and qp-qn
at every code, rising and falling. It fails where any code's window holds a period of I that is not
two clock cycles. The row's figure (phase_err_best_deg) is the worse pair at each frequency's best
code, the worse frequency taken.

| corner | best code, 4800 / 4967 MHz | error at best code, deg | codes 0 and 31, 4800 MHz, deg | largest step, deg | CPU, s |
|---|---|---|---|---|---|
| tt | 9 / 10 | 0.10 | -2.48 to +2.90 | 0.33 | 365 |
| slow | 10 / 10 | 0.08 | -2.44 to +2.41 | 0.31 | 358 |
| fast | 9 / 9 | 0.12 | -2.35 to +3.60 | 0.34 | 369 |

These are from the extracted layout, in the signoff run of signoff/div2.toml on 247379e with two runs
at a time. The largest step is over both frequencies. Row div2_quadrature (1.5 deg) is met at every
corner. The same bench on the schematic with its estimated loads (`python3 -m tq.div2bench --corner
tt`, same cells) reads best code 10, 0.02 deg at it, codes 0 and 31 at -2.90 and +3.07 deg and a
largest step of 0.35 deg, so extraction narrows the trim by about 0.6 deg at tt.

## Open

- The trim spans -3.12 to +2.59 deg at tt, and only -2.06 to +1.06 deg at fast_hot_low and -1.88 to
  +1.16 deg at slow_dev_fast_rc, where the best-case passives make its RC shortest. That is short of the
  aim of +-4.5 deg about the untrimmed error, and its steps are uneven (listed as iq_trim_range).
- Screens of capacitors on Q's own nodes, tails, clock gates and ports behind output resistors all
  gave a trim whose steps shrink with the code (Design notes, Quadrature path). A bank on Q's ports
  behind 300 ohm reached -3.55 to +3.63 deg at tt without pulling the oscillator, but stopped Q at slow
  5.45 GHz from code 19 up, so the cell keeps its trim on the slave's clock gates.
- The stretch row iq_phase_fine (0.5 deg) is missed at two of signoff's eight samples and at 15 of our
  30 seeds. One trim code moves both pairs, so half of their split remains at any code. The divider's
  own split (about 0.8 deg sigma at its crossings) and the 2 nm length spread are the floor.
- Seed 1006 ends at code 0, the end of the trim, with 0.61 deg left. The best codes run from 0 to 26
  over the 30 seeds.
- tq_quad draws 12.55 mW in bench iq at tt and up to 15.27 mW at the crossings (fast_dev_slow_rc). The
  divider's own current was not measured on the current cells.
- A trim step kicks the slave's clock bias. Bench iq leaves 6.5 ns out after every code step, since
  after the step from code 0 to 31 the buffers settle in about 5.8 ns at slow_cold.
- tq_div2 has 36 MOSFET and rppd instances, because the trim needs two switches a bit and every clock
  gate has its own feed.
- The oscillator moves down by 11.1 MHz from code 0 to code 31 at tt in bench iq (band 17), because the
  trim capacitors load the tank through the feeds and the clock coupling.
