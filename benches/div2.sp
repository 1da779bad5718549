TumbleQuad divide-by-two alone: ideal differential clock, loaded as in tq_quad, trim stepped from code 0 to 31
.param fin=4.8g amp=0.275 rsrc=200 tstart=8n tseg=3.7n maxstep=4p
.param tstop={tstart+32*tseg}
.include $ROOT/cells/top/tq_quad.spice
.include $ROOT/cells/tq_c2c.spice
.include $ROOT/cells/tq_dv23cml.spice
.include $ROOT/cells/tq_bias.spice
.include $ROOT/benches/mixer_load.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 10u
Ven en_drive 0 {vdd}
XBen en en_drive vdd vss sg13g2_buf_1
XBIAS iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd vss tq_bias
Cwvco ib_vco vss 5f
Cwcp ib_cp vss 5f
Cwvb vb_vco vss 5f

* CLOCK
* The amplitude (1.1 Vpp differential, the tank's least swing at tt) rises over 5 ns as an
* oscillator's would, since a full clock from time zero can leave the divider in its dead state.
Btp tp 0 v={vdd_osc + amp*min(1, time/5n)*sin(6.283185307*fin*time)}
Btn tn 0 v={vdd_osc - amp*min(1, time/5n)*sin(6.283185307*fin*time)}
Rtp tp ckp {rsrc}
Rtn tn ckn {rsrc}

* TRIM CODE, ONE STEP A SEGMENT FROM CODE 0
Vc0 c0 0 pulse(0 {vdd} {tstart+tseg} 20p 20p {tseg-20p} {2*tseg})
Vc1 c1 0 pulse(0 {vdd} {tstart+2*tseg} 20p 20p {2*tseg-20p} {4*tseg})
Vc2 c2 0 pulse(0 {vdd} {tstart+4*tseg} 20p 20p {4*tseg-20p} {8*tseg})
Vc3 c3 0 pulse(0 {vdd} {tstart+8*tseg} 20p 20p {8*tseg-20p} {16*tseg})
Vc4 c4 0 pulse(0 {vdd} {tstart+16*tseg} 20p 20p {16*tseg-20p} {32*tseg})
XBt0 t0 c0 vdd vss sg13g2_buf_1
XBt1 t1 c1 vdd vss sg13g2_buf_1
XBt2 t2 c2 vdd vss sg13g2_buf_1
XBt3 t3 c3 vdd vss sg13g2_buf_1
XBt4 t4 c4 vdd vss sg13g2_buf_1

* DIVIDER WITH ITS BUFFERS AND DUMMY
XQUAD ckp ckn ip in qp qn lo_ip lo_in lo_qp lo_qn t4 t3 t2 t1 t0 ib_div ib_c2c ib_cml vdd vss tq_quad

* FIRST MMD CELL ON I AND MIXER LOADS
XMMD ip in vss vss mmd_modout mmd_o ib_cml vdd vss tq_dv23cml
Cwmod mmd_modout vss 5f
Cwo1 mmd_o vss 25f
XLIP lo_ip vss tq_mixer_load
XLIN lo_in vss tq_mixer_load
XLQP lo_qp vss tq_mixer_load
XLQN lo_qn vss tq_mixer_load

* Break the symmetric start; a simulator has no noise to do it.
.ic v(ip)=1.1 v(in)=0.9
.option method=trap rshunt=1e9
.tran {maxstep} {tstop} 0 {maxstep}
.control
set wr_singlescale
set wr_vecnames
rusage all
run
wrdata div2.txt v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn)
rusage all
.endc
.end
