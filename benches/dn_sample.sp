TumbleQuad DN sampling: the flop beside tq_pfd read on ref across DIV leads and lags
.param per=9.615n step=10p offset0=-320p cycles=85 t0=12.01875n vt0=0.6 maxstep=50p trtol=1
.csparam per={per} step={step} offset0={offset0} cycles={cycles} t0={t0}

.include $ROOT/cells/top/tq_dnflop.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Iref vdd iref 10u
Rref_sh vdd iref 100meg
Vhigh high_s 0 {vdd}
Xen en high_s vdd 0 sg13g2_buf_2
Vlow low_s 0 0
Xhold hold low_s vdd 0 sg13g2_buf_1
Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 tq_bias

* REFERENCE AND DIVIDED CLOCK
* DIV runs one step slower than REF, so its edge walks from offset0 (DIV ahead) by one step each
* reference cycle. Cycle k has DIV at offset0 + k*step from REF at the sources, which rise through
* vdd/2 at t0 + k*per, after one cycle to start from (t0 = 1.25 per puts the sines at their lows at
* t = 0). Sine sources are squared by two kit buffers each. PULSE sources stopped the run with
* "Timestep too small" at one of their corners (19.0 ns at tt), and a sine has none.
Vref ref_s 0 SIN({vdd/2} {vdd/2} {1/per} 0 0 {-360*t0/per})
Vdiv div_s 0 SIN({vdd/2} {vdd/2} {1/(per+step)} 0 0 {-360*(t0+offset0)/(per+step)})
Rref ref_s ref_a 200
Rdiv div_s div_a 200
Xaref ref_b ref_a vdd_logic 0 sg13g2_buf_1
Xadiv div_b div_a vdd 0 sg13g2_buf_1
Xbref ref ref_b vdd_logic 0 sg13g2_buf_2
Xbdiv div div_b vdd 0 sg13g2_buf_2  ; as tq_mmd drives div
Cwrefb ref_b 0 2f
Cwdivb div_b 0 2f
Cwref ref 0 20f
Cwdiv div 0 20f

* LOGIC CLOCK TREE ROOT
Xtree ck_logic ref vdd_logic 0 sg13g2_buf_4
Cwtree ck_logic 0 20f

* PFD, PUMP AND FILTER
Xpfd ref div up upb dn dnb vdd 0 tq_pfd
Cwup up 0 20f
Cwupb upb 0 20f
Cwdn dn 0 20f
Cwdnb dnb 0 20f
Xcp up upb dn dnb out en ib_cp vdd 0 tq_cp
Cwcp out 0 20f
Xlf out vtune hold vdd 0 tq_lf
Cwvt vtune 0 20f

* DN SAMPLE AND ITS RETIMING FLOP
Xdnflop ref dn dn_sample vdd 0 tq_dnflop
Cwsample dn_sample 0 20f
Xretime dn_retimed ck_logic dn_sample high_s vdd_logic 0 sg13g2_dfrbpq_1

.ic v(out)={vt0} v(vtune)={vt0} v(xlf.n1)={vt0}
.ic v(xpfd.xu)={vdd} v(xpfd.xd)={vdd} v(xpfd.nu)={vdd} v(xpfd.nd)={vdd} v(xpfd.rst)=0

* trtol 1 in place of the default 7: at 7 the flop's switching point moved by 18 ps against a run at
* 10 ps steps, at 1 it agrees within 4 ps. The 5 ps print step is the grid that linearize uses.
.options method=trap trtol={trtol}
.tran 5p {t0+cycles*per} 0 {maxstep}

.control
run
set sim_plot = $curplot
let half = v(vdd)[0] / 2
let ps = 1e12
let failed = 0

* PIN SKEW AT FIRST AND LAST CYCLE
* Rise 1 is the cycle to start from, so cycle k is rise k + 2.
let ref_first = -1
let div_first = -1
let ref_last = -1
let div_last = -1
let last_rise = cycles + 1
meas tran ref_first when v(ref)=$&half rise=2
meas tran div_first when v(div)=$&half rise=2
meas tran ref_last when v(ref)=$&half rise=$&last_rise
meas tran div_last when v(div)=$&half rise=$&last_rise
if ref_first lt 0 or div_first lt 0 or ref_last lt 0 or div_last lt 0
  let failed = failed + 1
end
let skew_first = div_first - ref_first - offset0
let skew_last = div_last - ref_last - offset0 - (cycles - 1) * step

* DIV OFFSET AT THE PFD PINS
let offset = vector(cycles) * 0
let k = 0
while k lt cycles
  let offset[k] = offset0 + k * step + skew_first + (skew_last - skew_first) * k / (cycles - 1)
  let k = k + 1
end

* TEST CYCLES, 0.3 NS EARLY AND 0.5 NS LATE
* The early case is the last cycle with DIV at least 0.3 ns ahead at the pins, the late case the
* first with DIV at least 0.5 ns behind. Every cycle beyond them is judged as well.
let early = -1
let late = -1
let k = 0
while k lt cycles
  if offset[k] le -300e-12
    let early = k
  end
  if offset[k] ge 500e-12 and late lt 0
    let late = k
  end
  let k = k + 1
end
if early lt 0 or late lt 0
  let failed = failed + 1
  let early = 0
  let late = cycles - 1
end

* HOLD AGAINST THE FALL OF DN
* In the early case DN falls one PFD reset after REF. The flop's hold time must fit between its
* clock edge and that fall.
let ref_rise = -1
let clock_rise = -1
let dn_fall = -1
let early_rise = early + 2
let early_time = t0 + early * per
meas tran ref_rise when v(ref)=$&half rise=$&early_rise
meas tran clock_rise when v(xdnflop.ck)=$&half rise=$&early_rise
meas tran dn_fall when v(dn)=$&half fall=1 td=$&early_time
if ref_rise lt 0 or clock_rise lt 0 or dn_fall lt 0
  let failed = failed + 1
end
let dn_hold_ps = (dn_fall - clock_rise) * ps
let clock_delay_ps = (clock_rise - ref_rise) * ps

* FLOP OUTPUT A HALF CYCLE AFTER EACH REF EDGE
* linearize makes its own plot, so the wave is copied back. An index past the end would only warn,
* so it is checked here, and so is an output that has not reached a rail.
linearize v(dn_sample)
set grid_plot = $curplot
let wave = v(dn_sample)
setplot $sim_plot
let wave = {$grid_plot}.wave
let grid = {$grid_plot}.time[1] - {$grid_plot}.time[0]
let sample = vector(cycles) * 0
let k = 0
while k lt cycles
  let index = floor((t0 + k * per + per / 2) / grid + 0.5)
  if index gt length(wave) - 1
    let failed = failed + 1
    let index = 0
  end
  if abs(wave[index] - half) lt 0.8 * half
    let failed = failed + 1
  end
  let sample[k] = wave[index] gt half
  let k = k + 1
end
let offset_ps = offset * ps
print offset_ps sample

* SAMPLES AT THE TEST CYCLES AND BEYOND
let wrong_samples = 0
let k = 0
while k lt cycles
  if k le early and sample[k] lt 0.5
    let wrong_samples = wrong_samples + 1
  end
  if k ge late and sample[k] gt 0.5
    let wrong_samples = wrong_samples + 1
  end
  let k = k + 1
end
let early_sample = sample[early]
let late_sample = sample[late]
let early_offset_ps = offset[early] * ps
let late_offset_ps = offset[late] * ps

if failed gt 0
  echo "dn_sample: $&failed checks failed, no figures"
  quit 1
end
print early_sample late_sample wrong_samples early_offset_ps late_offset_ps dn_hold_ps clock_delay_ps

* SWITCHING POINT FROM EACH SIDE
* read1 is the latest DIV position before which every cycle read 1, read0 the earliest after which
* every cycle read 0. Cycles between them that read both ways are counted as mixed.
let first_zero = cycles
let last_one = -1
let k = 0
while k lt cycles
  if sample[k] lt 0.5 and first_zero eq cycles
    let first_zero = k
  end
  if sample[k] gt 0.5
    let last_one = k
  end
  let k = k + 1
end
if first_zero eq 0 or last_one eq cycles - 1
  echo "dn_sample: the flop did not go from 1 to 0 inside the sweep, no margins"
  quit 1
end
let read1_lead_ps = -offset[first_zero - 1] * ps
let read0_lag_ps = offset[last_one + 1] * ps
let early_margin_ps = 300 - read1_lead_ps
let late_margin_ps = 500 - read0_lag_ps
let mixed_cycles = 0
if last_one gt first_zero
  let mixed_cycles = last_one - first_zero + 1
end
print read1_lead_ps read0_lag_ps early_margin_ps late_margin_ps mixed_cycles
rusage all
.endc
.end
