VCO gain at five tuning voltages in the bands around 4.8, 4.88 and 4.967 GHz
* SUPPLIES AND CONTROLS
Vosc vdd_osc 0 dc {vdd_osc}
Vdd vdd 0 dc {vdd}
Vss vss 0 0
* en is high from the operating point, so the bias line starts settled
Ven en_drive 0 dc {vdd}
XBen en en_drive vdd vss sg13g2_buf_2

* TUNING AND BAND SCHEDULE
Vt vtune 0 pwl(0 0.35 73n 0.35 73.1n 0.475 106n 0.475 106.1n 0.6 139n 0.6 139.1n 0.725 172n 0.725 172.1n 0.85 238n 0.85 238.1n 0.725 271n 0.725 271.1n 0.6 304n 0.6 304.1n 0.475 337n 0.475 337.1n 0.35 403n 0.35 403.1n 0.475 436n 0.475 436.1n 0.6 469n 0.6 469.1n 0.725 502n 0.725 502.1n 0.85 568n 0.85 568.1n 0.725 601n 0.725 601.1n 0.6 634n 0.6 634.1n 0.475 667n 0.475 667.1n 0.35)
Vb0 b0_drive 0 pwl(0 {vdd} 205n {vdd} 205.1n 0 370n 0 370.1n {vdd} 535n {vdd} 535.1n 0)
Rb0 b0_drive b0 2k
Vb1 b1_drive 0 pwl(0 0 205n 0 205.1n {vdd} 370n {vdd} 370.1n 0)
Rb1 b1_drive b1 2k
Vb2 b2_drive 0 pwl(0 {vdd} 370n {vdd} 370.1n 0 535n 0 535.1n {vdd})
Rb2 b2_drive b2 2k
Vb3 b3_drive 0 pwl(0 {vdd} 370n {vdd} 370.1n 0)
Rb3 b3_drive b3 2k
Vb4 b4_drive 0 pwl(0 0 370n 0 370.1n {vdd})
Rb4 b4_drive b4 2k

* BIAS LINE
Iref vdd ib 10u
Rshunt vdd ib 100meg
XMdiode ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OSCILLATOR, COIL AND DIVIDER LOAD
Ikick 0 outp pulse(0 200u 0.2n 20p 20p 50p 1)
XV outp outn vtune b4 b3 b2 b1 b0 en ib en vdd_osc vdd vss tq_vco
XL outp outn vdd_osc tq_coil
Cwp outp 0 30f
Cwn outn 0 30f
Cdivp outp 0 20f
Cdivn outn 0 20f

.tran 4p 700n 0 4p
.option method=trap
.control
run
rusage all
let vd=v(outp)-v(outn)
meas tran ta_b13_v350 when vd=0 rise=1 td=65n
meas tran tb_b13_v350 when vd=0 rise=37 td=65n
let f_b13_v350=36/(tb_b13_v350-ta_b13_v350)/1e6
echo "f_b13_v350_mhz = $&f_b13_v350"
meas tran ta_b13_v475 when vd=0 rise=1 td=98n
meas tran tb_b13_v475 when vd=0 rise=37 td=98n
let f_b13_v475=36/(tb_b13_v475-ta_b13_v475)/1e6
echo "f_b13_v475_mhz = $&f_b13_v475"
meas tran ta_b13_v600 when vd=0 rise=1 td=131n
meas tran tb_b13_v600 when vd=0 rise=37 td=131n
let f_b13_v600=36/(tb_b13_v600-ta_b13_v600)/1e6
echo "f_b13_v600_mhz = $&f_b13_v600"
meas tran ta_b13_v725 when vd=0 rise=1 td=164n
meas tran tb_b13_v725 when vd=0 rise=37 td=164n
let f_b13_v725=36/(tb_b13_v725-ta_b13_v725)/1e6
echo "f_b13_v725_mhz = $&f_b13_v725"
meas tran ta_b13_v850 when vd=0 rise=1 td=197n
meas tran tb_b13_v850 when vd=0 rise=37 td=197n
let f_b13_v850=36/(tb_b13_v850-ta_b13_v850)/1e6
echo "f_b13_v850_mhz = $&f_b13_v850"
meas tran ta_b14_v850 when vd=0 rise=1 td=230n
meas tran tb_b14_v850 when vd=0 rise=37 td=230n
let f_b14_v850=36/(tb_b14_v850-ta_b14_v850)/1e6
echo "f_b14_v850_mhz = $&f_b14_v850"
meas tran ta_b14_v725 when vd=0 rise=1 td=263n
meas tran tb_b14_v725 when vd=0 rise=37 td=263n
let f_b14_v725=36/(tb_b14_v725-ta_b14_v725)/1e6
echo "f_b14_v725_mhz = $&f_b14_v725"
meas tran ta_b14_v600 when vd=0 rise=1 td=296n
meas tran tb_b14_v600 when vd=0 rise=37 td=296n
let f_b14_v600=36/(tb_b14_v600-ta_b14_v600)/1e6
echo "f_b14_v600_mhz = $&f_b14_v600"
meas tran ta_b14_v475 when vd=0 rise=1 td=329n
meas tran tb_b14_v475 when vd=0 rise=37 td=329n
let f_b14_v475=36/(tb_b14_v475-ta_b14_v475)/1e6
echo "f_b14_v475_mhz = $&f_b14_v475"
meas tran ta_b14_v350 when vd=0 rise=1 td=362n
meas tran tb_b14_v350 when vd=0 rise=37 td=362n
let f_b14_v350=36/(tb_b14_v350-ta_b14_v350)/1e6
echo "f_b14_v350_mhz = $&f_b14_v350"
meas tran ta_b17_v350 when vd=0 rise=1 td=395n
meas tran tb_b17_v350 when vd=0 rise=37 td=395n
let f_b17_v350=36/(tb_b17_v350-ta_b17_v350)/1e6
echo "f_b17_v350_mhz = $&f_b17_v350"
meas tran ta_b17_v475 when vd=0 rise=1 td=428n
meas tran tb_b17_v475 when vd=0 rise=37 td=428n
let f_b17_v475=36/(tb_b17_v475-ta_b17_v475)/1e6
echo "f_b17_v475_mhz = $&f_b17_v475"
meas tran ta_b17_v600 when vd=0 rise=1 td=461n
meas tran tb_b17_v600 when vd=0 rise=37 td=461n
let f_b17_v600=36/(tb_b17_v600-ta_b17_v600)/1e6
echo "f_b17_v600_mhz = $&f_b17_v600"
meas tran ta_b17_v725 when vd=0 rise=1 td=494n
meas tran tb_b17_v725 when vd=0 rise=37 td=494n
let f_b17_v725=36/(tb_b17_v725-ta_b17_v725)/1e6
echo "f_b17_v725_mhz = $&f_b17_v725"
meas tran ta_b17_v850 when vd=0 rise=1 td=527n
meas tran tb_b17_v850 when vd=0 rise=37 td=527n
let f_b17_v850=36/(tb_b17_v850-ta_b17_v850)/1e6
echo "f_b17_v850_mhz = $&f_b17_v850"
meas tran ta_b20_v850 when vd=0 rise=1 td=560n
meas tran tb_b20_v850 when vd=0 rise=37 td=560n
let f_b20_v850=36/(tb_b20_v850-ta_b20_v850)/1e6
echo "f_b20_v850_mhz = $&f_b20_v850"
meas tran ta_b20_v725 when vd=0 rise=1 td=593n
meas tran tb_b20_v725 when vd=0 rise=37 td=593n
let f_b20_v725=36/(tb_b20_v725-ta_b20_v725)/1e6
echo "f_b20_v725_mhz = $&f_b20_v725"
meas tran ta_b20_v600 when vd=0 rise=1 td=626n
meas tran tb_b20_v600 when vd=0 rise=37 td=626n
let f_b20_v600=36/(tb_b20_v600-ta_b20_v600)/1e6
echo "f_b20_v600_mhz = $&f_b20_v600"
meas tran ta_b20_v475 when vd=0 rise=1 td=659n
meas tran tb_b20_v475 when vd=0 rise=37 td=659n
let f_b20_v475=36/(tb_b20_v475-ta_b20_v475)/1e6
echo "f_b20_v475_mhz = $&f_b20_v475"
meas tran ta_b20_v350 when vd=0 rise=1 td=692n
meas tran tb_b20_v350 when vd=0 rise=37 td=692n
let f_b20_v350=36/(tb_b20_v350-ta_b20_v350)/1e6
echo "f_b20_v350_mhz = $&f_b20_v350"
meas tran vdmax13 max vd from=131n to=139n
meas tran vdmin13 min vd from=131n to=139n
meas tran vcm13 avg v(outp) from=131n to=139n
meas tran iosc13 avg i(Vosc) from=131n to=139n
let amp13=vdmax13-vdmin13
let cm13=vcm13
let ima13=-iosc13*1e3
echo "amp_vpp_b13 = $&amp13"
echo "cm_v_b13 = $&cm13"
echo "iosc_ma_b13 = $&ima13"
meas tran vdmax14 max vd from=296n to=304n
meas tran vdmin14 min vd from=296n to=304n
meas tran vcm14 avg v(outp) from=296n to=304n
meas tran iosc14 avg i(Vosc) from=296n to=304n
let amp14=vdmax14-vdmin14
let cm14=vcm14
let ima14=-iosc14*1e3
echo "amp_vpp_b14 = $&amp14"
echo "cm_v_b14 = $&cm14"
echo "iosc_ma_b14 = $&ima14"
meas tran vdmax17 max vd from=461n to=469n
meas tran vdmin17 min vd from=461n to=469n
meas tran vcm17 avg v(outp) from=461n to=469n
meas tran iosc17 avg i(Vosc) from=461n to=469n
let amp17=vdmax17-vdmin17
let cm17=vcm17
let ima17=-iosc17*1e3
echo "amp_vpp_b17 = $&amp17"
echo "cm_v_b17 = $&cm17"
echo "iosc_ma_b17 = $&ima17"
meas tran vdmax20 max vd from=626n to=634n
meas tran vdmin20 min vd from=626n to=634n
meas tran vcm20 avg v(outp) from=626n to=634n
meas tran iosc20 avg i(Vosc) from=626n to=634n
let amp20=vdmax20-vdmin20
let cm20=vcm20
let ima20=-iosc20*1e3
echo "amp_vpp_b20 = $&amp20"
echo "cm_v_b20 = $&cm20"
echo "iosc_ma_b20 = $&ima20"
.endc
.end
