TumbleQuad oscillator bias from en: vb and the tail until settled, loaded oscillator running
.param band=16 vtune0={vdd/2} ten=1n tstop=151n maxstep=10p reltol=3e-3 kick=10u
.param vb_band=5m tail_band=5m
.csparam rt={reltol}
.csparam t_en={ten}
.csparam t_end={tstop}
.csparam vb_band={vb_band}
.csparam tail_band={tail_band}

.include $ROOT/cells/top/tq_quad.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/benches/osc_load.spice

* SUPPLIES AND ENABLE
Vdd vdd 0 {vdd}
Vddo vdd_osc 0 {vdd_osc}
Iref vdd iref 10u
Rref_sh vdd iref 100meg
Ven en_s 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
Xen en en_s vdd 0 sg13g2_buf_2
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias
Cwcp ib_cp 0 5f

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
* A small kick 1 ns after en stands for the noise that starts the oscillator.
Ikick 0 outp pulse(0 {kick} {ten+1n} 20p 20p 50p 1)
Xvco outp outn vtune b4 b3 b2 b1 b0 en ib_vco vb_vco vdd_osc vdd 0 tq_vco
Xcoil outp outn vdd_osc tq_coil
Xload outp outn ip in qp qn lo_ip lo_in lo_qp lo_qn hi lo lo lo lo ib_div ib_c2c ib_cml vdd vdd 0 tq_osc_load

* TAIL PROBE
* In oscillation the tail carries about 40 mV of ripple at twice the oscillator frequency, so its
* settling is read through a 0.5 ns low-pass that draws nothing from the tail.
Eprobe tail_probe 0 xvco.tail 0 1
Rprobe tail_probe tail_mean 500
Cprobe tail_mean 0 1p

.options method=trap rshunt=1e9
.tran {maxstep} {tstop} 0 {maxstep}

.control
option reltol=$&rt
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata bias_start.txt v(vb_vco) v(xvco.tail) v(tail_mean) v(outp) v(outn)

* FINAL STATE
let t_last = $&t_end - 10n
meas tran vb_final avg v(vb_vco) from=$&t_last to=$&t_end
meas tran tail_final avg v(tail_mean) from=$&t_last to=$&t_end

* SETTLING AND OVERSHOOT
* From en to the last time point outside the band about the final value
let vb_out = abs(v(vb_vco) - vb_final) gt $&vb_band
let tail_out = abs(v(tail_mean) - tail_final) gt $&tail_band
let vb_settle_ns = (vecmax(time * vb_out) - $&t_en) * 1e9
let tail_settle_ns = (vecmax(time * tail_out) - $&t_en) * 1e9
meas tran vb_peak max v(vb_vco) from=$&t_en to=$&t_end
meas tran tail_peak max v(tail_mean) from=$&t_en to=$&t_end
meas tran tail_high max v(xvco.tail) from=$&t_last to=$&t_end
meas tran tail_low min v(xvco.tail) from=$&t_last to=$&t_end
let vb_overshoot_mv = (vb_peak - vb_final) * 1e3
let tail_overshoot_mv = (tail_peak - tail_final) * 1e3
let tail_ripple_mv = (tail_high - tail_low) * 1e3
print vb_final tail_final vb_settle_ns tail_settle_ns vb_overshoot_mv tail_overshoot_mv tail_ripple_mv
.endc
.end
