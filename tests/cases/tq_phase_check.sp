tq_phase on a held vtune, with the modulus changed just after one divided edge
.param vdd=1.2 vtune=0.65 f0=4.8e9 v0=0.6 k1=150e6 k2=-200e6 tdelay=0.4n psi0=0.2
.param tp0=0 tp1=0 tp01=0 p0_after={vdd}
.param tswitch=36.9n tload=60n tstop=80n

.control
pre_osdi tq_phase.osdi
.endc

* SOURCES
* p3 to p0 read 0111 (23) and then 1011 (27) from tswitch, 100 ps into a cycle, or 1010 (26) with
* p0_after at 0. vtune steps by 0.1 V at tload.
Vt vt 0 PWL(0 {vtune} {tload} {vtune} {tload+10p} {vtune+0.1})
Rt vt vtune 1k
Vp3 p3 0 PWL(0 0 {tswitch} 0 {tswitch+50p} {vdd})
Vp2 p2 0 PWL(0 {vdd} {tswitch} {vdd} {tswitch+50p} 0)
Vp1 p1 0 {vdd}
Vp0 p0 0 PWL(0 {vdd} {tswitch} {vdd} {tswitch+50p} {p0_after})
Vdd vdd 0 {vdd}

* MODEL
Nphase vtune p3 p2 p1 p0 div phase vdd 0 phase_check
.model phase_check tq_phase f0={f0} v0={v0} k1={k1} k2={k2} tdelay={tdelay} psi0={psi0} vlogic={vdd}
+ tp0={tp0} tp1={tp1} tp01={tp01}
+ cvar=0.5p ileak=1u gleak=2u
Cdiv div 0 20f

.options method=trap rshunt=1e9
.tran 5p {tstop} 0 5p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata phase_check.dat v(div) v(phase) i(vt)
.endc
.end
