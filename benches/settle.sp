TumbleQuad settling run: PFD, pump, filter and bias on transistors around the fitted phase model
.param vtune0=0.6 vc1=0.6 vc2=0.6 psi0=0 tstop=100n maxstep=10p reltol=3e-3
.param f0=4.88e9 v0=0.6 k1=150e6 k2=0 cvar=0.63p ileak=0 gleak=0 tdelay=0.3n tp0=0 tp1=0 tp01=0
.csparam rt={reltol}

* The bench compiles model/tq_phase.va into the run folder
.control
pre_osdi tq_phase.osdi
.endc

* The bench writes the reference edges (Vref) and the preset MASH model into the run folder
.include ref.inc
.include mash.inc

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Iref vdd_logic iref_s 10u
Rref_sh vdd_logic iref_s 100meg
Rref_s iref_s iref 1k
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco hi vdd 0 tq_bias

* STATIC CONTROLS
* as in the loop deck: a source behind 500 ohm for each level
Vlogic_hi hi_s 0 {vdd}
Rlogic_hi hi_s hi 500
Vlogic_lo lo_s 0 0
Rlogic_lo lo_s lo 500

* REFERENCE
Rref ref_s ref_b 200
Xrefbuf ref ref_b vdd_logic 0 sg13g2_buf_2

* PFD, PUMP AND FILTER
Xpfd ref div up upb dn dnb vdd 0 tq_pfd
Xcp up upb dn dnb cpout hi ib_cp vdd 0 tq_cp
Xlf cpout vtune lo vdd 0 tq_lf
Cwup up 0 20f
Cwupb upb 0 20f
Cwdn dn 0 20f
Cwdnb dnb 0 20f
Cwcp cpout 0 20f
Cwvt vtune 0 20f
Cwdiv div 0 20f
Cwref ref 0 20f

* OSCILLATOR, DIVIDE-BY-TWO AND MMD
* The model loads vtune with the varactor's measured load and drives div as the MMD's buffer does.
* The MASH lines read 0 until the co-simulation's first output, about 0.3 ns in (tvalid).
Nphase vtune p3 p2 p1 p0 div phase vdd 0 tq_phase_fit
.model tq_phase_fit tq_phase f0={f0} v0={v0} k1={k1} k2={k2} cvar={cvar} ileak={ileak} gleak={gleak}
+ tdelay={tdelay} tp0={tp0} tp1={tp1} tp01={tp01} vlogic={vdd} psi0={psi0} tvalid=1n pmsb=16 trise=60p rout=500

* MASH
Vrst rst_s 0 PWL(0 0 0.5n 0 0.6n {vdd})
Amash_in [div rst_s] [div_d rst_d] adc_mash
Amash [div_d rst_d] [p3_d p2_d p1_d p0_d] mash
Amash_out [p3_d p2_d p1_d p0_d] [p3_m p2_m p1_m p0_m] dac_mash
* the bridge's ramps behind 1 kohm, about a small flop's output, as in the loop deck
Rbp3 p3_m p3 1k
Rbp2 p2_m p2 1k
Rbp1 p1_m p1 1k
Rbp0 p0_m p0 1k
Cwp3 p3 0 20f
Cwp2 p2 0 20f
Cwp1 p1 0 20f
Cwp0 p0 0 20f
.model adc_mash adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac_mash dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* PRESET
* Filter nodes from the locked state. Both PFD flops start reset with their precharge nodes low, as in
* the loop deck.
.ic v(vtune)={vtune0} v(cpout)={vc2} v(xlf.n1)={vc1}
.ic v(xpfd.xu)=0 v(xpfd.xd)=0 v(xpfd.nu)={vdd} v(xpfd.nd)={vdd} v(xpfd.rst)=0

.options method=trap rshunt=1e9
.tran {maxstep} {tstop} 0 {maxstep}

.control
* XSPICE devices force trtol to 1
set xtrtol=7
option reltol=$&rt
save v(ref) v(div) v(vtune) v(cpout) v(xlf.n1) v(phase) v(up) v(dn)
run
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata settle.dat v(ref) v(div) v(vtune) v(cpout) v(xlf.n1) v(phase) v(up) v(dn)
.endc
.end
