PFD, pump and filter: charge of each cycle before and after a step in the lead
.param lead_a=1.44n lead_b=1.74n n_a=20 ncyc=40 v0=0.5 chold=1f cvar=0.38p per=9.615n
.csparam ncyc={ncyc}
.csparam per={per}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref_sh vdd iref 100meg
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco high vdd 0 tq_bias

* CLOCKS THROUGH KIT BUFFERS
* The two div trains add in series: n_a cycles at lead_a, then lead_b from cycle n_a on.
Vrefs refs 0 PULSE(0 {vdd} 2n 100p 100p {per/2-100p} {per})
Vdiva diva 0 PULSE(0 {vdd} {2n+lead_a} 100p 100p {per/2-100p} {per} {n_a})
Vdivb divs diva PULSE(0 {vdd} {2n+n_a*per+lead_b} 100p 100p {per/2-100p} {per})
Rrefs refs refr 200
Rdivs divs divr 200
Xbref ref refr vdd 0 sg13g2_buf_1
Xbdiv div divr vdd 0 sg13g2_buf_1
Cwref ref 0 20f
Cwdiv div 0 20f

* PFD, PUMP AND FILTER
Xpfd ref div up upb dn dnb vdd 0 tq_pfd
Cwu up 0 20f
Cwub upb 0 20f
Cwd dn 0 20f
Cwdb dnb 0 20f
Vhigh highs 0 {vdd}
Xhigh high highs vdd 0 sg13g2_buf_2
Vlow lows 0 0
Xlow low lows vdd 0 sg13g2_buf_1
Xcp up upb dn dnb out high ib_cp vdd 0 tq_cp
Vmeter out in 0
Cwin in 0 20f
Xlf in vtune low vdd 0 tq_lf
* chold of several nF holds the output for the held runs
Chold in 0 {chold}
Cvar vtune 0 {cvar}
.ic v(in)={v0} v(vtune)={v0} v(xlf.n1)={v0}
.ic v(xpfd.xu)={vdd} v(xpfd.xd)={vdd} v(xpfd.nu)={vdd} v(xpfd.nd)={vdd} v(xpfd.rst)=0

.control
let stop = 2e-9 + ncyc * per
tran 5p $&stop 0 10p
let k = 0
while k < ncyc
  let ta = 2e-9 + k * per - 1e-9
  let tb = ta + per
  meas tran qk integ i(vmeter) from=$&ta to=$&tb
  meas tran vk find v(in) at=$&ta
  meas tran dk find v(xcp.dummy) at=$&ta
  let q_fc = qk * 1e15
  let dummy_mv = (dk - vk) * 1000
  echo "cycle $&k q_fc $&q_fc in_v $&vk dummy_mv $&dummy_mv"
  let k = k + 1
end
rusage all
.endc
.end
