Charge pump start: output current after cp_en rises, up on and the output held at vdd/2

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd ib 10u
Rshunt ib 0 100meg
XMbias ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* STATIC UP, ENABLE STEP AT 20 NS
Vhigh high 0 {vdd}
Vlow low 0 0
Xu1 up high vdd 0 sg13g2_buf_1
Xu2 upb low vdd 0 sg13g2_buf_1
Xu3 dn low vdd 0 sg13g2_buf_1
Xu4 dnb high vdd 0 sg13g2_buf_1
Vens ens 0 PWL(0 0 20n 0 20.1n {vdd})
Xen cp_en ens vdd 0 sg13g2_buf_1
Vout out 0 {vdd/2}
Xcp up upb dn dnb out cp_en ib vdd 0 tq_cp

.control
tran 1n 4u 0 2n
* current into the output in uA, up minus Ioff
let iout = i(vout) * 1e6
meas tran i_final avg iout from=3.5u to=4u
let lvl50 = 0.5 * i_final
let lvl98 = 0.98 * i_final
let lvl99 = 0.99 * i_final
meas tran t50 when iout=$&lvl50 rise=1
meas tran t98 when iout=$&lvl98 rise=1
meas tran t99 when iout=$&lvl99 rise=1
let t50_ns = (t50 - 20e-9) * 1e9
let t98_ns = (t98 - 20e-9) * 1e9
let t99_ns = (t99 - 20e-9) * 1e9
print i_final t50_ns t98_ns t99_ns
rusage all
.endc
.end
