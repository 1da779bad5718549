.subckt tq_c2c inp inn out ib vdd vss

* SELF-BIASED INPUT INVERTER
* The feedback resistor holds the input at the inverter's own threshold, so the front end
* does not depend on the CML common mode or on threshold mismatch. Three inverting stages,
* so the input is inn and out follows inp. ib is not used.
XCin inn a cap_cmim w=6u l=6u  ; about 55 fF against roughly 25 fF at the gate
XRfb a b vss rppd w=0.5u l=40u  ; about 20 kOhm, high-pass corner well below the LO
XMn1 b a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; large first stage, gain at the slow corner
XMp1 b a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* SECOND STAGE
XMn2 c b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMp2 c b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* SELF-BIASED DRIVER
* The driver's input is AC-coupled and biased from out, so the mean of out settles at the
* driver's own threshold and the duty stays near 50% whatever the stages before it do.
XCd c d cap_cmim w=11u l=11u  ; about 180 fF, three times the driver's gate
XRd d out vss rppd w=0.5u l=14u  ; about 7 kOhm, so the bias settles within a few ns after a start or a trim step
XMn3 out d vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMp3 out d vdd vdd sg13_lv_pmos w=13u l=0.13u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u  ; threshold near vdd/2

* WIRES
Cwa a vss 2f
Cwb b vss 2f
Cwc c vss 2f
Cwd d vss 2f
.ends tq_c2c
