# Oscillator and coil

## Coil (tq_coil)

The kit has no inductor model, so tq_coil is the model of the drawn coil. Two ideal halves of 0.333 nH
with k = 0.5 each carry 1.52 ohm in series, and each end has a substrate branch of 15 fF and 200 ohm to the
centre tap, which is an AC ground. An AC run of the cell alone gives 1.007 nH from p to n and Q = 10.0 at
4.9 GHz. The centre tap goes to vdd_osc, so the tank sits at vdd_osc.

## Oscillator (tq_vco)

The core is a pair of npn13G2 (Nx=4) whose bases are cross-coupled from the opposite collectors through
1.5 pF cap_cmim. Each base is biased by an rppd divider from en (6.8 kohm and 44 kohm), so the bases sit
near 0.98 V and en low turns the pair off without a switch. The divider draws about 50 uA from en, so en
must come from sg13g2_buf_2 or stronger. The tail is 315 units of the bias mirror (3.0 mA in oscillation)
with 2 pF on the tail node.

The varactors are sg13_lv_nmos with rfmode=1, w = 90 um, l = 0.2 um, 90 fingers. Their gates sit on the
bases and their source, drain and bulk on vtune. With the gate near 0.98 V, the inversion step of the
0.2 um channel falls inside the tuning window, and raising vtune empties the channel, which raises the
frequency. A gate on the tank (1.5 V) would leave the channel in strong inversion over the whole window.

The band bank is binary, 30 fF a side for the LSB up to 480 fF for the MSB, with a fixed 0.63 pF
across the tank. Each bit has one sg13_lv_nmos per side between the bottom plate and the bit line, gate at
vdd. A low bit grounds the plates through the bit driver, and a high bit lifts the sources to vdd and
cuts the plates off, so a higher band code takes capacitance out without an inverter. Only common-mode
current reaches the bit lines, because the two sides of a bit meet at the bit line.

| cell | MOSFET | rppd | npn13G2 | cap_cmim |
|---|---|---|---|---|
| tq_vco | 13 (tail 1, varactor 2, bank 10) | 4 | 2 | 14 |
| tq_coil | 0 | 0 | 0 | 0 (ideal L, R, C by design) |

The MOSFET and rppd count is 17, one above the aim of 16.

## Results

All figures are schematic. Decks are in benches/dev and run with `benches/dev/run DECK CORNER`. Each
deck loads the tank with tq_coil, 30 fF of wire and 20 fF for the divider input on each side, feeds ib
from one diode-connected unit on 10 uA, drives en through sg13g2_buf_2 and the bits through 2 kohm.

Band table from benches/dev/vco.sp (every band at 0.35 V, 0.6 V and vdd - 0.35 V in one transient,
3 ns after each change, 30 cycles a point, maxstep 4 ps), in MHz:

| band | slow 0.35 V | slow 0.6 V | slow 0.79 V | tt 0.35 V | tt 0.6 V | tt 0.85 V | fast 0.35 V | fast 0.6 V | fast 0.91 V |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 4288 | 4334 | 4351 | 4465 | 4506 | 4548 | 4675 | 4705 | 4773 |
| 4 | 4368 | 4416 | 4434 | 4544 | 4589 | 4632 | 4755 | 4787 | 4858 |
| 8 | 4452 | 4502 | 4522 | 4628 | 4674 | 4720 | 4837 | 4872 | 4945 |
| 12 | 4542 | 4595 | 4617 | 4717 | 4767 | 4815 | 4926 | 4964 | 5040 |
| 15 | 4615 | 4669 | 4693 | 4789 | 4840 | 4891 | 4997 | 5037 | 5115 |
| 16 | 4620 | 4672 | 4695 | 4786 | 4837 | 4886 | 4974 | 5013 | 5093 |
| 17 | 4661 | 4716 | 4742 | 4834 | 4888 | 4939 | 5042 | 5083 | 5163 |
| 20 | 4739 | 4796 | 4823 | 4911 | 4967 | 5020 | 5117 | 5160 | 5243 |
| 24 | 4847 | 4907 | 4937 | 5017 | 5077 | 5133 | 5221 | 5268 | 5354 |
| 28 | 4966 | 5029 | 5062 | 5134 | 5197 | 5257 | 5334 | 5385 | 5475 |
| 31 | 5062 | 5128 | 5162 | 5227 | 5293 | 5355 | 5425 | 5479 | 5572 |

| figure (schematic, benches/dev/vco.sp) | slow | tt | fast |
|---|---|---|---|
| range covered in the window, MHz | 4288 to 5162 | 4465 to 5355 | 4675 to 5572 |
| bands holding 4800 MHz | 20 to 22 | 12 to 16 | 2 to 6 |
| bands holding 4967 MHz | 25 to 28 | 19 to 22 | 9 to 13 |
| band span in the window, MHz | 63 to 100 | 83 to 128 | 98 to 147 |
| smallest overlap of adjacent bands, % of a band | 45 | 51 | 43 |

Band 16 reads about 25 MHz low in this table, because the MSB plates are still charging when it is
measured 3 ns after band 15 (see the open items). Read 25 ns after the change (benches/dev/vco_kvco.sp)
it sits one step above band 15.

Gain from benches/dev/vco_kvco.sp (five tuning voltages 25 ns apart, 36 cycles a point), as the chord
over each 0.125 V step, in MHz/V:

| band | corner | 0.35 to 0.475 | 0.475 to 0.6 | 0.6 to 0.725 | 0.725 to 0.85 |
|---|---|---|---|---|---|
| 0 | tt | 126 | 204 | 204 | 128 |
| 8 | tt | 145 | 230 | 220 | 142 |
| 16 | tt | 169 | 252 | 239 | 172 |
| 24 | tt | 197 | 276 | 253 | 186 |
| 31 | tt | 228 | 296 | 275 | 218 |
| 0 | slow | 181 | 181 | 112 | 34 |
| 16 | slow | 221 | 221 | 156 | 67 |
| 31 | slow | 267 | 256 | 199 | 123 |
| 0 | fast | 64 | 180 | 244 | 218 |
| 16 | fast | 96 | 228 | 282 | 255 |
| 31 | fast | 141 | 285 | 323 | 292 |

The bands that hold the channel edges and centre at mid window (benches/dev/vco_kvco_mid.sp, tt):

| target, MHz | band | frequency at 0.6 V, MHz | vtune for the target, V | gain 0.475 to 0.6 V | gain 0.6 to 0.725 V |
|---|---|---|---|---|---|
| 4800 | 13 | 4792.1 | 0.63 | 240 | 231 |
| 4888 (LO 2444) | 17 | 4888.4 | 0.598 | 255 | 242 |
| 4967 | 20 | 4968.5 | 0.594 | 264 | 245 |

| figure (schematic, tt unless named) | value | deck |
|---|---|---|
| tank differential amplitude, band 0 / 16 / 31 at 0.6 V, Vpp | 1.12 / 1.31 / 1.59 | vco_kvco.sp |
| same at slow / fast, band 0, Vpp | 1.02 / 1.22 | vco_kvco.sp |
| tank common mode (vdd_osc through the coil), V | 1.498 (slow 1.423, fast 1.572) | vco_kvco.sp |
| supply current from vdd_osc, band 0 to 31, mA | 3.00 to 3.18 (slow 2.88 to 3.07, fast 3.09 to 3.24) | vco_kvco.sp |
| power at band 16, mW | 4.6 | vco_kvco.sp |
| start-up, en at vdd/2 to 0.8 Vpp differential, ns | 29.1 | vco_start.sp |
| start-up, en to 90% of the final amplitude, ns | 29.3 | vco_start.sp |
| current 50 ns / 100 ns / 400 ns after en, mA | 4.91 / 3.45 / 3.06 | vco_start.sp |
| ib lift 30 ns after en, mV | 45 | vco_start.sp |
| base / tail DC in oscillation, V | 0.986 / 0.330 | vco_start.sp |
| frequency shift from maxstep 4 ps to 8 ps, MHz | -4 to -22 (mean -10) | vco_kvco.sp, vco_kvco8.sp |
| band 16 at 0.6 V with tq_div2 as the load instead of 20 fF, MHz and Vpp | 4836.6 and 1.28 against 4856.0 and 1.30 | vco_divload.sp, vco_estload.sp |
| CPU per ns of simulated time, s | 0.57 to 0.65 on a host shared with other runs (0.29 for an earlier 15-device version on a quiet host) | vco.sp, vco_kvco.sp |

The amplitude is measured on the tank nodes, which are the divider input here because the wire and
the divider are modelled as capacitance only. The maxstep 8 ps run reads every point lower, by 4 to 8 MHz at
the top of the window and 15 to 22 MHz at the bottom, so its gain in the lowest chord is up to 40% high
(band 31: 317 against 228 MHz/V). A loop run at 8 ps must expect the oscillator up to 0.45% slow and its
gain distorted near the bottom of the window.

## Open items

- The gain is at least 126 MHz/V over the window at tt, but not at the corners. At slow the chord from
  0.725 V to 0.85 V falls to 34 MHz/V in band 0 (the window ends at 0.79 V), and at fast the chord from
  0.35 V to 0.475 V falls to 64 MHz/V in band 0. The base bias follows en (vdd) and the varactor threshold
  moves with process and temperature, so the inversion step moves by about 0.1 V either way. The
  overlap row still holds with margin (43% at worst), because every band spans 63 MHz or more against
  steps of about 25 MHz. A second varactor pair with its gates on the tank (w 30 um, l 0.16 um) lifted
  the slow top chord to about 100 MHz/V in a trial, at two more devices, and was not kept.
- The gain at mid window is about 250 MHz/V, not 150, and it varies from 126 to 296 MHz/V across the
  window at tt. The loop figures must be derived again from these numbers.
- A change that raises b4 leaves the MSB plates charging through their switches in weak inversion.
  Band 16 reads 25 MHz low 3 ns after leaving band 15 and is within about 2 MHz after 25 ns. Band search
  and the oscillator bench should let each band settle for 25 ns or more before counting.
- Enabling the pair lifts ib by 45 mV for some tens of ns (see above). The sequencer should wait
  300 ns after enabling the oscillator before the band search, and tq_bias should expect this charge.
- en loads its driver with about 50 uA, and the bits were driven through 2 kohm in the benches rather
  than through kit buffers. vtune came from an ideal source, so the 2f current that the varactors put on
  vtune has not been seen through the filter's 20 kohm.
- The varactor bulk is tied to vtune, as the plan allows, which a substrate NMOS cannot do in silicon.
- The cell holds 17 MOSFET and rppd instances against an aim of 16.
