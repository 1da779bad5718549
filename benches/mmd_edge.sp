tq_mmd divided edge against its I edge over a MASH sequence at 2483.5 MHz

.param fck=2483.5e6
.param cm={vdd-0.3} amp=0.15
.param step_share=0.02
.csparam fck={fck}
.csparam step_share={step_share}

.include $ROOT/cells/top/tq_mmd.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Rib vdd ib 100meg
Xib ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CML CLOCK through the divide-by-two's load resistance
* It starts at a peak, as in mmd_seq.sp, so that the operating point needs no source stepping.
Vckp ckp_s 0 SIN({cm} {amp} {fck} 0 0 90)
Vckn ckn_s 0 SIN({cm} {amp} {fck} 0 0 270)
Rckp ckp_s ckp 400
Rckn ckn_s ckn 400
Cwckp ckp 0 20f
Cwckn ckn 0 20f

* MODULUS FROM THE MASH
* The state machine steps p right after each div edge, as tq_mash does, and its file holds the
* MASH's moduli of the top channel from reset (tq/edgestates.py).
Adiv [div zero] [div_clock zero_bit] div_bridge
.model div_bridge adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
Vzero zero 0 0
Aseq [zero_bit] div_clock zero_bit [p3_bit p2_bit p1_bit p0_bit] moduli
.model moduli d_state(clk_delay=20p reset_delay=20p state_file="$ROOT/benches/mmd_edge.states" reset_state=0)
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
option rshunt=1e9
set xtrtol=7
let stop = 1340 / fck
let max_step = step_share / fck
tran 2p $&stop 0 $&max_step
rusage all

let half = 0.5 * v(vdd)[0]
let ps = 1e12
let misses = 0
let clock = v(ckp) - v(ckn)

* EDGES
* The first 30 periods let ib and the cell's filtered bias settle from the operating point, which
* alone moved the edge by 1 ps over the next 200 ns. Edges 31 to 54 each start a period of the
* sequence. The retimer's output s falls on the rising I crossing that launches the div edge.
let first_edge = 31
let last_edge = 55
let count = last_edge - first_edge + 1
let tdivs = vector(count)
let lags = vector(count)
let moduli = vector(count)
let k = 0
while k < count
  let edge = first_edge + k
  let tdiv = -1
  let tout = -1
  let tck = -1
  meas tran tdiv when v(div)=$&half rise=$&edge
  meas tran tout when v(xmmd.xcml.s)=v(xmmd.xcml.sb) fall=last to=$&tdiv
  meas tran tck when v(ckp)=v(ckn) rise=last to=$&tout
  if tck < 0
    let misses = misses + 1
  end

  * meas hands its result on with seven digits, 0.1 ps this late in the run, so the delay is
  * measured again as one trig-targ interval. The clock starts at a peak, so rising crossing n
  * falls near (n - 0.25) I periods.
  let crossing = floor(tck * fck + 0.25 + 0.5)
  let delay = -1
  meas tran delay trig clock val=0 rise=$&crossing targ v(div) val=$&half rise=$&edge
  if abs(delay - (tdiv - tck)) > 0.2e-12
    let misses = misses + 1
  end
  let tdivs[k] = tdiv
  let lags[k] = delay

  * the bits that the first cell samples at this edge set the period that it starts
  let modulus = 16
  let weight = 8
  foreach bit p3 p2 p1 p0
    let level = -1
    meas tran level find v($bit) at=$&tck
    if level < -0.5
      let misses = misses + 1
    end
    if level > half
      let modulus = modulus + weight
    end
    let weight = weight / 2
  end
  let moduli[k] = modulus
  let k = k + 1
end

* PERIODS AND DELAYS
let last = count - 1
let periods = (tdivs[1,last] - tdivs[0,last - 1]) * fck
let starts = moduli[0,last - 1]
let wrong = abs(periods - starts) gt 0.25
let count_errors = mean(wrong) * length(wrong)
let delays = lags[0,last - 1] * ps
let k = 0
while k < last
  let edge = first_edge + k
  let modulus = starts[k]
  let period = periods[k]
  let delay = delays[k]
  echo "edge $&edge: modulus $&modulus, period $&period, I edge to div $&delay ps"
  let k = k + 1
end
let modulus_low = vecmin(starts)
let modulus_high = vecmax(starts)
let clock_to_div_min_ps = vecmin(delays)
let clock_to_div_max_ps = vecmax(delays)
let spread = clock_to_div_max_ps - clock_to_div_min_ps
echo "misses = $&misses"
echo "count_errors = $&count_errors"
echo "modulus_low = $&modulus_low"
echo "modulus_high = $&modulus_high"
echo "clock_to_div_min_ps = $&clock_to_div_min_ps"
echo "clock_to_div_max_ps = $&clock_to_div_max_ps"

* The spread is printed only from whole data, so a failed measure or a miscounted period leaves
* the row without its figure.
if misses = 0
  if count_errors = 0
    echo "edge_spread_ps = $&spread"
  else
    echo "edge spread not given: $&count_errors periods off their moduli"
  end
else
  echo "edge spread not given: $&misses measures failed"
end
.endc
.end
