VCO start-up from en, amplitude, common mode and supply current
* SUPPLIES AND CONTROLS
Vosc vdd_osc 0 dc {vdd_osc}
Vdd vdd 0 dc {vdd}
Vss vss 0 0
Ven en_drive 0 pwl(0 0 2n 0 2.05n {vdd})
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
Ikick 0 outp pulse(0 200u 2.1n 20p 20p 50p 1)
XV outp outn vtune b4 b3 b2 b1 b0 en ib en vdd_osc vdd vss tq_vco
XL outp outn vdd_osc tq_coil
Cwp outp 0 30f
Cwn outn 0 30f
Cdivp outp 0 20f
Cdivn outn 0 20f

.tran 4p 400n 0 4p
.option method=trap
.control
run
rusage all
let vd=v(outp)-v(outn)
meas tran ten when v(en)=0.6 rise=1
meas tran vpk max vd from=380n to=400n
meas tran vlo min vd from=380n to=400n
meas tran vcm avg v(outp) from=380n to=400n
meas tran iosc avg i(Vosc) from=380n to=400n
meas tran iosc50 avg i(Vosc) from=50n to=52n
meas tran iosc100 avg i(Vosc) from=100n to=102n
meas tran vpk50 max vd from=50n to=52n
meas tran ib30 avg v(ib) from=30n to=32n
meas tran ib380 avg v(ib) from=380n to=400n
meas tran vtail avg v(xv.tail) from=380n to=400n
meas tran vbase avg v(xv.basep) from=380n to=400n
let thr=0.9*vpk
meas tran t08 when vd=0.4 rise=1
meas tran t90 when vd=$&thr rise=1
let start_08_ns=(t08-ten)*1e9
let start_90_ns=(t90-ten)*1e9
let amp_vpp=vpk-vlo
let cm_v=vcm
let iosc_ma=-iosc*1e3
let iosc50_ma=-iosc50*1e3
let iosc100_ma=-iosc100*1e3
let amp50_vpp=2*vpk50
echo "start_08_ns = $&start_08_ns"
echo "start_90_ns = $&start_90_ns"
echo "amp_vpp = $&amp_vpp"
echo "amp50_vpp = $&amp50_vpp"
echo "cm_v = $&cm_v"
echo "iosc_ma = $&iosc_ma"
echo "iosc50_ma = $&iosc50_ma"
echo "iosc100_ma = $&iosc100_ma"
echo "ib30_v = $&ib30"
echo "ib380_v = $&ib380"
echo "tail_v = $&vtail"
echo "base_v = $&vbase"
.endc
.end
