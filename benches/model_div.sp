TumbleQuad divide-by-two and MMD from a tank-like clock: oscillator crossing to the divided edge
.include $ROOT/cells/top/tq_quad.spice
.include $ROOT/benches/mixer_load.spice
.param fosc=4.9e9 amp=0.28 tstop=30n maxstep=5p p3=0 p2=1 p1=1 p0=1 gsteps=0 iterations=100
.csparam gsteps={gsteps}
.csparam iterations={iterations}

.include $ROOT/cells/top/tq_mmd.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref_sh vdd iref 100meg
Vhigh high 0 {vdd}
Xen en high vdd 0 sg13g2_buf_1
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias

* CLOCK
* A sine at the measured frequency and swing about vdd_osc stands for the tank. 150 ohm a side is
* the loaded tank's resistance at resonance (Q 10, 1 nH, differential 300 ohm).
Vckp ckp_s 0 SIN({vdd_osc} {amp} {fosc} 0 0 90)
Vckn ckn_s 0 SIN({vdd_osc} {amp} {fosc} 0 0 270)
Rckp ckp_s outp 150
Rckn ckn_s outn 150

* QUADRATURE PATH AND MMD
* As in tq_analog: tq_quad at trim code 16 (the register's reset value) with its mixer loads, the MMD on I.
Xquad outp outn ip in qp qn lo_ip lo_in lo_qp lo_qn vdd 0 0 0 0 ib_div ib_c2c ib_cml vdd 0 tq_quad
Xload_ip lo_ip 0 tq_mixer_load
Xload_in lo_in 0 tq_mixer_load
Xload_qp lo_qp 0 tq_mixer_load
Xload_qn lo_qn 0 tq_mixer_load
Vp3 p3_s 0 {p3*vdd}
Vp2 p2_s 0 {p2*vdd}
Vp1 p1_s 0 {p1*vdd}
Vp0 p0_s 0 {p0*vdd}
Xbp3 p3 p3_s vdd 0 sg13g2_buf_1
Xbp2 p2 p2_s vdd 0 sg13g2_buf_1
Xbp1 p1 p1_s vdd 0 sg13g2_buf_1
Xbp0 p0 p0_s vdd 0 sg13g2_buf_1
Xmmd ip in p3 p2 p1 p0 div ib_cml vdd 0 tq_mmd
Cwdiv div 0 20f

.options method=trap rshunt=1e9
.tran {maxstep} {tstop} 0 {maxstep}

.control
* The operating point of the latches and TSPC nodes converges by one way or the other, by corner, so
* the script can run the deck again with gmin stepping and more iterations.
option itl1=$&iterations
if gsteps >= 0
  option gminsteps=$&gsteps
end
run
rusage all
let vd = v(outp) - v(outn)
let vi = v(ip) - v(in)
wrdata model_div_wave.txt vd vi v(xmmd.mod1) v(div)
.endc
.end
