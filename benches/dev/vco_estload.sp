VCO band 16 at 0.6 V loaded by the 20 fF estimate
* SUPPLIES AND CONTROLS
Vosc vdd_osc 0 dc {vdd_osc}
Vdd vdd 0 dc {vdd}
Vss vss 0 0
Ven en_drive 0 dc {vdd}
XBen en en_drive vdd vss sg13g2_buf_2
Vt vtune 0 dc 0.6

* band 16
Vb4 b4 0 dc {vdd}
Vb3 b3 0 dc 0
Vb2 b2 0 dc 0
Vb1 b1 0 dc 0
Vb0 b0 0 dc 0

* BIAS LINE
Iref vdd ib 10u
Rshunt vdd ib 100meg
XMdiode ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OSCILLATOR, COIL AND DIVIDER LOAD
* A 10 fC kick stands in for the noise that starts a real oscillator.
Ikick 0 outp pulse(0 200u 0.2n 20p 20p 50p 1)
XV outp outn vtune b4 b3 b2 b1 b0 en ib en vdd_osc vdd vss tq_vco
XL outp outn vdd_osc tq_coil
Cwp outp 0 30f
Cwn outn 0 30f
Cdivp outp 0 20f
Cdivn outn 0 20f

.tran 4p 120n 0 4p
.option method=trap
.control
run
rusage all
let vd=v(outp)-v(outn)
meas tran ta when vd=0 rise=1 td=80n
meas tran tb when vd=0 rise=151 td=80n
let f_mhz=150/(tb-ta)/1e6
meas tran vpk max vd from=100n to=120n
meas tran vlo min vd from=100n to=120n
let amp_vpp=vpk-vlo
echo "f_mhz = $&f_mhz"
echo "amp_vpp = $&amp_vpp"
.endc
.end
