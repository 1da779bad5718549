TumbleQuad quadrature bench: oscillator into tq_quad, three trim codes in turn
.param band=16 vtune=0.6 code_a=0 code_b=16 code_c=31 sweep=0
.param tosc=30n tseg=6n maxstep=2p
.param tstop={tosc+(sweep == 1 ? 32 : 3)*tseg}
.include $ROOT/cells/top/tq_quad.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/benches/osc_load.spice

* SUPPLIES AND BIAS
Vosc vdd_osc 0 {vdd_osc}
Vdd vdd 0 {vdd}
Vquad vdd_quad 0 {vdd}
Iref vdd iref 10u
Ven en_s 0 {vdd}
XBen en en_s vdd 0 sg13g2_buf_2
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias
Cwcp ib_cp 0 5f

* BAND AND TUNING
.param w4={floor(band/16)} w3={floor(band/8)-2*floor(band/16)} w2={floor(band/4)-2*floor(band/8)}
.param w1={floor(band/2)-2*floor(band/4)} w0={band-2*floor(band/2)}
Vb4 b4_s 0 {w4*vdd}
Vb3 b3_s 0 {w3*vdd}
Vb2 b2_s 0 {w2*vdd}
Vb1 b1_s 0 {w1*vdd}
Vb0 b0_s 0 {w0*vdd}
XBb4 b4 b4_s vdd 0 sg13g2_buf_1
XBb3 b3 b3_s vdd 0 sg13g2_buf_1
XBb2 b2 b2_s vdd 0 sg13g2_buf_1
XBb1 b1 b1_s vdd 0 sg13g2_buf_1
XBb0 b0 b0_s vdd 0 sg13g2_buf_1
Vt vt_s 0 {vtune}
Rt vt_s vtune 1k
Cwvt vtune 0 20f

* TRIM CODE
* sweep=0 holds code_a until tosc+tseg, then code_b, then code_c. sweep=1 counts from code 0 at tosc
* up by one every segment to 31, for the trim's whole curve in one run.
.param ta={tosc+tseg} tb={tosc+2*tseg} edge=50p
.param a4={floor(code_a/16)} a3={floor(code_a/8)-2*floor(code_a/16)} a2={floor(code_a/4)-2*floor(code_a/8)}
.param a1={floor(code_a/2)-2*floor(code_a/4)} a0={code_a-2*floor(code_a/2)}
.param p4={floor(code_b/16)} p3={floor(code_b/8)-2*floor(code_b/16)} p2={floor(code_b/4)-2*floor(code_b/8)}
.param p1={floor(code_b/2)-2*floor(code_b/4)} p0={code_b-2*floor(code_b/2)}
.param c4={floor(code_c/16)} c3={floor(code_c/8)-2*floor(code_c/16)} c2={floor(code_c/4)-2*floor(code_c/8)}
.param c1={floor(code_c/2)-2*floor(code_c/4)} c0={code_c-2*floor(code_c/2)}
.if (sweep == 1)
Vt0 t0_s 0 pulse(0 {vdd} {tosc+tseg} {edge} {edge} {tseg-edge} {2*tseg})
Vt1 t1_s 0 pulse(0 {vdd} {tosc+2*tseg} {edge} {edge} {2*tseg-edge} {4*tseg})
Vt2 t2_s 0 pulse(0 {vdd} {tosc+4*tseg} {edge} {edge} {4*tseg-edge} {8*tseg})
Vt3 t3_s 0 pulse(0 {vdd} {tosc+8*tseg} {edge} {edge} {8*tseg-edge} {16*tseg})
Vt4 t4_s 0 pulse(0 {vdd} {tosc+16*tseg} {edge} {edge} {16*tseg-edge} {32*tseg})
.else
Vt4 t4_s 0 pwl(0 {a4*vdd} {ta} {a4*vdd} {ta+edge} {p4*vdd} {tb} {p4*vdd} {tb+edge} {c4*vdd})
Vt3 t3_s 0 pwl(0 {a3*vdd} {ta} {a3*vdd} {ta+edge} {p3*vdd} {tb} {p3*vdd} {tb+edge} {c3*vdd})
Vt2 t2_s 0 pwl(0 {a2*vdd} {ta} {a2*vdd} {ta+edge} {p2*vdd} {tb} {p2*vdd} {tb+edge} {c2*vdd})
Vt1 t1_s 0 pwl(0 {a1*vdd} {ta} {a1*vdd} {ta+edge} {p1*vdd} {tb} {p1*vdd} {tb+edge} {c1*vdd})
Vt0 t0_s 0 pwl(0 {a0*vdd} {ta} {a0*vdd} {ta+edge} {p0*vdd} {tb} {p0*vdd} {tb+edge} {c0*vdd})
.endif
XBt4 t4 t4_s vdd 0 sg13g2_buf_1
XBt3 t3 t3_s vdd 0 sg13g2_buf_1
XBt2 t2 t2_s vdd 0 sg13g2_buf_1
XBt1 t1 t1_s vdd 0 sg13g2_buf_1
XBt0 t0 t0_s vdd 0 sg13g2_buf_1

* OSCILLATOR AND COIL
* A 10 fC kick stands in for the noise that starts a real oscillator.
Ikick 0 outp pulse(0 200u 0.2n 20p 20p 50p 1)
Xvco outp outn vtune b4 b3 b2 b1 b0 en ib_vco vb_vco vdd_osc vdd 0 tq_vco
Xcoil outp outn vdd_osc tq_coil

* QUADRATURE PATH, FIRST MMD CELL AND MIXER LOADS
XLOAD outp outn ip in qp qn lo_ip lo_in lo_qp lo_qn t4 t3 t2 t1 t0 ib_div ib_c2c ib_cml
+ vdd_quad vdd 0 tq_osc_load

* Break the symmetric start of the divider; a simulator has no noise to do it.
.ic v(ip)=1.1 v(in)=0.9
* The operating point starts from gmin stepping. A plain Newton step from zero sends an npn13G2's
* self-heating node to NaN, which at some corners ngspice reports as a singular matrix.
.option method=trap rshunt=1e9 noopiter
.tran {maxstep} {tstop} 0 {maxstep}
.control
set wr_singlescale
set wr_vecnames
rusage all
run
wrdata iq.txt v(outp) v(outn) v(ip) v(in) v(qp) v(qn) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) i(vquad)
+ v(xload.xquad.xdiv.gpm) v(xload.xquad.xdiv.gnm) v(xload.xquad.xdiv.gps) v(xload.xquad.xdiv.gns)
rusage all
.endc
.end
