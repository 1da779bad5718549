PFD, pump and filter in lock with ref leading div, charge per cycle and ripple
.param lead=1.44n v0=0.6

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd ib 10u
Rshunt ib 0 100meg
XMbias ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CLOCKS THROUGH KIT BUFFERS
* div follows ref by the lead from the first cycle, so no long first pulse upsets the filter
Vrefs refs 0 PWL(0 0
+ {2.0000n} 0 {2.1000n} {vdd} {6.8075n} {vdd} {6.9075n} 0
+ {11.6150n} 0 {11.7150n} {vdd} {16.4225n} {vdd} {16.5225n} 0
+ {21.2300n} 0 {21.3300n} {vdd} {26.0375n} {vdd} {26.1375n} 0
+ {30.8450n} 0 {30.9450n} {vdd} {35.6525n} {vdd} {35.7525n} 0
+ {40.4600n} 0 {40.5600n} {vdd} {45.2675n} {vdd} {45.3675n} 0
+ {50.0750n} 0 {50.1750n} {vdd} {54.8825n} {vdd} {54.9825n} 0
+ {59.6900n} 0 {59.7900n} {vdd} {64.4975n} {vdd} {64.5975n} 0
+ {69.3050n} 0 {69.4050n} {vdd} {74.1125n} {vdd} {74.2125n} 0
+ {78.9200n} 0 {79.0200n} {vdd} {83.7275n} {vdd} {83.8275n} 0
+ {88.5350n} 0 {88.6350n} {vdd} {93.3425n} {vdd} {93.4425n} 0
+ {98.1500n} 0 {98.2500n} {vdd} {102.9575n} {vdd} {103.0575n} 0
+ {107.7650n} 0 {107.8650n} {vdd} {112.5725n} {vdd} {112.6725n} 0
+ {117.3800n} 0 {117.4800n} {vdd} {122.1875n} {vdd} {122.2875n} 0
+ {126.9950n} 0 {127.0950n} {vdd} {131.8025n} {vdd} {131.9025n} 0
+ {136.6100n} 0 {136.7100n} {vdd} {141.4175n} {vdd} {141.5175n} 0
+ {146.2250n} 0 {146.3250n} {vdd} {151.0325n} {vdd} {151.1325n} 0
+ {155.8400n} 0 {155.9400n} {vdd} {160.6475n} {vdd} {160.7475n} 0
+ {165.4550n} 0 {165.5550n} {vdd} {170.2625n} {vdd} {170.3625n} 0
+ {175.0700n} 0 {175.1700n} {vdd} {179.8775n} {vdd} {179.9775n} 0
+ {184.6850n} 0 {184.7850n} {vdd} {189.4925n} {vdd} {189.5925n} 0
+ {194.3000n} 0 {194.4000n} {vdd} {199.1075n} {vdd} {199.2075n} 0)
Vdivs divs 0 PWL(0 0
+ {2.0000n+lead} 0 {2.1000n+lead} {vdd} {6.8075n+lead} {vdd} {6.9075n+lead} 0
+ {11.6150n+lead} 0 {11.7150n+lead} {vdd} {16.4225n+lead} {vdd} {16.5225n+lead} 0
+ {21.2300n+lead} 0 {21.3300n+lead} {vdd} {26.0375n+lead} {vdd} {26.1375n+lead} 0
+ {30.8450n+lead} 0 {30.9450n+lead} {vdd} {35.6525n+lead} {vdd} {35.7525n+lead} 0
+ {40.4600n+lead} 0 {40.5600n+lead} {vdd} {45.2675n+lead} {vdd} {45.3675n+lead} 0
+ {50.0750n+lead} 0 {50.1750n+lead} {vdd} {54.8825n+lead} {vdd} {54.9825n+lead} 0
+ {59.6900n+lead} 0 {59.7900n+lead} {vdd} {64.4975n+lead} {vdd} {64.5975n+lead} 0
+ {69.3050n+lead} 0 {69.4050n+lead} {vdd} {74.1125n+lead} {vdd} {74.2125n+lead} 0
+ {78.9200n+lead} 0 {79.0200n+lead} {vdd} {83.7275n+lead} {vdd} {83.8275n+lead} 0
+ {88.5350n+lead} 0 {88.6350n+lead} {vdd} {93.3425n+lead} {vdd} {93.4425n+lead} 0
+ {98.1500n+lead} 0 {98.2500n+lead} {vdd} {102.9575n+lead} {vdd} {103.0575n+lead} 0
+ {107.7650n+lead} 0 {107.8650n+lead} {vdd} {112.5725n+lead} {vdd} {112.6725n+lead} 0
+ {117.3800n+lead} 0 {117.4800n+lead} {vdd} {122.1875n+lead} {vdd} {122.2875n+lead} 0
+ {126.9950n+lead} 0 {127.0950n+lead} {vdd} {131.8025n+lead} {vdd} {131.9025n+lead} 0
+ {136.6100n+lead} 0 {136.7100n+lead} {vdd} {141.4175n+lead} {vdd} {141.5175n+lead} 0
+ {146.2250n+lead} 0 {146.3250n+lead} {vdd} {151.0325n+lead} {vdd} {151.1325n+lead} 0
+ {155.8400n+lead} 0 {155.9400n+lead} {vdd} {160.6475n+lead} {vdd} {160.7475n+lead} 0
+ {165.4550n+lead} 0 {165.5550n+lead} {vdd} {170.2625n+lead} {vdd} {170.3625n+lead} 0
+ {175.0700n+lead} 0 {175.1700n+lead} {vdd} {179.8775n+lead} {vdd} {179.9775n+lead} 0
+ {184.6850n+lead} 0 {184.7850n+lead} {vdd} {189.4925n+lead} {vdd} {189.5925n+lead} 0
+ {194.3000n+lead} 0 {194.4000n+lead} {vdd} {199.1075n+lead} {vdd} {199.2075n+lead} 0)
Xbref ref refs vdd 0 sg13g2_buf_1
Xbdiv div divs vdd 0 sg13g2_buf_1
Cwref ref 0 20f
Cwdiv div 0 20f

* PFD, PUMP AND FILTER
Xpfd ref div up upb dn dnb vdd 0 tq_pfd
Cwu up 0 20f
Cwub upb 0 20f
Cwd dn 0 20f
Cwdb dnb 0 20f
Xen cp_en high vdd 0 sg13g2_buf_1
Vhigh high 0 {vdd}
Xhold hold low vdd 0 sg13g2_buf_1
Vlow low 0 0
Xcp up upb dn dnb out cp_en ib vdd 0 tq_cp
Vmeter out in 0
Cwin in 0 20f
Xlf in vtune hold vdd 0 tq_lf
* varactor and wiring seen by vtune in the oscillator
Cvar vtune 0 0.15p
.ic v(in)={v0} v(vtune)={v0} v(xlf.n1)={v0}
* PFD starts with both flops reset, because its precharged nodes have no DC level
.ic v(xpfd.xu)={vdd} v(xpfd.xd)={vdd} v(xpfd.nu)={vdd} v(xpfd.nd)={vdd} v(xpfd.rst)=0

.control
tran 5p 203.91n 0 10p
let per = 9.615e-9
let half = v(vdd)[0] / 2
* charge per cycle over cycles 17 to 20, windows start 1 ns ahead of ref
let t1 = 2e-9 + 17 * per - 1e-9
let t2 = t1 + 4 * per
let t3 = t2 - per
meas tran q4 integ i(vmeter) from=$&t1 to=$&t2
meas tran q1 integ i(vmeter) from=$&t3 to=$&t2
meas tran vt_a find v(vtune) at=$&t1
meas tran vt_b find v(vtune) at=$&t2
meas tran vt_max max v(vtune) from=$&t3 to=$&t2
meas tran vt_min min v(vtune) from=$&t3 to=$&t2
meas tran vin_max max v(in) from=$&t3 to=$&t2
meas tran vin_min min v(in) from=$&t3 to=$&t2
meas tran up_on when v(up)=$&half rise=19
meas tran up_off when v(up)=$&half fall=19
meas tran dn_on when v(dn)=$&half rise=19
meas tran dn_off when v(dn)=$&half fall=19
meas tran dum_max max v(xcp.dummy) from=$&t3 to=$&t2
meas tran dum_min min v(xcp.dummy) from=$&t3 to=$&t2
meas tran out_avg avg v(in) from=$&t3 to=$&t2
let charge_fc = q4 / 4 * 1e15
let last_fc = q1 * 1e15
let vtune_mean = 0.5 * (vt_a + vt_b)
let ripple_vtune_mv = (vt_max - vt_min) * 1000
let ripple_in_mv = (vin_max - vin_min) * 1000
let up_width_ps = (up_off - up_on) * 1e12
let dn_width_ps = (dn_off - dn_on) * 1e12
let dummy_hi_mv = (dum_max - out_avg) * 1000
let dummy_lo_mv = (dum_min - out_avg) * 1000
let in_mean = out_avg
print charge_fc last_fc in_mean vtune_mean ripple_vtune_mv ripple_in_mv up_width_ps dn_width_ps dummy_hi_mv dummy_lo_mv
rusage all
.endc
.end
