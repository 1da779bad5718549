TumbleQuad loaded oscillator from en: base bias settling and start-up time
.param band=16 vtune0={vdd/2} ten=1n tstop=41n maxstep=10p reltol=3e-3 kick=10u
.csparam rt={reltol}
.csparam t_en={ten}
.csparam t_end={tstop}

.include $ROOT/cells/top/tq_quad.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/benches/osc_load.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddo vdd_osc 0 {vdd_osc}
Iref vdd iref 10u
Rref_sh vdd iref 100meg
Ven en_s 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
Xen en en_s vdd 0 sg13g2_buf_2
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias

* BAND AND TUNING
Vhi hi_s 0 {vdd}
Rhi hi_s hi 500
Vlo lo_s 0 0
Rlo lo_s lo 500
Vb4 b4_s 0 {(floor(band/16)-2*floor(band/32))*vdd}
Vb3 b3_s 0 {(floor(band/8)-2*floor(band/16))*vdd}
Vb2 b2_s 0 {(floor(band/4)-2*floor(band/8))*vdd}
Vb1 b1_s 0 {(floor(band/2)-2*floor(band/4))*vdd}
Vb0 b0_s 0 {(band-2*floor(band/2))*vdd}
Rb4 b4_s b4 2k
Rb3 b3_s b3 2k
Rb2 b2_s b2 2k
Rb1 b1_s b1 2k
Rb0 b0_s b0 2k
Vtune vin 0 {vtune0}
Xlf vin vtune lo vdd 0 tq_lf
Cwvt vtune 0 20f

* OSCILLATOR, COIL AND LOAD
* A small kick 1 ns after en stands for the noise that starts the oscillator, so that the
* start-up time does not hang on the solver's rounding.
Ikick 0 outp pulse(0 {kick} {ten+1n} 20p 20p 50p 1)
Xvco outp outn vtune b4 b3 b2 b1 b0 en ib_vco vb_vco vdd_osc vdd 0 tq_vco
Xcoil outp outn vdd_osc tq_coil
Xload outp outn ip in qp qn lo_ip lo_in lo_qp lo_qn hi lo lo lo lo ib_div ib_c2c ib_cml vdd vdd 0 tq_osc_load

.options method=trap rshunt=1e9
.tran {maxstep} {tstop} 0 {maxstep}

.control
option reltol=$&rt
run
rusage all
let vdiff = v(outp) - v(outn)

* FINAL STATE
let t_last = $&t_end - 5n
meas tran vd_max max vdiff from=$&t_last to=$&t_end
meas tran vd_min min vdiff from=$&t_last to=$&t_end
meas tran vb_final avg v(vb_vco) from=$&t_last to=$&t_end
meas tran vtail_osc avg v(xvco.tail) from=$&t_last to=$&t_end
let vpp_final = vd_max - vd_min

* BASE BIAS SETTLING
let vb_near = 0.95 * vb_final
meas tran t_vb when v(vb_vco)=$&vb_near rise=1
let t_vb_ns = (t_vb - $&t_en) * 1e9

* START-UP TO 90% OF THE FINAL SWING
let swing90 = 0.45 * vpp_final
meas tran t_osc when vdiff=$&swing90 rise=1
let t_start_ns = (t_osc - $&t_en) * 1e9
meas tran vd_peak max vdiff from=$&t_en to=$&t_end
let overshoot = 2 * vd_peak / vpp_final
print vpp_final vb_final vtail_osc t_vb_ns t_start_ns overshoot
.endc
.end
