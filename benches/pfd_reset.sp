PFD reset pulse and delay with ref and div edges together, then with ref ahead as in lock, pump as load
.param lead=1.44n

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd ib 10u
Rshunt ib 0 100meg
XMbias ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CLOCKS THROUGH KIT BUFFERS
Vrefs refs 0 PWL(0 0
+ 1.0000n 0 1.1000n {vdd} 5.8075n {vdd} 5.9075n 0
+ 10.6150n 0 10.7150n {vdd} 15.4225n {vdd} 15.5225n 0
+ 20.2300n 0 20.3300n {vdd} 25.0375n {vdd} 25.1375n 0
+ 29.8450n 0 29.9450n {vdd} 34.6525n {vdd} 34.7525n 0
+ 39.4600n 0 39.5600n {vdd} 44.2675n {vdd} 44.3675n 0
+ 49.0750n 0 49.1750n {vdd} 53.8825n {vdd} 53.9825n 0
+ 58.6900n 0 58.7900n {vdd} 63.4975n {vdd} 63.5975n 0)
Vdivs divs 0 PWL(0 0
+ 1.0000n 0 1.1000n {vdd} 5.8075n {vdd} 5.9075n 0
+ 10.6150n 0 10.7150n {vdd} 15.4225n {vdd} 15.5225n 0
+ 20.2300n 0 20.3300n {vdd} 25.0375n {vdd} 25.1375n 0
+ 29.8450n 0 29.9450n {vdd} 34.6525n {vdd} 34.7525n 0
+ {39.4600e-9+lead} 0 {39.5600e-9+lead} {vdd} {44.2675e-9+lead} {vdd} {44.3675e-9+lead} 0
+ {49.0750e-9+lead} 0 {49.1750e-9+lead} {vdd} {53.8825e-9+lead} {vdd} {53.9825e-9+lead} 0
+ {58.6900e-9+lead} 0 {58.7900e-9+lead} {vdd} {63.4975e-9+lead} {vdd} {63.5975e-9+lead} 0)
Xbref ref refs vdd 0 sg13g2_buf_1
Xbdiv div divs vdd 0 sg13g2_buf_1
Cwref ref 0 20f
Cwdiv div 0 20f

* PFD INTO PUMP
Xpfd ref div up upb dn dnb vdd 0 tq_pfd
Cwu up 0 20f
Cwub upb 0 20f
Cwd dn 0 20f
Cwdb dnb 0 20f
Ven cp_en 0 {vdd}
Vout out 0 0.6
Xcp up upb dn dnb out cp_en ib vdd 0 tq_cp
* the dummy followers need a start near out for the operating point at fast_hot_low
.nodeset v(xcp.dummy)=0.6
.ic v(xpfd.xu)={vdd} v(xpfd.xd)={vdd} v(xpfd.nu)={vdd} v(xpfd.nd)={vdd} v(xpfd.rst)=0

.control
tran 2p 66n
let half = v(vdd)[0] / 2
let t0 = 3 * 9.615e-9
meas tran ref_rise when v(ref)=$&half rise=4
meas tran div_rise when v(div)=$&half rise=4
meas tran up_rise when v(up)=$&half rise=4
meas tran dn_rise when v(dn)=$&half rise=4
meas tran up_fall when v(up)=$&half fall=4
meas tran dn_fall when v(dn)=$&half fall=4
meas tran upb_fall when v(upb)=$&half fall=4
meas tran upb_rise when v(upb)=$&half rise=4
meas tran nu_fall when v(xpfd.nu)=$&half fall=4
meas tran nd_fall when v(xpfd.nd)=$&half fall=4
meas tran both_rise when v(xpfd.both)=$&half rise=4
meas tran rc_rise when v(xpfd.rc)=$&half rise=4
meas tran rstb_fall when v(xpfd.rstb)=$&half fall=4
meas tran nu_rise when v(xpfd.nu)=$&half rise=4
let pfd_delay_ps = (up_rise - ref_rise) * 1e12
let pfd_delay_dn_ps = (dn_rise - div_rise) * 1e12
let reset_pulse_ps = (vecmin(up_fall) - vecmax(up_rise)) * 1e12
let later = 0.5 * (up_rise + dn_rise + abs(up_rise - dn_rise))
let sooner = 0.5 * (up_fall + dn_fall - abs(up_fall - dn_fall))
let overlap_ps = (sooner - later) * 1e12
let up_width_ps = (up_fall - up_rise) * 1e12
let dn_width_ps = (dn_fall - dn_rise) * 1e12
let skew_rise_ps = (up_rise - upb_fall) * 1e12
let skew_fall_ps = (up_fall - upb_rise) * 1e12
print pfd_delay_ps pfd_delay_dn_ps overlap_ps up_width_ps dn_width_ps skew_rise_ps skew_fall_ps

* reset path, stage by stage
let both_low = 0.5 * (nu_fall + nd_fall + abs(nu_fall - nd_fall))
let nor_ps = (both_rise - both_low) * 1e12
let rc_ps = (rc_rise - both_rise) * 1e12
let inverter_ps = (rstb_fall - rc_rise) * 1e12
let lift_ps = (nu_rise - rstb_fall) * 1e12
print nor_ps rc_ps inverter_ps lift_ps

* REF AHEAD BY LEAD
* From dn rising to the first fall of up or dn, as bench model reads it in lock.
meas tran dn_rise_lock when v(dn)=$&half rise=7
meas tran dn_fall_lock when v(dn)=$&half fall=7
meas tran up_fall_lock when v(up)=$&half fall=7
let first_fall = 0.5 * (up_fall_lock + dn_fall_lock - abs(up_fall_lock - dn_fall_lock))
let reset_lock_ps = (first_fall - dn_rise_lock) * 1e12
print reset_lock_ps
rusage all
.endc
.end
