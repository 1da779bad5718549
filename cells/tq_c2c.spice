.subckt tq_c2c inp inn outp outn ib vdd vss

* DEGENERATED INPUT PAIR
* The pair is split into two tails joined by a resistor, so it stays nearly linear over the
* divider's swing. Its offset then only shifts the DC level of op and on, which the coupling
* capacitors after it remove.
XMta sa ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=50 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 0.5 mA from the 10 uA unit
XMtb sb ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=50 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRs sa sb vss rppd w=2u l=4.41u  ; about 600 Ohm
XM1 on inp sa vss sg13_lv_nmos w=12u l=0.2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; l = 0.2 um, at 0.13 um the 2 nm length spread alone moves the current by 2%
XM2 op inn sb vss sg13_lv_nmos w=12u l=0.2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XRp vdd op vss rppd w=2u l=4.41u
XRn vdd on vss rppd w=2u l=4.41u

* SELF-BIASED INVERTERS, OUTP SIDE
XC0a op g0a cap_cmim w=8u l=8u
XR0a g0a s0a vss rppd w=0.5u l=40u  ; about 20 kOhm
XMn0a s0a g0a vss vss sg13_lv_nmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMp0a s0a g0a vdd vdd sg13_lv_pmos w=14u l=0.2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
XC1a s0a g1a cap_cmim w=14u l=14u  ; about 300 fF against the driver's gate
XR1a g1a outp vss rppd w=0.5u l=14u  ; about 7 kOhm, the driver biased from its own output
XMn1a outp g1a vss vss sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMp1a outp g1a vdd vdd sg13_lv_pmos w=20u l=0.2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; sets the duty, a wider PMOS raises it

* SELF-BIASED INVERTERS, OUTN SIDE
XC0b on g0b cap_cmim w=8u l=8u
XR0b g0b s0b vss rppd w=0.5u l=40u
XMn0b s0b g0b vss vss sg13_lv_nmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMp0b s0b g0b vdd vdd sg13_lv_pmos w=14u l=0.2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
XC1b s0b g1b cap_cmim w=14u l=14u
XR1b g1b outn vss rppd w=0.5u l=14u
XMn1b outn g1b vss vss sg13_lv_nmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMp1b outn g1b vdd vdd sg13_lv_pmos w=20u l=0.2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* WIRES
Cwsa sa vss 2f
Cwsb sb vss 2f
Cwop op vss 5f
Cwon on vss 5f
Cwg0a g0a vss 2f
Cws0a s0a vss 2f
Cwg1a g1a vss 2f
Cwg0b g0b vss 2f
Cws0b s0b vss 2f
Cwg1b g1b vss 2f
.ends tq_c2c
