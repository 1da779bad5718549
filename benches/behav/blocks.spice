* Behavioural stand-ins with the ports of the transistor cells, for the development loop only

.subckt tq_vco_b outp outn vtune b4 b3 b2 b1 b0 en ib vb vdd_osc vdd vss
+ f0=4.888e9 kvco=150e6 v0=0.6 fband=25e6 band0=16
* frequency from band code and vtune, phase in cycles on a 1 nF integrator
Bfreq fr vss V = f0 + fband*((v(b4)>0.6)*16 + (v(b3)>0.6)*8 + (v(b2)>0.6)*4 + (v(b1)>0.6)*2
+ + (v(b0)>0.6) - band0) + kvco*(v(vtune)-v0)
Bph vss ph I = v(fr)*1e-9*(time > 0)
Cph ph vss 1n
Rph ph vss 1e12
Bp outp vss V = v(vdd_osc) + 0.4*sin(2*pi*v(ph))
Bn outn vss V = v(vdd_osc) - 0.4*sin(2*pi*v(ph))
.ends tq_vco_b

.subckt tq_coil_b p n ct
Rleak p n 1g
.ends tq_coil_b

.subckt tq_quad_b ckp ckn ip in qp qn lo_ip lo_in lo_qp lo_qn t4 t3 t2 t1 t0 ib_div ib_c2c ib_cml
+ vdd vss
Bdiff d vss V = v(ckp) - v(ckn)
Aadc [d] [ck_d] adc_q
Adiv ck_d i_d fdiv2
Ainv i_d ib_d inv_q
Adac [i_d ib_d] [ip in] dac_q
Rq1 ip qp 1k
Rq2 in qn 1k
Rl1 ip lo_ip 1k
Rl2 in lo_in 1k
Rl3 qp lo_qp 1k
Rl4 qn lo_qn 1k
.model adc_q adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
.model fdiv2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model inv_q d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dac_q dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends tq_quad_b

.subckt tq_mmd_b ckp ckn p3 p2 p1 p0 div ib_cml vdd vss
Bdiff d vss V = v(ckp) - v(ckn)
Vrst rst vss PWL(0 0 0.5n 0 0.6n 1.2)
Aadc [d rst] [ck_d rst_d] adc_m
Ammd [ck_d rst_d] [div_d] mmd_cosim
Adac [div_d] [div] dac_m
.model adc_m adc_bridge(in_low=0.0 in_high=0.0 rise_delay=1e-12 fall_delay=1e-12)
.model mmd_cosim d_cosim simulation="ivlng" sim_args=["BEHAV_MMD_VVP" BEHAV_MMD_ARGS] delay=1e-12
.model dac_m dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends tq_mmd_b

.subckt tq_pfd_b ref div up upb dn dnb vdd vss
Aadc [ref div] [ref_d div_d] adc_p
Ahi one_d pull_p
Aur one_d ref_d zero_d rst_d up_d upb_d dff_p
Adr one_d div_d zero_d rst_d dn_d dnb_d dff_p
Alo zero_d pulldown_p
Aand [up_d dn_d] rst_d and_p
Adac [up_d upb_d dn_d dnb_d] [up upb dn dnb] dac_p
.model adc_p adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model pull_p d_pullup
.model pulldown_p d_pulldown
.model dff_p d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0)
* reset delay: the AND's delay sets the reset pulse
.model and_p d_and(rise_delay=200e-12 fall_delay=20e-12)
.model dac_p dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends tq_pfd_b

.subckt tq_cp_b up upb dn dnb out cp_en ib vdd vss icp=67u ioff=10u
* positive current leaves out: the offset and DN sink, UP sources
Bcp out vss I = (v(cp_en) > 0.6) * (ioff + icp*v(dn)/1.2 - icp*v(up)/1.2)
.ends tq_cp_b

.subckt tq_lf_b in vtune hold vdd vss
* C2 holds the pump's own output capacitance, C3 the varactor's load
C2 in vss 1p
R1 in n1 32k
C1 n1 vss 50p
R3 in vtune 15k
C3 vtune vss 0.65p
.ends tq_lf_b

.subckt tq_bias_b iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd vss
Rin iref vss 60k
.ends tq_bias_b
