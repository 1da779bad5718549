tq_quad toggling at every trim code, one clock frequency
.param fin=5.6g amp=0.2 rsrc=200 tstart=8n tseg={0.5n+7/fin}
.include $ROOT/cells/top/tq_quad.spice
.include $ROOT/benches/mixer_load.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 10u
Ven en_drive 0 {vdd}
XBen en en_drive vdd vss sg13g2_buf_1
XBIAS iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd vss tq_bias
Cwvco ib_vco vss 5f
Cwcp ib_cp vss 5f
Cwvb vb_vco vss 5f

* TANK STAND-IN
* The amplitude rises over 5 ns as an oscillator's would. A full swing from time zero can
* leave the symmetric divider in its dead state, which start-up never reaches.
Btp tp 0 v={vdd_osc + amp*min(1, time/5n)*sin(6.283185307*fin*time)}
Btn tn 0 v={vdd_osc - amp*min(1, time/5n)*sin(6.283185307*fin*time)}
Rtp tp ckp {rsrc}
Rtn tn ckn {rsrc}

* TRIM CODE, ONE STEP A SEGMENT FROM CODE 0
Vc0 c0 0 pulse(0 {vdd} {tstart+tseg} 20p 20p {tseg-20p} {2*tseg})
Vc1 c1 0 pulse(0 {vdd} {tstart+2*tseg} 20p 20p {2*tseg-20p} {4*tseg})
Vc2 c2 0 pulse(0 {vdd} {tstart+4*tseg} 20p 20p {4*tseg-20p} {8*tseg})
Vc3 c3 0 pulse(0 {vdd} {tstart+8*tseg} 20p 20p {8*tseg-20p} {16*tseg})
Vc4 c4 0 pulse(0 {vdd} {tstart+16*tseg} 20p 20p {16*tseg-20p} {32*tseg})
XBt0 t0 c0 vdd vss sg13g2_buf_1
XBt1 t1 c1 vdd vss sg13g2_buf_1
XBt2 t2 c2 vdd vss sg13g2_buf_1
XBt3 t3 c3 vdd vss sg13g2_buf_1
XBt4 t4 c4 vdd vss sg13g2_buf_1

XQUAD ckp ckn ip in qp qn lo_ip lo_in lo_qp lo_qn t4 t3 t2 t1 t0 ib_div ib_c2c ib_cml vdd vss tq_quad

* FIRST MMD CELL ON I AND THE CELL AFTER IT
XMMD1 ip in vss vss mmd_modout mmd_o ib_cml vdd vss tq_dv23cml
XMMD2 mmd_o vss vss mmd_mod2 mmd_o2 vdd vss tq_dv23tspc
Cwmo mmd_o vss 20f
Cwmm mmd_modout vss 5f
Cwm2 mmd_mod2 vss 20f
Cwo2 mmd_o2 vss 20f

XLIP lo_ip vss tq_mixer_load
XLIN lo_in vss tq_mixer_load
XLQP lo_qp vss tq_mixer_load
XLQN lo_qn vss tq_mixer_load

* Break the symmetric start; a simulator has no noise to do it.
.ic v(ip)=1.1 v(in)=0.9
.csparam fin={fin} tstart={tstart} tseg={tseg}
.option method=trap rshunt=1e9
.tran 1p {tstart+32*tseg} 0 4p
.control
rusage all
run

* EDGES
let di = v(ip) - v(in)
let dq = v(qp) - v(qn)
let n = length(time)
let last = n - 1
let prev = n - 2
let tt = time[1,$&last]
let iup = (di[1,$&last] ge 0) and (di[0,$&prev] lt 0)
let qup = (dq[1,$&last] ge 0) and (dq[0,$&prev] lt 0)

* TWO LO PERIODS IN EACH SEGMENT
* Each window opens an eighth of a LO period after the first I edge that follows 0.4 ns into its
* segment, so that no edge sits on its ends, and must hold exactly two I and two Q edges.
let bad_codes = 0
let swing_min = 10
let swing_min_code = -1
let code = 0
while code lt 32
  let ws = tstart + code*tseg + 0.4n
  meas tran tfirst when di=0 rise=1 td=$&ws
  let w0 = tfirst + 0.25/fin
  let w = (tt ge w0) and (tt lt w0 + 4/fin)
  let icount = mean(iup*w)*length(w)
  let qcount = mean(qup*w)*length(w)
  let wd = (time ge w0) and (time lt w0 + 4/fin)
  let swing = vecmax(di*wd) - vecmin(di*wd)
  if swing lt swing_min
    let swing_min = swing
    let swing_min_code = code
  end
  if (icount ne 2) or (qcount ne 2)
    let bad_codes = bad_codes + 1
    echo "code $&code: $&icount I and $&qcount Q edges in two LO periods"
  end
  let code = code + 1
end
echo "bad_codes = $&bad_codes"
echo "swing_min_v = $&swing_min"
echo "swing_min_code = $&swing_min_code"
rusage all
.endc
.end
