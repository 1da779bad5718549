TumbleQuad oscillator bias before start-up: base bias, tail voltage and core current at the DC point
.param band=16 vtune0={vdd/2} enable=1

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddo vdd_osc 0 {vdd_osc}
Iref vdd iref 10u
Rref_sh vdd iref 100meg
Ven en 0 {enable*vdd}
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias

* BAND AND TUNING
Vb4 b4 0 {(floor(band/16)-2*floor(band/32))*vdd}
Vb3 b3 0 {(floor(band/8)-2*floor(band/16))*vdd}
Vb2 b2 0 {(floor(band/4)-2*floor(band/8))*vdd}
Vb1 b1 0 {(floor(band/2)-2*floor(band/4))*vdd}
Vb0 b0 0 {(band-2*floor(band/2))*vdd}
Vtune vtune 0 {vtune0}

* OSCILLATOR AND COIL
* The coil's tap has its own source, so that its current is the collectors' alone.
Xvco outp outn vtune b4 b3 b2 b1 b0 en ib_vco vb_vco vdd_osc vdd 0 tq_vco
Xcoil outp outn tap tq_coil
Vtap tap 0 {vdd_osc}
Rdiv_ib ib_div 0 1k
Rc2c_ib ib_c2c 0 1k
Rcml_ib ib_cml 0 1k
Rcp_ib ib_cp 0 1k

.control
op
let vb = v(vb_vco)
let v_tail = v(xvco.tail)
let v_base = v(xvco.basep)
let i_core_ma = -i(vtap) * 1e3
let i_bias_ua = -i(vdd) * 1e6
let i_osc_supply_ma = -i(vddo) * 1e3
print vb v_tail v_base i_core_ma i_bias_ua i_osc_supply_ma
.endc
.end
