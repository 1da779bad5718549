TumbleQuad pump and filter for the model: pump currents, filter impedance and the hold
.param analysis=0 vstep=0.01 cload=0.5p vt0=0 cp_on=1 hold_on=0 tstop=8u maxstep=50n
.csparam analysis={analysis}
.csparam vstep={vstep}
.csparam vtop={vdd}
.csparam tstop={tstop}
.csparam maxstep={maxstep}

* PUMP
* The pump is the first instance, so that under mismatch it draws the same devices as in model_charge.sp.
Xcp up upb dn dnb cpout cp_en ib_cp vdd 0 tq_cp
Vmeter cpout lfin 0
Cwcp cpout 0 20f

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref_sh vdd iref 100meg
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias

* LOGIC LEVELS
* up and dn come through kit cells from two static levels, which the control block sets.
Vhigh high 0 {vdd}
Vcpen cpen_s 0 {cp_on*vdd}
Vhold hold_s 0 {hold_on*vdd}
Vup up_s 0 0
Vdn dn_s 0 0
Xen en high vdd 0 sg13g2_buf_1
Xcpen cp_en cpen_s vdd 0 sg13g2_buf_1
Xhold hold hold_s vdd 0 sg13g2_buf_1
Xup up up_s vdd 0 sg13g2_buf_1
Xupb upb up_s vdd 0 sg13g2_inv_1
Xdn dn dn_s vdd 0 sg13g2_buf_1
Xdnb dnb dn_s vdd 0 sg13g2_inv_1

* FILTER AND OSCILLATOR LOAD
* A kit capacitor of the varactor's small-signal load, measured by the oscillator deck, stands for the oscillator.
Xlf lfin vtune hold vdd 0 tq_lf
Cwvt vtune 0 20f
XCload vtune 0 cap_cmim w={sqrt(cload/1.5e-3)} l={sqrt(cload/1.5e-3)}

* FORCING SOURCE
* 1 ohm holds the pump output for the sweeps and the impedance run, and 1 Tohm leaves the hold run alone.
Vforce force 0 dc {vdd/2} ac 1
Rforce force lfin {analysis == 0 ? 1 : 1e12}
.ic v(vtune)={vt0} v(lfin)={vt0} v(cpout)={vt0} v(xlf.n1)={vt0}

.options rshunt=1e9

.control
if analysis = 0
  set wr_singlescale
  dc vforce 0 $&vtop $&vstep
  wrdata model_cp_off.txt i(vmeter)
  alter vup dc = $&vtop
  dc vforce 0 $&vtop $&vstep
  wrdata model_cp_up.txt i(vmeter)
  alter vup dc = 0
  alter vdn dc = $&vtop
  dc vforce 0 $&vtop $&vstep
  wrdata model_cp_dn.txt i(vmeter)
  alter vdn dc = 0
  ac dec 20 1k 1g
  wrdata model_cp_ac.txt i(vforce) i(vmeter) v(lfin) v(vtune)
end
if analysis = 1
  tran $&maxstep $&tstop 0 $&maxstep uic
  wrdata model_cp_hold.txt v(vtune) v(xlf.n1) v(lfin)
end
rusage all
.endc
.end
