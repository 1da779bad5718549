VCO band table, every band at three tuning voltages
* SUPPLIES AND CONTROLS
Vosc vdd_osc 0 dc {vdd_osc}
Vdd vdd 0 dc {vdd}
Vss vss 0 0
* en is high from the operating point, so the bias line starts settled
Ven en_drive 0 dc {vdd}
XBen en en_drive vdd vss sg13g2_buf_2

* TUNING AND BAND SCHEDULE
Vt vtune 0 pwl(0 0.35 390n 0.35 390.1n 0.6 740n 0.6 740.1n {vdd-0.35})
Vb0 b0_drive 0 pwl(0 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd} 210n {vdd} 210.1n 0 220n 0 220.1n {vdd} 230n {vdd} 230.1n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd} 270n {vdd} 270.1n 0 280n 0 280.1n {vdd} 290n {vdd} 290.1n 0 300n 0 300.1n {vdd} 310n {vdd} 310.1n 0 320n 0 320.1n {vdd} 330n {vdd} 330.1n 0 340n 0 340.1n {vdd} 350n {vdd} 350.1n 0 360n 0 360.1n {vdd} 370n {vdd} 370.1n 0 380n 0 380.1n {vdd} 390n {vdd} 390.1n 0 430n 0 430.1n {vdd} 440n {vdd} 440.1n 0 450n 0 450.1n {vdd} 460n {vdd} 460.1n 0 470n 0 470.1n {vdd} 480n {vdd} 480.1n 0 490n 0 490.1n {vdd} 500n {vdd} 500.1n 0 510n 0 510.1n {vdd} 520n {vdd} 520.1n 0 530n 0 530.1n {vdd} 540n {vdd} 540.1n 0 550n 0 550.1n {vdd} 560n {vdd} 560.1n 0 570n 0 570.1n {vdd} 580n {vdd} 580.1n 0 590n 0 590.1n {vdd} 600n {vdd} 600.1n 0 610n 0 610.1n {vdd} 620n {vdd} 620.1n 0 630n 0 630.1n {vdd} 640n {vdd} 640.1n 0 650n 0 650.1n {vdd} 660n {vdd} 660.1n 0 670n 0 670.1n {vdd} 680n {vdd} 680.1n 0 690n 0 690.1n {vdd} 700n {vdd} 700.1n 0 710n 0 710.1n {vdd} 720n {vdd} 720.1n 0 730n 0 730.1n {vdd} 740n {vdd} 740.1n 0 780n 0 780.1n {vdd} 790n {vdd} 790.1n 0 800n 0 800.1n {vdd} 810n {vdd} 810.1n 0 820n 0 820.1n {vdd} 830n {vdd} 830.1n 0 840n 0 840.1n {vdd} 850n {vdd} 850.1n 0 860n 0 860.1n {vdd} 870n {vdd} 870.1n 0 880n 0 880.1n {vdd} 890n {vdd} 890.1n 0 900n 0 900.1n {vdd} 910n {vdd} 910.1n 0 920n 0 920.1n {vdd} 930n {vdd} 930.1n 0 940n 0 940.1n {vdd} 950n {vdd} 950.1n 0 960n 0 960.1n {vdd} 970n {vdd} 970.1n 0 980n 0 980.1n {vdd} 990n {vdd} 990.1n 0 1000n 0 1000.1n {vdd} 1010n {vdd} 1010.1n 0 1020n 0 1020.1n {vdd} 1030n {vdd} 1030.1n 0 1040n 0 1040.1n {vdd} 1050n {vdd} 1050.1n 0 1060n 0 1060.1n {vdd} 1070n {vdd} 1070.1n 0 1080n 0 1080.1n {vdd})
Rb0 b0_drive b0 2k
Vb1 b1_drive 0 pwl(0 0 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 150n {vdd} 150.1n 0 170n 0 170.1n {vdd} 190n {vdd} 190.1n 0 210n 0 210.1n {vdd} 230n {vdd} 230.1n 0 250n 0 250.1n {vdd} 270n {vdd} 270.1n 0 290n 0 290.1n {vdd} 310n {vdd} 310.1n 0 330n 0 330.1n {vdd} 350n {vdd} 350.1n 0 370n 0 370.1n {vdd} 390n {vdd} 390.1n 0 440n 0 440.1n {vdd} 460n {vdd} 460.1n 0 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 560n 0 560.1n {vdd} 580n {vdd} 580.1n 0 600n 0 600.1n {vdd} 620n {vdd} 620.1n 0 640n 0 640.1n {vdd} 660n {vdd} 660.1n 0 680n 0 680.1n {vdd} 700n {vdd} 700.1n 0 720n 0 720.1n {vdd} 740n {vdd} 740.1n 0 790n 0 790.1n {vdd} 810n {vdd} 810.1n 0 830n 0 830.1n {vdd} 850n {vdd} 850.1n 0 870n 0 870.1n {vdd} 890n {vdd} 890.1n 0 910n 0 910.1n {vdd} 930n {vdd} 930.1n 0 950n 0 950.1n {vdd} 970n {vdd} 970.1n 0 990n 0 990.1n {vdd} 1010n {vdd} 1010.1n 0 1030n 0 1030.1n {vdd} 1050n {vdd} 1050.1n 0 1070n 0 1070.1n {vdd})
Rb1 b1_drive b1 2k
Vb2 b2_drive 0 pwl(0 0 110n 0 110.1n {vdd} 150n {vdd} 150.1n 0 190n 0 190.1n {vdd} 230n {vdd} 230.1n 0 270n 0 270.1n {vdd} 310n {vdd} 310.1n 0 350n 0 350.1n {vdd} 390n {vdd} 390.1n 0 460n 0 460.1n {vdd} 500n {vdd} 500.1n 0 540n 0 540.1n {vdd} 580n {vdd} 580.1n 0 620n 0 620.1n {vdd} 660n {vdd} 660.1n 0 700n 0 700.1n {vdd} 740n {vdd} 740.1n 0 810n 0 810.1n {vdd} 850n {vdd} 850.1n 0 890n 0 890.1n {vdd} 930n {vdd} 930.1n 0 970n 0 970.1n {vdd} 1010n {vdd} 1010.1n 0 1050n 0 1050.1n {vdd})
Rb2 b2_drive b2 2k
Vb3 b3_drive 0 pwl(0 0 150n 0 150.1n {vdd} 230n {vdd} 230.1n 0 310n 0 310.1n {vdd} 390n {vdd} 390.1n 0 500n 0 500.1n {vdd} 580n {vdd} 580.1n 0 660n 0 660.1n {vdd} 740n {vdd} 740.1n 0 850n 0 850.1n {vdd} 930n {vdd} 930.1n 0 1010n 0 1010.1n {vdd})
Rb3 b3_drive b3 2k
Vb4 b4_drive 0 pwl(0 0 230n 0 230.1n {vdd} 390n {vdd} 390.1n 0 580n 0 580.1n {vdd} 740n {vdd} 740.1n 0 930n 0 930.1n {vdd})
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

.tran 4p 1090n 0 4p
.option method=trap
.control
run
rusage all
let vd=v(outp)-v(outn)
meas tran ta_b0_v350 when vd=0 rise=1 td=73n
meas tran tb_b0_v350 when vd=0 rise=31 td=73n
let f_b0_v350=30/(tb_b0_v350-ta_b0_v350)/1e6
echo "f_b0_v350_mhz = $&f_b0_v350"
meas tran ta_b1_v350 when vd=0 rise=1 td=83n
meas tran tb_b1_v350 when vd=0 rise=31 td=83n
let f_b1_v350=30/(tb_b1_v350-ta_b1_v350)/1e6
echo "f_b1_v350_mhz = $&f_b1_v350"
meas tran ta_b2_v350 when vd=0 rise=1 td=93n
meas tran tb_b2_v350 when vd=0 rise=31 td=93n
let f_b2_v350=30/(tb_b2_v350-ta_b2_v350)/1e6
echo "f_b2_v350_mhz = $&f_b2_v350"
meas tran ta_b3_v350 when vd=0 rise=1 td=103n
meas tran tb_b3_v350 when vd=0 rise=31 td=103n
let f_b3_v350=30/(tb_b3_v350-ta_b3_v350)/1e6
echo "f_b3_v350_mhz = $&f_b3_v350"
meas tran ta_b4_v350 when vd=0 rise=1 td=113n
meas tran tb_b4_v350 when vd=0 rise=31 td=113n
let f_b4_v350=30/(tb_b4_v350-ta_b4_v350)/1e6
echo "f_b4_v350_mhz = $&f_b4_v350"
meas tran ta_b5_v350 when vd=0 rise=1 td=123n
meas tran tb_b5_v350 when vd=0 rise=31 td=123n
let f_b5_v350=30/(tb_b5_v350-ta_b5_v350)/1e6
echo "f_b5_v350_mhz = $&f_b5_v350"
meas tran ta_b6_v350 when vd=0 rise=1 td=133n
meas tran tb_b6_v350 when vd=0 rise=31 td=133n
let f_b6_v350=30/(tb_b6_v350-ta_b6_v350)/1e6
echo "f_b6_v350_mhz = $&f_b6_v350"
meas tran ta_b7_v350 when vd=0 rise=1 td=143n
meas tran tb_b7_v350 when vd=0 rise=31 td=143n
let f_b7_v350=30/(tb_b7_v350-ta_b7_v350)/1e6
echo "f_b7_v350_mhz = $&f_b7_v350"
meas tran ta_b8_v350 when vd=0 rise=1 td=153n
meas tran tb_b8_v350 when vd=0 rise=31 td=153n
let f_b8_v350=30/(tb_b8_v350-ta_b8_v350)/1e6
echo "f_b8_v350_mhz = $&f_b8_v350"
meas tran ta_b9_v350 when vd=0 rise=1 td=163n
meas tran tb_b9_v350 when vd=0 rise=31 td=163n
let f_b9_v350=30/(tb_b9_v350-ta_b9_v350)/1e6
echo "f_b9_v350_mhz = $&f_b9_v350"
meas tran ta_b10_v350 when vd=0 rise=1 td=173n
meas tran tb_b10_v350 when vd=0 rise=31 td=173n
let f_b10_v350=30/(tb_b10_v350-ta_b10_v350)/1e6
echo "f_b10_v350_mhz = $&f_b10_v350"
meas tran ta_b11_v350 when vd=0 rise=1 td=183n
meas tran tb_b11_v350 when vd=0 rise=31 td=183n
let f_b11_v350=30/(tb_b11_v350-ta_b11_v350)/1e6
echo "f_b11_v350_mhz = $&f_b11_v350"
meas tran ta_b12_v350 when vd=0 rise=1 td=193n
meas tran tb_b12_v350 when vd=0 rise=31 td=193n
let f_b12_v350=30/(tb_b12_v350-ta_b12_v350)/1e6
echo "f_b12_v350_mhz = $&f_b12_v350"
meas tran ta_b13_v350 when vd=0 rise=1 td=203n
meas tran tb_b13_v350 when vd=0 rise=31 td=203n
let f_b13_v350=30/(tb_b13_v350-ta_b13_v350)/1e6
echo "f_b13_v350_mhz = $&f_b13_v350"
meas tran ta_b14_v350 when vd=0 rise=1 td=213n
meas tran tb_b14_v350 when vd=0 rise=31 td=213n
let f_b14_v350=30/(tb_b14_v350-ta_b14_v350)/1e6
echo "f_b14_v350_mhz = $&f_b14_v350"
meas tran ta_b15_v350 when vd=0 rise=1 td=223n
meas tran tb_b15_v350 when vd=0 rise=31 td=223n
let f_b15_v350=30/(tb_b15_v350-ta_b15_v350)/1e6
echo "f_b15_v350_mhz = $&f_b15_v350"
meas tran ta_b16_v350 when vd=0 rise=1 td=233n
meas tran tb_b16_v350 when vd=0 rise=31 td=233n
let f_b16_v350=30/(tb_b16_v350-ta_b16_v350)/1e6
echo "f_b16_v350_mhz = $&f_b16_v350"
meas tran ta_b17_v350 when vd=0 rise=1 td=243n
meas tran tb_b17_v350 when vd=0 rise=31 td=243n
let f_b17_v350=30/(tb_b17_v350-ta_b17_v350)/1e6
echo "f_b17_v350_mhz = $&f_b17_v350"
meas tran ta_b18_v350 when vd=0 rise=1 td=253n
meas tran tb_b18_v350 when vd=0 rise=31 td=253n
let f_b18_v350=30/(tb_b18_v350-ta_b18_v350)/1e6
echo "f_b18_v350_mhz = $&f_b18_v350"
meas tran ta_b19_v350 when vd=0 rise=1 td=263n
meas tran tb_b19_v350 when vd=0 rise=31 td=263n
let f_b19_v350=30/(tb_b19_v350-ta_b19_v350)/1e6
echo "f_b19_v350_mhz = $&f_b19_v350"
meas tran ta_b20_v350 when vd=0 rise=1 td=273n
meas tran tb_b20_v350 when vd=0 rise=31 td=273n
let f_b20_v350=30/(tb_b20_v350-ta_b20_v350)/1e6
echo "f_b20_v350_mhz = $&f_b20_v350"
meas tran ta_b21_v350 when vd=0 rise=1 td=283n
meas tran tb_b21_v350 when vd=0 rise=31 td=283n
let f_b21_v350=30/(tb_b21_v350-ta_b21_v350)/1e6
echo "f_b21_v350_mhz = $&f_b21_v350"
meas tran ta_b22_v350 when vd=0 rise=1 td=293n
meas tran tb_b22_v350 when vd=0 rise=31 td=293n
let f_b22_v350=30/(tb_b22_v350-ta_b22_v350)/1e6
echo "f_b22_v350_mhz = $&f_b22_v350"
meas tran ta_b23_v350 when vd=0 rise=1 td=303n
meas tran tb_b23_v350 when vd=0 rise=31 td=303n
let f_b23_v350=30/(tb_b23_v350-ta_b23_v350)/1e6
echo "f_b23_v350_mhz = $&f_b23_v350"
meas tran ta_b24_v350 when vd=0 rise=1 td=313n
meas tran tb_b24_v350 when vd=0 rise=31 td=313n
let f_b24_v350=30/(tb_b24_v350-ta_b24_v350)/1e6
echo "f_b24_v350_mhz = $&f_b24_v350"
meas tran ta_b25_v350 when vd=0 rise=1 td=323n
meas tran tb_b25_v350 when vd=0 rise=31 td=323n
let f_b25_v350=30/(tb_b25_v350-ta_b25_v350)/1e6
echo "f_b25_v350_mhz = $&f_b25_v350"
meas tran ta_b26_v350 when vd=0 rise=1 td=333n
meas tran tb_b26_v350 when vd=0 rise=31 td=333n
let f_b26_v350=30/(tb_b26_v350-ta_b26_v350)/1e6
echo "f_b26_v350_mhz = $&f_b26_v350"
meas tran ta_b27_v350 when vd=0 rise=1 td=343n
meas tran tb_b27_v350 when vd=0 rise=31 td=343n
let f_b27_v350=30/(tb_b27_v350-ta_b27_v350)/1e6
echo "f_b27_v350_mhz = $&f_b27_v350"
meas tran ta_b28_v350 when vd=0 rise=1 td=353n
meas tran tb_b28_v350 when vd=0 rise=31 td=353n
let f_b28_v350=30/(tb_b28_v350-ta_b28_v350)/1e6
echo "f_b28_v350_mhz = $&f_b28_v350"
meas tran ta_b29_v350 when vd=0 rise=1 td=363n
meas tran tb_b29_v350 when vd=0 rise=31 td=363n
let f_b29_v350=30/(tb_b29_v350-ta_b29_v350)/1e6
echo "f_b29_v350_mhz = $&f_b29_v350"
meas tran ta_b30_v350 when vd=0 rise=1 td=373n
meas tran tb_b30_v350 when vd=0 rise=31 td=373n
let f_b30_v350=30/(tb_b30_v350-ta_b30_v350)/1e6
echo "f_b30_v350_mhz = $&f_b30_v350"
meas tran ta_b31_v350 when vd=0 rise=1 td=383n
meas tran tb_b31_v350 when vd=0 rise=31 td=383n
let f_b31_v350=30/(tb_b31_v350-ta_b31_v350)/1e6
echo "f_b31_v350_mhz = $&f_b31_v350"
meas tran ta_b0_v600 when vd=0 rise=1 td=423n
meas tran tb_b0_v600 when vd=0 rise=31 td=423n
let f_b0_v600=30/(tb_b0_v600-ta_b0_v600)/1e6
echo "f_b0_v600_mhz = $&f_b0_v600"
meas tran ta_b1_v600 when vd=0 rise=1 td=433n
meas tran tb_b1_v600 when vd=0 rise=31 td=433n
let f_b1_v600=30/(tb_b1_v600-ta_b1_v600)/1e6
echo "f_b1_v600_mhz = $&f_b1_v600"
meas tran ta_b2_v600 when vd=0 rise=1 td=443n
meas tran tb_b2_v600 when vd=0 rise=31 td=443n
let f_b2_v600=30/(tb_b2_v600-ta_b2_v600)/1e6
echo "f_b2_v600_mhz = $&f_b2_v600"
meas tran ta_b3_v600 when vd=0 rise=1 td=453n
meas tran tb_b3_v600 when vd=0 rise=31 td=453n
let f_b3_v600=30/(tb_b3_v600-ta_b3_v600)/1e6
echo "f_b3_v600_mhz = $&f_b3_v600"
meas tran ta_b4_v600 when vd=0 rise=1 td=463n
meas tran tb_b4_v600 when vd=0 rise=31 td=463n
let f_b4_v600=30/(tb_b4_v600-ta_b4_v600)/1e6
echo "f_b4_v600_mhz = $&f_b4_v600"
meas tran ta_b5_v600 when vd=0 rise=1 td=473n
meas tran tb_b5_v600 when vd=0 rise=31 td=473n
let f_b5_v600=30/(tb_b5_v600-ta_b5_v600)/1e6
echo "f_b5_v600_mhz = $&f_b5_v600"
meas tran ta_b6_v600 when vd=0 rise=1 td=483n
meas tran tb_b6_v600 when vd=0 rise=31 td=483n
let f_b6_v600=30/(tb_b6_v600-ta_b6_v600)/1e6
echo "f_b6_v600_mhz = $&f_b6_v600"
meas tran ta_b7_v600 when vd=0 rise=1 td=493n
meas tran tb_b7_v600 when vd=0 rise=31 td=493n
let f_b7_v600=30/(tb_b7_v600-ta_b7_v600)/1e6
echo "f_b7_v600_mhz = $&f_b7_v600"
meas tran ta_b8_v600 when vd=0 rise=1 td=503n
meas tran tb_b8_v600 when vd=0 rise=31 td=503n
let f_b8_v600=30/(tb_b8_v600-ta_b8_v600)/1e6
echo "f_b8_v600_mhz = $&f_b8_v600"
meas tran ta_b9_v600 when vd=0 rise=1 td=513n
meas tran tb_b9_v600 when vd=0 rise=31 td=513n
let f_b9_v600=30/(tb_b9_v600-ta_b9_v600)/1e6
echo "f_b9_v600_mhz = $&f_b9_v600"
meas tran ta_b10_v600 when vd=0 rise=1 td=523n
meas tran tb_b10_v600 when vd=0 rise=31 td=523n
let f_b10_v600=30/(tb_b10_v600-ta_b10_v600)/1e6
echo "f_b10_v600_mhz = $&f_b10_v600"
meas tran ta_b11_v600 when vd=0 rise=1 td=533n
meas tran tb_b11_v600 when vd=0 rise=31 td=533n
let f_b11_v600=30/(tb_b11_v600-ta_b11_v600)/1e6
echo "f_b11_v600_mhz = $&f_b11_v600"
meas tran ta_b12_v600 when vd=0 rise=1 td=543n
meas tran tb_b12_v600 when vd=0 rise=31 td=543n
let f_b12_v600=30/(tb_b12_v600-ta_b12_v600)/1e6
echo "f_b12_v600_mhz = $&f_b12_v600"
meas tran ta_b13_v600 when vd=0 rise=1 td=553n
meas tran tb_b13_v600 when vd=0 rise=31 td=553n
let f_b13_v600=30/(tb_b13_v600-ta_b13_v600)/1e6
echo "f_b13_v600_mhz = $&f_b13_v600"
meas tran ta_b14_v600 when vd=0 rise=1 td=563n
meas tran tb_b14_v600 when vd=0 rise=31 td=563n
let f_b14_v600=30/(tb_b14_v600-ta_b14_v600)/1e6
echo "f_b14_v600_mhz = $&f_b14_v600"
meas tran ta_b15_v600 when vd=0 rise=1 td=573n
meas tran tb_b15_v600 when vd=0 rise=31 td=573n
let f_b15_v600=30/(tb_b15_v600-ta_b15_v600)/1e6
echo "f_b15_v600_mhz = $&f_b15_v600"
meas tran ta_b16_v600 when vd=0 rise=1 td=583n
meas tran tb_b16_v600 when vd=0 rise=31 td=583n
let f_b16_v600=30/(tb_b16_v600-ta_b16_v600)/1e6
echo "f_b16_v600_mhz = $&f_b16_v600"
meas tran ta_b17_v600 when vd=0 rise=1 td=593n
meas tran tb_b17_v600 when vd=0 rise=31 td=593n
let f_b17_v600=30/(tb_b17_v600-ta_b17_v600)/1e6
echo "f_b17_v600_mhz = $&f_b17_v600"
meas tran ta_b18_v600 when vd=0 rise=1 td=603n
meas tran tb_b18_v600 when vd=0 rise=31 td=603n
let f_b18_v600=30/(tb_b18_v600-ta_b18_v600)/1e6
echo "f_b18_v600_mhz = $&f_b18_v600"
meas tran ta_b19_v600 when vd=0 rise=1 td=613n
meas tran tb_b19_v600 when vd=0 rise=31 td=613n
let f_b19_v600=30/(tb_b19_v600-ta_b19_v600)/1e6
echo "f_b19_v600_mhz = $&f_b19_v600"
meas tran ta_b20_v600 when vd=0 rise=1 td=623n
meas tran tb_b20_v600 when vd=0 rise=31 td=623n
let f_b20_v600=30/(tb_b20_v600-ta_b20_v600)/1e6
echo "f_b20_v600_mhz = $&f_b20_v600"
meas tran ta_b21_v600 when vd=0 rise=1 td=633n
meas tran tb_b21_v600 when vd=0 rise=31 td=633n
let f_b21_v600=30/(tb_b21_v600-ta_b21_v600)/1e6
echo "f_b21_v600_mhz = $&f_b21_v600"
meas tran ta_b22_v600 when vd=0 rise=1 td=643n
meas tran tb_b22_v600 when vd=0 rise=31 td=643n
let f_b22_v600=30/(tb_b22_v600-ta_b22_v600)/1e6
echo "f_b22_v600_mhz = $&f_b22_v600"
meas tran ta_b23_v600 when vd=0 rise=1 td=653n
meas tran tb_b23_v600 when vd=0 rise=31 td=653n
let f_b23_v600=30/(tb_b23_v600-ta_b23_v600)/1e6
echo "f_b23_v600_mhz = $&f_b23_v600"
meas tran ta_b24_v600 when vd=0 rise=1 td=663n
meas tran tb_b24_v600 when vd=0 rise=31 td=663n
let f_b24_v600=30/(tb_b24_v600-ta_b24_v600)/1e6
echo "f_b24_v600_mhz = $&f_b24_v600"
meas tran ta_b25_v600 when vd=0 rise=1 td=673n
meas tran tb_b25_v600 when vd=0 rise=31 td=673n
let f_b25_v600=30/(tb_b25_v600-ta_b25_v600)/1e6
echo "f_b25_v600_mhz = $&f_b25_v600"
meas tran ta_b26_v600 when vd=0 rise=1 td=683n
meas tran tb_b26_v600 when vd=0 rise=31 td=683n
let f_b26_v600=30/(tb_b26_v600-ta_b26_v600)/1e6
echo "f_b26_v600_mhz = $&f_b26_v600"
meas tran ta_b27_v600 when vd=0 rise=1 td=693n
meas tran tb_b27_v600 when vd=0 rise=31 td=693n
let f_b27_v600=30/(tb_b27_v600-ta_b27_v600)/1e6
echo "f_b27_v600_mhz = $&f_b27_v600"
meas tran ta_b28_v600 when vd=0 rise=1 td=703n
meas tran tb_b28_v600 when vd=0 rise=31 td=703n
let f_b28_v600=30/(tb_b28_v600-ta_b28_v600)/1e6
echo "f_b28_v600_mhz = $&f_b28_v600"
meas tran ta_b29_v600 when vd=0 rise=1 td=713n
meas tran tb_b29_v600 when vd=0 rise=31 td=713n
let f_b29_v600=30/(tb_b29_v600-ta_b29_v600)/1e6
echo "f_b29_v600_mhz = $&f_b29_v600"
meas tran ta_b30_v600 when vd=0 rise=1 td=723n
meas tran tb_b30_v600 when vd=0 rise=31 td=723n
let f_b30_v600=30/(tb_b30_v600-ta_b30_v600)/1e6
echo "f_b30_v600_mhz = $&f_b30_v600"
meas tran ta_b31_v600 when vd=0 rise=1 td=733n
meas tran tb_b31_v600 when vd=0 rise=31 td=733n
let f_b31_v600=30/(tb_b31_v600-ta_b31_v600)/1e6
echo "f_b31_v600_mhz = $&f_b31_v600"
meas tran ta_b0_vtop when vd=0 rise=1 td=773n
meas tran tb_b0_vtop when vd=0 rise=31 td=773n
let f_b0_vtop=30/(tb_b0_vtop-ta_b0_vtop)/1e6
echo "f_b0_vtop_mhz = $&f_b0_vtop"
meas tran ta_b1_vtop when vd=0 rise=1 td=783n
meas tran tb_b1_vtop when vd=0 rise=31 td=783n
let f_b1_vtop=30/(tb_b1_vtop-ta_b1_vtop)/1e6
echo "f_b1_vtop_mhz = $&f_b1_vtop"
meas tran ta_b2_vtop when vd=0 rise=1 td=793n
meas tran tb_b2_vtop when vd=0 rise=31 td=793n
let f_b2_vtop=30/(tb_b2_vtop-ta_b2_vtop)/1e6
echo "f_b2_vtop_mhz = $&f_b2_vtop"
meas tran ta_b3_vtop when vd=0 rise=1 td=803n
meas tran tb_b3_vtop when vd=0 rise=31 td=803n
let f_b3_vtop=30/(tb_b3_vtop-ta_b3_vtop)/1e6
echo "f_b3_vtop_mhz = $&f_b3_vtop"
meas tran ta_b4_vtop when vd=0 rise=1 td=813n
meas tran tb_b4_vtop when vd=0 rise=31 td=813n
let f_b4_vtop=30/(tb_b4_vtop-ta_b4_vtop)/1e6
echo "f_b4_vtop_mhz = $&f_b4_vtop"
meas tran ta_b5_vtop when vd=0 rise=1 td=823n
meas tran tb_b5_vtop when vd=0 rise=31 td=823n
let f_b5_vtop=30/(tb_b5_vtop-ta_b5_vtop)/1e6
echo "f_b5_vtop_mhz = $&f_b5_vtop"
meas tran ta_b6_vtop when vd=0 rise=1 td=833n
meas tran tb_b6_vtop when vd=0 rise=31 td=833n
let f_b6_vtop=30/(tb_b6_vtop-ta_b6_vtop)/1e6
echo "f_b6_vtop_mhz = $&f_b6_vtop"
meas tran ta_b7_vtop when vd=0 rise=1 td=843n
meas tran tb_b7_vtop when vd=0 rise=31 td=843n
let f_b7_vtop=30/(tb_b7_vtop-ta_b7_vtop)/1e6
echo "f_b7_vtop_mhz = $&f_b7_vtop"
meas tran ta_b8_vtop when vd=0 rise=1 td=853n
meas tran tb_b8_vtop when vd=0 rise=31 td=853n
let f_b8_vtop=30/(tb_b8_vtop-ta_b8_vtop)/1e6
echo "f_b8_vtop_mhz = $&f_b8_vtop"
meas tran ta_b9_vtop when vd=0 rise=1 td=863n
meas tran tb_b9_vtop when vd=0 rise=31 td=863n
let f_b9_vtop=30/(tb_b9_vtop-ta_b9_vtop)/1e6
echo "f_b9_vtop_mhz = $&f_b9_vtop"
meas tran ta_b10_vtop when vd=0 rise=1 td=873n
meas tran tb_b10_vtop when vd=0 rise=31 td=873n
let f_b10_vtop=30/(tb_b10_vtop-ta_b10_vtop)/1e6
echo "f_b10_vtop_mhz = $&f_b10_vtop"
meas tran ta_b11_vtop when vd=0 rise=1 td=883n
meas tran tb_b11_vtop when vd=0 rise=31 td=883n
let f_b11_vtop=30/(tb_b11_vtop-ta_b11_vtop)/1e6
echo "f_b11_vtop_mhz = $&f_b11_vtop"
meas tran ta_b12_vtop when vd=0 rise=1 td=893n
meas tran tb_b12_vtop when vd=0 rise=31 td=893n
let f_b12_vtop=30/(tb_b12_vtop-ta_b12_vtop)/1e6
echo "f_b12_vtop_mhz = $&f_b12_vtop"
meas tran ta_b13_vtop when vd=0 rise=1 td=903n
meas tran tb_b13_vtop when vd=0 rise=31 td=903n
let f_b13_vtop=30/(tb_b13_vtop-ta_b13_vtop)/1e6
echo "f_b13_vtop_mhz = $&f_b13_vtop"
meas tran ta_b14_vtop when vd=0 rise=1 td=913n
meas tran tb_b14_vtop when vd=0 rise=31 td=913n
let f_b14_vtop=30/(tb_b14_vtop-ta_b14_vtop)/1e6
echo "f_b14_vtop_mhz = $&f_b14_vtop"
meas tran ta_b15_vtop when vd=0 rise=1 td=923n
meas tran tb_b15_vtop when vd=0 rise=31 td=923n
let f_b15_vtop=30/(tb_b15_vtop-ta_b15_vtop)/1e6
echo "f_b15_vtop_mhz = $&f_b15_vtop"
meas tran ta_b16_vtop when vd=0 rise=1 td=933n
meas tran tb_b16_vtop when vd=0 rise=31 td=933n
let f_b16_vtop=30/(tb_b16_vtop-ta_b16_vtop)/1e6
echo "f_b16_vtop_mhz = $&f_b16_vtop"
meas tran ta_b17_vtop when vd=0 rise=1 td=943n
meas tran tb_b17_vtop when vd=0 rise=31 td=943n
let f_b17_vtop=30/(tb_b17_vtop-ta_b17_vtop)/1e6
echo "f_b17_vtop_mhz = $&f_b17_vtop"
meas tran ta_b18_vtop when vd=0 rise=1 td=953n
meas tran tb_b18_vtop when vd=0 rise=31 td=953n
let f_b18_vtop=30/(tb_b18_vtop-ta_b18_vtop)/1e6
echo "f_b18_vtop_mhz = $&f_b18_vtop"
meas tran ta_b19_vtop when vd=0 rise=1 td=963n
meas tran tb_b19_vtop when vd=0 rise=31 td=963n
let f_b19_vtop=30/(tb_b19_vtop-ta_b19_vtop)/1e6
echo "f_b19_vtop_mhz = $&f_b19_vtop"
meas tran ta_b20_vtop when vd=0 rise=1 td=973n
meas tran tb_b20_vtop when vd=0 rise=31 td=973n
let f_b20_vtop=30/(tb_b20_vtop-ta_b20_vtop)/1e6
echo "f_b20_vtop_mhz = $&f_b20_vtop"
meas tran ta_b21_vtop when vd=0 rise=1 td=983n
meas tran tb_b21_vtop when vd=0 rise=31 td=983n
let f_b21_vtop=30/(tb_b21_vtop-ta_b21_vtop)/1e6
echo "f_b21_vtop_mhz = $&f_b21_vtop"
meas tran ta_b22_vtop when vd=0 rise=1 td=993n
meas tran tb_b22_vtop when vd=0 rise=31 td=993n
let f_b22_vtop=30/(tb_b22_vtop-ta_b22_vtop)/1e6
echo "f_b22_vtop_mhz = $&f_b22_vtop"
meas tran ta_b23_vtop when vd=0 rise=1 td=1003n
meas tran tb_b23_vtop when vd=0 rise=31 td=1003n
let f_b23_vtop=30/(tb_b23_vtop-ta_b23_vtop)/1e6
echo "f_b23_vtop_mhz = $&f_b23_vtop"
meas tran ta_b24_vtop when vd=0 rise=1 td=1013n
meas tran tb_b24_vtop when vd=0 rise=31 td=1013n
let f_b24_vtop=30/(tb_b24_vtop-ta_b24_vtop)/1e6
echo "f_b24_vtop_mhz = $&f_b24_vtop"
meas tran ta_b25_vtop when vd=0 rise=1 td=1023n
meas tran tb_b25_vtop when vd=0 rise=31 td=1023n
let f_b25_vtop=30/(tb_b25_vtop-ta_b25_vtop)/1e6
echo "f_b25_vtop_mhz = $&f_b25_vtop"
meas tran ta_b26_vtop when vd=0 rise=1 td=1033n
meas tran tb_b26_vtop when vd=0 rise=31 td=1033n
let f_b26_vtop=30/(tb_b26_vtop-ta_b26_vtop)/1e6
echo "f_b26_vtop_mhz = $&f_b26_vtop"
meas tran ta_b27_vtop when vd=0 rise=1 td=1043n
meas tran tb_b27_vtop when vd=0 rise=31 td=1043n
let f_b27_vtop=30/(tb_b27_vtop-ta_b27_vtop)/1e6
echo "f_b27_vtop_mhz = $&f_b27_vtop"
meas tran ta_b28_vtop when vd=0 rise=1 td=1053n
meas tran tb_b28_vtop when vd=0 rise=31 td=1053n
let f_b28_vtop=30/(tb_b28_vtop-ta_b28_vtop)/1e6
echo "f_b28_vtop_mhz = $&f_b28_vtop"
meas tran ta_b29_vtop when vd=0 rise=1 td=1063n
meas tran tb_b29_vtop when vd=0 rise=31 td=1063n
let f_b29_vtop=30/(tb_b29_vtop-ta_b29_vtop)/1e6
echo "f_b29_vtop_mhz = $&f_b29_vtop"
meas tran ta_b30_vtop when vd=0 rise=1 td=1073n
meas tran tb_b30_vtop when vd=0 rise=31 td=1073n
let f_b30_vtop=30/(tb_b30_vtop-ta_b30_vtop)/1e6
echo "f_b30_vtop_mhz = $&f_b30_vtop"
meas tran ta_b31_vtop when vd=0 rise=1 td=1083n
meas tran tb_b31_vtop when vd=0 rise=31 td=1083n
let f_b31_vtop=30/(tb_b31_vtop-ta_b31_vtop)/1e6
echo "f_b31_vtop_mhz = $&f_b31_vtop"
.endc
.end
