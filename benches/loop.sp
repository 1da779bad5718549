TumbleQuad closed loop on transistors with the MASH by d_cosim
.param band=16 trim=16 vtune0=0.6 vc1=0.6 vc2=0.6 cp_start=1 release=1 tstop=100n maxstep=10p reltol=3e-3
.param rfmode=0
.csparam rt={reltol}

.include $ROOT/cells/top/tq_quad.spice
.include $ROOT/cells/top/tq_mmd.spice
.include $ROOT/cells/top/tq_analog.spice
.include $ROOT/benches/mixer_load.spice

* The bench writes the reference edges (Vref) and the preset MASH model into the run folder
.include ref.inc
.include mash.inc

* SUPPLIES
* The reference's kit buffer runs from vdd_logic, so that vdd and vdd_osc carry the analog IP alone.
Vdd vdd 0 {vdd}
Vddo vdd_osc 0 {vdd_osc}
Vlogic vdd_logic 0 {vdd}
Iref vdd_logic iref_s 10u
Rref_sh vdd_logic iref_s 100meg
Rref_s iref_s iref 1k

* REFERENCE
Rref ref_s ref_b 200
Xrefbuf ref ref_b vdd_logic 0 sg13g2_buf_2

* STATIC CODES
* Register bits that do not move in a run: a source behind 500 ohm, about a kit buffer's output, drives
* every input held high and another every one held low. Kit buffers here cost about 8% of the run's
* CPU (a 25 ns trial at tt) for nodes that stay put.
Vlogic_hi hi_s 0 {vdd}
Rlogic_hi hi_s hi 500
Vlogic_lo lo_s 0 0
Rlogic_lo lo_s lo 500
Rb4h hi b4 {floor(band/16)-2*floor(band/32) ? 1 : 1e12}
Rb4l lo b4 {floor(band/16)-2*floor(band/32) ? 1e12 : 1}
Rb3h hi b3 {floor(band/8)-2*floor(band/16) ? 1 : 1e12}
Rb3l lo b3 {floor(band/8)-2*floor(band/16) ? 1e12 : 1}
Rb2h hi b2 {floor(band/4)-2*floor(band/8) ? 1 : 1e12}
Rb2l lo b2 {floor(band/4)-2*floor(band/8) ? 1e12 : 1}
Rb1h hi b1 {floor(band/2)-2*floor(band/4) ? 1 : 1e12}
Rb1l lo b1 {floor(band/2)-2*floor(band/4) ? 1e12 : 1}
Rb0h hi b0 {floor(band/1)-2*floor(band/2) ? 1 : 1e12}
Rb0l lo b0 {floor(band/1)-2*floor(band/2) ? 1e12 : 1}
Rt4h hi t4 {floor(trim/16)-2*floor(trim/32) ? 1 : 1e12}
Rt4l lo t4 {floor(trim/16)-2*floor(trim/32) ? 1e12 : 1}
Rt3h hi t3 {floor(trim/8)-2*floor(trim/16) ? 1 : 1e12}
Rt3l lo t3 {floor(trim/8)-2*floor(trim/16) ? 1e12 : 1}
Rt2h hi t2 {floor(trim/4)-2*floor(trim/8) ? 1 : 1e12}
Rt2l lo t2 {floor(trim/4)-2*floor(trim/8) ? 1e12 : 1}
Rt1h hi t1 {floor(trim/2)-2*floor(trim/4) ? 1 : 1e12}
Rt1l lo t1 {floor(trim/2)-2*floor(trim/4) ? 1e12 : 1}
Rt0h hi t0 {floor(trim/1)-2*floor(trim/2) ? 1 : 1e12}
Rt0l lo t0 {floor(trim/1)-2*floor(trim/2) ? 1e12 : 1}
Rhold lo hold 1
Ren hi en 1

* PUMP ENABLE
Vcp_en cp_en_s 0 PWL(0 {cp_start*vdd} {release} {cp_start*vdd} {release+100p} {vdd})
Rcp_en cp_en_s cp_en 500

* MASH
Vrst rst_s 0 PWL(0 0 0.5n 0 0.6n {vdd})
Amash_in [div rst_s] [div_d rst_d] adc_mash
Amash [div_d rst_d] [p3_d p2_d p1_d p0_d] mash
Amash_out [p3_d p2_d p1_d p0_d] [p3_m p2_m p1_m p0_m] dac_mash
* The bridge's 50 ps ramps behind 1 kohm, about a small flop's output, stand for the logic's outputs
Rbp3 p3_m p3 1k
Rbp2 p2_m p2 1k
Rbp1 p1_m p1 1k
Rbp0 p0_m p0 1k
Cwp3 p3 0 20f
Cwp2 p2 0 20f
Cwp1 p1 0 20f
Cwp0 p0 0 20f
.model adc_mash adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac_mash dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* ANALOG IP AND MIXER LOADS
* The varactors run on the quasi-static model (rfmode=0), scaled inside tq_vco to the RF model's
* capacitance, as in benches/loop_osc.sp. The RF model stops the 10 ps time step at fast during start-up
* and costs about twice the CPU where it runs.
Xa ref div p3 p2 p1 p0 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 hold cp_en en iref
+ lo_ip lo_in lo_qp lo_qn vdd vdd_osc 0 tq_analog rfmode={rfmode}
Xload_ip lo_ip 0 tq_mixer_load
Xload_in lo_in 0 tq_mixer_load
Xload_qp lo_qp 0 tq_mixer_load
Xload_qn lo_qn 0 tq_mixer_load

* PRESET
* The bench gives every filter node the locked state's charge. The PFD's flops are dynamic and
* start reset with their precharge nodes low, because div can start high from the operating point
* and a precharged flop would then fire at once and leave the PFD a cycle behind.
.ic v(xa.vtune)={vtune0} v(xa.cpout)={vc2} v(xa.xlf.n1)={vc1}
.ic v(xa.xpfd.xu)=0 v(xa.xpfd.xd)=0 v(xa.xpfd.nu)={vdd} v(xa.xpfd.nd)={vdd} v(xa.xpfd.rst)=0
* The tank starts 30 mV off balance, so its start-up is set by the deck.
* From its balanced operating point the oscillator grew out of numerical noise, and at slow a 14 mV
* change of the preset moved every divided edge by 0.6 ns, so the reference missed its placement.
.ic v(xa.outp)={vdd_osc+0.015} v(xa.outn)={vdd_osc-0.015}

* The dividers and the PFD hold dynamic nodes, which leave the operating point undefined
* without a small shunt on every node. The nodeset starts the HBT diode of the oscillator's base
* reference near its Vbe, because from zero its self-heating node went to NaN and the operating
* point failed at slow for 7 of 12 preset voltages from 0.55 to 0.66 V.
.options method=trap rshunt=1e9
.nodeset v(xa.xbias.vra)=0.8
.tran {maxstep} {tstop} 0 {maxstep}

.control
* XSPICE devices force trtol to 1, which triples the time points
set xtrtol=7
option reltol=$&rt
* C1 and C2 carry the pump's charge but for what vtune takes, which the bench adds from vtune
save v(ref) v(div) v(xa.vtune) v(xa.cpout) v(xa.xlf.n1) v(xa.ip) v(xa.in)
+ @r.xa.xlf.xc1.r1[i] @r.xa.xlf.xc2.r1[i] i(vdd) i(vddo)
run
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop.dat v(ref) v(div) v(xa.vtune) v(xa.cpout) v(xa.xlf.n1) v(xa.ip) v(xa.in)
+ @r.xa.xlf.xc1.r1[i] @r.xa.xlf.xc2.r1[i] i(vdd) i(vddo)
.endc
.end
