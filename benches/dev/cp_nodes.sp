Charge pump up path: voltage across each device near the top of the window

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd ib 10u
Rshunt ib 0 100meg
XMbias ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* STATIC UP THROUGH KIT BUFFERS
Vhigh high 0 {vdd}
Vlow low 0 0
Xen cp_en high vdd 0 sg13g2_buf_1
Xu1 up high vdd 0 sg13g2_buf_1
Xu2 upb low vdd 0 sg13g2_buf_1
Xu3 dn low vdd 0 sg13g2_buf_1
Xu4 dnb high vdd 0 sg13g2_buf_1
Vout out 0 0.6
Xcp up upb dn dnb out cp_en ib vdd 0 tq_cp

.control
dc Vout 0.55 1.0 0.005
let vdd0 = v(vdd)[0]
let half = vdd0 / 2
let top = vdd0 - 0.25
let top20 = vdd0 - 0.20
let bottom = vdd0 - v(xcp.pum)
let cascode = v(xcp.pum) - v(xcp.pud)
let switch = v(xcp.pud) - v(out)
let reference = vdd0 - v(xcp.prm)
let iout = i(vout) * 1e6
meas dc iout_mid find iout at=$&half
meas dc bottom_mid_v find bottom at=$&half
meas dc reference_v find reference at=$&half
meas dc bottom_top_v find bottom at=$&top
meas dc cascode_top_v find cascode at=$&top
meas dc switch_top_v find switch at=$&top
meas dc bottom_top20_v find bottom at=$&top20
meas dc cascode_top20_v find cascode at=$&top20
meas dc switch_top20_v find switch at=$&top20
meas dc iout_top20 find iout at=$&top20
let out_loss_top20_pct = (1 - iout_top20 / iout_mid) * 100
print iout_mid bottom_mid_v reference_v bottom_top_v cascode_top_v switch_top_v
print bottom_top20_v cascode_top20_v switch_top20_v out_loss_top20_pct
.endc
.end
