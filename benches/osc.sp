TumbleQuad oscillator bench: start-up, every band at three tuning voltages, supply pushing and the trim's pull
.include $ROOT/cells/top/tq_quad.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/benches/osc_load.spice
.param ten=1n tstart=55n dwell=2.6n slow=0.7n tlevel=12n tpush=12n ttrim=5n edge=100p maxstep=4p
.param seed=11
.csparam vdd_run={vdd}
.csparam seed={seed}
.param vlow=0.35 vmid={vdd/2} vtop={vdd-0.35}

* BAND AND TUNING SCHEDULE
* en rises at ten, and the oscillator starts on band 0 at vlow before tstart.
* Bands step in Gray order, one bit a step: forward at vlow, backward at vtop
* and forward again at vmid. A step that turns bit k off lasts k*slow longer,
* because its plates charge through the pull resistors and the frequency creeps
* for a few ns. The band holds while vtune moves to the next voltage and settles
* for tlevel. Band 31 at vtop, the highest frequency, is read at trim code 0 up to
* ttop, then at code 31 for ttrim and at code 0 again for ttrim before the next
* band. The sweep ends at vmid on band 16, where the trim goes to code 31 for
* ttrim. Then vdd steps by +5% and -5% at code 0, each held for tpush.
.param ttop={tstart+43*dwell+tlevel+22*slow}
.param tsweep={tstart+95*dwell+2*tlevel+41*slow+dwell+2*ttrim}
.param tstop={tsweep+ttrim+2*tpush}
Vb0 b0_s 0 pwl(0 0 {tstart+dwell-edge} 0 {tstart+dwell} {vdd} {tstart+3*dwell+slow-edge} {vdd}
+ {tstart+3*dwell+slow} 0 {tstart+5*dwell+3*slow-edge} 0 {tstart+5*dwell+3*slow} {vdd}
+ {tstart+7*dwell+3*slow-edge} {vdd} {tstart+7*dwell+3*slow} 0 {tstart+9*dwell+6*slow-edge} 0
+ {tstart+9*dwell+6*slow} {vdd} {tstart+11*dwell+7*slow-edge} {vdd} {tstart+11*dwell+7*slow} 0
+ {tstart+13*dwell+7*slow-edge} 0 {tstart+13*dwell+7*slow} {vdd} {tstart+15*dwell+7*slow-edge} {vdd}
+ {tstart+15*dwell+7*slow} 0 {tstart+17*dwell+11*slow-edge} 0 {tstart+17*dwell+11*slow} {vdd}
+ {tstart+19*dwell+12*slow-edge} {vdd} {tstart+19*dwell+12*slow} 0 {tstart+21*dwell+14*slow-edge} 0
+ {tstart+21*dwell+14*slow} {vdd} {tstart+23*dwell+14*slow-edge} {vdd} {tstart+23*dwell+14*slow} 0
+ {tstart+25*dwell+14*slow-edge} 0 {tstart+25*dwell+14*slow} {vdd} {tstart+27*dwell+15*slow-edge} {vdd}
+ {tstart+27*dwell+15*slow} 0 {tstart+29*dwell+15*slow-edge} 0 {tstart+29*dwell+15*slow} {vdd}
+ {tstart+31*dwell+15*slow-edge} {vdd} {tstart+31*dwell+15*slow} 0 {tstart+33*dwell+tlevel+15*slow-edge} 0
+ {tstart+33*dwell+tlevel+15*slow} {vdd} {tstart+35*dwell+tlevel+16*slow-edge} {vdd}
+ {tstart+35*dwell+tlevel+16*slow} 0 {tstart+37*dwell+tlevel+18*slow-edge} 0 {tstart+37*dwell+tlevel+18*slow}
+ {vdd} {tstart+39*dwell+tlevel+18*slow-edge} {vdd} {tstart+39*dwell+tlevel+18*slow} 0
+ {tstart+41*dwell+tlevel+21*slow-edge} 0 {tstart+41*dwell+tlevel+21*slow} {vdd}
+ {tstart+43*dwell+tlevel+22*slow-edge+2*ttrim} {vdd} {tstart+43*dwell+tlevel+22*slow+2*ttrim} 0
+ {tstart+45*dwell+tlevel+22*slow-edge+2*ttrim} 0 {tstart+45*dwell+tlevel+22*slow+2*ttrim} {vdd}
+ {tstart+47*dwell+tlevel+22*slow-edge+2*ttrim} {vdd} {tstart+47*dwell+tlevel+22*slow+2*ttrim} 0
+ {tstart+49*dwell+tlevel+22*slow-edge+2*ttrim} 0 {tstart+49*dwell+tlevel+22*slow+2*ttrim} {vdd}
+ {tstart+51*dwell+tlevel+23*slow-edge+2*ttrim} {vdd} {tstart+51*dwell+tlevel+23*slow+2*ttrim} 0
+ {tstart+53*dwell+tlevel+25*slow-edge+2*ttrim} 0 {tstart+53*dwell+tlevel+25*slow+2*ttrim} {vdd}
+ {tstart+55*dwell+tlevel+25*slow-edge+2*ttrim} {vdd} {tstart+55*dwell+tlevel+25*slow+2*ttrim} 0
+ {tstart+57*dwell+tlevel+25*slow-edge+2*ttrim} 0 {tstart+57*dwell+tlevel+25*slow+2*ttrim} {vdd}
+ {tstart+59*dwell+tlevel+26*slow-edge+2*ttrim} {vdd} {tstart+59*dwell+tlevel+26*slow+2*ttrim} 0
+ {tstart+61*dwell+tlevel+26*slow-edge+2*ttrim} 0 {tstart+61*dwell+tlevel+26*slow+2*ttrim} {vdd}
+ {tstart+63*dwell+tlevel+26*slow-edge+2*ttrim} {vdd} {tstart+63*dwell+tlevel+26*slow+2*ttrim} 0
+ {tstart+65*dwell+2*tlevel+26*slow-edge+2*ttrim} 0 {tstart+65*dwell+2*tlevel+26*slow+2*ttrim} {vdd}
+ {tstart+67*dwell+2*tlevel+27*slow-edge+2*ttrim} {vdd} {tstart+67*dwell+2*tlevel+27*slow+2*ttrim} 0
+ {tstart+69*dwell+2*tlevel+29*slow-edge+2*ttrim} 0 {tstart+69*dwell+2*tlevel+29*slow+2*ttrim} {vdd}
+ {tstart+71*dwell+2*tlevel+29*slow-edge+2*ttrim} {vdd} {tstart+71*dwell+2*tlevel+29*slow+2*ttrim} 0
+ {tstart+73*dwell+2*tlevel+32*slow-edge+2*ttrim} 0 {tstart+73*dwell+2*tlevel+32*slow+2*ttrim} {vdd}
+ {tstart+75*dwell+2*tlevel+33*slow-edge+2*ttrim} {vdd} {tstart+75*dwell+2*tlevel+33*slow+2*ttrim} 0
+ {tstart+77*dwell+2*tlevel+33*slow-edge+2*ttrim} 0 {tstart+77*dwell+2*tlevel+33*slow+2*ttrim} {vdd}
+ {tstart+79*dwell+2*tlevel+33*slow-edge+2*ttrim} {vdd} {tstart+79*dwell+2*tlevel+33*slow+2*ttrim} 0
+ {tstart+81*dwell+2*tlevel+37*slow-edge+2*ttrim} 0 {tstart+81*dwell+2*tlevel+37*slow+2*ttrim} {vdd}
+ {tstart+83*dwell+2*tlevel+38*slow-edge+2*ttrim} {vdd} {tstart+83*dwell+2*tlevel+38*slow+2*ttrim} 0
+ {tstart+85*dwell+2*tlevel+40*slow-edge+2*ttrim} 0 {tstart+85*dwell+2*tlevel+40*slow+2*ttrim} {vdd}
+ {tstart+87*dwell+2*tlevel+40*slow-edge+2*ttrim} {vdd} {tstart+87*dwell+2*tlevel+40*slow+2*ttrim} 0
+ {tstart+89*dwell+2*tlevel+40*slow-edge+2*ttrim} 0 {tstart+89*dwell+2*tlevel+40*slow+2*ttrim} {vdd}
+ {tstart+91*dwell+2*tlevel+41*slow-edge+2*ttrim} {vdd} {tstart+91*dwell+2*tlevel+41*slow+2*ttrim} 0
+ {tstart+93*dwell+2*tlevel+41*slow-edge+2*ttrim} 0 {tstart+93*dwell+2*tlevel+41*slow+2*ttrim} {vdd}
+ {tstart+95*dwell+2*tlevel+41*slow-edge+2*ttrim} {vdd} {tstart+95*dwell+2*tlevel+41*slow+2*ttrim} 0)
Vb1 b1_s 0 pwl(0 0 {tstart+2*dwell-edge} 0 {tstart+2*dwell} {vdd} {tstart+6*dwell+3*slow-edge} {vdd}
+ {tstart+6*dwell+3*slow} 0 {tstart+10*dwell+6*slow-edge} 0 {tstart+10*dwell+6*slow} {vdd}
+ {tstart+14*dwell+7*slow-edge} {vdd} {tstart+14*dwell+7*slow} 0 {tstart+18*dwell+11*slow-edge} 0
+ {tstart+18*dwell+11*slow} {vdd} {tstart+22*dwell+14*slow-edge} {vdd} {tstart+22*dwell+14*slow} 0
+ {tstart+26*dwell+14*slow-edge} 0 {tstart+26*dwell+14*slow} {vdd} {tstart+30*dwell+15*slow-edge} {vdd}
+ {tstart+30*dwell+15*slow} 0 {tstart+34*dwell+tlevel+15*slow-edge} 0 {tstart+34*dwell+tlevel+15*slow} {vdd}
+ {tstart+38*dwell+tlevel+18*slow-edge} {vdd} {tstart+38*dwell+tlevel+18*slow} 0
+ {tstart+42*dwell+tlevel+21*slow-edge} 0 {tstart+42*dwell+tlevel+21*slow} {vdd}
+ {tstart+46*dwell+tlevel+22*slow-edge+2*ttrim} {vdd} {tstart+46*dwell+tlevel+22*slow+2*ttrim} 0
+ {tstart+50*dwell+tlevel+22*slow-edge+2*ttrim} 0 {tstart+50*dwell+tlevel+22*slow+2*ttrim} {vdd}
+ {tstart+54*dwell+tlevel+25*slow-edge+2*ttrim} {vdd} {tstart+54*dwell+tlevel+25*slow+2*ttrim} 0
+ {tstart+58*dwell+tlevel+25*slow-edge+2*ttrim} 0 {tstart+58*dwell+tlevel+25*slow+2*ttrim} {vdd}
+ {tstart+62*dwell+tlevel+26*slow-edge+2*ttrim} {vdd} {tstart+62*dwell+tlevel+26*slow+2*ttrim} 0
+ {tstart+66*dwell+2*tlevel+26*slow-edge+2*ttrim} 0 {tstart+66*dwell+2*tlevel+26*slow+2*ttrim} {vdd}
+ {tstart+70*dwell+2*tlevel+29*slow-edge+2*ttrim} {vdd} {tstart+70*dwell+2*tlevel+29*slow+2*ttrim} 0
+ {tstart+74*dwell+2*tlevel+32*slow-edge+2*ttrim} 0 {tstart+74*dwell+2*tlevel+32*slow+2*ttrim} {vdd}
+ {tstart+78*dwell+2*tlevel+33*slow-edge+2*ttrim} {vdd} {tstart+78*dwell+2*tlevel+33*slow+2*ttrim} 0
+ {tstart+82*dwell+2*tlevel+37*slow-edge+2*ttrim} 0 {tstart+82*dwell+2*tlevel+37*slow+2*ttrim} {vdd}
+ {tstart+86*dwell+2*tlevel+40*slow-edge+2*ttrim} {vdd} {tstart+86*dwell+2*tlevel+40*slow+2*ttrim} 0
+ {tstart+90*dwell+2*tlevel+40*slow-edge+2*ttrim} 0 {tstart+90*dwell+2*tlevel+40*slow+2*ttrim} {vdd}
+ {tstart+94*dwell+2*tlevel+41*slow-edge+2*ttrim} {vdd} {tstart+94*dwell+2*tlevel+41*slow+2*ttrim} 0)
Vb2 b2_s 0 pwl(0 0 {tstart+4*dwell+slow-edge} 0 {tstart+4*dwell+slow} {vdd} {tstart+12*dwell+7*slow-edge}
+ {vdd} {tstart+12*dwell+7*slow} 0 {tstart+20*dwell+12*slow-edge} 0 {tstart+20*dwell+12*slow} {vdd}
+ {tstart+28*dwell+15*slow-edge} {vdd} {tstart+28*dwell+15*slow} 0 {tstart+36*dwell+tlevel+16*slow-edge} 0
+ {tstart+36*dwell+tlevel+16*slow} {vdd} {tstart+44*dwell+tlevel+22*slow-edge+2*ttrim} {vdd}
+ {tstart+44*dwell+tlevel+22*slow+2*ttrim} 0 {tstart+52*dwell+tlevel+23*slow-edge+2*ttrim} 0
+ {tstart+52*dwell+tlevel+23*slow+2*ttrim} {vdd} {tstart+60*dwell+tlevel+26*slow-edge+2*ttrim} {vdd}
+ {tstart+60*dwell+tlevel+26*slow+2*ttrim} 0
+ {tstart+68*dwell+2*tlevel+27*slow-edge+2*ttrim} 0 {tstart+68*dwell+2*tlevel+27*slow+2*ttrim} {vdd}
+ {tstart+76*dwell+2*tlevel+33*slow-edge+2*ttrim} {vdd} {tstart+76*dwell+2*tlevel+33*slow+2*ttrim} 0
+ {tstart+84*dwell+2*tlevel+38*slow-edge+2*ttrim} 0 {tstart+84*dwell+2*tlevel+38*slow+2*ttrim} {vdd}
+ {tstart+92*dwell+2*tlevel+41*slow-edge+2*ttrim} {vdd} {tstart+92*dwell+2*tlevel+41*slow+2*ttrim} 0)
Vb3 b3_s 0 pwl(0 0 {tstart+8*dwell+3*slow-edge} 0 {tstart+8*dwell+3*slow} {vdd} {tstart+24*dwell+14*slow-edge}
+ {vdd} {tstart+24*dwell+14*slow} 0 {tstart+40*dwell+tlevel+18*slow-edge} 0 {tstart+40*dwell+tlevel+18*slow}
+ {vdd} {tstart+56*dwell+tlevel+25*slow-edge+2*ttrim} {vdd} {tstart+56*dwell+tlevel+25*slow+2*ttrim} 0
+ {tstart+72*dwell+2*tlevel+29*slow-edge+2*ttrim} 0 {tstart+72*dwell+2*tlevel+29*slow+2*ttrim} {vdd}
+ {tstart+88*dwell+2*tlevel+40*slow-edge+2*ttrim} {vdd} {tstart+88*dwell+2*tlevel+40*slow+2*ttrim} 0)
Vb4 b4_s 0 pwl(0 0 {tstart+16*dwell+7*slow-edge} 0 {tstart+16*dwell+7*slow} {vdd}
+ {tstart+48*dwell+tlevel+22*slow-edge+2*ttrim} {vdd} {tstart+48*dwell+tlevel+22*slow+2*ttrim} 0
+ {tstart+80*dwell+2*tlevel+33*slow-edge+2*ttrim} 0 {tstart+80*dwell+2*tlevel+33*slow+2*ttrim} {vdd})
Vt vt_s 0 pwl(0 {vlow} {tstart+32*dwell+15*slow} {vlow} {tstart+32*dwell+15*slow+edge} {vtop}
+ {tstart+64*dwell+tlevel+26*slow+2*ttrim} {vtop} {tstart+64*dwell+tlevel+26*slow+edge+2*ttrim} {vmid})
Rb4 b4_s b4 2k
Rb3 b3_s b3 2k
Rb2 b2_s b2 2k
Rb1 b1_s b1 2k
Rb0 b0_s b0 2k
Rt vt_s vtune 1k
Cwvt vtune 0 20f

* SUPPLIES AND BIAS
Vdd vdd 0 pwl(0 {vdd} {tsweep+ttrim} {vdd} {tsweep+ttrim+edge} {1.05*vdd} {tsweep+ttrim+tpush} {1.05*vdd}
+ {tsweep+ttrim+tpush+edge} {0.95*vdd})
Vddo vdd_osc 0 {vdd_osc}
Iref vdd iref 10u
Rref_sh vdd iref 100meg
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias
Ven en_e 0 pwl(0 0 {ten} 0 {ten+edge} {vdd})
* The control block lifts en through Venop for the operating point, then returns it to 0.
Venop en_s en_e 0
Ren en_s en 2k

* TRIM CODE: 0, and 31 from ttop and from tsweep for ttrim each
Vtrim trim_s 0 pwl(0 0 {ttop} 0 {ttop+edge} {vdd} {ttop+ttrim} {vdd} {ttop+ttrim+edge} 0 {tsweep} 0
+ {tsweep+edge} {vdd} {tsweep+ttrim} {vdd} {tsweep+ttrim+edge} 0)
Rt4 trim_s t4 2k
Rt3 trim_s t3 2k
Rt2 trim_s t2 2k
Rt1 trim_s t1 2k
Rt0 trim_s t0 2k

* OSCILLATOR, COIL AND LOAD
* A seeded random current of 1 uA rms stands in for the noise that starts a real oscillator.
Inoise 0 outp dc 0 trrandom(2 10p 0 1u)
Xvco outp outn vtune b4 b3 b2 b1 b0 en ib_vco vb_vco vdd_osc vdd 0 tq_vco
Xcoil outp outn vdd_osc tq_coil
Xload outp outn ip in qp qn lo_ip lo_in lo_qp lo_qn t4 t3 t2 t1 t0 ib_div ib_c2c ib_cml vdd vdd 0 tq_osc_load

* The operating point starts from gmin stepping. A plain Newton step from zero sends an npn13G2's
* self-heating node to NaN, which at some corners ngspice reports as a singular matrix.
.options method=trap noopiter
.tran {maxstep} {tstop} 0 {maxstep}

.control
* TAIL BEFORE OSCILLATION
* The operating point with en high is the oscillator's balanced state, which no transient shows.
alter venop dc = $&vdd_run
op
let tail_dc_v = v(xvco.tail)
let en_dc_v = v(en)
print tail_dc_v
print en_dc_v
alter venop dc = 0

* SWEEP
* trrandom draws from ngspice's generator, which is seeded from the process id unless set here.
setseed $&seed
run
let vd = v(outp) - v(outn)
let ivt = i(vt)
let iosc = i(vddo)
let vdiv = v(ip) - v(in)
wrdata osc_wave.txt vd ivt iosc vdiv v(en)
.endc
.end
