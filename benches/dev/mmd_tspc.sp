tq_dv23tspc alone as the last cell, 1.4 GHz from a kit buffer

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
.param fck=1.4e9 tck={1/fck}
Vck ck_s 0 PULSE(0 {vdd} 0.2n 40p 40p {tck/2-40p} {tck})
Xckb ck ck_s vdd 0 sg13g2_buf_2
Cwck ck 0 20f

* MODULUS: divide by two, then by three after 20 ns
Vp p_s 0 PWL(0 0 20n 0 20.05n {vdd})
Xpb p p_s vdd 0 sg13g2_buf_1
Xdut ck p vdd modout o vdd 0 tq_dv23tspc
Cwo o 0 20f
Cwm modout 0 20f

.control
option rshunt=1e9
tran 2p 40n
meas tran t2a when v(o)=0.6 rise=10
meas tran t2b when v(o)=0.6 rise=11
meas tran t3a when v(o)=0.6 rise=19
meas tran t3b when v(o)=0.6 rise=20
meas tran m3a when v(modout)=0.6 rise=16
meas tran m3b when v(modout)=0.6 rise=17
let n2 = (t2b-t2a)*1.4e9
let n3 = (t3b-t3a)*1.4e9
let nm = (m3b-m3a)*1.4e9
print n2 n3 nm
.endc
.end
