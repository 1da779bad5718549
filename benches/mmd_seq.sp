tq_mmd held and changing moduli, p stepped right after each div edge

.param fck=2.8e9
.param cm={vdd-0.3} amp=0.15
.csparam fck={fck}

.include $ROOT/cells/top/tq_mmd.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Rib vdd ib 100meg
Xib ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CML CLOCK through the divide-by-two's load resistance
* It starts at a peak. Started at the crossing, the latches sit half clocked and the operating
* point needed source stepping at fast.
Vckp ckp_s 0 SIN({cm} {amp} {fck} 0 0 90)
Vckn ckn_s 0 SIN({cm} {amp} {fck} 0 0 270)
Rckp ckp_s ckp 400
Rckn ckn_s ckn 400
Cwckp ckp 0 20f
Cwckn ckn 0 20f

* MODULUS
* A state machine clocked by div steps p right after each div edge, as the MASH does, and the MMD
* uses it for the period after the next edge. Its file lists the moduli.
Adiv [div zero] [div_clock zero_bit] div_bridge
.model div_bridge adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
Vzero zero 0 0
Aseq [zero_bit] div_clock zero_bit [p3_bit p2_bit p1_bit p0_bit] moduli
.model moduli d_state(clk_delay=20p reset_delay=20p state_file="$ROOT/benches/mmd_seq.states" reset_state=0)
Ap [p3_bit p2_bit p1_bit p0_bit] [p3_s p2_s p1_s p0_s] p_bridge
.model p_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
Xbp3 p3 p3_s vdd 0 sg13g2_buf_1
Xbp2 p2 p2_s vdd 0 sg13g2_buf_1
Xbp1 p1 p1_s vdd 0 sg13g2_buf_1
Xbp0 p0 p0_s vdd 0 sg13g2_buf_1
Cwp3 p3 0 20f
Cwp2 p2 0 20f
Cwp1 p1 0 20f
Cwp0 p0 0 20f

Xmmd ckp ckn p3 p2 p1 p0 div ib vdd 0 tq_mmd
Cwdiv div 0 20f

.control
* 1 Gohm shunts let the operating point settle the floating dynamic nodes
option rshunt=1e9

* XSPICE sets trtol to 1, which triples the time points
set xtrtol=7
let stop = 660 / fck + 16e-9
let max_step = 0.02 / fck
tran 4p $&stop 0 $&max_step
rusage all

* DIVIDED PERIODS against the schedule
* The first three div edges end the start-up periods of 24, and the listed moduli start at edge 4.
compose moduli values 24 24 16 16 20 20 23 23 24 24 27 27 31 31 23 27 20 24 26 21 16 31 22 25
let edges = vector(25)
let k = 0
foreach rise 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28
  meas tran tdiv when v(div)=0.6 rise=$rise
  let edges[k] = tdiv
  let k = k + 1
end
let periods = (edges[1,24] - edges[0,23]) * fck
let period_error = vecmax(abs(periods - moduli))
let wrong = abs(periods - moduli) gt 0.25
let count_errors = mean(wrong) * length(wrong)
let k = 0
while k < 24
  let period = periods[k]
  echo "period $&k: $&period"
  let k = k + 1
end
echo "count_errors = $&count_errors"
echo "period_error = $&period_error"

* P SETTLES AFTER DIV: first p0 step against the div edge before it
meas tran tp0 when v(p0)=0.6 cross=1
let p0_after_div_ps = (tp0 - edges[5]) * 1e12
echo "p0_after_div_ps = $&p0_after_div_ps"

* CLOCK EDGE TO DIV: the I edge on which the first cell's m latch falls
let tdv = edges[24]
meas tran tdf when v(div)=0.6 fall=last to=$&tdv
meas tran tmf when v(xmmd.xcml.m)=v(xmmd.xcml.mb) fall=last to=$&tdv
meas tran tck when v(ckp)=v(ckn) rise=last to=tmf
let clock_to_div_ps = (tdv - tck) * 1e12
let div_low_ps = (tdv - tdf) * 1e12
echo "clock_to_div_ps = $&clock_to_div_ps"
echo "div_low_ps = $&div_low_ps"

* SAMPLING POINTS: each modulus flop's fall marks its cell's p sample
* In the first cell that flop is m, whose retimed copy reaches mod1 one I period later.
let before = edges[22]
meas tran tm0 when v(xmmd.xcml.m)=v(xmmd.xcml.mb) fall=1 from=$&before
meas tran tm1 when v(xmmd.mod2)=0.6 fall=1 from=$&before
meas tran tm2 when v(xmmd.mod3)=0.6 fall=1 from=$&before
meas tran tm3 when v(xmmd.mod4)=0.6 fall=1 from=$&before
let p0_sample_ns = (tm0 - edges[23]) * 1e9
let p1_sample_ns = (tm1 - edges[23]) * 1e9
let p2_sample_ns = (tm2 - edges[23]) * 1e9
let p3_sample_ns = (tm3 - edges[23]) * 1e9
echo "p3_sample_ns = $&p3_sample_ns"
echo "p2_sample_ns = $&p2_sample_ns"
echo "p1_sample_ns = $&p1_sample_ns"
echo "p0_sample_ns = $&p0_sample_ns"

* MODIN ARRIVAL AT THE FIRST CELL
* Its m master takes mod2 on the I edge that ends a cycle with q high, two I periods apart while
* the cell divides by two, and m rises right after the edge that takes a high mod2.
meas tran tm2r when v(xmmd.mod2)=0.6 rise=1 from=$&before
let mod2_rise = tm2r
meas tran tmr when v(xmmd.xcml.m)=v(xmmd.xcml.mb) rise=1 from=$&mod2_rise
meas tran tcap when v(ckp)=v(ckn) rise=last to=tmr
meas tran tm2f when v(xmmd.mod2)=0.6 fall=1 from=$&mod2_rise
let mod2_setup_ps = (tcap - tm2r) * 1e12
let mod2_hold_ps = (tm2r - tcap + 2 / fck) * 1e12
let mod2_fall_hold_ps = (tm2f - tcap) * 1e12
let mod2_fall_setup_ps = (tcap + 2 / fck - tm2f) * 1e12

* MODIN ARRIVAL AT THE TSPC CELLS, after the last clock edge of the cell that samples it
meas tran tm3r when v(xmmd.mod3)=0.6 rise=1 from=$&before
meas tran to1r when v(xmmd.o1)=0.6 rise=last to=tm3r
meas tran tm3f when v(xmmd.mod3)=0.6 fall=1 from=$&before
meas tran to1f when v(xmmd.o1)=0.6 rise=last to=tm3f
let mod3_rise_ps = (tm3r - to1r) * 1e12
let mod3_fall_ps = (tm3f - to1f) * 1e12
let earlier = edges[21]
meas tran tm4r when v(xmmd.mod4)=0.6 rise=1 from=$&earlier
meas tran to2r when v(xmmd.o2)=0.6 rise=last to=tm4r
meas tran tm4f when v(xmmd.mod4)=0.6 fall=1 from=$&earlier
meas tran to2f when v(xmmd.o2)=0.6 rise=last to=tm4f
let mod4_rise_ps = (tm4r - to2r) * 1e12
let mod4_fall_ps = (tm4f - to2f) * 1e12
echo "mod2_setup_ps = $&mod2_setup_ps"
echo "mod2_hold_ps = $&mod2_hold_ps"
echo "mod2_fall_hold_ps = $&mod2_fall_hold_ps"
echo "mod2_fall_setup_ps = $&mod2_fall_setup_ps"
echo "mod3_rise_ps = $&mod3_rise_ps"
echo "mod3_fall_ps = $&mod3_fall_ps"
echo "mod4_rise_ps = $&mod4_rise_ps"
echo "mod4_fall_ps = $&mod4_fall_ps"

* POWER over the sequence, div buffers included
let first = edges[0]
let final = edges[24]
meas tran iavg avg i(vdd) from=$&first to=$&final
let power_mw = -iavg * 1e3 * v(vdd)[0]
echo "power_mw = $&power_mw"
.endc
.end
