TumbleQuad noise bench: pump, bias and filter noise on vtune with the loop open
.param vout=0.6 up_on=0 cvar=0.63p fstart=1k fstop=100meg

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref_sh vdd iref 100meg
Vhigh high_s 0 {vdd}
Xen en high_s vdd 0 sg13g2_buf_2
Vlow low_s 0 0
Xhold hold low_s vdd 0 sg13g2_buf_1
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias

* PFD OUTPUTS HELD
* UP is held on or off by up_on. DN stays off, as in lock, where REF always leads.
Vup up_s 0 {up_on*vdd}
Vupb upb_s 0 {(1-up_on)*vdd}
Xbup up up_s vdd 0 sg13g2_buf_1
Xbupb upb upb_s vdd 0 sg13g2_buf_1
Xbdn dn low_s vdd 0 sg13g2_buf_1
Xbdnb dnb high_s vdd 0 sg13g2_buf_1
Cwup up 0 20f
Cwupb upb 0 20f
Cwdn dn 0 20f
Cwdnb dnb 0 20f

* PUMP AND FILTER
* A 10 kH choke holds the pump output at vout for the operating point and opens the loop above
* a few hertz, so the noise on vtune is the open-loop noise that the loop then corrects.
Xcp up upb dn dnb out en ib_cp vdd 0 tq_cp
Cwcp out 0 20f
Xlf out vtune hold vdd 0 tq_lf
Cvar vtune 0 {cvar}
Cwvt vtune 0 20f
Vhold vset 0 {vout}
Lhold vset out 10k
Itest 0 vtune dc 0 ac 1

.noise v(vtune) Itest dec 10 {fstart} {fstop} 1

.control
run
setplot noise1
set filetype=ascii
write noise_cp.raw
rusage all
.endc
.end
