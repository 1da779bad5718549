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
* vb sits one HBT Vbe above vss plus a resistor's drop, so the tail keeps its headroom
* when Vbe and the MOS thresholds part at the corners. The PMOS diode puts the
* follower's gate one Vsg below the HBT diode, and the follower takes that Vsg back
* with about 0.14 V more, since it runs at six times the diode's current density.
* Its 60 uA through XRVF adds the rest of the tail's headroom and the core's higher
* Vbe. The PMOS difference rises with temperature as the two Vbe's part, so they
* largely cancel.
XMPVR vra pvc vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68e-06 ps=1.736e-05  ; 40 uA off the tail's line, since pg takes about 40 ns to settle
XQVR vra vra vss vss npn13G2 Nx=1  ; 30 uA, about a tenth of the core's current density
XMPVD vrg vrg vra vra sg13_lv_pmos w=40u l=1u ng=8 ad=6.8e-12 as=8.5e-12 pd=4.272e-05 ps=5.34e-05  ; the follower's size at a sixth of its current
XMNVD vrg iref vfe vss sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPVF vfd vrg vfs vfs sg13_lv_pmos w=40u l=1u ng=8 ad=6.8e-12 as=8.5e-12 pd=4.272e-05 ps=5.34e-05
XRVF vb_vco vfs vss rppd w=2u l=18u  ; 2.4 kohm, about 0.2 V of tail, which holds the swing at slow
XMNVF vfx iref vfe vss sg13_lv_nmos w=2u l=1u ng=1 m=6 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; 60 uA, so the follower can sink what the high varactor divider pushes in
XMNVFE vfx en vfd vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4e-12 as=5.1e-12 pd=2.136e-05 ps=3.204e-05  ; opens the follower while en is low, as its gate is held at vss
XMNVE vfe en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68e-06 ps=1.736e-05
XMPVS vb_vco vfx vdd vdd sg13_lv_pmos w=24u l=0.5u ng=2 ad=2.72e-12 as=5.44e-12 pd=1.668e-05 ps=3.336e-05  ; charges the base and varactor networks within 10 ns of en
XCVB vb_vco vss cap_cmim w=20u l=20u
XMPOFFVB vfx en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNOFFVB vb_vco enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNOFFVR vrg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  ; holds the follower's gate, which floats while en is low
Cwvra vra vss 5f
Cwvrg vrg vss 5f
Cwvfs vfs vss 2f
Cwvfx vfx vss 5f
Cwvfd vfd vss 2f
Cwvfe vfe vss 2f

* OSCILLATOR TAIL BIAS
* ib_vco has its own copy of four iref units, off the shared PMOS gate, so that it
* charges the tail gate within about 20 ns of en. The base reference takes a second
* copy of pvc.
XMNVCC pvc iref vfe vss sg13_lv_nmos w=2u l=1u ng=1 m=4 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPVCD pvc pvc vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68e-06 ps=1.736e-05
XMPVCO ib_vco pvc vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68e-06 ps=1.736e-05
XMNVCO ib_vco ib_vco vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06  ; one tail unit, so the tail's 84 give 3 mA
XMPOFFVC pvc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNOFFVCO ib_vco enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
Cwpvc pvc vss 5f
.ends tq_bias
