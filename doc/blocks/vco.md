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

- The low section (17 units a side) has its gates at 0.82 of vb, which centres its step near the bottom
  of the window.
- The high section (21 units a side) has its gates at vb plus 0.62 of vdd_osc - vb, which centres its
  step near the top.

The tank swing spreads each step over about 0.3 V either way, so with the two steps near the window
ends the gain stays nearly flat across the window. A unit is one 3 um instance of three fingers, and the
sections are built with m. The gate dividers are 2.4 kohm and each gate has 3.9 kohm to them.

The varactors use the kit's quasi-static model (rfmode=0). With the rf model the non-quasi-static
channel charge stopped the time step at fast during start-up. The quasi-static model has no gate
resistance, so the varactor's share of the tank loss is missing from every simulation of the cell.

A fixed cap_cmim of 20.73 um a side (0.65 pF) sits across the tank. The band bank is binary: bit k is 2^k
copies of a unit made of a 24 fF cap_cmim plate on each side, an sg13_lv_nmos switch (14 um) from the
plate to vss and a 30 kohm rhigh pull from the plate to a node h. An inverter on each bit drives the
switch gates, and a PMOS on each bit lifts h to vdd while the bit is high. A high bit therefore opens the
switches and holds the off plates at vdd, so an off switch keeps its drain above its gate over the whole
swing, and a higher code takes capacitance out. The bit lines drive only the inverters. Because every bit
is built from the same unit, the MSB matches its binary weight, and every band lies above the one before
at every tuning voltage and corner.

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

## Results

Every figure below is from the schematic. The four crossings of the specification's ranges were run
once each with `make -k -j3 crossings` (bench osc, `python3 -m tq.oscbench --corner NAME`) on the cells
of 8689404, whose varactors still had gate resistors of 2.35 and 1.9 ohm beside each section, which
8a10efd removed. Figures at tt, slow and fast on the current cells are in the datasheet (Specification rows
and Block figures), and the crossings with every other block in Corner crossings.

| figure (bench osc, schematic, cells of 8689404) | slow_cold | fast_hot_low | fast_dev_slow_rc | slow_dev_fast_rc |
|---|---|---|---|---|
| LO range in the window, MHz (rows lo_cover_low, lo_cover_high) | 2180.8 to 2520.7 | 2373.0 to 2712.1 | 2174.2 to 2515.1 | 2378.2 to 2722.4 |
| oscillator range in the window, MHz | 4362 to 5052 | 4746 to 5438 | 4348 to 5042 | 4756 to 5458 |
| least overlap of adjacent bands (row band_overlap), % | 75.1 | 77.7 | 75.4 | 79.4 |
| least band step, MHz | 15.5 | 16.0 | 15.7 | 15.8 |
| least gain, 0.35 V to vdd/2, over bands, MHz/V | 135 | 160 | 130 | 148 |
| least gain, vdd/2 to vdd - 0.35 V, over bands, MHz/V | 163 | 175 | 136 | 170 |
| greatest gain of either half, MHz/V | 227 | 265 | 220 | 236 |
| frequency change at band 16, vdd +5% / -5%, MHz | -0.16 / -0.02 | -1.90 / +0.63 | -1.41 / -0.09 | -0.66 / -0.28 |
| trim's pull, code 0 to 31, band 16 at vdd/2 / band 31 at the top, MHz | -10.1 / -10.5 | -11.4 / -14.0 | -9.9 / -11.6 | -11.8 / -13.4 |
| varactor load on vtune, 0.35 V to vdd - 0.35 V (band 16) / vdd - 0.35 V to vdd/2 (band 0), fF | 479 / 416 | 523 / 480 | 523 / 492 | 476 / 389 |
| least tank swing, differential, Vpp | 0.89 | 1.30 | 1.15 | 1.12 |
| current from vdd_osc over the bands, mA | 2.51 to 2.82 | 3.07 to 3.54 | 3.11 to 3.55 | 2.69 to 3.10 |
| tail before start-up, V | 0.180 | 0.199 | 0.223 | 0.178 |
| en to 90% of the settled swing, ns | 23.1 | 19.1 | 19.2 | 20.5 |
| CPU of the bench, s | 399 | 366 | 374 | 381 |

The gains are chords over each half of the window. The capacitors set the range. With cap_cmim at +10%
(slow_cold and fast_dev_slow_rc) the top band at code 31 ends 31.6 to 37.2 MHz above 2483.5 MHz at the
LO, and with cap_cmim at -10% the bottom band at code 0 starts 21.8 to 27.0 MHz below 2400 MHz.

## Open items

- The range leaves 21.8 MHz at the LO below 2400 MHz and 31.6 MHz above 2483.5 MHz at the worst
  crossing. A drawn tank adds capacitance and will move every band down, which eats the upper margin
  first. The top band reaches 5458 MHz at slow_dev_fast_rc, so tq_div2 must toggle there.
- The gain runs from 130 to 265 MHz/V over every band and the four crossings. The loop's model must
  take it per band and per half of the window.
- The quasi-static varactor leaves out the gate resistance of the rf model (about 40 ohm an instance),
  so the tank's loss, and with it the oscillator's share of the jitter estimate, is somewhat optimistic.
  With the resistors beside the sections, the operating point of bench pump's oscillator deck at tt
  stopped on a singular matrix.
- The high section's gates follow 0.62 of vdd_osc, so vdd_osc pushes the frequency directly and must come
  from a clean regulator. The pushing by vdd_osc was not measured on the current cells.
- All 32 bands started at three tuning voltages at fast and fast_hot_low on the cells of 8689404 (Corner
  crossings, Start-up at the fast corners). That sweep was not repeated without the gate resistors.
- The trim of tq_div2 pulls the oscillator down by 9.9 to 14.0 MHz from code 0 to 31 at the crossings,
  through the divider's clock coupling. Band search and the model must allow for it.
- A bit that turns off lets the frequency creep for a few ns while its plates charge. Band search probes
  for far longer, so only the bench spaces its steps.
- The off plates sit at vdd, so an off switch sees vdd plus the plate swing between drain and gate for
  part of each cycle. We have not checked this against the kit's voltage limits for the lv devices.
- The temperature drift of a locked band, which the band search must leave room for, is not measured by
  this bench.
