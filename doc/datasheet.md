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
DATASHEET_ROWS
