Oscillator tuning curve of one band at nine tuning voltages
.param band=16 dwell=25n count=24 maxstep=4p
.param b4={floor(band/16)-2*floor(band/32)} b3={floor(band/8)-2*floor(band/16)}
+ b2={floor(band/4)-2*floor(band/8)} b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
.param vlow=0.35 vstep={(vdd-0.7)/8}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddo vdd_osc 0 {vdd_osc}
Iref vdd iref 10u
Rref_sh vdd iref 100meg
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias

* CONTROLS
* en and the band bits come through 2 kohm; vtune steps up the window.
Ven en_s 0 {vdd}
Ren en_s en 2k
Vb4 b4_s 0 {b4*vdd}
Rb4 b4_s b4 2k
Vb3 b3_s 0 {b3*vdd}
Rb3 b3_s b3 2k
Vb2 b2_s 0 {b2*vdd}
Rb2 b2_s b2 2k
Vb1 b1_s 0 {b1*vdd}
Rb1 b1_s b1 2k
Vb0 b0_s 0 {b0*vdd}
Rb0 b0_s b0 2k
Vt vt_s 0 pwl(0 {vlow} {dwell*2} {vlow} {dwell*2+0.5n} {vlow+vstep} {dwell*3} {vlow+vstep}
+ {dwell*3+0.5n} {vlow+2*vstep} {dwell*4} {vlow+2*vstep} {dwell*4+0.5n} {vlow+3*vstep} {dwell*5} {vlow+3*vstep}
+ {dwell*5+0.5n} {vlow+4*vstep} {dwell*6} {vlow+4*vstep} {dwell*6+0.5n} {vlow+5*vstep} {dwell*7} {vlow+5*vstep}
+ {dwell*7+0.5n} {vlow+6*vstep} {dwell*8} {vlow+6*vstep} {dwell*8+0.5n} {vlow+7*vstep} {dwell*9} {vlow+7*vstep}
+ {dwell*9+0.5n} {vlow+8*vstep})
Rt vt_s vtune 1k
Cwvt vtune 0 20f

* OSCILLATOR, COIL AND DIVIDER
Bvd vd 0 v=v(outp)-v(outn)
Ikick 0 outp pulse(0 200u 0.2n 20p 20p 50p 1)
Xv outp outn vtune b4 b3 b2 b1 b0 en ib_vco vb_vco vdd_osc vdd 0 tq_vco
Xl outp outn vdd_osc tq_coil
Cwp outp 0 30f
Cwn outn 0 30f
Xd outp outn ip in qp qn 0 0 0 0 0 ib_div vdd 0 tq_div2
Cip ip 0 5f
Cin in 0 5f
Cqp qp 0 5f
Cqn qn 0 5f

* TUNING VOLTAGES
* point k sits at vlow + k*vstep, read over the last count cycles of its dwell
.meas tran ta0 when v(vd)=0 rise=1 td={dwell*2-count*205p}
.meas tran tb0 when v(vd)=0 rise={count} td={dwell*2-count*205p}
.meas tran f0_mhz param='(count-1)/(tb0-ta0)/1e6'
.meas tran ta1 when v(vd)=0 rise=1 td={dwell*3-count*205p}
.meas tran tb1 when v(vd)=0 rise={count} td={dwell*3-count*205p}
.meas tran f1_mhz param='(count-1)/(tb1-ta1)/1e6'
.meas tran ta2 when v(vd)=0 rise=1 td={dwell*4-count*205p}
.meas tran tb2 when v(vd)=0 rise={count} td={dwell*4-count*205p}
.meas tran f2_mhz param='(count-1)/(tb2-ta2)/1e6'
.meas tran ta3 when v(vd)=0 rise=1 td={dwell*5-count*205p}
.meas tran tb3 when v(vd)=0 rise={count} td={dwell*5-count*205p}
.meas tran f3_mhz param='(count-1)/(tb3-ta3)/1e6'
.meas tran ta4 when v(vd)=0 rise=1 td={dwell*6-count*205p}
.meas tran tb4 when v(vd)=0 rise={count} td={dwell*6-count*205p}
.meas tran f4_mhz param='(count-1)/(tb4-ta4)/1e6'
.meas tran ta5 when v(vd)=0 rise=1 td={dwell*7-count*205p}
.meas tran tb5 when v(vd)=0 rise={count} td={dwell*7-count*205p}
.meas tran f5_mhz param='(count-1)/(tb5-ta5)/1e6'
.meas tran ta6 when v(vd)=0 rise=1 td={dwell*8-count*205p}
.meas tran tb6 when v(vd)=0 rise={count} td={dwell*8-count*205p}
.meas tran f6_mhz param='(count-1)/(tb6-ta6)/1e6'
.meas tran ta7 when v(vd)=0 rise=1 td={dwell*9-count*205p}
.meas tran tb7 when v(vd)=0 rise={count} td={dwell*9-count*205p}
.meas tran f7_mhz param='(count-1)/(tb7-ta7)/1e6'
.meas tran ta8 when v(vd)=0 rise=1 td={dwell*10-count*205p}
.meas tran tb8 when v(vd)=0 rise={count} td={dwell*10-count*205p}
.meas tran f8_mhz param='(count-1)/(tb8-ta8)/1e6'
.meas tran vmax max v(vd) from={dwell} to={dwell*2}
.meas tran vmin min v(vd) from={dwell} to={dwell*2}
.meas tran amp_vpp param='vmax-vmin'
.meas tran ivdd avg i(vddo) from={dwell} to={dwell*2}
.meas tran iosc_ma param='-ivdd*1e3'

.options method=trap
.tran {maxstep} {dwell*10+1n} 0 {maxstep}
.end
