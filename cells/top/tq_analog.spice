.subckt tq_analog ref div p3 p2 p1 p0 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 hold cp_en en iref
+ lo_ip lo_in lo_qp lo_qn vdd vdd_osc vss rfmode=1

* BIAS
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd vss tq_bias

* PHASE DETECTOR, PUMP AND FILTER
Xpfd ref div up upb dn dnb vdd vss tq_pfd
Xcp up upb dn dnb cpout cp_en ib_cp vdd vss tq_cp
Xlf cpout vtune hold vdd vss tq_lf

* OSCILLATOR AND COIL
Xvco outp outn vtune b4 b3 b2 b1 b0 en ib_vco vb_vco vdd_osc vdd vss tq_vco rfmode={rfmode}
Xcoil outp outn vdd_osc tq_coil

* QUADRATURE PATH AND DIVIDER
Xquad outp outn ip in qp qn lo_ip lo_in lo_qp lo_qn t4 t3 t2 t1 t0 ib_div ib_c2c ib_cml
+ vdd vss tq_quad
Xmmd ip in p3 p2 p1 p0 div ib_cml vdd vss tq_mmd

* WIRING BETWEEN BLOCKS
Cwup up vss 20f
Cwupb upb vss 20f
Cwdn dn vss 20f
Cwdnb dnb vss 20f
Cwcp cpout vss 20f
Cwvt vtune vss 20f
Cwdiv div vss 20f
Cwref ref vss 20f
.ends tq_analog
