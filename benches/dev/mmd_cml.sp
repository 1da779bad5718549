tq_dv23cml alone, tied low as the Q dummy and tied high, with its clock input capacitance

.param fck=2.8e9 amp=0.15 drop=0.3 cm={vdd-drop}
.csparam fck={fck}

* SUPPLY AND BIAS
Vddl vddl 0 {vdd}
Vddh vddh 0 {vdd}
Iib vddl ib 10u
Rib vddl ib 100meg
Xib ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CML CLOCK through the divide-by-two's load resistance, one source for each cell
* It starts at a peak. Started at the crossing, the latches sit half clocked and the operating
* point needed source stepping at fast.
Vckp ckp_s 0 SIN({cm} {amp} {fck} 0 0 90)
Vckn ckn_s 0 SIN({cm} {amp} {fck} 0 0 270)
Rlp ckp_s lckp 400
Rln ckn_s lckn 400
Rhp ckp_s hckp 400
Rhn ckn_s hckn 400
Cwlp lckp 0 20f
Cwln lckn 0 20f
Cwhp hckp 0 20f
Cwhn hckn 0 20f

* TIED LOW divides by two, TIED HIGH by three
Xlow lckp lckn 0 0 lmod lo ib vddl 0 tq_dv23cml
Xhigh hckp hckn vddh vddh hmod ho ib vddh 0 tq_dv23cml
Cwlo lo 0 20f
Cwho ho 0 20f
Cwlm lmod 0 5f
Cwhm hmod 0 5f

.control
option rshunt=1e9
let max_step = 0.02 / fck
* 0.3 Vpp at both ends of the common-mode range, then 0.4 Vpp
foreach case 1 2 3
  if $case = 1
    alterparam amp=0.15
    alterparam drop=0.2
    set label = vpp300_drop200
  end
  if $case = 2
    alterparam amp=0.15
    alterparam drop=0.45
    set label = vpp300_drop450
  end
  if $case = 3
    alterparam amp=0.2
    alterparam drop=0.3
    set label = vpp400_drop300
  end
  reset
  tran 2p 24n 0 $&max_step

  * RATIOS after start-up
  meas tran ta when v(lo)=0.6 rise=1 from=14n
  meas tran tb when v(lo)=0.6 rise=7 from=14n
  meas tran tc when v(ho)=0.6 rise=1 from=14n
  meas tran td when v(ho)=0.6 rise=5 from=14n
  meas tran te when v(hmod)=0.6 rise=1 from=14n
  meas tran tf when v(hmod)=0.6 rise=5 from=14n
  let ratio_low = (tb - ta) * fck / 6
  let ratio_high = (td - tc) * fck / 4
  let ratio_modout = (tf - te) * fck / 4
  echo "ratio_low_$label = $&ratio_low"
  echo "ratio_high_$label = $&ratio_high"
  echo "ratio_modout_$label = $&ratio_modout"

  * LEVELS inside the dummy: clock at the latch pairs and latch output swing
  meas tran ck_top max v(xlow.ckbp) from=14n to=24n
  meas tran ck_bottom min v(xlow.ckbp) from=14n to=24n
  meas tran q_top max v(xlow.q) from=14n to=24n
  meas tran q_bottom min v(xlow.q) from=14n to=24n
  let latch_clock_vpp = ck_top - ck_bottom
  let latch_swing_vpp = q_top - q_bottom
  echo "latch_clock_vpp_$label = $&latch_clock_vpp"
  echo "latch_clock_top_$label = $&ck_top"
  echo "latch_swing_vpp_$label = $&latch_swing_vpp"

  * POWER of each cell
  meas tran il avg i(vddl) from=14n to=24n
  meas tran ih avg i(vddh) from=14n to=24n
  let power_low_mw = -il * v(vddl)[0] * 1e3
  let power_high_mw = -ih * v(vddh)[0] * 1e3
  echo "power_low_mw_$label = $&power_low_mw"
  echo "power_high_mw_$label = $&power_high_mw"

  * INPUT CAPACITANCE at ckp from the fundamental of its current and voltage, wire excluded
  * The window holds a whole number of clock cycles at 2.8 GHz.
  let w = 2 * pi * fck
  let il_p = (v(ckp_s) - v(lckp)) / 400
  let ih_p = (v(ckp_s) - v(hckp)) / 400
  let vl_c = v(lckp) * cos(w * time)
  let vl_s = v(lckp) * sin(w * time)
  let il_c = il_p * cos(w * time)
  let il_s = il_p * sin(w * time)
  let vh_c = v(hckp) * cos(w * time)
  let vh_s = v(hckp) * sin(w * time)
  let ih_c = ih_p * cos(w * time)
  let ih_s = ih_p * sin(w * time)
  meas tran a_vl_c integ vl_c from=14n to=24n
  meas tran a_vl_s integ vl_s from=14n to=24n
  meas tran a_il_c integ il_c from=14n to=24n
  meas tran a_il_s integ il_s from=14n to=24n
  meas tran a_vh_c integ vh_c from=14n to=24n
  meas tran a_vh_s integ vh_s from=14n to=24n
  meas tran a_ih_c integ ih_c from=14n to=24n
  meas tran a_ih_s integ ih_s from=14n to=24n
  let cin_low_ff = ((a_il_c * a_vl_s - a_il_s * a_vl_c) / (a_vl_c^2 + a_vl_s^2) / w - 20e-15) * 1e15
  let cin_high_ff = ((a_ih_c * a_vh_s - a_ih_s * a_vh_c) / (a_vh_c^2 + a_vh_s^2) / w - 20e-15) * 1e15
  echo "cin_low_ff_$label = $&cin_low_ff"
  echo "cin_high_ff_$label = $&cin_high_ff"
end
.endc
.end
