TumbleQuad noise bench: device noise across the tank at its bias point
.include $ROOT/cells/top/tq_quad.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/benches/osc_load.spice
.param b4=1 b3=0 b2=0 b1=0 b0=0 vt=0.6 fstart=4g fstop=6g

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddo vdd_osc 0 {vdd_osc}
Iref vdd iref 10u
Rref_sh vdd iref 100meg
Ven en_s 0 {vdd}
Xen en en_s vdd 0 sg13g2_buf_2
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias

* BAND AND TUNING
Vb4 b4_s 0 {b4*vdd}
Vb3 b3_s 0 {b3*vdd}
Vb2 b2_s 0 {b2*vdd}
Vb1 b1_s 0 {b1*vdd}
Vb0 b0_s 0 {b0*vdd}
Rb4 b4_s b4 2k
Rb3 b3_s b3 2k
Rb2 b2_s b2 2k
Rb1 b1_s b1 2k
Rb0 b0_s b0 2k
Vt vt_s 0 {vt}
Rt vt_s vtune 1k
Cwvt vtune 0 20f

* OSCILLATOR, COIL AND LOAD
Xvco outp outn vtune b4 b3 b2 b1 b0 en ib_vco vb_vco vdd_osc vdd 0 tq_vco
Xcoil outp outn vdd_osc tq_coil
* trim code 16, the register's reset value and the loop's
Xload outp outn ip in qp qn lo_ip lo_in lo_qp lo_qn vdd 0 0 0 0 ib_div ib_c2c ib_cml vdd vdd 0 tq_osc_load

* The input-referred noise of this source is the noise current across the tank, the same port
* that the kicks of the impulse sensitivity deck drive.
Itest outn outp dc 0 ac 1

* The operating point starts from gmin stepping. A plain Newton step from zero sends an npn13G2's
* self-heating node to NaN, which at some corners ngspice reports as a singular matrix.
.options noopiter
.noise v(outp,outn) Itest lin 5 {fstart} {fstop} 1

.control
run
setplot noise1
set filetype=ascii
write noise_osc.raw
rusage all
.endc
.end
