tq_mmd held and changing moduli at 2.8 GHz, p stepped right after each div edge

.param fck=2.8e+09 tck={1/fck}
.param vhi={vdd} vlo={vdd-0.4} tr=30p

* third div edge after start-up at tt, slow and fast (from this deck's own t0 measure)
.param t0t=7.685n t0s=7.836n t0f=7.572n
.param t0={vdd < 1.17 ? t0s : (vdd > 1.23 ? t0f : t0t)}
.param tp=20p tpe=50p
.include $ROOT/cells/top/tq_mmd.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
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

* MODULUS
* 24 24 16 16 20 20 23 23 24 24 27 27 31 31 23 27 20 24 26 21 16 31 22 25
* The MASH steps p just after each div edge, and the MMD uses it for the period after the next edge.
Vp3 p3_s 0 PWL(0 {vdd}
+ {t0+24*tck+tp} {vdd} {t0+24*tck+tp+tpe} 0
+ {t0+143*tck+tp} 0 {t0+143*tck+tp+tpe} {vdd}
+ {t0+299*tck+tp} {vdd} {t0+299*tck+tp+tpe} 0
+ {t0+330*tck+tp} 0 {t0+330*tck+tp+tpe} {vdd}
+ {t0+353*tck+tp} {vdd} {t0+353*tck+tp+tpe} 0
+ {t0+380*tck+tp} 0 {t0+380*tck+tp+tpe} {vdd}
+ {t0+424*tck+tp} {vdd} {t0+424*tck+tp+tpe} 0
+ {t0+471*tck+tp} 0 {t0+471*tck+tp+tpe} {vdd}
+ {t0+487*tck+tp} {vdd} {t0+487*tck+tp+tpe} 0
+ {t0+518*tck+tp} 0 {t0+518*tck+tp+tpe} {vdd}
+ )
Xbp3 p3 p3_s vdd 0 sg13g2_buf_1
Cwp3 p3 0 20f
Vp2 p2_s 0 PWL(0 0
+ {t0+64*tck+tp} 0 {t0+64*tck+tp+tpe} {vdd}
+ {t0+143*tck+tp} {vdd} {t0+143*tck+tp+tpe} 0
+ {t0+241*tck+tp} 0 {t0+241*tck+tp+tpe} {vdd}
+ {t0+330*tck+tp} {vdd} {t0+330*tck+tp+tpe} 0
+ {t0+353*tck+tp} 0 {t0+353*tck+tp+tpe} {vdd}
+ {t0+380*tck+tp} {vdd} {t0+380*tck+tp+tpe} 0
+ {t0+424*tck+tp} 0 {t0+424*tck+tp+tpe} {vdd}
+ {t0+450*tck+tp} {vdd} {t0+450*tck+tp+tpe} 0
+ {t0+471*tck+tp} 0 {t0+471*tck+tp+tpe} {vdd}
+ {t0+518*tck+tp} {vdd} {t0+518*tck+tp+tpe} 0
+ )
Xbp2 p2 p2_s vdd 0 sg13g2_buf_1
Cwp2 p2 0 20f
Vp1 p1_s 0 PWL(0 0
+ {t0+100*tck+tp} 0 {t0+100*tck+tp+tpe} {vdd}
+ {t0+143*tck+tp} {vdd} {t0+143*tck+tp+tpe} 0
+ {t0+190*tck+tp} 0 {t0+190*tck+tp+tpe} {vdd}
+ {t0+353*tck+tp} {vdd} {t0+353*tck+tp+tpe} 0
+ {t0+400*tck+tp} 0 {t0+400*tck+tp+tpe} {vdd}
+ {t0+424*tck+tp} {vdd} {t0+424*tck+tp+tpe} 0
+ {t0+471*tck+tp} 0 {t0+471*tck+tp+tpe} {vdd}
+ {t0+518*tck+tp} {vdd} {t0+518*tck+tp+tpe} 0
+ )
Xbp1 p1 p1_s vdd 0 sg13g2_buf_1
Cwp1 p1 0 20f
Vp0 p0_s 0 PWL(0 0
+ {t0+100*tck+tp} 0 {t0+100*tck+tp+tpe} {vdd}
+ {t0+143*tck+tp} {vdd} {t0+143*tck+tp+tpe} 0
+ {t0+190*tck+tp} 0 {t0+190*tck+tp+tpe} {vdd}
+ {t0+353*tck+tp} {vdd} {t0+353*tck+tp+tpe} 0
+ {t0+424*tck+tp} 0 {t0+424*tck+tp+tpe} {vdd}
+ {t0+450*tck+tp} {vdd} {t0+450*tck+tp+tpe} 0
+ {t0+471*tck+tp} 0 {t0+471*tck+tp+tpe} {vdd}
+ {t0+487*tck+tp} {vdd} {t0+487*tck+tp+tpe} 0
+ {t0+518*tck+tp} 0 {t0+518*tck+tp+tpe} {vdd}
+ )
Xbp0 p0 p0_s vdd 0 sg13g2_buf_1
Cwp0 p0 0 20f

Xmmd ckp ckn p3 p2 p1 p0 div ib vdd 0 tq_mmd
Cwdiv div 0 20f

.control
* 1 Gohm shunts let the operating point settle the floating dynamic nodes
option rshunt=1e9
tran 4p 210.8n
rusage all

* DIVIDED PERIODS
meas tran t0 when v(div)=0.6 rise=3
meas tran t1 when v(div)=0.6 rise=4
meas tran t2 when v(div)=0.6 rise=5
meas tran t3 when v(div)=0.6 rise=6
meas tran t4 when v(div)=0.6 rise=7
meas tran t5 when v(div)=0.6 rise=8
meas tran t6 when v(div)=0.6 rise=9
meas tran t7 when v(div)=0.6 rise=10
meas tran t8 when v(div)=0.6 rise=11
meas tran t9 when v(div)=0.6 rise=12
meas tran t10 when v(div)=0.6 rise=13
meas tran t11 when v(div)=0.6 rise=14
meas tran t12 when v(div)=0.6 rise=15
meas tran t13 when v(div)=0.6 rise=16
meas tran t14 when v(div)=0.6 rise=17
meas tran t15 when v(div)=0.6 rise=18
meas tran t16 when v(div)=0.6 rise=19
meas tran t17 when v(div)=0.6 rise=20
meas tran t18 when v(div)=0.6 rise=21
meas tran t19 when v(div)=0.6 rise=22
meas tran t20 when v(div)=0.6 rise=23
meas tran t21 when v(div)=0.6 rise=24
meas tran t22 when v(div)=0.6 rise=25
meas tran t23 when v(div)=0.6 rise=26
meas tran t24 when v(div)=0.6 rise=27
let count_errors = 0
let n0 = (t1-t0)*2.8e+09
if abs(n0-24) > 0.25
  let count_errors = count_errors + 1
end
let n1 = (t2-t1)*2.8e+09
if abs(n1-24) > 0.25
  let count_errors = count_errors + 1
end
let n2 = (t3-t2)*2.8e+09
if abs(n2-16) > 0.25
  let count_errors = count_errors + 1
end
let n3 = (t4-t3)*2.8e+09
if abs(n3-16) > 0.25
  let count_errors = count_errors + 1
end
let n4 = (t5-t4)*2.8e+09
if abs(n4-20) > 0.25
  let count_errors = count_errors + 1
end
let n5 = (t6-t5)*2.8e+09
if abs(n5-20) > 0.25
  let count_errors = count_errors + 1
end
let n6 = (t7-t6)*2.8e+09
if abs(n6-23) > 0.25
  let count_errors = count_errors + 1
end
let n7 = (t8-t7)*2.8e+09
if abs(n7-23) > 0.25
  let count_errors = count_errors + 1
end
let n8 = (t9-t8)*2.8e+09
if abs(n8-24) > 0.25
  let count_errors = count_errors + 1
end
let n9 = (t10-t9)*2.8e+09
if abs(n9-24) > 0.25
  let count_errors = count_errors + 1
end
let n10 = (t11-t10)*2.8e+09
if abs(n10-27) > 0.25
  let count_errors = count_errors + 1
end
let n11 = (t12-t11)*2.8e+09
if abs(n11-27) > 0.25
  let count_errors = count_errors + 1
end
let n12 = (t13-t12)*2.8e+09
if abs(n12-31) > 0.25
  let count_errors = count_errors + 1
end
let n13 = (t14-t13)*2.8e+09
if abs(n13-31) > 0.25
  let count_errors = count_errors + 1
end
let n14 = (t15-t14)*2.8e+09
if abs(n14-23) > 0.25
  let count_errors = count_errors + 1
end
let n15 = (t16-t15)*2.8e+09
if abs(n15-27) > 0.25
  let count_errors = count_errors + 1
end
let n16 = (t17-t16)*2.8e+09
if abs(n16-20) > 0.25
  let count_errors = count_errors + 1
end
let n17 = (t18-t17)*2.8e+09
if abs(n17-24) > 0.25
  let count_errors = count_errors + 1
end
let n18 = (t19-t18)*2.8e+09
if abs(n18-26) > 0.25
  let count_errors = count_errors + 1
end
let n19 = (t20-t19)*2.8e+09
if abs(n19-21) > 0.25
  let count_errors = count_errors + 1
end
let n20 = (t21-t20)*2.8e+09
if abs(n20-16) > 0.25
  let count_errors = count_errors + 1
end
let n21 = (t22-t21)*2.8e+09
if abs(n21-31) > 0.25
  let count_errors = count_errors + 1
end
let n22 = (t23-t22)*2.8e+09
if abs(n22-22) > 0.25
  let count_errors = count_errors + 1
end
let n23 = (t24-t23)*2.8e+09
if abs(n23-25) > 0.25
  let count_errors = count_errors + 1
end
print n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23
print count_errors

* P SETTLES AFTER DIV: first p0 step against the div edge before it
meas tran tp0 when v(p0)=0.6 cross=1
let p0_after_div_ps = (tp0-t5)*1e12
print p0_after_div_ps

* CLOCK EDGE TO DIV: pin crossing to receiver, receiver to mod1 flop, flop to div
meas tran tdv when v(div)=0.6 rise=26
meas tran tmb when v(xmmd.xcml.mb)=0.6 rise=1 from=tdv-1n
meas tran tckin when v(ckp)=v(ckn) rise=1
meas tran tckrx when v(xmmd.xcml.ck)=0.6 rise=1 from=tckin
let rx_ps = (tckrx-tckin)*1e12
let ckin_ps = (tmb-tckrx - floor((tmb-tckrx)*2.8e+09)/2.8e+09)*1e12
let clock_to_div_ps = rx_ps + ckin_ps + (tdv-tmb)*1e12
print rx_ps ckin_ps clock_to_div_ps
meas tran tdf when v(div)=0.6 fall=1 from=tdv-1n
let div_low_ps = (tdv-tdf)*1e12
print div_low_ps

* SAMPLING POINTS: each modulus flop's fall marks its cell's p sample
meas tran tm0 when v(xmmd.mod1)=0.6 fall=1 from=t22
let p0_sample_ns = (tm0-t23)*1e9
meas tran tm1 when v(xmmd.mod2)=0.6 fall=1 from=t22
let p1_sample_ns = (tm1-t23)*1e9
meas tran tm2 when v(xmmd.mod3)=0.6 fall=1 from=t22
let p2_sample_ns = (tm2-t23)*1e9
meas tran tm3 when v(xmmd.mod4)=0.6 fall=1 from=t22
let p3_sample_ns = (tm3-t23)*1e9
print p3_sample_ns p2_sample_ns p1_sample_ns p0_sample_ns
let last_period_ns = (t24-t23)*1e9
print last_period_ns

* MODIN ARRIVAL: each modout edge after the last clock edge of the cell that samples it.
* That cell samples modin with q high two of its clock cycles after the launching edge, so a
* small mod2 figure means one more input period.
meas tran tm2r when v(xmmd.mod2)=0.6 rise=1 from=t22
meas tran tc1r when v(xmmd.xcml.ck)=0.6 rise=last to=tm2r
meas tran tm2f when v(xmmd.mod2)=0.6 fall=1 from=t22
meas tran tc1f when v(xmmd.xcml.ck)=0.6 rise=last to=tm2f
let mod2_rise_ps = (tm2r-tc1r)*1e12
let mod2_fall_ps = (tm2f-tc1f)*1e12
meas tran tm3r when v(xmmd.mod3)=0.6 rise=1 from=t22
meas tran to1r when v(xmmd.o1)=0.6 rise=last to=tm3r
meas tran tm3f when v(xmmd.mod3)=0.6 fall=1 from=t22
meas tran to1f when v(xmmd.o1)=0.6 rise=last to=tm3f
let mod3_rise_ps = (tm3r-to1r)*1e12
let mod3_fall_ps = (tm3f-to1f)*1e12
meas tran tm4r when v(xmmd.mod4)=0.6 rise=1 from=t21
meas tran to2r when v(xmmd.o2)=0.6 rise=last to=tm4r
meas tran tm4f when v(xmmd.mod4)=0.6 fall=1 from=t21
meas tran to2f when v(xmmd.o2)=0.6 rise=last to=tm4f
let mod4_rise_ps = (tm4r-to2r)*1e12
let mod4_fall_ps = (tm4f-to2f)*1e12
print mod2_rise_ps mod2_fall_ps mod3_rise_ps mod3_fall_ps mod4_rise_ps mod4_fall_ps

* POWER over the sequence
meas tran iavg avg i(vdd) from=t0 to=t24
meas tran vavg avg v(vdd) from=t0 to=t24
let power_mw = -iavg*vavg*1e3
print power_mw
.endc
.end
