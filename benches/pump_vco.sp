TumbleQuad pump bench: oscillator gain and vtune load at one band
.include $ROOT/cells/top/tq_quad.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/benches/osc_load.spice
.param b4=1 b3=0 b2=0 b1=0 b0=0 va=0.55 vb=0.65 tstart=60n tphase=25n edge=100p maxstep=4p
.param tstop={tstart+2*tphase}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddo vdd_osc 0 {vdd_osc}
Iref vdd iref 10u
Rref_sh vdd iref 100meg
Ven en_s 0 {vdd}
Xen en en_s vdd 0 sg13g2_buf_2
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias

* BAND AND TUNING
* vtune starts at va and steps to vb after tstart, through 1 kohm.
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
Vt vt_s 0 pwl(0 {va} {tstart} {va} {tstart+edge} {vb})
Rt vt_s vtune 1k
Cwvt vtune 0 20f

* OSCILLATOR, COIL AND LOAD
* A seeded random current of 1 uA rms starts the oscillator.
Inoise 0 outp dc 0 trrandom(2 10p 0 1u)
Xvco outp outn vtune b4 b3 b2 b1 b0 en ib_vco vb_vco vdd_osc vdd 0 tq_vco
Xcoil outp outn vdd_osc tq_coil
* trim code 16, the register's reset value and the loop's
Xload outp outn ip in qp qn lo_ip lo_in lo_qp lo_qn vdd 0 0 0 0 ib_div ib_c2c ib_cml vdd vdd 0 tq_osc_load

* The operating point starts from gmin stepping. A plain Newton step from zero sends an npn13G2's
* self-heating node to NaN, which at some corners ngspice reports as a singular matrix.
.options method=trap noopiter
.tran {maxstep} {tstop} 0 {maxstep}
.control
run
wrdata pump_vco.txt v(outp)-v(outn) i(vt)
rusage all
.endc
.end
