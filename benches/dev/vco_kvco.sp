VCO gain at five tuning voltages, maxstep 4 ps
* SUPPLIES AND CONTROLS
Vosc vdd_osc 0 dc {vdd_osc}
Vdd vdd 0 dc {vdd}
Vss vss 0 0
* en is high from the operating point, so the bias line starts settled
Ven en_drive 0 dc {vdd}
XBen en en_drive vdd vss sg13g2_buf_2

* TUNING AND BAND SCHEDULE
Vt vtune 0 pwl(0 0.35 73n 0.35 73.1n 0.475 106n 0.475 106.1n 0.6 139n 0.6 139.1n 0.725 172n 0.725 172.1n 0.85 238n 0.85 238.1n 0.725 271n 0.725 271.1n 0.6 304n 0.6 304.1n 0.475 337n 0.475 337.1n 0.35 403n 0.35 403.1n 0.475 436n 0.475 436.1n 0.6 469n 0.6 469.1n 0.725 502n 0.725 502.1n 0.85 568n 0.85 568.1n 0.725 601n 0.725 601.1n 0.6 634n 0.6 634.1n 0.475 667n 0.475 667.1n 0.35 733n 0.35 733.1n 0.475 766n 0.475 766.1n 0.6 799n 0.6 799.1n 0.725 832n 0.725 832.1n 0.85)
Vb0 b0_drive 0 pwl(0 0 700n 0 700.1n {vdd})
Rb0 b0_drive b0 2k
Vb1 b1_drive 0 pwl(0 0 700n 0 700.1n {vdd})
Rb1 b1_drive b1 2k
Vb2 b2_drive 0 pwl(0 0 700n 0 700.1n {vdd})
Rb2 b2_drive b2 2k
Vb3 b3_drive 0 pwl(0 0 205n 0 205.1n {vdd} 370n {vdd} 370.1n 0 535n 0 535.1n {vdd})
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

.tran 4p 865n 0 4p
.option method=trap
.control
run
rusage all
let vd=v(outp)-v(outn)
meas tran ta_b0_v350 when vd=0 rise=1 td=65n
meas tran tb_b0_v350 when vd=0 rise=37 td=65n
let f_b0_v350=36/(tb_b0_v350-ta_b0_v350)/1e6
echo "f_b0_v350_mhz = $&f_b0_v350"
meas tran ta_b0_v475 when vd=0 rise=1 td=98n
meas tran tb_b0_v475 when vd=0 rise=37 td=98n
let f_b0_v475=36/(tb_b0_v475-ta_b0_v475)/1e6
echo "f_b0_v475_mhz = $&f_b0_v475"
meas tran ta_b0_v600 when vd=0 rise=1 td=131n
meas tran tb_b0_v600 when vd=0 rise=37 td=131n
let f_b0_v600=36/(tb_b0_v600-ta_b0_v600)/1e6
echo "f_b0_v600_mhz = $&f_b0_v600"
meas tran ta_b0_v725 when vd=0 rise=1 td=164n
meas tran tb_b0_v725 when vd=0 rise=37 td=164n
let f_b0_v725=36/(tb_b0_v725-ta_b0_v725)/1e6
echo "f_b0_v725_mhz = $&f_b0_v725"
meas tran ta_b0_v850 when vd=0 rise=1 td=197n
meas tran tb_b0_v850 when vd=0 rise=37 td=197n
let f_b0_v850=36/(tb_b0_v850-ta_b0_v850)/1e6
echo "f_b0_v850_mhz = $&f_b0_v850"
meas tran ta_b8_v850 when vd=0 rise=1 td=230n
meas tran tb_b8_v850 when vd=0 rise=37 td=230n
let f_b8_v850=36/(tb_b8_v850-ta_b8_v850)/1e6
echo "f_b8_v850_mhz = $&f_b8_v850"
meas tran ta_b8_v725 when vd=0 rise=1 td=263n
meas tran tb_b8_v725 when vd=0 rise=37 td=263n
let f_b8_v725=36/(tb_b8_v725-ta_b8_v725)/1e6
echo "f_b8_v725_mhz = $&f_b8_v725"
meas tran ta_b8_v600 when vd=0 rise=1 td=296n
meas tran tb_b8_v600 when vd=0 rise=37 td=296n
let f_b8_v600=36/(tb_b8_v600-ta_b8_v600)/1e6
echo "f_b8_v600_mhz = $&f_b8_v600"
meas tran ta_b8_v475 when vd=0 rise=1 td=329n
meas tran tb_b8_v475 when vd=0 rise=37 td=329n
let f_b8_v475=36/(tb_b8_v475-ta_b8_v475)/1e6
echo "f_b8_v475_mhz = $&f_b8_v475"
meas tran ta_b8_v350 when vd=0 rise=1 td=362n
meas tran tb_b8_v350 when vd=0 rise=37 td=362n
let f_b8_v350=36/(tb_b8_v350-ta_b8_v350)/1e6
echo "f_b8_v350_mhz = $&f_b8_v350"
meas tran ta_b16_v350 when vd=0 rise=1 td=395n
meas tran tb_b16_v350 when vd=0 rise=37 td=395n
let f_b16_v350=36/(tb_b16_v350-ta_b16_v350)/1e6
echo "f_b16_v350_mhz = $&f_b16_v350"
meas tran ta_b16_v475 when vd=0 rise=1 td=428n
meas tran tb_b16_v475 when vd=0 rise=37 td=428n
let f_b16_v475=36/(tb_b16_v475-ta_b16_v475)/1e6
echo "f_b16_v475_mhz = $&f_b16_v475"
meas tran ta_b16_v600 when vd=0 rise=1 td=461n
meas tran tb_b16_v600 when vd=0 rise=37 td=461n
let f_b16_v600=36/(tb_b16_v600-ta_b16_v600)/1e6
echo "f_b16_v600_mhz = $&f_b16_v600"
meas tran ta_b16_v725 when vd=0 rise=1 td=494n
meas tran tb_b16_v725 when vd=0 rise=37 td=494n
let f_b16_v725=36/(tb_b16_v725-ta_b16_v725)/1e6
echo "f_b16_v725_mhz = $&f_b16_v725"
meas tran ta_b16_v850 when vd=0 rise=1 td=527n
meas tran tb_b16_v850 when vd=0 rise=37 td=527n
let f_b16_v850=36/(tb_b16_v850-ta_b16_v850)/1e6
echo "f_b16_v850_mhz = $&f_b16_v850"
meas tran ta_b24_v850 when vd=0 rise=1 td=560n
meas tran tb_b24_v850 when vd=0 rise=37 td=560n
let f_b24_v850=36/(tb_b24_v850-ta_b24_v850)/1e6
echo "f_b24_v850_mhz = $&f_b24_v850"
meas tran ta_b24_v725 when vd=0 rise=1 td=593n
meas tran tb_b24_v725 when vd=0 rise=37 td=593n
let f_b24_v725=36/(tb_b24_v725-ta_b24_v725)/1e6
echo "f_b24_v725_mhz = $&f_b24_v725"
meas tran ta_b24_v600 when vd=0 rise=1 td=626n
meas tran tb_b24_v600 when vd=0 rise=37 td=626n
let f_b24_v600=36/(tb_b24_v600-ta_b24_v600)/1e6
echo "f_b24_v600_mhz = $&f_b24_v600"
meas tran ta_b24_v475 when vd=0 rise=1 td=659n
meas tran tb_b24_v475 when vd=0 rise=37 td=659n
let f_b24_v475=36/(tb_b24_v475-ta_b24_v475)/1e6
echo "f_b24_v475_mhz = $&f_b24_v475"
meas tran ta_b24_v350 when vd=0 rise=1 td=692n
meas tran tb_b24_v350 when vd=0 rise=37 td=692n
let f_b24_v350=36/(tb_b24_v350-ta_b24_v350)/1e6
echo "f_b24_v350_mhz = $&f_b24_v350"
meas tran ta_b31_v350 when vd=0 rise=1 td=725n
meas tran tb_b31_v350 when vd=0 rise=37 td=725n
let f_b31_v350=36/(tb_b31_v350-ta_b31_v350)/1e6
echo "f_b31_v350_mhz = $&f_b31_v350"
meas tran ta_b31_v475 when vd=0 rise=1 td=758n
meas tran tb_b31_v475 when vd=0 rise=37 td=758n
let f_b31_v475=36/(tb_b31_v475-ta_b31_v475)/1e6
echo "f_b31_v475_mhz = $&f_b31_v475"
meas tran ta_b31_v600 when vd=0 rise=1 td=791n
meas tran tb_b31_v600 when vd=0 rise=37 td=791n
let f_b31_v600=36/(tb_b31_v600-ta_b31_v600)/1e6
echo "f_b31_v600_mhz = $&f_b31_v600"
meas tran ta_b31_v725 when vd=0 rise=1 td=824n
meas tran tb_b31_v725 when vd=0 rise=37 td=824n
let f_b31_v725=36/(tb_b31_v725-ta_b31_v725)/1e6
echo "f_b31_v725_mhz = $&f_b31_v725"
meas tran ta_b31_v850 when vd=0 rise=1 td=857n
meas tran tb_b31_v850 when vd=0 rise=37 td=857n
let f_b31_v850=36/(tb_b31_v850-ta_b31_v850)/1e6
echo "f_b31_v850_mhz = $&f_b31_v850"
meas tran vdmax0 max vd from=131n to=139n
meas tran vdmin0 min vd from=131n to=139n
meas tran vcm0 avg v(outp) from=131n to=139n
meas tran iosc0 avg i(Vosc) from=131n to=139n
let amp0=vdmax0-vdmin0
let cm0=vcm0
let ima0=-iosc0*1e3
echo "amp_vpp_b0 = $&amp0"
echo "cm_v_b0 = $&cm0"
echo "iosc_ma_b0 = $&ima0"
meas tran vdmax8 max vd from=296n to=304n
meas tran vdmin8 min vd from=296n to=304n
meas tran vcm8 avg v(outp) from=296n to=304n
meas tran iosc8 avg i(Vosc) from=296n to=304n
let amp8=vdmax8-vdmin8
let cm8=vcm8
let ima8=-iosc8*1e3
echo "amp_vpp_b8 = $&amp8"
echo "cm_v_b8 = $&cm8"
echo "iosc_ma_b8 = $&ima8"
meas tran vdmax16 max vd from=461n to=469n
meas tran vdmin16 min vd from=461n to=469n
meas tran vcm16 avg v(outp) from=461n to=469n
meas tran iosc16 avg i(Vosc) from=461n to=469n
let amp16=vdmax16-vdmin16
let cm16=vcm16
let ima16=-iosc16*1e3
echo "amp_vpp_b16 = $&amp16"
echo "cm_v_b16 = $&cm16"
echo "iosc_ma_b16 = $&ima16"
meas tran vdmax24 max vd from=626n to=634n
meas tran vdmin24 min vd from=626n to=634n
meas tran vcm24 avg v(outp) from=626n to=634n
meas tran iosc24 avg i(Vosc) from=626n to=634n
let amp24=vdmax24-vdmin24
let cm24=vcm24
let ima24=-iosc24*1e3
echo "amp_vpp_b24 = $&amp24"
echo "cm_v_b24 = $&cm24"
echo "iosc_ma_b24 = $&ima24"
meas tran vdmax31 max vd from=791n to=799n
meas tran vdmin31 min vd from=791n to=799n
meas tran vcm31 avg v(outp) from=791n to=799n
meas tran iosc31 avg i(Vosc) from=791n to=799n
let amp31=vdmax31-vdmin31
let cm31=vcm31
let ima31=-iosc31*1e3
echo "amp_vpp_b31 = $&amp31"
echo "cm_v_b31 = $&cm31"
echo "iosc_ma_b31 = $&ima31"
.endc
.end
