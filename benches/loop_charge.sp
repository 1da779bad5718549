TumbleQuad pump charge a cycle behind the loop filter
.param vtune0=0.5 vc2=0.5 cload=0.63p tstop=300n maxstep=10p

* The bench writes the reference and divided edges (Vref, Vdiv) into the run folder
.include clocks.inc

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Iref vdd_logic iref_s 10u
Rref_sh vdd_logic iref_s 100meg
Rref_s iref_s iref 1k
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco hi vdd 0 tq_bias

* CONTROLS
* static inputs as in the loop deck: a source behind 500 ohm for each level
Vlogic_hi hi_s 0 {vdd}
Rlogic_hi hi_s hi 500
Vlogic_lo lo_s 0 0
Rlogic_lo lo_s lo 500

* CLOCKS
* Both reach the PFD through the kit buffer that drives div in tq_mmd.
Rref ref_s ref_b 200
Xrefbuf ref ref_b vdd_logic 0 sg13g2_buf_2
Rdiv div_s div_b 200
Xdivbuf div div_b vdd_logic 0 sg13g2_buf_2

* PFD, PUMP AND FILTER
Xpfd ref div up upb dn dnb vdd 0 tq_pfd
Xcp up upb dn dnb cpout hi ib_cp vdd 0 tq_cp
Vmeter cpout lfin 0
Xlf lfin vtune lo vdd 0 tq_lf
Cwup up 0 20f
Cwupb upb 0 20f
Cwdn dn 0 20f
Cwdnb dnb 0 20f
Cwcp cpout 0 20f
Cwvt vtune 0 20f
Cwdiv div 0 20f
Cwref ref 0 20f

* OSCILLATOR LOAD ON VTUNE
* A kit capacitor of the varactor's small-signal load stands for the oscillator.
XCload vtune 0 cap_cmim w={sqrt(cload/1.5e-3)} l={sqrt(cload/1.5e-3)}

.ic v(vtune)={vtune0} v(lfin)={vc2} v(cpout)={vc2} v(xlf.n1)={vtune0}
* both flops start reset, precharge nodes low as in the loop deck
.ic v(xpfd.xu)=0 v(xpfd.xd)=0 v(xpfd.nu)={vdd} v(xpfd.nd)={vdd} v(xpfd.rst)=0

.options method=trap reltol=3e-3
.tran {maxstep} {tstop} 0 {maxstep}

.control
save i(vmeter) v(ref) v(div) v(lfin) v(vtune) v(xlf.n1)
run
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata charge.dat i(vmeter) v(ref) v(div) v(lfin) v(vtune) v(xlf.n1)
.endc
.end
