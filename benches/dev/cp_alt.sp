PFD, pump and filter with the lead alternating between two values, charge per cycle of each
.param lead_a=0.4n lead_b=2.48n v0=0.6

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd ib 10u
Rshunt ib 0 100meg
XMbias ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CLOCKS THROUGH KIT BUFFERS
* div skips the first cycle, which starts the PFD ref-leading and the filter off its start value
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
+ {11.6150n+lead_b} 0 {11.7150n+lead_b} {vdd} {16.4225n+lead_b} {vdd} {16.5225n+lead_b} 0
+ {21.2300n+lead_a} 0 {21.3300n+lead_a} {vdd} {26.0375n+lead_a} {vdd} {26.1375n+lead_a} 0
+ {30.8450n+lead_b} 0 {30.9450n+lead_b} {vdd} {35.6525n+lead_b} {vdd} {35.7525n+lead_b} 0
+ {40.4600n+lead_a} 0 {40.5600n+lead_a} {vdd} {45.2675n+lead_a} {vdd} {45.3675n+lead_a} 0
+ {50.0750n+lead_b} 0 {50.1750n+lead_b} {vdd} {54.8825n+lead_b} {vdd} {54.9825n+lead_b} 0
+ {59.6900n+lead_a} 0 {59.7900n+lead_a} {vdd} {64.4975n+lead_a} {vdd} {64.5975n+lead_a} 0
+ {69.3050n+lead_b} 0 {69.4050n+lead_b} {vdd} {74.1125n+lead_b} {vdd} {74.2125n+lead_b} 0
+ {78.9200n+lead_a} 0 {79.0200n+lead_a} {vdd} {83.7275n+lead_a} {vdd} {83.8275n+lead_a} 0
+ {88.5350n+lead_b} 0 {88.6350n+lead_b} {vdd} {93.3425n+lead_b} {vdd} {93.4425n+lead_b} 0
+ {98.1500n+lead_a} 0 {98.2500n+lead_a} {vdd} {102.9575n+lead_a} {vdd} {103.0575n+lead_a} 0
+ {107.7650n+lead_b} 0 {107.8650n+lead_b} {vdd} {112.5725n+lead_b} {vdd} {112.6725n+lead_b} 0
+ {117.3800n+lead_a} 0 {117.4800n+lead_a} {vdd} {122.1875n+lead_a} {vdd} {122.2875n+lead_a} 0
+ {126.9950n+lead_b} 0 {127.0950n+lead_b} {vdd} {131.8025n+lead_b} {vdd} {131.9025n+lead_b} 0
+ {136.6100n+lead_a} 0 {136.7100n+lead_a} {vdd} {141.4175n+lead_a} {vdd} {141.5175n+lead_a} 0
+ {146.2250n+lead_b} 0 {146.3250n+lead_b} {vdd} {151.0325n+lead_b} {vdd} {151.1325n+lead_b} 0
+ {155.8400n+lead_a} 0 {155.9400n+lead_a} {vdd} {160.6475n+lead_a} {vdd} {160.7475n+lead_a} 0
+ {165.4550n+lead_b} 0 {165.5550n+lead_b} {vdd} {170.2625n+lead_b} {vdd} {170.3625n+lead_b} 0
+ {175.0700n+lead_a} 0 {175.1700n+lead_a} {vdd} {179.8775n+lead_a} {vdd} {179.9775n+lead_a} 0
+ {184.6850n+lead_b} 0 {184.7850n+lead_b} {vdd} {189.4925n+lead_b} {vdd} {189.5925n+lead_b} 0
+ {194.3000n+lead_a} 0 {194.4000n+lead_a} {vdd} {199.1075n+lead_a} {vdd} {199.2075n+lead_a} 0)
Vla la 0 {lead_a*1e9}
Vlb lb 0 {lead_b*1e9}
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
* cycles 17 and 19 run at lead_b, 18 and 20 at lead_a; windows start 1 ns ahead of ref
let s17 = 2e-9 + 17 * per - 1e-9
let s18 = s17 + per
let s19 = s18 + per
let s20 = s19 + per
let s21 = s20 + per
meas tran qb1 integ i(vmeter) from=$&s17 to=$&s18
meas tran qa1 integ i(vmeter) from=$&s18 to=$&s19
meas tran qb2 integ i(vmeter) from=$&s19 to=$&s20
meas tran qa2 integ i(vmeter) from=$&s20 to=$&s21
meas tran out_avg avg v(in) from=$&s17 to=$&s21
let qa_fc = (qa1 + qa2) / 2 * 1e15
let qb_fc = (qb1 + qb2) / 2 * 1e15
let slope_fc_ns = (qb_fc - qa_fc) / (v(lb)[0] - v(la)[0])
let in_mean = out_avg
print qa_fc qb_fc slope_fc_ns in_mean
rusage all
.endc
.end
