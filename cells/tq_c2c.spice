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
* The inverters work as linear gain stages at the LO, 60 to 80 ps each, so a rising edge moves
* with its own path's current spread times that delay. They are wide for matching, at about 2 mW
* a buffer. The 2 nm length spread still leaves about 1% a device at l = 0.2 um.
XC0a op g0a cap_cmim w=11.3u l=11.3u  ; about 200 fF
XR0a g0a s0a vss rppd w=0.5u l=20u  ; about 10 kOhm, so the bias settles in about 2 ns with C0a
XMn0a s0a g0a vss vss sg13_lv_nmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMp0a s0a g0a vdd vdd sg13_lv_pmos w=56u l=0.2u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u
XC1a s0a g1a cap_cmim w=19.8u l=19.8u  ; about 600 fF against the driver's gate
XR1a g1a outp vss rppd w=0.5u l=6.9u  ; about 3.7 kOhm, the driver biased from its own output
XMn1a outp g1a vss vss sg13_lv_nmos w=24u l=0.2u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMp1a outp g1a vdd vdd sg13_lv_pmos w=80u l=0.2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u  ; sets the duty, a wider PMOS raises it

* SELF-BIASED INVERTERS, OUTN SIDE
XC0b on g0b cap_cmim w=11.3u l=11.3u
XR0b g0b s0b vss rppd w=0.5u l=20u
XMn0b s0b g0b vss vss sg13_lv_nmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMp0b s0b g0b vdd vdd sg13_lv_pmos w=56u l=0.2u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u
XC1b s0b g1b cap_cmim w=19.8u l=19.8u
XR1b g1b outn vss rppd w=0.5u l=6.9u
XMn1b outn g1b vss vss sg13_lv_nmos w=24u l=0.2u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMp1b outn g1b vdd vdd sg13_lv_pmos w=80u l=0.2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u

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
