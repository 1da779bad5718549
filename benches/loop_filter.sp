TumbleQuad loop filter's resistors and capacitors at the corner, sized as in tq_lf
.param r1_w=1 r1_l=124.3 r3_w=1 r3_l=58.1 c1_w=182.5 c1_l=182.5 c2_w=22.83 c2_l=22.83 c3_w=10 c3_l=10

* RESISTORS, one volt across each
XR1 a1 0 0 rppd w={r1_w*1e-6} l={r1_l*1e-6} b=0
XR3 a3 0 0 rppd w={r3_w*1e-6} l={r3_l*1e-6} b=0
Va1 a1 0 1
Va3 a3 0 1

* CAPACITORS, one volt at 1 MHz across each
XC1 c1 0 cap_cmim w={c1_w*1e-6} l={c1_l*1e-6}
XC2 c2 0 cap_cmim w={c2_w*1e-6} l={c2_l*1e-6}
XC3 c3 0 cap_cmim w={c3_w*1e-6} l={c3_l*1e-6}
Vc1 c1 0 dc 0 ac 1
Vc2 c2 0 dc 0 ac 1
Vc3 c3 0 dc 0 ac 1

.control
op
let r1_kohm = -1 / i(va1) / 1000
let r3_kohm = -1 / i(va3) / 1000
print r1_kohm r3_kohm
ac lin 1 1meg 1meg
let c1_pf = abs(i(vc1)) / (2 * pi * 1e6) * 1e12
let c2_pf = abs(i(vc2)) / (2 * pi * 1e6) * 1e12
let c3_pf = abs(i(vc3)) / (2 * pi * 1e6) * 1e12
print c1_pf c2_pf c3_pf
rusage all
.endc
.end
