tq_quad blocks on their own supplies, power of each at one trim code
.param fin=4.9g amp=0.25 rsrc=200 code=16
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.include $ROOT/cells/top/tq_quad.spice
.include $ROOT/benches/mixer_load.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhalf half 0 {vdd/2}
Iref_div vdd ib_div 10u
Rsh_div vdd ib_div 100meg
XMref_div ib_div ib_div vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Iref_c2c vdd ib_c2c 10u
Rsh_c2c vdd ib_c2c 100meg
XMref_c2c ib_c2c ib_c2c vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Iref_cml vdd ib_cml 10u
Rsh_cml vdd ib_cml 100meg
XMref_cml ib_cml ib_cml vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TANK DRIVE
Vtp tp 0 dc {vdd_osc} sin({vdd_osc} {amp} {fin})
Vtn tn 0 dc {vdd_osc} sin({vdd_osc} {-amp} {fin})
Rtp tp ckp {rsrc}
Rtn tn ckn {rsrc}

* TRIM
Vt4 t4 0 {b4*vdd}
Vt3 t3 0 {b3*vdd}
Vt2 t2 0 {b2*vdd}
Vt1 t1 0 {b1*vdd}
Vt0 t0 0 {b0*vdd}

* BLOCKS AS IN TQ_QUAD, EACH ON ITS OWN SUPPLY
Vdd_div vdd_div 0 {vdd}
Vdd_c2c vdd_c2c 0 {vdd}
Vdd_dum vdd_dum 0 {vdd}
XDIV ckp ckn ip in qp qn t4 t3 t2 t1 t0 ib_div vdd_div vss tq_div2
XBI ip in lo_ip lo_in ib_c2c vdd_c2c vss tq_c2c
XBQ qp qn lo_qp lo_qn ib_c2c vdd_c2c vss tq_c2c
XDUM qp qn vss vss dummy_modout dummy_o ib_cml vdd_dum vss tq_dv23cml
Cwdmod dummy_modout vss 5f
Cwdo dummy_o vss 5f
Cwckp ckp vss 30f
Cwckn ckn vss 30f
Cwip ip vss 20f
Cwin in vss 20f
Cwqp qp vss 20f
Cwqn qn vss 20f

* FIRST MMD CELL ON I, AS IN THE LOOP
XMMD1 ip in vss vss mmd_modout mmd_o ib_cml vdd vss tq_dv23cml
Cwmo mmd_o vss 20f

XLIP lo_ip vss tq_mixer_load
XLIN lo_in vss tq_mixer_load
XLQP lo_qp vss tq_mixer_load
XLQN lo_qn vss tq_mixer_load

* Break the symmetric start; a simulator has no noise to do it.
.ic v(ip)=1.1 v(in)=0.9
.option method=trap rshunt=1e9
.tran 0.2p 12n 0 1p
.control
rusage all
run
let dck = v(ckp)-v(ckn)
meas tran tca when dck=0 rise=1 td=7n
meas tran tcb when dck=0 rise=21 td=7n

* EDGES AT VDD/2, EIGHT LO PERIODS AFTER 7 NS
meas tran ipr1 when v(lo_ip)=v(half) rise=1 td=7n
meas tran ipr9 when v(lo_ip)=v(half) rise=9 td=7n
meas tran ipf1 when v(lo_ip)=v(half) fall=1 td=ipr1
meas tran ipf9 when v(lo_ip)=v(half) fall=1 td=ipr9
meas tran qpr1 when v(lo_qp)=v(half) rise=1 td=ipr1
meas tran qpr9 when v(lo_qp)=v(half) rise=1 td=ipr9
meas tran qpf1 when v(lo_qp)=v(half) fall=1 td=qpr1
meas tran qpf9 when v(lo_qp)=v(half) fall=1 td=qpr9
meas tran inr1 when v(lo_in)=v(half) rise=1 td=ipr1
meas tran inr9 when v(lo_in)=v(half) rise=1 td=ipr9
meas tran inf1 when v(lo_in)=v(half) fall=1 td=inr1
meas tran inf9 when v(lo_in)=v(half) fall=1 td=inr9
meas tran qnr1 when v(lo_qn)=v(half) rise=1 td=ipr1
meas tran qnr9 when v(lo_qn)=v(half) rise=1 td=ipr9
meas tran qnf1 when v(lo_qn)=v(half) fall=1 td=qnr1
meas tran qnf9 when v(lo_qn)=v(half) fall=1 td=qnr9

let period = (ipr9 - ipr1)/8
let lo_ratio = period/((tcb - tca)/20)
print lo_ratio
meas tran idiv avg i(Vdd_div) from=ipr1 to=ipr9
meas tran ic2c avg i(Vdd_c2c) from=ipr1 to=ipr9
meas tran idum avg i(Vdd_dum) from=ipr1 to=ipr9
meas tran vsup avg v(vdd) from=ipr1 to=ipr9
let pdiv_mw = -idiv*vsup*1000
let pc2c_mw = -ic2c*vsup*1000
let pc2c_each_mw = pc2c_mw/2
let pdummy_mw = -idum*vsup*1000
print pdiv_mw pc2c_mw pc2c_each_mw pdummy_mw
rusage all
.endc
.end
