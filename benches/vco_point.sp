Oscillator at one band: start-up, local gain, vtune load and supply pushing
.include $ROOT/cells/top/tq_quad.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/benches/osc_load.spice
.param band=16 tstart=60n tphase=25n delta=0.05 edge=100p maxstep=4p
.param b4={floor(band/16)-2*floor(band/32)} b3={floor(band/8)-2*floor(band/16)}
+ b2={floor(band/4)-2*floor(band/8)} b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
.param vmid={vdd/2}
.param t1={tstart+tphase} t2={tstart+2*tphase} t3={tstart+3*tphase} t4={tstart+4*tphase}
+ t5={tstart+5*tphase} t6={tstart+6*tphase}
.param tstop={t6}

* SUPPLIES AND BIAS
* Phases after tstart: vtune at vdd/2, vtune raised by delta, then vdd +5% and
* -5%, then vdd_osc +5% and -5%, each held for tphase.
Vdd vdd 0 pwl(0 {vdd} {t2} {vdd} {t2+edge} {1.05*vdd} {t3} {1.05*vdd} {t3+edge} {0.95*vdd}
+ {t4} {0.95*vdd} {t4+edge} {vdd})
Vddo vdd_osc 0 pwl(0 {vdd_osc} {t4} {vdd_osc} {t4+edge} {1.05*vdd_osc} {t5} {1.05*vdd_osc}
+ {t5+edge} {0.95*vdd_osc})
Iref vdd iref 10u
Rref_sh vdd iref 100meg
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias

* ENABLE, BAND AND TUNING
* The bit drivers follow vdd, as the logic's buffers do.
Ven en_s 0 pwl(0 0 2n 0 {2n+edge} {vdd})
Ren en_s en 2k
Bb4 b4_s 0 v={b4}*v(vdd)
Bb3 b3_s 0 v={b3}*v(vdd)
Bb2 b2_s 0 v={b2}*v(vdd)
Bb1 b1_s 0 v={b1}*v(vdd)
Bb0 b0_s 0 v={b0}*v(vdd)
Rb4 b4_s b4 2k
Rb3 b3_s b3 2k
Rb2 b2_s b2 2k
Rb1 b1_s b1 2k
Rb0 b0_s b0 2k
Vt vt_s 0 pwl(0 {vmid} {t1} {vmid} {t1+edge} {vmid+delta} {t2} {vmid+delta} {t2+edge} {vmid})
Rt vt_s vtune 1k
Cwvt vtune 0 20f

* OSCILLATOR, COIL AND LOAD
Bvd vd 0 v=v(outp)-v(outn)
* A random current of 1 uA rms, a little above the tank's own thermal noise,
* starts the oscillator.
Inoise 0 outp dc 0 trrandom(2 10p 0 1u)
Xvco outp outn vtune b4 b3 b2 b1 b0 en ib_vco vb_vco vdd_osc vdd 0 tq_vco
Xcoil outp outn vdd_osc tq_coil
* trim code 16, the register's reset value and the loop's
Xload outp outn ip in qp qn lo_ip lo_in lo_qp lo_qn vdd 0 0 0 0 ib_div ib_c2c ib_cml vdd vdd 0 tq_osc_load

* MEASURES
* Start-up: en at 2 ns to the first swing of 0.8 Vpp differential.
.meas tran ten when v(en)={vdd/2} rise=1
.meas tran tswing when v(vd)=0.4 rise=1
.meas tran start_ns param='(tswing-ten)*1e9'
.meas tran vb_50ns find v(vb_vco) at={2n+50n}
.meas tran vb_end find v(vb_vco) at={t1}
.meas tran vb_late_mv param='(vb_50ns-vb_end)*1e3'
* Frequency over the last 16 cycles of each phase
.meas tran ta_mid when v(vd)=0 rise=1 td={t1-4n}
.meas tran tb_mid when v(vd)=0 rise=16 td={t1-4n}
.meas tran f_mid_mhz param='15/(tb_mid-ta_mid)/1e6'
.meas tran ta_up when v(vd)=0 rise=1 td={t2-4n}
.meas tran tb_up when v(vd)=0 rise=16 td={t2-4n}
.meas tran f_up_mhz param='15/(tb_up-ta_up)/1e6'
.meas tran ta_vdd_hi when v(vd)=0 rise=1 td={t3-4n}
.meas tran tb_vdd_hi when v(vd)=0 rise=16 td={t3-4n}
.meas tran f_vdd_hi_mhz param='15/(tb_vdd_hi-ta_vdd_hi)/1e6'
.meas tran ta_vdd_lo when v(vd)=0 rise=1 td={t4-4n}
.meas tran tb_vdd_lo when v(vd)=0 rise=16 td={t4-4n}
.meas tran f_vdd_lo_mhz param='15/(tb_vdd_lo-ta_vdd_lo)/1e6'
.meas tran ta_osc_hi when v(vd)=0 rise=1 td={t5-4n}
.meas tran tb_osc_hi when v(vd)=0 rise=16 td={t5-4n}
.meas tran f_osc_hi_mhz param='15/(tb_osc_hi-ta_osc_hi)/1e6'
.meas tran ta_osc_lo when v(vd)=0 rise=1 td={t6-4n}
.meas tran tb_osc_lo when v(vd)=0 rise=16 td={t6-4n}
.meas tran f_osc_lo_mhz param='15/(tb_osc_lo-ta_osc_lo)/1e6'
.meas tran kvco_mid_mhz_per_v param='(f_up_mhz-f_mid_mhz)/delta'
.meas tran vdd_push_up_mhz param='f_vdd_hi_mhz-f_mid_mhz'
.meas tran vdd_push_down_mhz param='f_vdd_lo_mhz-f_mid_mhz'
.meas tran vdd_osc_push_up_mhz param='f_osc_hi_mhz-f_mid_mhz'
.meas tran vdd_osc_push_down_mhz param='f_osc_lo_mhz-f_mid_mhz'
* Charge into vtune for the step of delta, less the ripple current before it
.meas tran ivt_before avg i(vt) from={t1-2n} to={t1}
.meas tran qvt integ i(vt) from={t1} to={t2-2n}
.meas tran vtune_load_ff param='-(qvt-ivt_before*(t2-2n-t1))/delta*1e15-20'
.meas tran ivdd avg i(vddo) from={t1-2n} to={t1}
.meas tran iosc_ma param='-ivdd*1e3'

* The operating point starts from gmin stepping. A plain Newton step from zero sends an npn13G2's
* self-heating node to NaN, which at some corners ngspice reports as a singular matrix.
.options method=trap noopiter
.tran {maxstep} {tstop} 0 {maxstep}
.end
