# Quadrature path

The quadrature path is tq_div2, four tq_c2c buffers and a tq_dv23cml dummy on Q, put together in
cells/top/tq_quad.spice. The divider is a pair of CML latches in sg13_lv with rppd loads. The clock
pairs have no tail of their own. Their gates are AC-coupled from the tank through cap_cmim and biased
through rppd from a replica (a clock device scaled by 1/8, fed with 50 uA copied from ib). The master
latch gives I and the slave gives Q.

The skew trim is a binary bank of cap_cmim on qp and qn, each cap switched to vss by its own
sg13_lv_nmos, so every bit has two switches. A fixed pair of caps on ip and in balances the bank. Each
buffer is a chain of three inverters whose first stage is AC-coupled and held at its own threshold by
an rppd feedback resistor. The buffer takes inn, so out follows inp, and it does not use ib.

## Ports

| cell | ports |
|---|---|
| tq_div2 | ckp ckn ip in qp qn t4 t3 t2 t1 t0 ib vdd vss |
| tq_c2c | inp inn out ib vdd vss |
| tq_mixer_load (benches/mixer_load.spice) | lo vss |
| tq_quad | ckp ckn ip in qp qn lo_ip lo_in lo_qp lo_qn t4 t3 t2 t1 t0 ib_div ib_c2c ib_cml vdd vss |

tq_quad holds the 30 fF tank-to-divider wire on ckp and ckn and 20 fF on ip, in, qp and qn. A deck
that also adds the tank wire outside counts it twice.

## Results

All figures are schematic, at 4.9 GHz input with 1.0 Vpp differential drive through 200 ohm, with
the mixer loads and the real tq_dv23cml on I as the next stage (benches/dev/quad_top.sp, tt). The I/Q
error is the lo_qp rise after the lo_ip rise (and lo_qn after lo_in) less 90 degrees, so a positive
error means Q is late.

| figure | value |
|---|---|
| I/Q error, code 0 (ip/qp, in/qn) | -6.20, -3.78 deg |
| I/Q error, code 16 | -1.66, +1.03 deg |
| I/Q error, code 31 | +1.41, +4.25 deg |
| mean trim step, codes 0 to 31 | 0.25 deg |
| duty at code 16 (lo_ip, lo_in, lo_qp, lo_qn) | 50.8, 50.6, 50.8, 50.6 % |
| CML at ip, code 16 | 0.705 to 1.109 V, mean 0.919 V, 0.40 Vpp single-ended |
| tq_div2 supply power (quad_power.sp) | 2.80 mW |
| tq_c2c with mixer load, each | 0.64 mW |
| dummy tq_dv23cml | 0.76 mW |
| division by two at tt | 4.2, 4.9 and 5.6 GHz |

With 45 fF of load estimate on each output in place of the buffers and the MMD cell
(benches/dev/quad_div2.sp), tq_div2 divides at slow and fast, at 4.2 and 5.6 GHz, at codes 0 and 31,
with 0.8 Vpp differential drive. Its supply power there runs from 2.13 mW (slow) to 3.22 mW (fast).

The ip/qp and in/qn errors differ by about 2.7 degrees because the differential I out of the divider
runs at 49.5% duty while Q runs at 50.1%.

## Open

- At slow (ss, 85 C, 1.14 V) and 5.6 GHz the divider stops dividing with the real loads at codes 16
  and 31 (quad_top.sp, 0.8 and 1.0 Vpp drive). Code 0 divides. At slow the buffers also fail to reach the
  rails at 2.8 GHz. The divider alone with 45 fF per output does divide there, so the buffers' input
  (a 55 fF coupling cap into the first inverter) loads it more than that estimate. More divider current
  or a lighter buffer input would help, at the cost of power or of buffer gain at slow.
- The trim range is -6.2 to +1.4 deg about the ip/qp pair, short of the +-4.5 deg aim and not
  centred, and the MSB step is larger than the others.
- tq_div2 has 32 MOSFET and rppd instances, over the aim of about 24, because the trim needs two
  switches a bit.
- tq_div2 draws 2.34 mA at tt, above the 2 mA in the power table.
- Nothing here has been run with mismatch.
