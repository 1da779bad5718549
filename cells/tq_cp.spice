.subckt tq_cp up upb dn dnb out cp_en ib vdd vss

* PMOS REFERENCE
XMNU vgp ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; one bias unit, 10 uA
XMPRB prm vgp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=11 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPRT vgp vgp prm vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=11 ad=1.7e-12 as=3.4e-12 pd=1.068e-05 ps=2.136e-05  ; wide top leaves about 0.1 V across the bottom device

* NMOS REFERENCE
XMPCB pcm vgp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=11 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPCT vgn vgp pcm vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=11 ad=1.7e-12 as=3.4e-12 pd=1.068e-05 ps=2.136e-05  ; cascoded copy keeps Idn matched to Iup
XMNRT vgn vgn nrm vss sg13_lv_nmos w=20u l=0.5u ng=2 m=11 ad=3.4e-12 as=6.8e-12 pd=2.068e-05 ps=4.136e-05
XMNRB nrm vgn vss vss sg13_lv_nmos w=1u l=2u ng=1 m=11 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  ; long bottom, its drain matched to the outputs by the top devices

* UP SOURCE
XMPUB pum vgp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=67 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; m=67 against m=11 gives 67 uA, the input copy runs above 10 uA
XMPUT pud vgp pum vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=67 ad=1.7e-12 as=3.4e-12 pd=1.068e-05 ps=2.136e-05  ; short top with shared drains keeps the switched node small
XMPSO out upb pud vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44e-12 as=5.44e-12 pd=3.268e-05 ps=3.268e-05  ; wide so the switch drops about 20 mV at the top of the window
XMPSD dummy up pud vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44e-12 as=5.44e-12 pd=3.268e-05 ps=3.268e-05

* DOWN SOURCE
XMNDB ndm vgn vss vss sg13_lv_nmos w=1u l=2u ng=1 m=67 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNDT ndd vgn ndm vss sg13_lv_nmos w=20u l=0.5u ng=2 m=67 ad=3.4e-12 as=6.8e-12 pd=2.068e-05 ps=4.136e-05  ; weak inversion, saturated at 0.25 V with the bottom device
XMNSO out dn ndd vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05
XMNSD dummy dnb ndd vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05

* OFFSET SINK
XMNOB nom vgn vss vss sg13_lv_nmos w=1u l=2u ng=1 m=10 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNOT out vgn nom vss sg13_lv_nmos w=20u l=0.5u ng=2 m=10 ad=3.4e-12 as=6.8e-12 pd=2.068e-05 ps=4.136e-05  ; cascoded so Ioff holds with vtune

* DUMMY FEED
XMPFB pfm vgp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=67 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; uncascoded copy of Iup, the amplifier takes up its error
XMPFS dummy upb pfm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; small gate keeps the up to upb skew of tq_pfd within 7 ps

* REPLICA AMPLIFIER
XMNAT tail vgn vss vss sg13_lv_nmos w=1u l=2u ng=1 m=40 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  ; tail 40 uA
XMNAP amir out tail vss sg13_lv_nmos w=20u l=1u ng=1 ad=6.8e-12 as=6.8e-12 pd=4.068e-05 ps=4.068e-05  ; wide pair reaches down to about 0.35 V
XMNAM dummy dummy tail vss sg13_lv_nmos w=20u l=1u ng=1 ad=6.8e-12 as=6.8e-12 pd=4.068e-05 ps=4.068e-05
XMPAD amir amir vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8e-12 as=6.8e-12 pd=4.068e-05 ps=4.068e-05  ; wide load keeps the pair saturated up to about 0.9 V
XMPAO dummy amir vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8e-12 as=6.8e-12 pd=4.068e-05 ps=4.068e-05
XCD dummy vss cap_cmim w=73u l=73u  ; 8 pF holds the dummy between pulses

* ENABLE
XMPEN vgp cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  ; cp_en low pulls both bias rails off
XMNEN vgn cp_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMPEI cp_enb cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNEI cp_enb cp_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06

* WIRING
Cwvgp vgp vss 5f
Cwvgn vgn vss 5f
Cwpud pud vss 5f
Cwndd ndd vss 5f
Cwpfm pfm vss 2f
Cwdummy dummy vss 5f
.ends tq_cp
