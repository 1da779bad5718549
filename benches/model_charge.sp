TumbleQuad PFD, pump and filter for the model: net charge of each reference cycle
.param vt0=0.6 cload=0.5p tstop=300n maxstep=20p
.csparam tstop={tstop}
.csparam maxstep={maxstep}

* PUMP
* The pump is the first instance, so that under mismatch it draws the same devices as in model_cp.sp.
Xcp up upb dn dnb cpout cp_en ib_cp vdd 0 tq_cp
Vmeter cpout lfin 0
Cwcp cpout 0 20f

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref_sh vdd iref 100meg
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias

* CONTROLS
Vhigh high 0 {vdd}
Vlow low 0 0
Xen en high vdd 0 sg13g2_buf_1
Xcpen cp_en high vdd 0 sg13g2_buf_1
Xhold hold low vdd 0 sg13g2_buf_1

* REFERENCE AND DIVIDED CLOCK
* The script writes both clocks (Vref and Vdiv, PWL sources whose corners the time steps hit) into the run folder.
.include model_charge_clocks.inc
Rref ref_s ref_b 200
Rdiv div_s div_b 200
Xrefbuf ref ref_b vdd 0 sg13g2_buf_2
Xdivbuf div div_b vdd 0 sg13g2_buf_2
Cwref ref 0 20f
Cwdiv div 0 20f

* PFD AND FILTER
Xpfd ref div up upb dn dnb vdd 0 tq_pfd
Cwup up 0 20f
Cwupb upb 0 20f
Cwdn dn 0 20f
Cwdnb dnb 0 20f
Xlf lfin vtune hold vdd 0 tq_lf
Cwvt vtune 0 20f

* OSCILLATOR LOAD ON VTUNE
* A kit capacitor of the varactor's small-signal load, measured by the oscillator deck at this voltage
XCload vtune 0 cap_cmim w={sqrt(cload/1.5e-3)} l={sqrt(cload/1.5e-3)}

.ic v(vtune)={vt0} v(lfin)={vt0} v(cpout)={vt0} v(xlf.n1)={vt0}
* the PFD's precharged nodes have no DC level, so both flops start reset
.ic v(xpfd.xu)={vdd} v(xpfd.xd)={vdd} v(xpfd.nu)={vdd} v(xpfd.nd)={vdd} v(xpfd.rst)=0

.options method=trap rshunt=1e9

.control
tran $&maxstep $&tstop 0 $&maxstep
rusage all
wrdata model_charge_wave.txt i(vmeter) v(cpout) v(vtune) v(up) v(dn) v(ref) v(div)
.endc
.end
