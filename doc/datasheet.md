# TumbleQuad datasheet

TumbleQuad generates the quadrature LO (2400 to 2483.5 MHz) of a low-IF receiver from a 104 MHz reference
in IHP SG13G2. An npn13G2 LC oscillator runs at twice the LO and a CML divide-by-two makes I and Q. The PLL
is fractional-N with a third-order MASH, and a constant offset current keeps REF ahead of DIV in lock.

This issue of the datasheet covers the first loop on transistors. Every figure is from schematic
simulation, names its corner and run, and says whether it comes from the model or the schematic. Rows that
no bench measures yet are marked pending and stand in signoff/pending.

## Ports

| port | direction | use |
|---|---|---|
| ref | in | 104 MHz reference, CMOS at vdd |
| lo_ip, lo_in, lo_qp, lo_qn | out | LO phases to the mixer switches, CMOS at vdd |
| iref | in | 10 uA bias current from the SoC |
| vdd | supply | 1.2 V +-5% for every block but the oscillator core |
| vdd_osc | supply | 1.5 V +-5% for the oscillator core, through the coil's centre tap |
| vss | supply | ground |
| psel, pwrite, paddr[3:0], pwdata[31:0], prdata[31:0] | in, out | register port, synchronous to ref (pending: the register block is not built) |
| locked, lol, cal_fail | out | status (pending: the sequencer and lock detector are not built) |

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

## Performance

| figure | limit | value | corner | source and run |
|---|---|---|---|---|
| loop locks on transistors after a 0.3 ns reference step | locked = 1 | locked = 1, no slip, vtune 0.406 to 0.547 V | tt | schematic, bench loop |
| gap between the loop and the linear model after the step | 20% | 30.0% of the step | tt | schematic and model, bench loop |
| static offset, REF ahead of DIV | reported | 1.414 ns | tt | schematic, bench loop |
| settling to within 20 ps after the step | reported | 0.525 us | tt | schematic, bench loop |
| oscillator gain at the lock voltage (2440 MHz LO) | at least 110 MHz/V | 216 MHz/V at 0.496 V, band 19 | tt | schematic, bench loop |
| oscillator range in the window (LO) | 2400 to 2483.5 MHz | 2233 to 2678 MHz | tt | schematic, benches/dev/vco.sp; slow and fast in doc/blocks/vco.md; row pending |
| adjacent band overlap | at least 25% | 51% (43% at fast, 45% at slow) | tt | schematic, benches/dev/vco.sp; row pending |
| oscillator gain across the window | at least 110 MHz/V | 126 to 296 MHz/V (34 MHz/V at the slow top) | tt | schematic, benches/dev/vco_kvco.sp |
| Icp and Ioff at vdd/2 | 67 and 10 uA | 66.8 (up), 67.5 (down), 10.1 uA | tt | schematic, benches/cp_dc.sp |
| Icp within 2%, 0.25 V to vdd - 0.25 V | 2% | 1.16% (1.28% slow, 1.14% fast) | all three | schematic, benches/cp_dc.sp |
| up/down mismatch, same range | 2% | 1.62% (1.59% slow, 1.96% fast) | all three | schematic, benches/cp_dc.sp |
| pump charge against phase error, lock-like | 67 fC/ns | 58 and 52 fC/ns at the window ends | tt | schematic, benches/dev/cp_alt.sp |
| PFD reset pulse | 150 to 300 ps | 211 ps (288 slow, 156 fast) | all three | schematic, benches/dev/pfd_reset.sp |
| I/Q phase error at the best trim code | 1.5 degrees | pending | | row pending (iq bench); untrimmed -1.66 and +1.03 degrees at code 16, benches/dev/quad_top.sp |
| duty, untrimmed | 50 +-2% | 50.6 to 50.8% | tt | schematic, benches/dev/quad_top.sp; row pending |
| divide-by-two toggle range | 4.2 to 5.6 GHz | 4.2 to 5.6 GHz at tt; fails at slow 5.6 GHz with codes 16 and 31 | tt, slow | schematic, benches/dev/quad_top.sp |
| MMD moduli 16 to 31 at 2.8 GHz | every period right | no period off | all three | schematic, benches/dev/mmd_seq_2g8.sp |
| power, loop and quadrature path | 24 mW | pending | | row pending (cycles bench) |
| peaking, jitter, spurs, lock time | see the specification | pending | | rows pending (model bench) |
