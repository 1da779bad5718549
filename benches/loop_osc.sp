TumbleQuad loaded oscillator at one band and tuning voltage
.param band=16 vtune0=0.6 tstop=60n maxstep=10p reltol=3e-3
* The varactors run on the quasi-static model (rfmode=0), because at 10 ps the RF model stops the time
* step at fast during start-up. tq_vco scales their units to the RF model's capacitance there, and this
* deck then reads band 19 at 0.551 V at tt at 4842.9 MHz and 156 MHz/V, against 4880.0 MHz and 165 MHz/V
* in the committed tt table (0.76% low).
.param rfmode=0
.csparam rt={reltol}

.include $ROOT/cells/top/tq_quad.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/benches/osc_load.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddo vdd_osc 0 {vdd_osc}
Vlogic vdd_logic 0 {vdd}
Iref vdd_logic iref_s 10u
Rref_sh vdd_logic iref_s 100meg
Rref_s iref_s iref 1k
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias

* TUNING
* vtune comes through the filter from its input, so the varactor sees the loop's own source impedance.
Vtune vin 0 {vtune0}
Xlf vin vtune lo vdd 0 tq_lf
Cwvt vtune 0 20f

* CODES
* static inputs as in the loop deck: a source behind 500 ohm for each level
Vlogic_hi hi_s 0 {vdd}
Rlogic_hi hi_s hi 500
Vlogic_lo lo_s 0 0
Rlogic_lo lo_s lo 500
Rb4h hi b4 {floor(band/16)-2*floor(band/32) ? 1 : 1e12}
Rb4l lo b4 {floor(band/16)-2*floor(band/32) ? 1e12 : 1}
Rb3h hi b3 {floor(band/8)-2*floor(band/16) ? 1 : 1e12}
Rb3l lo b3 {floor(band/8)-2*floor(band/16) ? 1e12 : 1}
Rb2h hi b2 {floor(band/4)-2*floor(band/8) ? 1 : 1e12}
Rb2l lo b2 {floor(band/4)-2*floor(band/8) ? 1e12 : 1}
Rb1h hi b1 {floor(band/2)-2*floor(band/4) ? 1 : 1e12}
Rb1l lo b1 {floor(band/2)-2*floor(band/4) ? 1e12 : 1}
Rb0h hi b0 {floor(band/1)-2*floor(band/2) ? 1 : 1e12}
Rb0l lo b0 {floor(band/1)-2*floor(band/2) ? 1e12 : 1}
Ren hi en 1

* OSCILLATOR, COIL AND LOAD
Xvco outp outn vtune b4 b3 b2 b1 b0 en ib_vco vb_vco vdd_osc vdd 0 tq_vco rfmode={rfmode}
Xcoil outp outn vdd_osc tq_coil
Xload outp outn ip in qp qn lo_ip lo_in lo_qp lo_qn hi lo lo lo lo ib_div ib_c2c ib_cml vdd vdd 0 tq_osc_load

* The operating point starts from gmin stepping. A plain Newton step from zero sends an npn13G2's
* self-heating node to NaN, which at some corners ngspice reports as a singular matrix.
.options method=trap rshunt=1e9 noopiter
.tran {maxstep} {tstop} 0 {maxstep}

.control
option reltol=$&rt
run
rusage all
let vdiff = v(outp) - v(outn)
* Rise 120 comes after 24 ns, once the amplitude has settled, and rise 260 by 58 ns at every band.
meas tran tper trig vdiff val=0 rise=120 targ vdiff val=0 rise=260
let f_vco = 140 / tper
* The current into vtune is read after 48 ns. Before that the varactor still takes charge as the
* amplitude settles (-80 nA at 8 to 24 ns, -3 to +2 nA at 40 to 56 ns, band 19 at tt).
meas tran i_tune avg i(vtune) from=48n to=60n
let i_vco = -i_tune
print f_vco i_vco
.endc
.end
