TumbleQuad pump bench: PFD, pump and filter into the running oscillator, DIV from a file of edges at the measured lead
.include $ROOT/cells/top/tq_quad.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/benches/osc_load.spice
.param vt0=0.6 b4=1 b3=0 b2=0 b1=0 b0=0 per=9.615n tstop=200n maxstep=4p

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddo vdd_osc 0 {vdd_osc}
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
Cwvt vtune 0 20f

* OSCILLATOR, COIL AND LOAD
Vb4 b4_s 0 {b4*vdd}
Vb3 b3_s 0 {b3*vdd}
Vb2 b2_s 0 {b2*vdd}
Vb1 b1_s 0 {b1*vdd}
Vb0 b0_s 0 {b0*vdd}
Rb4 b4_s b4 2k
Rb3 b3_s b3 2k
Rb2 b2_s b2 2k
Rb1 b1_s b1 2k
Rb0 b0_s b0 2k
* A seeded random current of 1 uA rms starts the oscillator.
Inoise 0 outp dc 0 trrandom(2 10p 0 1u)
Xvco outp outn vtune b4 b3 b2 b1 b0 en ib_vco vb_vco vdd_osc vdd 0 tq_vco
Xcoil outp outn vdd_osc tq_coil
* trim code 16, the register's reset value and the loop's
Xload outp outn ip in qp qn lo_ip lo_in lo_qp lo_qn vdd 0 0 0 0 ib_div ib_c2c ib_cml vdd vdd 0 tq_osc_load

.ic v(lfin)={vt0} v(out)={vt0} v(vtune)={vt0} v(xlf.n1)={vt0}
* the PFD's precharged nodes have no DC level, so both flops start reset
.ic v(xpfd.xu)={vdd} v(xpfd.xd)={vdd} v(xpfd.nu)={vdd} v(xpfd.nd)={vdd} v(xpfd.rst)=0

* The operating point starts from gmin stepping. A plain Newton step from zero sends an npn13G2's
* self-heating node to NaN, which at some corners ngspice reports as a singular matrix.
.options method=trap noopiter
.tran {maxstep} {tstop} 0 {maxstep}
.control
set xtrtol=7
run
wrdata pump_lock.txt i(vmeter) v(lfin) v(vtune) v(outp)-v(outn)
rusage all
.endc
.end
