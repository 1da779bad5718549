.subckt tq_dv23cml ckp ckn p modin modout o ib vdd vss

* CLOCK RECEIVER
* 400 uA from ib (40 units). The pair is wide so that it still switches fully with the
* little tail headroom left at the lowest input common mode (vdd-0.45).
Xtail tail ib vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=40
Xrxp rxo ckp tail vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xrxn rxd ckn tail vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* mirror gain of 1.5 speeds the rxo rise, which limits at slow with 0.2 Vpp inputs
Xrxd rxd rxd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xrxo rxo rxd vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* one inverter restores full swing, so ck is high while ckp is high
Xckp ck rxo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xckn ck rxo vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TOGGLE FLOP, q held low for one more ck cycle when modout and p are both high
* Both first stages are ratioed: the clock pmos only precharges and loses to any pulldown.
* This avoids a stack of three pmos, which could not settle in a 2.8 GHz half cycle at slow.
Xq1c xq ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xq1n xq q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* p is used only on the ck edge that ends the modout pulse
Xq1s xq modout q1c vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xq1t q1c p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xq2p yq ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xq2n yq xq foot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xq3p q yq vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xq3n q yq q3a vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xq3c q3a ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* o is the inverse of q, so the next cell clocks when q falls and modin gets two ck cycles.
* It also keeps the heavy o load off q, which must settle within a 2.8 GHz cycle.
Xqip o q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xqin o q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* SHARED CLOCK FOOT
* Both second stages may share one foot because xq and xm cannot rise while ck is high.
Xfoot foot ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* MODULUS FLOP
Xm1c xm ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm1n xm modin m1b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm1s m1b q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2p ym ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm2n ym xm foot vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm3p mb ym vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm3n mb ym m3a vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
Xm3c m3a ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* modout also drives the hold path above
Xmip modout mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmin modout mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRING
Cwtail tail vss 2f
Cwrxd rxd vss 2f
Cwrxo rxo vss 2f
Cwck ck vss 5f
Cwxq xq vss 2f
Cwyq yq vss 2f
Cwfoot foot vss 2f
Cwxm xm vss 2f
Cwym ym vss 2f
Cwmb mb vss 2f
Cwq q vss 2f
Cwo o vss 5f
Cwmodout modout vss 5f
.ends tq_dv23cml
