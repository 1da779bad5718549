.subckt tq_bias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd vss

* INPUT MIRROR
XMNIN iref iref vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; unit device
XMNCOPY pg iref vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPIN pg pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06  ; long PMOS to cut the drain voltage error

* ONE UNIT DIODE PER LINE
XMPVCO ib_vco pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
XMNVCO ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPDIV ib_div pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
XMNDIV ib_div ib_div vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPC2C ib_c2c pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
XMNC2C ib_c2c ib_c2c vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPCML ib_cml pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
XMNCML ib_cml ib_cml vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPCP ib_cp pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
XMNCP ib_cp ib_cp vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06

* ENABLE
XMPOFF pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  ; en low turns every copy off
XMPENB enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNENB enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XMNOFFVCO ib_vco enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNOFFDIV ib_div enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNOFFC2C ib_c2c enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNOFFCML ib_cml enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNOFFCP ib_cp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06

* OSCILLATOR BASE BIAS
XRvb en vb_vco vss rppd w=2u l=0.5u b=0  ; feeds the base dividers in tq_vco from en
.ends tq_bias
