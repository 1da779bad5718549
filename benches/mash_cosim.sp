MASH by d_cosim behind kit buffers

* SUPPLY, CLOCK AND RESET
vdd vdd 0 {vdd}
vdiv div 0 pulse(0 {vdd} 2n 50p 50p 4.758n 9.615385n)
vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})

* MASH
.model mash_in adc_bridge(in_low=0.55 in_high=0.65 rise_delay=10p fall_delay=10p)
* The plusargs preset the modulator to its state after 100000 edges from
* reset (tq.mash.plusargs), so the first edge gives edge 100000 of frac 0.5.
.model mash_sim d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/tq_mash_cosim.vvp"
+ "+nint=23" "+frac=524288" "+acc1=100000" "+acc2=439632" "+acc3=1892064" "+carry=0" "+p_start=24"]
.model mash_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
abridge_in [div rst_n] [div_d rst_n_d] mash_in
amash [div_d rst_n_d] [p3_d p2_d p1_d p0_d] mash_sim
abridge_out [p3_d p2_d p1_d p0_d] [p3_a p2_a p1_a p0_a] mash_out

* KIT BUFFERS TO THE DIVIDER
Xbuf3 p3 p3_a vdd 0 sg13g2_buf_1
Xbuf2 p2 p2_a vdd 0 sg13g2_buf_1
Xbuf1 p1 p1_a vdd 0 sg13g2_buf_1
Xbuf0 p0 p0_a vdd 0 sg13g2_buf_1
Cwp3 p3 0 20f
Cwp2 p2 0 20f
Cwp1 p1 0 20f
Cwp0 p0 0 20f

.control
tran 10p 200n 0 50p
rusage all

* MODULUS AFTER THE BUFFERS
* Each bit is read 5 ns after its div edge on a 10 ps grid, and p_start just
* before the first edge. A bit that is not a clean logic level makes the
* modulus -1.
linearize v(p3) v(p2) v(p1) v(p0) v(vdd)
let tref = 1/104e6
let vmid = 0.5*v(vdd)[0]
let k = -1
while k < 20
  let t_sample = 7e-9 + k*tref
  if k < 0
    let t_sample = 1.5e-9
  end
  let index = floor(t_sample/10e-12 + 0.5)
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
  if k < 0
    echo p_start = $&modulus
  else
    echo p_$&k = $&modulus
  end
  let k = k + 1
end
.endc

.end
