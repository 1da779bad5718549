TumbleQuad oscillator for the model: bank bits, tuning steps or start-up, from a schedule in one transient
.include $ROOT/cells/top/tq_quad.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/benches/osc_load.spice
.param tstop=100n maxstep=4p
.param temp_run=27
.csparam temp_run={temp_run}

* The control block sets the temperature after the header's .temp, so the drift run can use a second one.

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddo vdd_osc 0 {vdd_osc}
Iref vdd iref 10u
Rref_sh vdd iref 100meg
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias

* ENABLE, BAND, TRIM AND TUNING
* The script writes the schedule into model_osc_drive.txt: en, b4 to b0 and t4 to t0 as 0 or 1 and vtune
* in volts. With en high from the start the operating point has the bias settled, and the swing builds in
* about 10 ns.
Adrive %v([en_s b4_s b3_s b2_s b1_s b0_s t4_s t3_s t2_s t1_s t0_s vt_s]) drive
.model drive filesource (file="model_osc_drive.txt" amploffset=[0 0 0 0 0 0 0 0 0 0 0 0]
+ amplscale=[{vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
Ren en_s en 2k
Rb4 b4_s b4 2k
Rb3 b3_s b3 2k
Rb2 b2_s b2 2k
Rb1 b1_s b1 2k
Rb0 b0_s b0 2k
Rt4 t4_s t4 2k
Rt3 t3_s t3 2k
Rt2 t2_s t2 2k
Rt1 t1_s t1 2k
Rt0 t0_s t0 2k
Vmeter vt_s vt_m 0
Rt vt_m vtune 200
Cwvt vtune 0 20f

* OSCILLATOR, COIL AND LOAD
* A seeded random current of 1 uA rms starts the oscillator.
Inoise 0 outp dc 0 trrandom(2 10p 0 1u)
Xvco outp outn vtune b4 b3 b2 b1 b0 en ib_vco vb_vco vdd_osc vdd 0 tq_vco
Xcoil outp outn vdd_osc tq_coil
Xload outp outn ip in qp qn lo_ip lo_in lo_qp lo_qn t4 t3 t2 t1 t0 ib_div ib_c2c ib_cml vdd vdd 0 tq_osc_load

* The operating point starts from gmin stepping. A plain Newton step from zero sends an npn13G2's
* self-heating node to NaN, which at some corners ngspice reports as a singular matrix.
.options method=trap rshunt=1e9 noopiter
.tran {maxstep} {tstop} 0 {maxstep}

.control
* XSPICE sets trtol to 1, which triples the time points
set xtrtol=7
option temp=$&temp_run
run
rusage all
let vd = v(outp) - v(outn)
let ivt = i(vmeter)
wrdata model_osc_wave.txt vd ivt v(vtune) v(en)
.endc
.end
