.subckt tq_bias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd vss

* INPUT MIRROR
XMNIN iref iref vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; unit device
XMNCOPY pg iref vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPIN pg pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06  ; long PMOS to cut the drain voltage error

* ONE UNIT DIODE PER LINE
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
XMNOFFDIV ib_div enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNOFFC2C ib_c2c enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNOFFCML ib_cml enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNOFFCP ib_cp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06

* OSCILLATOR BASE REFERENCE
* A flipped PMOS follower one Vgs above the iref diode. Its gate reads the diode
* through an RC that iref keeps charged while en is low, so vb_vco settles within
* about 10 ns of en.
XRVR iref vrl vss rppd w=0.5u l=96u  ; about 50 kohm, no DC current
XCVR vrl vss cap_cmim w=36u l=36u  ; 2 pF, corner near 1.6 MHz
XMPVF vfx vrl vb_vco vb_vco sg13_lv_pmos w=40u l=1u ng=8 ad=6.8e-12 as=8.5e-12 pd=4.272e-05 ps=5.34e-05  ; its Vgs of about 0.55 V lifts vb_vco near 1.0 V, long for a steady drop
XMNVF vfx iref vfe vss sg13_lv_nmos w=2u l=1u ng=1 m=6 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; 60 uA, so the follower can sink what the high varactor divider pushes in
XMNVE vfe en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68e-06 ps=1.736e-05
XMPVS vb_vco vfx vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 ad=2.04e-12 as=4.08e-12 pd=1.268e-05 ps=2.536e-05  ; 0.5 um, so vfx sits low enough to keep the follower saturated
XCVB vb_vco vss cap_cmim w=20u l=20u
XMPOFFVB vfx en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNOFFVB vb_vco enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
Cwvrl vrl vss 5f
Cwvfx vfx vss 5f
Cwvfe vfe vss 2f

* OSCILLATOR TAIL BIAS
* ib_vco has its own copy of four iref units, off the shared PMOS gate, so that it
* charges the tail gate within about 20 ns of en.
XMNVCC pvc iref vfe vss sg13_lv_nmos w=2u l=1u ng=1 m=4 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPVCD pvc pvc vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68e-06 ps=1.736e-05
XMPVCO ib_vco pvc vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68e-06 ps=1.736e-05
XMNVCO ib_vco ib_vco vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06  ; one tail unit, so the tail's 84 give 3 mA
XMPOFFVC pvc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNOFFVCO ib_vco enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
Cwpvc pvc vss 5f
.ends tq_bias
