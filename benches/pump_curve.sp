TumbleQuad pump bench: PFD, pump and filter with the lead of every cycle from a file
.param vt0=0.6 cvar=0.5p per=9.615n tstop=300n maxstep=20p

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref_sh vdd iref 100meg
Vhigh high_s 0 {vdd}
Xen en high_s vdd 0 sg13g2_buf_2
Vlow low_s 0 0
Xhold hold low_s vdd 0 sg13g2_buf_1
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias

* REFERENCE AND DIVIDED CLOCK
* REF rises at 2 ns + k per. The script writes the divided clock, lead by lead, into pump_div.txt.
Vref ref_s 0 PULSE(0 {vdd} 2n 100p 100p {per/2-100p} {per})
adiv %v([div_s]) divfile
.model divfile filesource (file="pump_div.txt" amploffset=[0] amplscale=[{vdd}] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
Rref ref_s ref_r 200
Rdiv div_s div_r 200
Xbref ref ref_r vdd 0 sg13g2_buf_1
Xbdiv div div_r vdd 0 sg13g2_buf_1
Cwref ref 0 20f
Cwdiv div 0 20f

* PFD, PUMP AND FILTER
Xpfd ref div up upb dn dnb vdd 0 tq_pfd
Cwup up 0 20f
Cwupb upb 0 20f
Cwdn dn 0 20f
Cwdnb dnb 0 20f
Xcp up upb dn dnb out en ib_cp vdd 0 tq_cp
Vmeter out lfin 0
Cwcp lfin 0 20f
Xlf lfin vtune hold vdd 0 tq_lf
* Measured small-signal load of the oscillator's varactor at the corner
Cvar vtune 0 {cvar}
Cwvt vtune 0 20f
.ic v(lfin)={vt0} v(out)={vt0} v(vtune)={vt0} v(xlf.n1)={vt0}
* the PFD's precharged nodes have no DC level, so both flops start reset
.ic v(xpfd.xu)={vdd} v(xpfd.xd)={vdd} v(xpfd.nu)={vdd} v(xpfd.nd)={vdd} v(xpfd.rst)=0

.options method=trap
.tran {maxstep} {tstop} 0 {maxstep}
.control
set xtrtol=7
run
wrdata pump_curve.txt i(vmeter) v(lfin) v(vtune) v(ref) v(div)
rusage all
.endc
.end
