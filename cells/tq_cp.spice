.subckt tq_cp up upb dn dnb out cp_en ib vdd vss

* PMOS REFERENCE
XMNU vgp ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; one bias unit, about 11 uA with its drain at vgp
XMPRB prm vgp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=11 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPRT vgp vcp prm vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=11 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; same unit as the up cascode, so pum follows prm

* PMOS CASCODE BIAS
XMPCD vcp vcp vdd vdd sg13_lv_pmos w=3u l=1u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06  ; sets about 0.2 V across the PMOS bottoms
XMNCU vcp ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; from ib, not from the rails, so the pump starts after cp_en
XCCP vcp vdd cap_cmim w=36.5u l=36.5u  ; 2 pF

* NMOS REFERENCE
XMPCB pcm vgp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=11 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPCT vgn vcp pcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=11 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMNRT vgn vgn nrm vss sg13_lv_nmos w=20u l=0.5u ng=2 m=11 ad=3.4e-12 as=6.8e-12 pd=2.068e-05 ps=4.136e-05
XMNRB nrm vgn vss vss sg13_lv_nmos w=1.005u l=2u ng=1 m=11 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  ; 0.5% wide trims Idn onto Iup

* NMOS CASCODE RAIL
* A replica of the NMOS reference gives the cascode gates their own rail, so that kicks from out and
* the switched drains never reach the gates that set the currents.
XMPKB pkm vgp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=11 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPKT vcn vcp pkm vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=11 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMNKT vcn vcn nkm vss sg13_lv_nmos w=20u l=0.5u ng=2 m=11 ad=3.4e-12 as=6.8e-12 pd=2.068e-05 ps=4.136e-05
XMNKB nkm vcn vss vss sg13_lv_nmos w=1.005u l=2u ng=1 m=11 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06

* UP SOURCE
XMPUB pum vgp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=67 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; m=67 against m=11 gives 67 uA
XMPUT pud vcp pum vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=67 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; small cascode keeps pud light, it follows out in an up pulse
XMPSO out upb_e pud vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44e-12 as=5.44e-12 pd=3.268e-05 ps=3.268e-05  ; wide so the switch drops about 20 mV at the top of the window
XMPSD dummy up_e pud vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44e-12 as=5.44e-12 pd=3.268e-05 ps=3.268e-05

* DOWN SOURCE
XMNDB ndm vgn vss vss sg13_lv_nmos w=1u l=2u ng=1 m=67 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNDT ndd vcn ndm vss sg13_lv_nmos w=20u l=0.5u ng=2 m=67 ad=3.4e-12 as=6.8e-12 pd=2.068e-05 ps=4.136e-05  ; weak inversion, saturated at 0.25 V with the bottom device
XMNSO out dn_e ndd vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05
XMNSD dummy dnb_e ndd vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05

* OFFSET SINK
XMNOB nom vgn vss vss sg13_lv_nmos w=1u l=2u ng=1 m=10 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNOT out vcn nom vss sg13_lv_nmos w=20u l=0.5u ng=2 m=10 ad=3.4e-12 as=6.8e-12 pd=2.068e-05 ps=4.136e-05  ; cascoded so Ioff holds with vtune

* OVERLAP GATING
* While up and dn are both high (the reset) neither source switches to out. In lock REF leads, so
* the down switch never moves and its large drain node never shares charge with out.
XMPG1 gu up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPG2 gu dnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMNG1 gu up gum vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMNG2 gum dnb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMNGT upb_e vdd gu vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  ; pass gate matches the inverter delay
XMPGT upb_e vss gu vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMPGI up_e gu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMNGI up_e gu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMPH1 gd dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPH2 gd upb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMNH1 gd dn gdm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMNH2 gdm upb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMNHT dnb_e vdd gd vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMPHT dnb_e vss gd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMPHI dn_e gd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMNHI dn_e gd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06

* DUMMY FOLLOWER
* Two complementary followers hold the dummy at out, the NMOS pair above about 0.45 V and the
* PMOS pair below about 0.7 V.
XMNAT ntail vcn vss vss sg13_lv_nmos w=1u l=2u ng=1 m=25 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  ; 25 uA
XMNAP amir out ntail vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=6.8e-12 as=6.8e-12 pd=4.068e-05 ps=4.068e-05
XMNAM dummy dummy ntail vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=6.8e-12 as=6.8e-12 pd=4.068e-05 ps=4.068e-05
XMPAD amir amir vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05
XMPAO dummy amir vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05
XMPQD vgq vgq vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=10 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; own rail for the PMOS tail
XMNQ vgq vgn vss vss sg13_lv_nmos w=1u l=2u ng=1 m=10 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMPBT ptail vgq vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=25 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMPBP bmir out ptail ptail sg13_lv_pmos w=40u l=0.5u ng=2 ad=6.8e-12 as=1.36e-11 pd=4.068e-05 ps=8.136e-05
XMPBM dummy dummy ptail ptail sg13_lv_pmos w=40u l=0.5u ng=2 ad=6.8e-12 as=1.36e-11 pd=4.068e-05 ps=8.136e-05
XMNBD bmir bmir vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
XMNBO dummy bmir vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
XCD dummy vss cap_cmim w=36.5u l=36.5u  ; 2 pF

* ENABLE
XMPEN vgp cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  ; cp_en low pulls the rails off
XMNEN vgn cp_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNEK vcn cp_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMPEI cp_enb cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMNEI cp_enb cp_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06

* WIRING
Cwvgp vgp vss 5f
Cwvgn vgn vss 5f
Cwvcp vcp vss 5f
Cwvcn vcn vss 5f
Cwvgq vgq vss 2f
Cwpud pud vss 5f
Cwndd ndd vss 5f
Cwdummy dummy vss 5f
Cwgu gu vss 2f
Cwgd gd vss 2f
Cwupe up_e vss 2f
Cwupbe upb_e vss 2f
Cwdne dn_e vss 2f
Cwdnbe dnb_e vss 2f
Cwamir amir vss 2f
Cwbmir bmir vss 2f
Cwnt ntail vss 2f
Cwpt ptail vss 2f
.ends tq_cp
