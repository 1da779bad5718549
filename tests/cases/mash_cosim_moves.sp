MASH by d_cosim in its run folder, read at each divided edge to show that its modulus moves
.param vdd=1.2 tref=9.615385n tfirst=2n
.csparam vdd={vdd}
.csparam tref={tref}
.csparam tfirst={tfirst}

* The test writes the preset MASH model (tq.loopdeck.mash_model) into the run folder, as the loop
* benches do.
.include mash.inc

* DIVIDED CLOCK AND RESET
vdiv div 0 pulse(0 {vdd} {tfirst} 50p 50p {tref/2} {tref})
vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})

* MASH
Amash_in [div rst_n] [div_d rst_d] adc_mash
Amash [div_d rst_d] [p3_d p2_d p1_d p0_d] mash
Amash_out [p3_d p2_d p1_d p0_d] [p3 p2 p1 p0] dac_mash
.model adc_mash adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac_mash dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.control
let count = 12
let tstop = tfirst + 5e-9 + count*tref
tran 10p $&tstop 0 50p

* MODULUS AT EACH EDGE
* The bits are read 5 ns after each divided edge on a 10 ps grid. A bit that is not a clean logic
* level makes the modulus -1.
linearize v(p3) v(p2) v(p1) v(p0)
let vmid = vdd/2
let k = 0
while k < count
  let index = floor((tfirst + 5e-9 + k*tref)/10e-12 + 0.5)
  let modulus = 16
  let weight = 8
  foreach bit p3 p2 p1 p0
    let level = v($bit)[index]
    if abs(level - vmid) < 0.8*vmid
      let modulus = -100
    end
    if level > vmid
      let modulus = modulus + weight
    end
    let weight = weight/2
  end
  if modulus < 0
    let modulus = -1
  end
  echo p_$&k = $&modulus
  let k = k + 1
end
.endc

.end
