Charge pump DC: Icp against the output voltage with up on, dn on and neither

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd ib 10u
Rshunt ib 0 100meg
XMbias ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* OUTPUT SWEEP
Vsweep vsweep 0 0.6
Vmup vsweep oup 0
Vmdn vsweep odn 0
Vmoff vsweep ooff 0

* STATIC LOGIC LEVELS
Vhigh high 0 {vdd}
Vlow low 0 0
Xen cp_en high vdd 0 sg13g2_buf_1

* UP ON
Xu1 uu high vdd 0 sg13g2_buf_1
Xu2 uub low vdd 0 sg13g2_buf_1
Xu3 ud low vdd 0 sg13g2_buf_1
Xu4 udb high vdd 0 sg13g2_buf_1
Xpump_up uu uub ud udb oup cp_en ib vdd 0 tq_cp

* DN ON
Xd1 du low vdd 0 sg13g2_buf_1
Xd2 dub high vdd 0 sg13g2_buf_1
Xd3 dd high vdd 0 sg13g2_buf_1
Xd4 ddb low vdd 0 sg13g2_buf_1
Xpump_dn du dub dd ddb odn cp_en ib vdd 0 tq_cp

* NEITHER, IOFF ALONE
Xo1 ou low vdd 0 sg13g2_buf_1
Xo2 oub high vdd 0 sg13g2_buf_1
Xo3 od low vdd 0 sg13g2_buf_1
Xo4 odb high vdd 0 sg13g2_buf_1
Xpump_off ou oub od odb ooff cp_en ib vdd 0 tq_cp

.control
dc Vsweep 0.2 1.1 0.005
let half = v(vdd)[0] / 2
let top = v(vdd)[0] - 0.25
let top20 = v(vdd)[0] - 0.20

* currents in uA, positive into the filter for up
let ioff = i(vmoff) * 1e6
let iup = -i(vmup) * 1e6 + ioff
let idn = i(vmdn) * 1e6 - ioff
meas dc iup_mid find iup at=$&half
meas dc idn_mid find idn at=$&half
meas dc ioff_mid find ioff at=$&half
meas dc iup_low find iup at=0.25
meas dc idn_low find idn at=0.25
meas dc iup_top find iup at=$&top
meas dc idn_top find idn at=$&top
meas dc iup_top20 find iup at=$&top20
meas dc idn_top20 find idn at=$&top20

let win = (v(vsweep) ge 0.2499) * (v(vsweep) le top + 0.0001)
let win20 = (v(vsweep) ge 0.2499) * (v(vsweep) le top20 + 0.0001)
let dev_up = abs(iup / iup_mid - 1) * 100
let dev_dn = abs(idn / idn_mid - 1) * 100
let mis = abs(iup - idn) / (0.5 * (iup + idn)) * 100
let dev_off = abs(ioff / ioff_mid - 1) * 100
let du = vecmax(dev_up * win)
let dd = vecmax(dev_dn * win)
let du20 = vecmax(dev_up * win20)
let dd20 = vecmax(dev_dn * win20)
let icp_dev_pct = 0.5 * (du + dd + abs(du - dd))
let icp_dev20_pct = 0.5 * (du20 + dd20 + abs(du20 - dd20))
let mismatch_pct = vecmax(mis * win)
let mismatch20_pct = vecmax(mis * win20)
let ioff_dev_pct = vecmax(dev_off * win)
print icp_dev_pct icp_dev20_pct mismatch_pct mismatch20_pct ioff_dev_pct
rusage all
.endc
.end
