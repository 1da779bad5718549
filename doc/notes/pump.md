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

The sources always conduct into out or into the dummy node. A 5-transistor NMOS-input amplifier (40 uA
tail) with 8 pF of cap_cmim holds the dummy at out. In lock the down source drains the dummy for the
whole up pulse, about 10 uA on average, so a 9-finger PMOS copy sources that current into the dummy and
the amplifier carries almost no DC. cp_en low pulls the PMOS rail to vdd and the NMOS rail to vss. The cell
holds 27 MOSFETs and one cap_cmim.

| figure (benches/cp_dc.sp) | fast | tt | slow |
|---|---|---|---|
| Iup at vdd/2, uA | 70.4 | 66.8 | 64.1 |
| Idn at vdd/2, uA | 71.1 | 67.5 | 64.6 |
| Ioff at vdd/2, uA | 10.63 | 10.08 | 9.66 |
| worst Icp deviation from vdd/2, 0.25 V to vdd-0.25 V, % | 1.14 | 1.16 | 1.28 |
| same to vdd-0.20 V, % | 1.14 | 1.24 | 2.31 |
| worst up/down mismatch, 0.25 V to vdd-0.25 V, % | 1.96 | 1.62 | 1.59 |
| same to vdd-0.20 V, % | 2.27 | 2.35 | 3.25 |

With cp_en low and up or dn asserted, the output current is below 10 nA at tt and 31 nA at slow, and
the cell draws 22 uA (benches/dev/cp_off.sp). The gate rails carry several pF of gate and charge from 10 uA, so Icp needs on the order of 1 us after
cp_en rises. This was not simulated.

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

benches/dev/cp_lock.sp runs tq_pfd, tq_cp and tq_lf with ref leading div by 1.44 ns at 104 MHz (PWL
sources with 100 ps edges through sg13g2_buf_1, 0.15 pF on vtune for the varactor). At tt from 0.6 V the
net charge into the filter is +10.7 fC a cycle against about 110 fC of up charge, so the loop would settle
about 0.16 ns short of the 1.44 ns offset. The ripple is 6.2 mV peak to peak at vtune and 72 mV at the
pump output. The run takes 12029 timepoints and 24 s.

benches/dev/cp_charge.sp holds the pump output at v0 and gives the charge a cycle against the lead:

| lead, ns | tt 0.35 V | tt 0.85 V | slow 0.35 V | slow 0.85 V | fast 0.35 V | fast 0.85 V |
|---|---|---|---|---|---|---|
| 0.4 | -58.1 | -56.8 | -53.3 | -53.5 | -62.7 | -61.6 |
| 1.44 | 10.6 | 7.2 | 15.1 | 6.7 | 8.0 | 7.1 |
| 2.5 | 77.1 | 72.0 | 80.1 | 67.4 | 77.7 | 76.5 |
| slope, fC/ns | 64 | 61 | 64 | 58 | 67 | 66 |

With the filter in place (cp_lock.sp, tt, v0 set by .ic, mean of cycles 7 to 10) the slope drops:

| lead, ns | charge, fC (from 0.35 V) | pump output mean, V | charge, fC (from 0.85 V) | pump output mean, V |
|---|---|---|---|---|
| 0.4 | -35.5 | 0.28 | -40.8 | 0.77 |
| 0.8 | -19.4 | 0.33 | -23.1 | 0.81 |
| 1.2 | -1.1 | 0.39 | -6.0 | 0.86 |
| 1.44 | 10.9 | 0.42 | 4.0 | 0.89 |
| 1.8 | 29.6 | 0.47 | 18.1 | 0.93 |
| 2.5 | 62.6 | 0.56 | 39.6 | 0.99 |

That is 47 fC/ns from 0.35 V and 38 fC/ns from 0.85 V, against 67 fC/ns from Icp. The pump output
ramps by up to 100 mV during an up pulse (C2 is 1 pF). The switched drain nodes follow the ramp and give
their charge to the dummy when the switch turns, and the dummy cannot follow the ramp. With 9 pF added on
the pump output the slope went from 38 to 56 fC/ns (from 0.5 V), which points at this. Note also that the
output mean moves by the net current times R1, so the points at 2.5 ns from 0.85 V sit at 0.99 V, at the
edge of the up source's headroom.

## Design failures

- A single long source (up to l=8 um) changed Icp by 8% to 20% over the window, because the PSP lv
  devices have a low output resistance. Weak-inversion cascodes fixed it.
- The first self-biased cascode had short top devices and only 60 mV across the bottom devices, so the
  top devices' drain-induced shift moved Idn by 8%. Longer or wider top devices fixed it.
- A single wide device (w=13.4 um) does not mirror the 2 um unit. It carried 103 uA for 67 uA
  (narrow-width effect). Every mirror now uses fingers of one width with m.
- PWL sources with r=0 stopped ngspice with "timestep too small" at the repeat. The decks list every edge
  and limit the step to 10 ps.
- The runner fails any log line with the word "error", and a deck title containing "phase error" was
  rejected. Titles avoid the word.
- Gate delay alone gave a reset pulse of 147 ps (fast) to 303 ps (slow). An rppd in the reset path brought
  the spread inside 150 to 300 ps.
- The first replica amplifier (20 uA tail, 4 um PMOS load) left the dummy 100 mV below out at 0.85 V,
  because its input pair went into triode and it had to supply the dummy's 10 uA average. The charge a
  cycle then rose only 13 fC/ns from 0.85 V. A wider load, a 40 uA tail, 8 pF and the Ioff copy into the
  dummy brought the held-output slope to 61 fC/ns.
