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

We split the varactor into two sections of sg13_lv_nmos (rfmode=1, l = 0.2 um), each on gates of its own
that 0.94 pF of cap_cmim couples from the tank. The channels sit on vtune and the bulk at vss, so raising
vtune empties the channels and raises the frequency. The gate bias sets where a section's inversion step
falls in vtune:

- The low section (17 units a side) has its gates at 0.82 of vb (about 0.78 V at tt), which centres its
  step near the bottom of the window.
- The high section (21 units a side) has its gates at vb plus 0.62 of vdd_osc - vb (about 1.29 V at
  tt), which centres its step near the top.

The tank swing spreads each step over about 0.3 V either way, so with the two steps near the window
ends the gain stays nearly flat across the window. Each section is built from 3 um instances
with m, because the kit's rf model gives every instance a fixed 40 ohm gate resistance. The gate
dividers are 2.4 kohm and each gate has 3.9 kohm to them.

A fixed 0.62 pF sits across the tank. The band bank is binary: bit k is 2^k copies of a unit made of a
24 fF cap_cmim plate on each side, an sg13_lv_nmos switch (14 um) from the plate to vss and a 30 kohm
rhigh pull from the plate to a node h. An inverter on each bit drives the switch gates, and a PMOS on
each bit lifts h to vdd while the bit is high. A high bit therefore opens the switches and holds the
off plates at vdd, so an off switch keeps its drain above its gate over the whole swing, and a higher
code takes capacitance out. The bit lines drive only the inverters. Because every bit is built from the
same unit, the MSB matches its binary weight, and every band lies above the one before at every tuning
voltage and corner (least step below).

en is not used inside the cell: tq_bias turns vb and ib off when en is low, which turns the pair off.

| port | use |
|---|---|
| outp, outn | tank, to tq_coil and the divider |
| vtune | tuning voltage, 0.35 V to vdd - 0.35 V |
| b4 to b0 | band code from kit buffers; a higher code raises the frequency |
| en | not used inside the cell |
| ib | tail gate, one diode unit in tq_bias fed with four iref units |
| vb | base reference from tq_bias, about 0.95 V |
| vdd_osc, vdd, vss | 1.5 V tank supply (also the top of the high section's divider), 1.2 V for the bank's inverters and pulls, ground |

| cell | MOSFET | npn13G2 | rppd | rhigh | cap_cmim |
|---|---|---|---|---|---|
| tq_vco | 30 (tail 1, varactor 4, bank 25) | 2 | 10 | 10 | 18 |
| tq_coil | 0 | 0 | 0 | 0 | 0 (ideal L, R, C by design) |

## Base reference and tail bias (in tq_bias)

vb is a flipped PMOS follower. Its gate reads the iref diode through 50 kohm and 2 pF, which iref keeps
charged while en is low, and a 40 um by 1 um PMOS lifts vb one Vgs above it. A shunt PMOS from vdd sources
what the bases and the low varactor divider draw, and the follower sinks about 55 uA, more than the high
varactor divider pushes in. vb settles within about 10 ns of en and has a low source impedance. It
follows the MOS thresholds as the varactors do (0.95 V at tt, 1.01 V at slow, 0.89 V at fast) and moves
by 0.05 to 0.1 V per volt of vdd from 1.08 V to 1.32 V (DC runs with tq_vco attached). ib_vco has its own
copy of four iref units, off the shared PMOS gate, so that it charges the tail gate within about 20 ns
of en.
en low pulls vb and ib_vco to vss and turns both copies off.

## Results

Every figure is from schematic simulation. The osc bench (benches/osc.sp, run by `python3 -m tq.oscbench`)
drives the bits and en through 2 kohm and vtune through 1 kohm, loads the tank with tq_div2 and its 30 fF
wire, and takes vb and ib from tq_bias. In one transient it steps every band in Gray order at 0.35 V,
vdd - 0.35 V and vdd/2 and reads each step over its last 1.2 ns. It then steps vdd by +5% and -5% at
band 16. The tuning curves of every band are in doc/tuning.png.

| figure (osc bench, schematic) | slow | tt | fast |
|---|---|---|---|
| oscillator range in the window, MHz | 4353 to 5049 | 4530 to 5243 | 4734 to 5462 |
| LO range (rows lo_cover_low, lo_cover_high), MHz | 2176.4 to 2524.6 | 2265.0 to 2621.8 | 2367.0 to 2731.2 |
| bands holding 4800 MHz | 21 to 24 | 11 to 15 | 0 to 4 |
| bands holding 4967 MHz | 28 to 31 | 19 to 24 | 8 to 13 |
| least overlap of adjacent bands (row band_overlap), % | 77.7 | 80.8 | 83.6 |
| least band step, MHz | 15.5 | 15.7 | 15.4 |
| band span in the window, MHz | 75 to 109 | 86 to 126 | 100 to 145 |
| least gain, 0.35 V to vdd/2, over bands, MHz/V | 164 | 158 | 153 |
| least gain, vdd/2 to vdd - 0.35 V, over bands, MHz/V | 175 | 186 | 204 |
| greatest gain of either half, MHz/V | 255 | 266 | 289 |
| frequency change at band 16, vdd +5% / -5%, MHz | +0.08 / +0.15 | +0.94 / -0.82 | +1.53 / -1.59 |
| varactor load on vtune, chord 0.35 V to vdd - 0.35 V (band 16), fF | 585 | 608 | 608 |
| same, vdd - 0.35 V to vdd/2 (band 0), fF | 515 | 532 | 536 |
| least tank swing, differential, Vpp | 0.90 | 1.07 | 1.23 |
| current from vdd_osc over the bands, mA | 2.73 to 3.15 | 2.74 to 3.40 | 2.95 to 3.49 |
| CPU of the bench run, s | 272 | 348 | 372 |

The tt column is from `signoff sim` with the bench entry, slow and fast from `python3 -m tq.oscbench
--corner NAME`. The gains are chords over each half of the window. The least gain is in band 0 and the
greatest in band 31, so the spread over bands follows the cube of the frequency. Within one band the
two halves differ by at most 12% at slow, 21% at tt and 38% at fast. The swing is read on the tank
nodes, which are the divider input here because the wire is capacitance only. The vtune load is the
charge that the vtune source delivers over a move of the window, less the bench's 20 fF wire, so it
includes the channel, gate and junction charge that a loop filter sees.

With tests/faults/band_bits.patch applied (b0 and b1 swapped at the cell's ports) the bench reads a
least overlap of -20.6% at tt, -23.9% at slow and -17.6% at fast, because code 2 then lies below code 1,
so row band_overlap fails at every corner (run on a patched copy of the tree).

benches/vco_point.sp runs one band from en low: en rises at 2 ns and a seeded random current of
1 uA rms across the tank starts the oscillator. Its phases of 20 ns each, after 80 ns, are vdd/2,
vdd/2 + 50 mV, vdd +5% and -5%, then vdd_osc +5% and -5%. We ran it at the band nearest 4880 MHz at
vdd/2 in the osc bench's table.

| figure (benches/vco_point.sp, schematic) | slow | tt | fast |
|---|---|---|---|
| band | 26 | 17 | 6 |
| frequency at vdd/2, MHz | 4875.5 | 4872.7 | 4876.3 |
| gain from vdd/2 to vdd/2 + 50 mV, MHz/V | 240 | 199 | 164 |
| varactor load on vtune over that step, fF | 495 | 452 | 463 |
| en to 0.8 Vpp differential, ns | 23.8 | 19.6 | 21.5 |
| vb 50 ns after en, above its value at 100 ns, mV | 5.2 | 7.1 | 5.1 |
| frequency change, vdd_osc +5% / -5%, MHz | -5.6 / +11.2 | -5.0 / +9.3 | -4.6 / +7.0 |
| current from vdd_osc, mA | 3.00 | 3.11 | 3.21 |

Each phase of this deck also carries the tail of the previous one, so its supply figures are read from
a frequency that still drifts by up to 1 MHz in 20 ns. The vdd figures of the osc bench are the ones we
quote for vdd. The gain over 50 mV is a local slope at vdd/2, where band search leaves the loop, and the
load is the incremental one that the loop filter sees in lock.

## Crossings

We ran the osc bench once at each crossing that the specification's ranges allow, outside CI
(`python3 -m tq.oscbench --corner NAME --out DIR`, schematic). Every band ran, and every locked row of
the bench holds at each of them.

| figure (osc bench, schematic) | slow_cold | fast_hot_low | fast_dev_slow_rc | slow_dev_fast_rc |
|---|---|---|---|---|
| LO range, MHz | 2174.8 to 2527.9 | 2368.5 to 2718.7 | 2174.7 to 2527.1 | 2366.2 to 2725.6 |
| least overlap of adjacent bands, % | 79.6 | 80.3 | 77.8 | 83.6 |
| least band step, MHz | 15.5 | 15.8 | 15.3 | 15.6 |
| least gain of either half, MHz/V | 167 | 179 | 132 | 189 |
| greatest gain of either half, MHz/V | 279 | 289 | 246 | 292 |
| frequency change at band 16, vdd +5% / -5%, MHz | +0.69 / -0.55 | +0.50 / -0.73 | +1.08 / -0.93 | +0.67 / -0.53 |
| least tank swing, differential, Vpp | 0.87 | 1.15 | 0.98 | 1.11 |
| current from vdd_osc over the bands, mA | 2.51 to 2.85 | 2.82 to 3.36 | 2.80 to 3.35 | 2.82 to 3.30 |

The capacitors set the range: with cap_cmim at +10% (slow and fast_dev_slow_rc) the top band ends 41 to 44 MHz
above 2483.5 MHz at the LO, and with cap_cmim at -10% the bottom band starts 31 to 34 MHz below 2400 MHz.

## Open items

- The high section's gates follow 0.62 of vdd_osc, so vdd_osc pushes the frequency by -75 to
  -120 MHz/V (4.6 to 11.2 MHz for 5% at bands 6, 17 and 26, benches/vco_point.sp). vdd_osc must come from a clean
  regulator. vdd itself moves the frequency by at most 1.6 MHz for 5% (osc bench, every corner).
- The range leaves 31 MHz at the LO below 2400 MHz and 41 MHz above 2483.5 MHz in the worst corner or
  crossing. A drawn tank adds capacitance and will move every band down, which eats the upper margin
  first. The top band reaches 5462 MHz at fast, so tq_div2 must toggle there.
- The gain runs from 153 to 289 MHz/V over every band and the three corners (1.9 to 1), from 132 to
  292 MHz/V with the crossings. The loop's model must take it per band and per half of the window.
- The varactors load vtune with 450 to 500 fF in lock (incremental, at vdd/2) and 585 to 610 fF as the
  chord over the window (585 to 612 fF with the crossings). The filter's C3 must be sized with these, not with the 0.38 pF of the first cut.
- vb settles within 10 ns of en, but the follower's gate is kicked through its own capacitance and
  relaxes through its 100 ns filter: vb stands 5 to 7 mV high 50 ns after en, which moves the frequency
  by about 1 MHz until it settles. Band search waits 300 ns after en.
- A bit that turns off lets the frequency creep for a few ns while its plates charge (about 25 MHz for
  the MSB, 1 ns time constant). Band search probes for far longer, so only the bench spaces its steps.
- The off plates sit at vdd, so an off switch sees vdd plus the plate swing (up to about 1.6 V at fast)
  between drain and gate for part of each cycle. We have not checked this against the kit's voltage
  limits for the lv devices.
- The temperature drift of a locked band, which the band search must leave room for, is not measured by
  this bench.
