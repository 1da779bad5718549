# Multi-modulus divider

## Design

The divider is a chain of four 2/3 cells clocked by I. The first cell (tq_dv23cml) is built from CML
latches and takes the CML I phases. The other three (tq_dv23tspc) are TSPC cells, each clocked by the
CMOS output of the cell before it. The modulus is 16 + 8·p3 + 4·p2 + 2·p1 + p0.

Both kinds of cell hold the same two flops on their input clock:

- a toggle flop q, whose next state is not(q or (modout and p)), so q stays low for one more clock
  cycle when modout and p are both high;
- a modulus flop, whose next state is modin and q, so modout is high for one clock cycle once per
  divided period.

The next cell clocks on the rising edge of o, and the last cell has modin tied high. div is the
inverse of the first cell's modout, buffered by sg13g2_inv_1 and sg13g2_buf_2, so div rises when mod1
falls. In the first cell modout is the modulus flop retimed by one more flop on I, so div rises one I
period after the edge that ends the modout pulse.

### The CML cell

tq_dv23cml has two clock amplifiers, six CML latches and two CML-to-CMOS converters. Every tail is a
copy of the 10 µA unit on ib_cml (w=2u l=1u fingers with m), and every load is rppd.

- The clock amplifier is an 8 µm nmos pair on a 240 µA tail with 2 kΩ loads. The loads hang from a
  node that a 0.6 kΩ resistor holds about 0.15 V below vdd. The amplifier takes I at any common mode
  from vdd − 0.45 V to vdd − 0.2 V. Its outputs (ckbp, ckbn) top out about 0.2 V below vdd, which
  leaves the latch clock pairs room under their data pairs. A tail under each latch and I on its clock pair
  directly left no room at 1.14 V (see the design notes).
- The q master and m master are transparent while ckp is low, the q slave and m slave while it is
  high. Each latch has a 110 µA tail, a 3 µm clock pair, 2 µm data and cross-coupled pairs and 3.6 kΩ
  loads, which gives about 0.35 V of swing.
- In the q master, q and qb drive the data pair. m and p in series also pull qm low, and a device
  gated by mb sits in the qb branch, so while m and p are both high qm stays low and q is held low
  for one more cycle. q and m are never high together, so the nor needs no reference level. While p
  is low, a device gated by pb (p through a small inverter) bypasses the mb device.
- In the m master, modin switches the q branch, so mm follows q only while modin is high. The switch
  is 6 µm wide because mod2 arrives from a TSPC cell with a slow edge.
- Each converter is an nmos pair with a pmos mirror load and two inverters. o is the inverse of qm,
  half a cycle ahead of q (120 µA). modout is s, the retimer's output (100 µA). The first inverter
  has a 2 µm pmos, so o stays low long enough for the next TSPC cell to precharge.
- In the q master the m device sits below the p device, so m sees the same load whether p is set
  or not.

The m master takes modin on the I edge that ends a cycle with q high. While the cell divides by two
these edges are two I periods apart, and mod2 must arrive between two of them. mod2 starts at the
rising edge of o, and taking o from qm rather than q moves that edge half a cycle earlier. mod2 then
lands at least 170 ps from either sampling edge at every corner and crossing (table below).

### The retimer

The div edge must not depend on the modulus, because the MASH would drive that difference as a
timing error which the loop cannot tell from phase. m moves with p by a few ps, and at slow a
latch needs most of half an I period to settle. So m is not used for div directly:

- A master-slave flop (r, then s) takes m and launches div on the rising I edge one period after m
  falls. Its latches are copies of the m slave (110 µA, 3.6 kΩ). Each of them sees an input that
  crossed about 70 ps before it opens at slow, and passes on only part of what moved it.
- The flop has its own clock amplifier, a 4 µm pair on 100 µA with 4.8 kΩ loads and a 1.4 kΩ
  level shift, which gives the main amplifier's levels. On the main amplifier the q slave, which
  toggles at the launching edge in a direction that follows p0, moved the edge by 0.7 ps at tt.
- Both clock amplifiers, the flop and the modout converter take their tails from ibl, which a
  20 kΩ rppd and a 2 pF cap_cmim separate from ib. The other tails kick ib by 2 to 4 mV in a pattern
  that follows p, and ibl passes little of it (50 ns).

The flop adds about 0.32 mA to each cell, and the Q dummy carries the same flop, so the two cells
still load I and Q alike. The spread of the div edge is judged by the row mmd_edge_spread (results
below).

| port | use |
|---|---|
| ckp, ckn | I from tq_div2, 0.3 to 0.4 Vpp a side, common mode vdd − 0.2 to vdd − 0.45 V |
| p | modulus bit p0, CMOS |
| modin | mod2 from the second cell, CMOS |
| modout | mod1, CMOS, to div and nowhere else |
| o | clock of the second cell, CMOS |
| ib | ib_cml, gate line of one 10 µA unit in tq_bias |
| vdd, vss | 1.2 V and ground |

The cell on Q (tq_quad) is the same cell with p and modin at vss. Its clock input differs from the
cell on I only by its internal state, and the two read within 0.15 fF of each other (table below).

| cell | MOSFETs | rppd | current at typical |
|---|---|---|---|
| tq_dv23cml | 73 (amplifiers 6, latches 47, converters 18, p inverter 2), one cap_cmim | 19 | about 1.2 mA |
| tq_dv23tspc | 22 | 0 | dynamic only |
| tq_mmd with div buffers | 139 and two kit cells | 19 | |

With the Q dummy the two tq_dv23cml cells hold 146 MOSFETs. ib_cml feeds 122 units in each of the
two cells, 66 of them through the filter.

## Timing of p

Each cell uses p on the clock edge that ends its modout pulse. The last cell samples p3 first and the
first cell samples p0 last, on the edge at which m falls, one I period before the edge that launches div. The value sampled just before div edge k
sets the length of the period that starts at edge k. A p written by the MASH right after edge k is
therefore used for the period after edge k+1, and it may change from the div edge up to the p3
sample before the next edge.

The samples before a div edge, taken from each modulus flop's falling output (m in the first cell) in
the last period (modulus 25) of the sequence deck (schematic, mmd_seq.sp, cells of 2e6cd89), are:

| input | 2.8 GHz tt | slow | fast | 2.45 GHz tt | slow | fast |
|---|---|---|---|---|---|---|
| p3 | 2.55 ns before div | 2.33 ns | 2.70 ns | 2.99 ns | 2.76 ns | 3.14 ns |
| p2 | 1.32 ns | 1.16 ns | 1.41 ns | 1.55 ns | 1.40 ns | 1.65 ns |
| p1 | 0.80 ns | 0.71 ns | 0.84 ns | 0.93 ns | 0.85 ns | 0.97 ns |
| p0 | 0.69 ns | 0.79 ns | 0.64 ns | 0.74 ns | 0.83 ns | 0.69 ns |

p may therefore change from the div edge until about 2.3 ns before the next one, which is 3.4 ns
after div at modulus 16 and 2.8 GHz. The deck's state machine moves p0 132 to 222 ps after div crosses
0.6 V, and p0 is then sampled again only in the next period, so the retimer leaves p0 more hold time.

## Timing of modin

The margins of mod2 at the first cell are measured from the I edge at which the m master takes a
high mod2 (mmd_seq.sp, schematic). Setup is that edge less the mod2 edge, and hold is the mod2 edge
less the sampling edge before it. For the fall, the same edge and the one two periods later apply.

| figure | 2.8 GHz tt | slow | fast | 2.45 GHz tt | slow | fast |
|---|---|---|---|---|---|---|
| mod2 rise, setup | 386 ps | 230 ps | 490 ps | 510 ps | 351 ps | 614 ps |
| mod2 rise, hold | 329 ps | 485 ps | 225 ps | 306 ps | 466 ps | 203 ps |
| mod2 fall, setup | 349 ps | 173 ps | 457 ps | 475 ps | 301 ps | 579 ps |
| mod2 fall, hold | 366 ps | 541 ps | 257 ps | 342 ps | 516 ps | 237 ps |

mod3 and mod4 arrive 273 to 595 ps after the clock edge of the TSPC cell that samples them, against
1.43 ns to its next sampling edge at 2.8 GHz.

## Results

All figures are schematic. The chain runs in benches/mmd_seq.sp: I is a 0.3 Vpp sine a side at
vdd − 0.3 V through 400 Ω and 20 fF, close to what tq_div2 gives at slow. A d_state machine clocked
by div steps p0 to p3 through sg13g2_buf_1 right after each div edge, three periods of 24 and then
24 16 20 23 24 27 31 twice each and 23 27 20 24 26 21 16 31 22 25. A period counts as off when it
differs from its modulus by more than 0.25 I periods. The chain power includes the TSPC cells and the
div buffers.

| figure | 2.8 GHz tt | slow | fast | 2.45 GHz tt | slow | fast |
|---|---|---|---|---|---|---|
| periods off, of 24 | 0 | 0 | 0 | 0 | 0 | 0 |
| largest period error, I periods | 0.001 | 0.010 | 0.001 | 0.0005 | 0.002 | 0.0005 |
| I crossing on which m falls to div rise | 806 ps | 897 ps | 742 ps | 863 ps | 960 ps | 799 ps |
| div low pulse | 385 ps | 329 ps | 395 ps | 438 ps | 414 ps | 445 ps |
| chain power | 1.78 mW | 1.51 mW | 2.03 mW | 1.74 mW | 1.48 mW | 1.99 mW |
| CPU time of the run | 81 s | 77 s | 86 s | 83 s | 83 s | 85 s |

### Divided edge against the modulus

benches/mmd_edge.sp (bench mmd_edge, row mmd_edge_spread) drives the chain as above at 2483.5 MHz.
Its state machine steps p through 54 moduli of the MASH for that channel (tq/edgestates.py writes
benches/mmd_edge.states from tq/mash.py). After 30 periods, in which the bias settles, it takes the
delay from the I crossing that launches each of 24 div edges (moduli 20 to 27) as one trig-targ
interval. The spread is the largest delay less the smallest (schematic, cells of 2e6cd89; the
earlier cell is that of 54957ca).

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| spread, earlier cell | 2.98 ps | 11.70 ps | 2.63 ps | 8.53 ps |
| spread, with the retimer | 0.23 ps | 0.74 ps | 0.26 ps | 0.29 ps |
| launching I crossing to div | 454.4 to 454.6 ps | 548.5 to 549.2 ps | 391.1 to 391.4 ps | 542.4 to 542.7 ps |
| CPU time of the run | 168 s | 161 s | 165 s | 155 s |

The cell alone runs in benches/dev/mmd_cml.sp at 2.8 GHz, tied low as the dummy and tied high, each
from its own 400 Ω source. Both divide correctly at every corner with 0.3 Vpp at vdd − 0.2 V and at
vdd − 0.45 V and with 0.4 Vpp at vdd − 0.3 V (o and modout of the tied-high cell by three, o of the
tied-low cell by two). The input capacitance is taken from the fundamental of the current into ckp,
with the 20 fF of bench wire removed.

| figure (mmd_cml.sp) | tt | slow | fast |
|---|---|---|---|
| power of one cell, tied low and tied high, before the retimer | 1.09 to 1.11 mW | 0.94 to 0.97 mW | 1.21 to 1.23 mW |
| power of one cell with the retimer | 1.45 to 1.48 mW | not run | 1.59 to 1.63 mW |
| cell and dummy together | 2.19 to 2.22 mW | 1.90 to 1.93 mW | 2.43 to 2.46 mW |
| input capacitance at ckp | 15.1 to 16.2 fF | 14.5 to 15.6 fF | 15.8 to 17.1 fF |
| difference between the tied-low and tied-high cells | 0.09 fF or less | 0.05 fF or less | 0.13 fF or less |
| clock at the latch pairs, a side | 0.32 to 0.38 Vpp | 0.31 to 0.37 Vpp | 0.32 to 0.38 Vpp |
| latch output swing | 0.34 to 0.36 V | 0.33 to 0.35 V | 0.33 to 0.34 V |

The retimer adds about 0.36 mW a cell at typical, 0.72 mW for the cell and its dummy, which now
draw about 2.95 mW together against the 2.4 mW budget. Bench cycles at tt reads 20.06 mW for the
whole loop (19.30 mW before). The other rows of this table and the input capacitance were measured
on the cell before the retimer and were not run again.

tq_dv23tspc did not change, and its own deck (mmd_tspc.sp) was not run again. The chain runs above
hold it at every corner.

### Crossings

Each crossing ran the chain deck once at 2.8 GHz (`benches/run benches/mmd_seq.sp NAME DIR`,
schematic). Only slow_cold was run again with the retimer (periods off 0, largest period error
0.0007, smallest mod2 margin 201 ps, I crossing on which m falls to div 897 ps, chain power 1.48 mW);
the other columns are from the cell before it. None of them was run at 2.45 GHz, and the cell deck was not run at the crossings.

| figure | slow_cold | fast_hot_low | fast_dev_slow_rc | slow_dev_fast_rc |
|---|---|---|---|---|
| periods off, of 24 | 0 | 0 | 0 | 0 |
| largest period error, I periods | 0.014 | 0.21 | 0.005 | 0.11 |
| smallest mod2 margin | 197 ps | 298 ps | 263 ps | 233 ps |
| I crossing to div rise | 540 ps | 346 ps | 413 ps | 464 ps |
| chain power | 1.18 mW | 1.39 mW | 1.49 mW | 1.36 mW |

Before the retimer the div edge moved with the modulus pattern, up to 0.21 I periods at fast_hot_low
and 0.11 periods at slow_dev_fast_rc. Those two crossings and fast_dev_slow_rc have not been run with
the retimer.
