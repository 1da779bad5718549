# Oscillator and coil

## Coil (tq_coil)

The kit has no inductor model, so tq_coil is the model of the drawn coil. Two ideal halves of 0.333 nH
with k = 0.5 each carry 1.52 ohm in series, and each end has a substrate branch of 15 fF and 200 ohm to the
centre tap, which is an AC ground. An AC run of the cell alone gives 1.007 nH from p to n and Q = 10.0 at
4.9 GHz. The centre tap goes to vdd_osc, so the tank sits at vdd_osc.

## Oscillator (tq_vco)

The core is a pair of npn13G2 (Nx=4) whose bases are cross-coupled from the opposite collectors through
1.5 pF cap_cmim. Each base is fed from vb through about 3 kohm of rppd. The tail is 84 units of
4 um by 0.5 um, copies of the diode unit that tq_bias puts on ib, and carries 3 mA in oscillation.

We split the varactor into two sections of sg13_lv_nmos (l = 0.2 um), each on gates of its own that
0.94 pF of cap_cmim couples from the tank. The channels sit on vtune and the bulk at vss, so raising
vtune empties the channels and raises the frequency. The gate bias sets where a section's inversion step
falls in vtune:

- The low section (12 units a side) has its gates at 0.82 of vb, which centres its step near the bottom
  of the window.
- The high section (15 units a side) has its gates at vb plus 0.62 of vdd_osc - vb, which centres its
  step near the top.

The tank swing spreads each step over about 0.3 V either way, so with the two steps near the window
ends the gain stays nearly flat across the window. A unit is one 3 um instance of three fingers, and the
sections are built with m. The gate dividers are 2.4 kohm and each gate has 3.9 kohm to them.

The varactors use the kit's RF model (rfmode=1), on which the range is centred. It carries the gate
resistance of each instance (40 ohm), so no resistor sits beside the sections. The cell takes rfmode as
a parameter, and only the loop decks pass rfmode=0 (the quasi-static model). At their 10 ps step the RF
model's non-quasi-static charge stops the time step at fast during start-up.

A fixed cap_cmim of 20.85 um a side (0.65 pF) sits across the tank. The band bank is binary: bit k is 2^k
copies of a unit made of a 25 fF cap_cmim plate (4.03 um a side) on each side, an sg13_lv_nmos switch
(14 um) from the plate to vss and a 30 kohm rhigh pull from the plate to a node h. An inverter on each bit drives the
switch gates, and a PMOS on each bit lifts h to vdd while the bit is high. A high bit therefore opens the
switches and holds the off plates at vdd, so an off switch keeps its drain above its gate over the whole
swing, and a higher code takes capacitance out. The bit lines drive only the inverters. Because every bit
is built from the same unit, the MSB matches its binary weight, and every band lies above the one before
at every tuning voltage and corner.

The fixed capacitor sets the top of the range and the plate size the bottom. With cap_cmim at +10%
(slow, slow_cold and fast_dev_slow_rc) band 31 at trim code 31 and vdd - 0.35 V must stay above
5016.7 MHz, 1% above 4967 MHz, and with cap_cmim at -10% (fast, fast_hot_low and slow_dev_fast_rc) band 0
at code 0 and 0.35 V must stay below 4752 MHz, 1% below 4800 MHz. The 1% is the allowance for the drawn
tank, whose wiring will move every band down.

en is not used inside the cell: tq_bias turns vb and ib off when en is low, which turns the pair off.

| port | use |
|---|---|
| outp, outn | tank, to tq_coil and the divider |
| vtune | tuning voltage, 0.35 V to vdd - 0.35 V |
| b4 to b0 | band code from kit buffers; a higher code raises the frequency |
| en | not used inside the cell |
| ib | tail gate, one diode unit in tq_bias fed with four iref units |
| vb | base reference from tq_bias, one npn13G2 Vbe and about 0.3 V above vss |
| vdd_osc, vdd, vss | 1.5 V tank supply (also the top of the high section's divider), 1.2 V for the bank's inverters and pulls, ground |

| parameter | default | use |
|---|---|---|
| rfmode | 1 | varactor model: 1 the kit's RF model, 0 the quasi-static model (loop decks only) |

| cell | MOSFET | npn13G2 | rppd | rhigh | cap_cmim |
|---|---|---|---|---|---|
| tq_vco | 30 (tail 1, varactor 4, bank 25) | 2 | 10 | 10 | 18 |
| tq_coil | 0 | 0 | 0 | 0 | 0 (ideal L, R, C by design) |

## Base reference and tail bias (in tq_bias)

vb is set by an npn13G2 diode (Nx=1) so that the tail keeps its headroom when the HBT's Vbe and the MOS
thresholds part at the corners. The diode takes 30 uA, about a tenth of the core's current density,
from a 40 uA PMOS copy on the tail's line (pvc), because the shared PMOS gate takes about 40 ns to settle
after en. A PMOS diode of the follower's size, fed with one iref unit, puts the follower's gate one Vsg
below the HBT diode. The follower (40 um by 1 um) sinks 60 uA, six times the diode's current density, so
it takes that Vsg back with about 0.14 V more. Its current also flows through a 2.4 kohm rppd between its
source and vb, which adds about 0.14 V. The two drops cover the core's higher Vbe and leave the tail
about 0.2 V before start-up. The difference of the two Vsg rises with temperature, as does the gap
between the core's Vbe and the diode's, so the two largely cancel. We chose 0.2 V rather than 0.15 V,
because a lower tail cost swing at slow.

A shunt PMOS (24 um by 0.5 um) from vdd sources what the bases and the low varactor divider draw and
charges those networks within about 10 ns of en. The follower's 60 uA is more than the high varactor
divider pushes into vb. The varactor gate biases are divided from vb, so they follow the HBT's Vbe and not
the MOS thresholds.

ib_vco has its own copy of four iref units, off the shared PMOS gate, so that it charges the tail gate
within about 20 ns of en. en low pulls vb, the follower's gate and ib_vco to vss, opens the follower's
drain with a series switch and turns the pvc copies off.

### Start-up from en

benches/bias_start.sp raises en through a kit buffer with the oscillator in band 16 at vdd/2, loaded as
in the IP and started by a small kick, and runs for 150 ns. It reads vb and the tail until they stay
within 5 mV of their values over the last 10 ns. The tail carries 40 to 65 mV of ripple at twice the
oscillator frequency in oscillation, so it is read through a 0.5 ns low-pass that draws nothing from it.

| figure (benches/bias_start.sp, schematic, 42e5cc7) | slow_cold | fast_hot_low |
|---|---|---|
| vb settled, V | 1.073 | 0.970 |
| vb within 5 mV, from en, ns | 27.4 | 24.8 |
| vb peak above its settled value, mV | 5.4 | 70.5 |
| tail settled (mean), V | 0.324 | 0.416 |
| tail within 5 mV, from en, ns | 27.3 | 30.6 |
| tail peak above its settled value, mV | 22.3 | 85.7 |
| tail ripple in oscillation, peak to peak, mV | 43.9 | 65.5 |
| CPU of the deck, s | 82 | 71 |

vb reaches about 1.0 V within about 8 ns of en. The tail stays low until ib_vco has charged the tail
gate and the oscillator starts, 17 to 23 ns after en, and then jumps to its level in oscillation. At
fast_hot_low vb first rises to 1.041 V and falls by 70 mV as the swing builds, and the tail overshoots
with the swing's own overshoot at start-up. Both settle within 31 ns of en at either crossing, far
inside the sequencer's hold wait before the first band probe.

## Bench osc

benches/osc.sp, run by `python3 -m tq.oscbench`, drives the bits and en through 2 kohm and vtune through
1 kohm with 20 fF of wire, takes vb and ib from tq_bias and loads the tank through benches/osc_load.spice
(tq_quad with its four mixer loads and the MMD's first cell dividing I by two), as every oscillator deck
does. The bench fails if the divider stops dividing by two at any time in the sweep.

- The operating point with en high gives the tail voltage before start-up (tail_dc_v).
- en then rises, a seeded random current of 1 uA rms across the tank starts the oscillator on band 0 at
  0.35 V, and startup_ns is the time from en to 90% of the settled swing.
- One transient steps every band in Gray order at 0.35 V, vdd - 0.35 V and vdd/2 and reads each step
  over its last 1.2 ns. A step that turns bit k off lasts k times 0.7 ns longer, because the plates of an
  off bit charge through the pulls and the frequency creeps for a few ns.
- The trim of tq_div2 sits at code 0, where the oscillator is highest, except at two points. Band 31 at
  vdd - 0.35 V is read again at code 31 inside the sweep, and band 16 at vdd/2 at code 31 at its end.
  lo_min is the lowest step at code 0, lo_max band 31 at code 31 (each halved), and trim_pull_mhz is the
  change at band 16.
- vdd then steps by +5% and -5% at band 16 and code 0.
- The varactor load on vtune is the charge that the vtune source delivers over each move of the window,
  less the 20 fF of wire, so it includes the channel, gate and junction charge that a loop filter sees.

The operating points start from gmin stepping (noopiter), as in every deck with tq_vco on the RF model,
because a plain Newton step from zero volts sends an npn13G2's self-heating node to NaN.

## Results

Every figure below is from the schematic, from one development run of bench osc at each corner and
crossing (`python3 -m tq.oscbench --corner NAME`) on the cells of e471ee0, with the varactors on rfmode=1.
A drawn tank must keep each end of the range at least 1% of the oscillator frequency beyond the
specification's range, so band 0 must start below 4752 MHz and band 31 must end above 5016.7 MHz.

| figure | tt | slow | fast |
|---|---|---|---|
| LO range in the window, MHz (rows lo_cover_low, lo_cover_high) | 2249.6 to 2620.2 | 2167.3 to 2528.3 | 2344.7 to 2723.1 |
| oscillator range in the window, MHz | 4499 to 5255 | 4335 to 5067 | 4689 to 5461 |
| least overlap of adjacent bands (row band_overlap), % | 80.5 | 76.2 | 83.8 |
| least band step, MHz | 16.4 | 16.1 | 16.5 |
| least gain, 0.35 V to vdd/2 / vdd/2 to vdd - 0.35 V, MHz/V | 174 / 181 | 154 / 173 | 183 / 197 |
| greatest gain of either half, MHz/V | 290 | 260 | 312 |
| frequency change at band 16, vdd +5% / -5%, MHz | -1.66 / +0.06 | -0.45 / +0.48 | -5.38 / -0.88 |
| trim's pull, code 0 to 31, band 16 at vdd/2 / band 31 at the top, MHz | -10.7 / -14.9 | -9.4 / -10.8 | -11.4 / -14.7 |
| varactor load on vtune, whole window (band 16) / upper half (band 0), fF | 632 / 566 | 591 / 513 | 657 / 545 |
| least tank swing, differential, Vpp | 1.10 | 0.87 | 1.37 |
| current from vdd_osc over the bands, mA | 2.93 to 3.52 | 2.59 to 3.05 | 3.05 to 3.84 |
| tail before start-up, V | 0.200 | 0.197 | 0.201 |
| en to 90% of the settled swing, ns | 19.9 | 26.0 | 15.8 |
| CPU of the bench, s | 494 | 425 | 539 |

| figure | slow_cold | fast_hot_low | fast_dev_slow_rc | slow_dev_fast_rc |
|---|---|---|---|---|
| LO range in the window, MHz | 2164.7 to 2531.3 | 2349.6 to 2713.8 | 2155.0 to 2522.3 | 2357.7 to 2729.6 |
| oscillator range in the window, MHz | 4329 to 5073 | 4699 to 5442 | 4310 to 5058 | 4715 to 5473 |
| least overlap of adjacent bands, % | 78.5 | 80.8 | 78.8 | 82.3 |
| least band step, MHz | 16.0 | 16.5 | 16.2 | 16.4 |
| least gain, lower / upper half, MHz/V | 163 / 200 | 196 / 205 | 162 / 161 | 179 / 208 |
| greatest gain of either half, MHz/V | 283 | 326 | 279 | 294 |
| frequency change at band 16, vdd +5% / -5%, MHz | -0.30 / +0.15 | -2.42 / +0.82 | -1.84 / +0.11 | -0.77 / -0.34 |
| trim's pull, band 16 at vdd/2 / band 31 at the top, MHz | -10.0 / -10.5 | -11.2 / -14.2 | -9.6 / -13.5 | -11.8 / -13.4 |
| least tank swing, differential, Vpp | 0.86 | 1.25 | 1.11 | 1.08 |
| tail before start-up, V | 0.180 | 0.199 | 0.223 | 0.178 |
| en to 90% of the settled swing, ns | 23.4 | 19.2 | 19.6 | 20.7 |
| CPU of the bench, s | 473 | 473 | 495 | 451 |

The gains are chords over each half of the window. The capacitors set the range. The top of the range
is lowest at fast_dev_slow_rc, where band 31 at code 31 ends at 5044.5 MHz, 27.8 MHz above the 1%
allowance. The bottom is highest at slow_dev_fast_rc, where band 0 starts at 4715.4 MHz, 36.6 MHz below
it. We sized the capacitors from a fit of 1/f^2 against the band code, which is linear within 1.6 fF of
tank capacitance, and both ends landed within 2 MHz of the fit.

### Fewer varactor units

The tables above are from the cells of e471ee0, with 17 and 21 varactor units a side. On those cells the
model read peaking up to 2.5 dB at slow (Design notes, Noise and spur budget), so the sections now have
12 and 15 units and the fixed capacitor is 20.85 um a side. The figures below are from one development
run of bench osc at each corner and crossing on the cells that carry these sizes (schematic, rfmode=1).
The LO range is at trim 0 for its bottom and trim 31 for its top.

| corner | LO range, MHz | least overlap, % | least gain, lower / upper half, MHz/V | greatest gain, MHz/V | varactor load on vtune, fF | CPU, s |
|---|---|---|---|---|---|---|
| tt | 2251.5 to 2606.9 | 74.7 | 131 / 139 | 221 | 460 | 510 |
| slow | 2164.8 to 2511.0 | 68.8 | 115 / 131 | 195 | 422 | 431 |
| fast | 2351.9 to 2715.1 | 79.0 | 139 / 155 | 242 | 472 | 565 |
| slow_cold | 2162.9 to 2513.7 | 71.8 | 123 / 150 | 211 | 428 | 479 |
| fast_hot_low | 2355.2 to 2706.8 | 75.3 | 149 / 161 | 251 | 470 | 491 |
| fast_dev_slow_rc | 2156.6 to 2509.0 | 72.5 | 121 / 124 | 214 | 473 | 496 |
| slow_dev_fast_rc | 2360.1 to 2716.6 | 77.1 | 138 / 159 | 223 | 420 | 487 |

The 1% allowance now holds with little to spare at the top. Band 31 at code 31 ends at 5018.0 MHz at
fast_dev_slow_rc, 1.3 MHz above it, while band 0 starts at 4720.2 MHz at slow_dev_fast_rc, 31.8 MHz
below it. The least gain is 115 MHz/V at slow.

### Against the quasi-static model

Before the re-centring the range rows were met on rfmode=0 with these figures. The same cells on
rfmode=1 read about 60 MHz lower at the oscillator, so the top kept only 9.8 MHz at slow.

| run (bench osc, schematic) | tt | slow | fast |
|---|---|---|---|
| rfmode=0, cells of 2737b5f (CI run of 2737b5f): LO range, least overlap | 2269.4 to 2612.9 MHz, 77.3% | 2182.8 to 2517.3 MHz, 72.4% | 2369.7 to 2721.2 MHz, 81.1% |
| rfmode=1, same sizes (development runs): LO range, least overlap | stopped on a singular matrix | 2160.7 to 2493.3 MHz, 77.7% | 2338.7 to 2687.8 MHz, 84.9% |
| rfmode=1, cells of e471ee0 (development runs): LO range, least overlap | 2249.6 to 2620.2 MHz, 80.5% | 2167.3 to 2528.3 MHz, 76.2% | 2344.7 to 2723.1 MHz, 83.8% |

On rfmode=1 the gain is about 20% higher than on rfmode=0 (least gain at tt 174 against 140 MHz/V) and
the varactors load vtune with about 630 fF at tt. At fast the supply pushes band 16 by -5.4 MHz for vdd
+5%, against -4.0 MHz on rfmode=0.

### Loop decks on the quasi-static model

The loop decks (benches/loop_osc.sp, and benches/loop.sp through tq_analog) pass rfmode=0. At their 10 ps
step the RF model stops the time step at fast during start-up. Where it runs it costs about twice the
CPU: a 40 ns run of benches/loop.sp at tt (band 19, pump off) took 37.0 CPU s on rfmode=0, 78.7 s on
rfmode=1 and 84.7 s on rfmode=1 with gear. Bench loop took 1686 CPU s at tt in the CI run of 2737b5f, so
it would pass its 35 CPU minutes on the RF model. The two errors of these decks partly cancel. The quasi-static varactor raises the frequency by about 1.3%, and the
trapezoidal rule at 10 ps lowers it by about 0.8%. The measured gap is in the table below (development
runs, trim code 16 in the loop deck and 0 in bench osc).

| corner, band, vtune | loop's oscillator deck, rfmode=0, 10 ps | same deck, rfmode=1, 4 ps | bench osc, rfmode=1 |
|---|---|---|---|
| tt, band 18, 0.60 V | 4893.4 MHz | 4871.5 MHz | 4883.7 MHz |
| tt, band 19, 0.60 V | 4915.1 MHz | 4892.8 MHz | 4905.1 MHz |
| slow, band 26, 0.57 V | 4898.0 MHz | | 4887.5 MHz |
| fast, band 8, 0.63 V | 4891.4 MHz | | 4882.9 MHz |

So the loop's oscillator deck reads 0.17 to 0.22% above bench osc and 0.45% above the same load on the
RF model. Band 18 is the band that the tt table puts 2440 MHz on at vdd/2.

## Open items

- The range keeps 27.8 MHz beyond the 1% allowance at the top and 36.6 MHz at the bottom at the worst
  crossings. Band 31 at fast_dev_slow_rc ends 1.56% above 4967 MHz, so a drawn tank can add about 3% of
  the tank capacitance there (about 30 fF) before the fixed capacitor must shrink again.
- The top band reaches 5473 MHz at slow_dev_fast_rc, so tq_div2 must toggle there.
- The gain runs from 154 to 326 MHz/V over every band at the three corners and four crossings. The loop's
  model must take it per band and per half of the window.
- The loop decks run the quasi-static varactor, which has no gate resistance and about 30% less
  capacitance. Their gap to bench osc is listed above and in signoff/pending (osc_deck_gap).
- The high section's gates follow 0.62 of vdd_osc, so vdd_osc pushes the frequency directly and must come
  from a clean regulator. The pushing by vdd_osc was not measured on the current cells.
- The trim of tq_div2 pulls the oscillator down by 9.4 to 14.9 MHz from code 0 to 31 at the corners and
  crossings, through the divider's clock coupling. Band search and the model must allow for it.
- A bit that turns off lets the frequency creep for a few ns while its plates charge. Band search probes
  for far longer, so only the bench spaces its steps.
- The off plates sit at vdd, so an off switch sees vdd plus the plate swing between drain and gate for
  part of each cycle. We have not checked this against the kit's voltage limits for the lv devices.
- The temperature drift of a locked band, which the band search must leave room for, is not measured by
  this bench.
- Tank Q on the RF model was not measured on the new cells.
