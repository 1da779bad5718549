# Multi-modulus divider

## Design

The divider is a chain of four 2/3 cells clocked by I. The first cell (tq_dv23cml) takes the CML I
phases, the other three (tq_dv23tspc) run on the CMOS output of the cell before them. The modulus is
16 + 8·p3 + 4·p2 + 2·p1 + p0.

Each cell holds two true-single-phase flops on its input clock:

- a toggle flop q, whose next state is not(q or (modout and p)), so q stays low for one more clock
  cycle when modout and p are both high;
- a modulus flop, whose next state is modin and q, so modout is a one-cycle pulse once per
  divided period.

The output o is the inverse of q. The next cell therefore clocks when q falls, and modin has two input
cycles to arrive. The last cell has modin tied high. Both first stages are ratioed: a single clock pmos
precharges and any pulldown wins. The two second stages share one clocked foot, which is safe because
neither first-stage node can rise while the clock is high.

tq_dv23cml is a CML clock receiver in front of the same TSPC core, not a CML 2/3 cell. A CML cell needs
four latches, each with its own tail and loads, and would cost more devices and several times the
current, while the TSPC core already works at 2.8 GHz at every corner. Only the input stage is
current-mode: an nmos pair with a 400 µA tail mirrored from ib_cml (40 units), a pmos mirror load with a
gain of 1.5, and one inverter that restores full swing.

div is the inverse of the first cell's modout, buffered by sg13g2_inv_1 and sg13g2_buf_2. It rises on
the I edge at which the first cell samples p0.

| cell | MOSFETs | rppd |
|---|---|---|
| tq_dv23cml | 29 (receiver 7, core 22) | 0 |
| tq_dv23tspc | 22 | 0 |
| tq_mmd with div buffers | 101 | 0 |

With the Q dummy the divider accounts for 124 devices of the loop, down from 133.

## Timing of p

Each cell uses p on the clock edge that ends its modout pulse. The last cell samples p3 first and the first
cell samples p0 last, on the edge that makes div rise. The value sampled just before div edge k sets the
length of the period that starts at edge k. A p written by the MASH right after edge k is therefore used
for the period after edge k+1, and it may change from the div edge up to the p3 sample before the next
edge.

The samples before a div edge, taken from each modulus flop's falling output in the last period
(modulus 25) of the sequence decks, are (schematic):

| input | 2.45 GHz tt | slow | fast | 2.8 GHz tt | slow | fast |
|---|---|---|---|---|---|---|
| p3 | 2.36 ns before div | 2.16 ns | 2.48 ns | 2.01 ns | 1.79 ns | 2.13 ns |
| p2 | 0.93 ns | 0.80 ns | 0.99 ns | 0.78 ns | 0.64 ns | 0.84 ns |
| p1 | 0.32 ns | 0.28 ns | 0.32 ns | 0.27 ns | 0.22 ns | 0.28 ns |
| p0 | 0.13 ns | 0.20 ns | 0.09 ns | 0.14 ns | 0.20 ns | 0.09 ns |

p may therefore change from the div edge until about 2.5 ns before the next one, which is 5.7 ns after
div at modulus 20 and 2.45 GHz. These offsets were read in one period only. They move by a few input
cycles with the moduli, so a MASH that settles within 2 ns of div leaves a wide margin.

At 2.8 GHz mod2 reaches the first cell 0.26 ns (fast) to 0.51 ns (slow) after the I edge that launched
it, and the first cell samples it with q high 714 ps after that edge, which leaves at least 0.2 ns.
mod3 and mod4 arrive 0.26 to 0.61 ns after the clock edge of the cell that samples them, against 1.43 ns
to its next sampling edge (mmd_seq_2g8.sp, schematic). The deck prints these offsets from the last clock
edge of the sampling cell, so a mod2 offset below about 0.2 ns means one input period more.

## Results

All figures are schematic, from benches/dev at the corner named. Power includes the div buffers.

| figure | tt | slow | fast | deck |
|---|---|---|---|---|
| periods off their modulus, 24 periods of 16 to 31, p changed every period | 0 | 0 | 0 | mmd_seq.sp (2.45 GHz) |
| the same at 2.8 GHz | 0 | 0 | 0 | mmd_seq_2g8.sp |
| clock pin crossing to div rise, 2.45 GHz | 397 ps | 507 ps | 306 ps | mmd_seq.sp |
| of which receiver | 104 ps | 113 ps | 96 ps | mmd_seq.sp |
| div low pulse (high for the rest of the period) | 439 ps | 446 ps | 422 ps | mmd_seq.sp |
| MMD power over the sequence, 2.45 GHz | 1.06 mW | 0.88 mW | 1.29 mW | mmd_seq.sp |
| tq_dv23cml tied low, 2.8 GHz, common mode vdd − 0.15 / 0.30 / 0.45, 0.4 Vpp | ÷2 at all three | ÷2 | ÷2 | mmd_cml.sp |
| tq_dv23cml tied high, same | ÷3 at all three | ÷3 | ÷3 | mmd_cml.sp |
| tq_dv23cml at common mode vdd − 0.28 and 0.2 Vpp, tied low / high | ÷2 / ÷3 | ÷2 / ÷3 | ÷2 / ÷3 | mmd_cml.sp |
| tq_dv23cml power tied low, 2.8 GHz | 0.76 to 0.80 mW | 0.60 to 0.67 mW | 0.90 to 0.94 mW | mmd_cml.sp |
| tq_dv23tspc alone at 1.4 GHz, ÷2 and ÷3 | pass | pass | pass | mmd_tspc.sp |

The receiver output rxo swings from 0.15 V to 1.06 V at slow with 0.4 Vpp inputs and ck is full swing
(mmd_rx.sp, schematic). The div edge moves by up to 0.03 input periods (14 ps at typical) with the
modulus pattern, as seen in the period figures of mmd_seq.sp.

A sequence run at 2.45 GHz takes 194 s of analysis time at tt for 67,361 time points, against 234 s for
the previous cells on the same deck (both schematic, one thread, on a shared machine).
