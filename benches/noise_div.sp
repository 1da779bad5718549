TumbleQuad noise bench: one CMOS stage of the divided path at its switching point
.param tedge=100p per=2n

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* STAGE AT ITS SWITCHING POINT
* A 1 Gohm feedback resistor, left out of the noise, holds the inverter at its switching point.
* The noise referred to Itest is the stage's own noise current at its output.
Xdut b a vdd 0 sg13g2_inv_1
Rfb b a 1g noisy=0
Cin a 0 10p
Itest 0 b dc 0 ac 1
Xload c b vdd 0 sg13g2_inv_1
Cwb b 0 5f
Cwc c 0 5f

* SWITCHING CHAIN
* The stage under test has its own supply, whose current on a rising output is the current that
* charges its load.
Vpulse pin_s 0 PULSE(0 {vdd} 0.2n {tedge} {tedge} {per/2-tedge} {per})
Rpsrc pin_s pin 500
Xpshape pa pin vdd 0 sg13g2_inv_1
Xpdut pb pa vddd 0 sg13g2_inv_1
Xpload pc pb vdd 0 sg13g2_inv_1
Cwpa pa 0 5f
Cwpb pb 0 5f
Cwpc pc 0 5f

.noise v(b) Itest dec 10 10meg 100g 1
.tran 1p 4n

.control
run
setplot noise1
wrdata noise_div.txt inoise_spectrum
setplot tran1
wrdata noise_div_tran.txt v(pb) i(Vddd)
rusage all
.endc
.end
