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
cycles to arrive, which keeps the chain working when the next cell is slow. The last cell has modin tied
high. Both first stages are ratioed: a single clock pmos precharges and any pulldown wins. This removes
the three-pmos stack that could not settle in a 2.8 GHz half cycle at slow.

tq_dv23cml puts a clock receiver in front of the same core: an nmos pair with a 400 µA tail mirrored from
ib_cml (40 units), a pmos mirror load and two inverters. The logic of the first cell is therefore TSPC,
not CML. Only the receiver is a current-mode stage.

div is the inverse of the first cell's modout, buffered by sg13g2_inv_1 and sg13g2_buf_2. It rises on
the I edge at which the first cell samples p0.

| cell | MOSFETs | rppd |
|---|---|---|
| tq_dv23cml | 32 (receiver 9, core 23) | 0 |
| tq_dv23tspc | 23 | 0 |
| tq_mmd with div buffers | 107 | 0 |

## Timing of p

Each cell uses p on the clock edge that ends its modout pulse. The last cell samples p3 first and the first
cell samples p0 last, on the edge that makes div rise. The value sampled just before div edge k sets the
length of the period that starts at edge k. A p written by the MASH right after edge k is therefore used
for the period after edge k+1, and it may change from the div edge up to the p3 sample before the next
edge.

In benches/dev/mmd_seq.sp (schematic, 2.45 GHz) p was stepped 125 to 206 ps after div rose, and every
period held its modulus at every corner. The samples before a div edge, taken from each modulus flop's
falling output in the last period (modulus 25), were:

| input | tt | slow | fast |
|---|---|---|---|
| p3 | 2.35 ns before div | 2.16 ns | 2.48 ns |
| p2 | 0.93 ns | 0.82 ns | 1.00 ns |
| p1 | 0.31 ns | 0.30 ns | 0.33 ns |
| p0 | 0.13 ns | 0.20 ns | 0.09 ns |

p may therefore change from the div edge until about 2.5 ns before the next one, which is 5.6 ns after
div at modulus 20 and 2.45 GHz. These offsets were read in one period only. They move by a few input
cycles with the moduli, so a MASH that settles within 2 ns of div leaves a wide margin.

## Results

All figures are schematic, from benches/dev at the corner named. Power includes the div buffers.

| figure | tt | slow | fast | deck |
|---|---|---|---|---|
| periods off their modulus, 24 periods of 16 to 31, p changed every period | 0 | 0 | 0 | mmd_seq.sp (2.45 GHz) |
| the same at 2.8 GHz | 0 | 0 | 0 | mmd_seq_2g8.sp |
| clock pin crossing to div rise, 2.45 GHz | 419 ps | 579 ps | 303 ps | mmd_seq.sp |
| of which receiver | 126 ps | 177 ps | 94 ps | mmd_seq.sp |
| div low pulse (high for the rest of the period) | 452 ps | 472 ps | 432 ps | mmd_seq.sp |
| MMD power over the sequence, 2.45 GHz | 1.10 mW | 0.92 mW | 1.32 mW | mmd_seq.sp |
| tq_dv23cml tied low, 2.8 GHz, common mode vdd − 0.15 / 0.30 / 0.45 | ÷2 at all three | ÷2 | ÷2 | mmd_cml.sp |
| tq_dv23cml tied high, same | ÷3 at all three | ÷3 | ÷3 | mmd_cml.sp |
| tq_dv23cml power tied low, 2.8 GHz | 0.85 to 0.87 mW | 0.66 to 0.75 mW | 0.98 to 0.99 mW | mmd_cml.sp |
| tq_dv23tspc alone at 1.4 GHz, ÷2 and ÷3 | pass | pass | pass | mmd_tspc.sp |

The div edge moves by up to 0.018 input periods (7 ps at typical) with the modulus pattern, as seen in the period
figures of mmd_seq.sp. A sequence run takes about 250 s of CPU for 67,000 time points.

## Design notes

- A first version clocked the next cell on q itself. The modulus flop then had one input cycle to see
  modin, and at 2.45 GHz typical the first cell caught modin twice and divided by 24 for 23. Clocking the
  next cell on the inverse of q gives two cycles.
- The first stages had three pmos in series (clock, q, and modout or p). At slow and 2.8 GHz they could not
  charge in the half cycle, and the tied-high cell divided by 4. Ratioed first stages fixed it.
- The receiver's tail of 500 µA with 4 µm pmos loads left the tail in triode at slow. The pair did not
  switch, the clock was a slow triangle and the cell failed at a common mode of vdd − 0.15. A wider pair,
  a larger mirror and a two-inverter buffer fixed it at every tested common mode.
- The operating point of a deck with these dynamic nodes did not converge at fast (gmin and source
  stepping failed). The decks set `option rshunt=1e9`, which leaks 1 nA from a node.
- In the first sequence run the p schedule assumed that p written after edge k sets the period after
  edge k. It sets the period after edge k+1, so the bench now writes each modulus one edge earlier.
