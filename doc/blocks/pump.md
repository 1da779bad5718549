# PFD, charge pump, loop filter and bias

Every figure below is schematic. Decks run with `benches/dev/run DECK CORNER`.

## PFD (tq_pfd)

Each side is a precharged flop. The clock low precharges node X. The rising clock pulls the internal
output (upb or dnb) low through an NMOS stack gated by the clock and X, and the reset pulls X low, which
restores the internal output through a PMOS. A NOR of the two internal outputs makes the reset. It reaches
the X pull-downs through an rppd of about 4.8 kohm, because the RC part of the delay spreads less over
corners than gate delay does. up goes through a pass gate and one inverter and upb through two inverters,
so the pair switches within 7 ps. The cell holds 30 MOSFETs and one rppd.

| figure (benches/dev/pfd_reset.sp, edges together, tq_cp as load) | fast | tt | slow |
|---|---|---|---|
| up and dn overlap (reset pulse), ps | 156 | 211 | 288 |
| delay ref to up, ps | 171 | 236 | 334 |
| delay div to dn, ps | 160 | 221 | 315 |
| up rise to upb fall, ps | -0.7 | -2.1 | -5.0 |
| up fall to upb rise, ps | 5.5 | 5.3 | 7.1 |

The precharged nodes hold their level dynamically (at most half a reference period) and have no DC level.
A transient deck must start the flops reset with .ic (X and the internal outputs at vdd, the reset at 0).
Otherwise it can start with dn set and stay there, reading the phase 8 ns the wrong way.

## Charge pump (tq_cp)

The up and down sources are self-biased (Sooch) cascodes in weak inversion. Each reference branch and its
outputs share one gate rail, and the wide top devices leave about 0.1 V across the long bottom devices,
so the outputs stay in saturation to 0.25 V from either rail. The NMOS reference is fed from a cascoded
PMOS copy, which keeps up and down matched. Ioff is a cascoded copy of 10 fingers against 67 for Icp.
The switches sit at the drains of the cascodes and steer each source into out or into the dummy node.

A 5-transistor NMOS-input amplifier (40 uA tail) with 8 pF of cap_cmim holds the dummy at out. During an
up pulse the down source drains the dummy, so an uncascoded 67-finger PMOS copy, switched by upb, feeds
the dummy for exactly that time. The amplifier then carries almost no current at any phase offset,
and the dummy does not sag during long up pulses. The feed switch is only 2 um wide, because a wider
one delays upb. An 8 um switch moved the up to upb skew of tq_pfd from -2 ps to -17 ps, and the 2 um
switch gives -6.2 ps at the rise and 4.1 ps at the fall (benches/dev/pfd_reset.sp, tt). cp_en low pulls the PMOS rail to vdd and the NMOS rail to
vss. The cell holds 28 MOSFETs and one cap_cmim.

| figure (benches/cp_dc.sp, schematic) | fast | tt | slow |
|---|---|---|---|
| Iup at vdd/2, uA | 70.4 | 66.8 | 64.1 |
| Idn at vdd/2, uA | 71.1 | 67.5 | 64.6 |
| Ioff at vdd/2, uA | 10.62 | 10.08 | 9.66 |
| worst Icp deviation from vdd/2, 0.25 V to vdd-0.25 V, % | 1.14 | 1.16 | 1.28 |
| same to vdd-0.20 V, % | 1.14 | 1.24 | 2.31 |
| worst up/down mismatch, 0.25 V to vdd-0.25 V, % | 1.96 | 1.62 | 1.59 |
| same to vdd-0.20 V, % | 2.27 | 2.35 | 3.25 |
| worst Ioff deviation from vdd/2, 0.25 V to vdd-0.25 V, % | 1.18 | 1.22 | 1.35 |

With cp_en low and up or dn asserted, the output current is below 10 nA at tt and 31 nA at slow, and
the cell draws 22 uA (benches/dev/cp_off.sp). After cp_en rises, the gate rails charge from 10 uA,
and the output current (up on, output at vdd/2) reaches 98% of its final value after 286 ns at tt,
312 ns at slow and 260 ns at fast (benches/dev/cp_enable.sp). With cp_en high from time zero the pump
starts from its DC operating point, as in every lock deck below.

## Loop filter (tq_lf)

| part | kit device | value at tt (benches/dev/lf_values.sp) |
|---|---|---|
| C1 | cap_cmim 182.5 by 182.5 um | 49.99 pF |
| R1 | rppd w=1 um, l=124.3 um | 32.00 kohm |
| C2 | cap_cmim 25.77 by 25.77 um | 1.000 pF |
| R3 | rppd w=1 um, l=77.6 um | 20.01 kohm |
| C3 as drawn | cap_cmim 15.22 by 15.22 um | 0.350 pF, so 0.5 pF with the 0.15 pF of oscillator load |
| hold divider | two rppd w=1 um, l=76 um | 19.6 kohm each |

With hold high two NMOS switches (2 um by 0.5 um) tie vtune and the C1 node to the divider. The divider
gives 0.602 V at tt, 0.573 V at slow and 0.632 V at fast and draws 30 uA at tt. With hold low an NMOS foot
switch opens it, and it draws 0.2 nA at tt. The resistors move by +11% and -11% and the capacitors by
+10% and -10% at slow and fast.

## Bias (tq_bias)

iref enters a unit diode (w=2 um, l=1 um). One unit copy feeds a PMOS diode, and five PMOS copies each
feed the unit diode of one ib line. en low pulls the PMOS gate to vdd and every line to vss. A unit device
on a line with its drain at 0.6 V carries 10.97 uA at tt, 10.27 uA at slow and 11.86 uA at fast
(benches/dev/cp_bias.sp), mostly because of that device's own drain voltage. With en low the cell still
draws iref and 10 uA through the pull-up. It holds 21 MOSFETs.

## Pump, PFD and filter in lock

benches/dev/cp_lock.sp runs tq_pfd, tq_cp and tq_lf with ref leading div by a fixed lead at 104 MHz
(PWL sources with 100 ps edges through sg13g2_buf_1, 0.15 pF on vtune for the varactor). The filter
starts at v0, div follows ref from the first cycle and the charge is the mean of cycles 17 to 20, when
it changes by less than 1 fC from cycle to cycle. Every figure below is schematic.

| lead, ns | tt from 0.35 V, fC | pump output, V | tt from 0.85 V, fC | pump output, V |
|---|---|---|---|---|
| 0.4 | -41.6 | 0.21 | -58.2 | 0.65 |
| 1.44 | 1.5 | 0.35 | -3.0 | 0.84 |
| 2.5 | 68.5 | 0.58 | 41.3 | 1.00 |

From end to end that is 52 fC/ns from 0.35 V and 47 fC/ns from 0.85 V, against 67 fC/ns from Icp. The
previous cell gave 51 and 44 fC/ns in the same deck (-40.6, 4.9 and 66.3 fC from 0.35 V, -52.3, -0.7
and 39.7 fC from 0.85 V). At slow the slopes are 51 and 42 fC/ns (from
0.35 V and 0.79 V) with 4.6 and 1.2 fC at 1.44 ns, and at fast 56 and 56 fC/ns (from 0.35 V and
0.91 V) with -0.6 and -6.8 fC.

Note that the pump output mean sits at vtune plus the net current times R1, which is 0.22 V for each
nanosecond of lead away from 1.44 ns. The ends of the sweep therefore put the output at 0.21 V and
1.00 V, outside the window in which Icp is specified, and the slope there is set by compliance. Inside
the window the slope is 63 fC/ns from 1.44 to 2.5 ns (from 0.35 V) and 53 fC/ns from 0.4 to 1.44 ns (from
0.85 V). The net charge at 1.44 ns is 1.5 and -3.0 fC. The +10.7 fC reported earlier came from the old
deck, which skipped the first div edge and so began with a 9.6 ns up pulse, and had not settled by
cycle 10.

benches/dev/cp_alt.sp alternates the lead between two values around 1.44 ns, as the MASH does, so the
output stays near vtune. It gives 58 fC/ns at 0.40 V and 52 fC/ns at 0.87 V (leads 0.4 and 2.48 ns),
against 55 and 50 fC/ns for the previous cell. With an 8 um feed switch it gave 59 and 55 fC/ns for
0.4 and 2.48 ns and 60 and 57 fC/ns for 1.0 and 1.88 ns. The two spans agree within 3 fC/ns, so the
characteristic is close to linear there. Part of the shortfall is charge that the pump's own output
capacitance holds from one cycle to the next.

The remaining loss has two causes, both set by the size of the switched drain nodes (67 wide fingers on
each side, several hundred fF):

- The node pud follows out up during an up pulse, and the charge it takes goes to the dummy afterwards.
- The node ndd joins out at the start of every down pulse at whatever voltage the dummy holds. In
  cp_lock.sp at tt the dummy sits between 16 mV below and 88 mV above the mean pump output, the most
  near the bottom of the window, where the amplifier's input pair leaves its range.

The ramp on out is about 100 mV with C2 at 1 pF, so a switched node of even 0.1 pF costs 10%. The
headroom of 0.2 V above the output needs weak-inversion tops of this width, so the nodes cannot be made
small enough in this topology.
