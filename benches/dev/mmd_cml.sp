tq_dv23cml alone with p and modin tied, as the Q dummy, at 2.8 GHz, three clock common modes and a small swing

.param fck=2.8e9 tck={1/fck}
.param cmdrop=0.15 amp=0.2 vhi={vdd-cmdrop+amp} vlo={vdd-cmdrop-amp} tr=30p

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vddh vddh 0 {vdd}
Iib vdd ib 10u
Rib vdd ib 100meg
Xib ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CML CLOCK through the divide-by-two's load resistance
Vckp ckp_s 0 PULSE({vlo} {vhi} 0.1n {tr/0.8} {tr/0.8} {tck/2-tr/0.8} {tck})
Vckn ckn_s 0 PULSE({vhi} {vlo} 0.1n {tr/0.8} {tr/0.8} {tck/2-tr/0.8} {tck})
Rckp ckp_s ckp 400
Rckn ckn_s ckn 400
Cwckp ckp 0 20f
Cwckn ckn 0 20f

* TIED LOW divides by two, TIED HIGH by three
Xlow ckp ckn 0 0 modl ol ib vddl 0 tq_dv23cml
Xhigh ckp ckn vddh vddh modh oh ib vddh 0 tq_dv23cml
Cwol ol 0 20f
Cwoh oh 0 20f
Cwml modl 0 5f
Cwmh modh 0 5f

.control
option rshunt=1e9

* common mode vdd-0.15
alterparam cmdrop=0.15
reset
tran 2p 14n
meas tran ta when v(ol)=0.6 rise=8
meas tran tb when v(ol)=0.6 rise=12
meas tran tc when v(oh)=0.6 rise=5
meas tran td when v(oh)=0.6 rise=8
meas tran il avg i(vddl) from=6n to=14n
meas tran vv avg v(vddl) from=6n to=14n
let div_low_cm15 = (tb-ta)*2.8e9/4
let div_high_cm15 = (td-tc)*2.8e9/3
let power_low_mw_cm15 = -il*vv*1e3
print div_low_cm15 div_high_cm15 power_low_mw_cm15

* common mode vdd-0.3
alterparam cmdrop=0.3
reset
tran 2p 14n
meas tran ta when v(ol)=0.6 rise=8
meas tran tb when v(ol)=0.6 rise=12
meas tran tc when v(oh)=0.6 rise=5
meas tran td when v(oh)=0.6 rise=8
meas tran il avg i(vddl) from=6n to=14n
meas tran vv avg v(vddl) from=6n to=14n
let div_low_cm30 = (tb-ta)*2.8e9/4
let div_high_cm30 = (td-tc)*2.8e9/3
let power_low_mw_cm30 = -il*vv*1e3
print div_low_cm30 div_high_cm30 power_low_mw_cm30

* common mode vdd-0.45
alterparam cmdrop=0.45
reset
tran 2p 14n
meas tran ta when v(ol)=0.6 rise=8
meas tran tb when v(ol)=0.6 rise=12
meas tran tc when v(oh)=0.6 rise=5
meas tran td when v(oh)=0.6 rise=8
meas tran il avg i(vddl) from=6n to=14n
meas tran vv avg v(vddl) from=6n to=14n
let div_low_cm45 = (tb-ta)*2.8e9/4
let div_high_cm45 = (td-tc)*2.8e9/3
let power_low_mw_cm45 = -il*vv*1e3
print div_low_cm45 div_high_cm45 power_low_mw_cm45
* 0.2 Vpp at the typical common mode vdd-0.28
alterparam cmdrop=0.28
alterparam amp=0.1
reset
tran 2p 14n
meas tran ta when v(ol)=0.6 rise=8
meas tran tb when v(ol)=0.6 rise=12
meas tran tc when v(oh)=0.6 rise=5
meas tran td when v(oh)=0.6 rise=8
meas tran il avg i(vddl) from=6n to=14n
meas tran vv avg v(vddl) from=6n to=14n
let div_low_small = (tb-ta)*2.8e9/4
let div_high_small = (td-tc)*2.8e9/3
let power_low_mw_small = -il*vv*1e3
print div_low_small div_high_small power_low_mw_small
.endc
.end
