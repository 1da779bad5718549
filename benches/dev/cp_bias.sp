Bias mirrors: one unit copy on each line, enable high and low
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en 0 {vdd}
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias
Vd d 0 0.6
Vm1 d d1 0
Vm2 d d2 0
Vm3 d d3 0
Vm4 d d4 0
Vm5 d d5 0
XM1 d1 ib_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2 d2 ib_div 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM3 d3 ib_c2c 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM4 d4 ib_cml 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM5 d5 ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.control
op
let unit_vco_ua = i(vm1) * 1e6
let unit_cp_ua = i(vm5) * 1e6
let ib_cp_v = v(ib_cp)
let iref_v = v(iref)
let supply_ua = -i(vdd) * 1e6
print unit_vco_ua unit_cp_ua ib_cp_v iref_v supply_ua
alter ven dc=0
op
let off_ib_cp_mv = v(ib_cp) * 1000
let off_ib_vco_mv = v(ib_vco) * 1000
let off_supply_ua = -i(vdd) * 1e6
print off_ib_cp_mv off_ib_vco_mv off_supply_ua
.endc
.end
