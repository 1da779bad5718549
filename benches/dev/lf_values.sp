Loop filter component values and hold divider
Vdd vdd 0 {vdd}
Vhold hold 0 {vdd}
Cin in 0 1f
Xlf in vtune hold vdd 0 tq_lf
XR1 a1 0 0 rppd w=1u l=124.3u b=0
XR3 a3 0 0 rppd w=1u l=58.1u b=0
XRT a4 0 0 rppd w=1u l=76u b=0
Va1 a1 0 1
Va3 a3 0 1
Va4 a4 0 1
XC1 c1 0 cap_cmim w=182.5u l=182.5u
XC2 c2 0 cap_cmim w=22.83u l=22.83u
Vc1 c1 0 dc 0 ac 1
Vc2 c2 0 dc 0 ac 1
.control
op
let r1_kohm = -1 / i(va1) / 1000
let r3_kohm = -1 / i(va3) / 1000
let rdiv_kohm = -1 / i(va4) / 1000
let mid_v = v(xlf.mid)
let hold_ua = -i(vdd) * 1e6
print r1_kohm r3_kohm rdiv_kohm mid_v hold_ua
alter vhold dc=0
op
let off_ua = -i(vdd) * 1e6
print off_ua
ac lin 1 1meg 1meg
let c1_pf = abs(i(vc1)) / (2 * pi * 1e6) * 1e12
let c2_pf = abs(i(vc2)) / (2 * pi * 1e6) * 1e12
print c1_pf c2_pf
.endc
.end
