tq_div2 alone, tank drive, toggling and I/Q at one frequency
.param fin=4.9g amp=0.25 rsrc=200 code=16
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ib 10u
Rshunt vdd ib 100meg
XMref ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TANK DRIVE
Vtp tp 0 dc {vdd_osc} sin({vdd_osc} {amp} {fin})
Vtn tn 0 dc {vdd_osc} sin({vdd_osc} {-amp} {fin})
Rtp tp ckp {rsrc}
Rtn tn ckn {rsrc}
Cwckp ckp vss 30f
Cwckn ckn vss 30f

* TRIM
Vt4 t4 0 {b4*vdd}
Vt3 t3 0 {b3*vdd}
Vt2 t2 0 {b2*vdd}
Vt1 t1 0 {b1*vdd}
Vt0 t0 0 {b0*vdd}

XDUT ckp ckn ip in qp qn t4 t3 t2 t1 t0 ib vdd vss tq_div2

* LOAD ESTIMATE (C2C PAIR, CML CELL AND WIRE)
Clip ip vss 45f
Clin in vss 45f
Clqp qp vss 45f
Clqn qn vss 45f

* Break the symmetric start; a simulator has no noise to do it.
.ic v(ip)=1.1 v(in)=0.9
.option method=trap
.tran 0.2p 10n 0 1p
.control
rusage all
run
let dck = v(ckp)-v(ckn)
let di = v(ip)-v(in)
let dq = v(qp)-v(qn)
meas tran tca when dck=0 rise=1 td=5n
meas tran tcb when dck=0 rise=21 td=5n
meas tran tia when di=0 rise=1 td=5n
meas tran tib when di=0 rise=9 td=5n
meas tran tqa when dq=0 rise=1 td=tia
meas tran tqb when dq=0 rise=1 td=tib
let period = (tib - tia)/8
let lo_ratio = period/((tcb-tca)/20)
print lo_ratio
let phase_deg = ((tqa - tia + tqb - tib)/2)/period*360
print phase_deg
meas tran idd avg i(Vdd) from=5n to=10n
meas tran ip_max max v(ip) from=5n to=10n
meas tran ip_min min v(ip) from=5n to=10n
meas tran ip_avg avg v(ip) from=5n to=10n
meas tran vsup avg v(vdd) from=5n to=10n
let pdiv_mw = -idd*vsup*1000
print pdiv_mw
wrdata wave.txt v(ip) v(in) v(qp) v(qn) v(xdut.gp)
rusage all
.endc
.end
