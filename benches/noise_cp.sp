TumbleQuad noise bench: pump, bias and filter noise on vtune with the loop open
.param vout=0.6 up_on=0 dn_on=0 cvar=0.63p fstart=1k fstop=100meg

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
* up_on and dn_on hold one state of the locked cycle: UP alone for the lead, both for the reset
* and neither for the rest. In lock REF always leads, so DN never rises alone.
Vup up_s 0 {up_on*vdd}
Vupb upb_s 0 {(1-up_on)*vdd}
Vdn dn_s 0 {dn_on*vdd}
Vdnb dnb_s 0 {(1-dn_on)*vdd}
Xbup up up_s vdd 0 sg13g2_buf_1
Xbupb upb upb_s vdd 0 sg13g2_buf_1
Xbdn dn dn_s vdd 0 sg13g2_buf_1
Xbdnb dnb dnb_s vdd 0 sg13g2_buf_1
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

* DEVICE TRANSFERS
* The run folder's devices.inc sets $devices. Each device's multiplier is raised by 1% in turn,
* which adds 1% of its drain current in parallel with it, and the pump's output current through
* Vhold is printed. Its change from the first operating point gives the sign and size of the
* device's transfer to the output current in this state.
.include devices.inc

.control
run
setplot noise1
set filetype=ascii
write noise_cp.raw
op
let out = vhold#branch
echo "transfer none"
print out
foreach dev $devices
  let multiplier = @{$dev}[mult]
  set before = "$&multiplier"
  alter @{$dev}[mult] = $before * 1.01
  op
  let out = vhold#branch
  echo "transfer $dev"
  print out
  alter @{$dev}[mult] = $before
end
op
let out = vhold#branch
echo "transfer none"
print out
rusage all
.endc
.end
