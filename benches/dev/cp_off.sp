Charge pump disabled: output current with cp_en low, up and dn both on
Vdd vdd 0 {vdd}
Iref vdd ib 10u
Rshunt ib 0 100meg
XMbias ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vout out 0 0.6
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Ven cp_en 0 0
Xpump up upb dn dnb out cp_en ib vdd 0 tq_cp
.control
op
let off_up_na = -i(vout) * 1e9
print off_up_na
alter vup dc=0
alter vupb dc=$&v(vdd)
alter vdn dc=$&v(vdd)
alter vdnb dc=0
op
let off_dn_na = -i(vout) * 1e9
let off_supply_ua = -i(vdd) * 1e6
print off_dn_na off_supply_ua
.endc
.end
