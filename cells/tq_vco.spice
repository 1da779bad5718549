.subckt tq_vco outp outn vtune b4 b3 b2 b1 b0 en ib vb vdd_osc vdd vss
* CROSS-COUPLED PAIR
* Nx=4 pair carries the 3 mA tail
XQp outp basep tail vss npn13G2 Nx=4
XQn outn basen tail vss npn13G2 Nx=4
* 1.5 pF passes about 80% of the tank swing to the bases
XCcp outn basep cap_cmim w=31.6u l=31.6u
XCcn outp basen cap_cmim w=31.6u l=31.6u

* BASE BIAS
* The dividers hang from en, so en low turns the pair off with no switch. They
* set the bases near 0.98 V, which also biases the varactor gates. Their 6 kohm
* source with 2 pF on each base sets most of the start-up time. en draws 50 uA
* and must come from sg13g2_buf_2 or stronger, or the bases sag.
XRtopp vb basep vss rppd w=0.5u l=13.8u
XRtopn vb basen vss rppd w=0.5u l=13.8u
XRbotp basep vss vss rppd w=0.5u l=90u
XRbotn basen vss vss rppd w=0.5u l=90u

* TAIL
* tail node capacitor
XCtail tail vss cap_cmim w=36.5u l=36.5u
* 315 units make 3.0 mA in oscillation
XMtail tail ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=315 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VARACTOR
* Gates on the bases put the inversion step of the 0.2 um channel inside the
* tuning window. Raising vtune empties the channel and raises the frequency.
XMvp vtune basep vtune vtune sg13_lv_nmos w=90u l=0.2u ng=90 rfmode=1 as=17.4p ad=17.1p ps=126.8u pd=124.2u
XMvn vtune basen vtune vtune sg13_lv_nmos w=90u l=0.2u ng=90 rfmode=1 as=17.4p ad=17.1p ps=126.8u pd=124.2u

* FIXED TANK CAP
* centres band 16 near 4.88 GHz with the 1 nH coil
XCfix outp outn cap_cmim w=20.5u l=20.5u

* BAND BANK
* Sources sit on the bit lines with gates at vdd, so a high bit cuts both
* plates off and a low bit grounds them without an inverter. The LSB is 30 fF
* a side (about 25 MHz) and each switch is sized for a Q near 30 at 5 GHz.
XC4p outp x4p cap_cmim w=17.8u l=17.8u
XC4n outn x4n cap_cmim w=17.8u l=17.8u
XM4p x4p vdd b4 vss sg13_lv_nmos w=18u l=0.13u ng=4 m=16 as=4.77p ad=3.42p ps=29.12u pd=19.52u
XM4n x4n vdd b4 vss sg13_lv_nmos w=18u l=0.13u ng=4 m=16 as=4.77p ad=3.42p ps=29.12u pd=19.52u
XC3p outp x3p cap_cmim w=12.59u l=12.59u
XC3n outn x3n cap_cmim w=12.59u l=12.59u
XM3p x3p vdd b3 vss sg13_lv_nmos w=18u l=0.13u ng=4 m=8 as=4.77p ad=3.42p ps=29.12u pd=19.52u
XM3n x3n vdd b3 vss sg13_lv_nmos w=18u l=0.13u ng=4 m=8 as=4.77p ad=3.42p ps=29.12u pd=19.52u
XC2p outp x2p cap_cmim w=8.9u l=8.9u
XC2n outn x2n cap_cmim w=8.9u l=8.9u
XM2p x2p vdd b2 vss sg13_lv_nmos w=18u l=0.13u ng=4 m=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
XM2n x2n vdd b2 vss sg13_lv_nmos w=18u l=0.13u ng=4 m=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
XC1p outp x1p cap_cmim w=6.29u l=6.29u
XC1n outn x1n cap_cmim w=6.29u l=6.29u
XM1p x1p vdd b1 vss sg13_lv_nmos w=18u l=0.13u ng=4 m=2 as=4.77p ad=3.42p ps=29.12u pd=19.52u
XM1n x1n vdd b1 vss sg13_lv_nmos w=18u l=0.13u ng=4 m=2 as=4.77p ad=3.42p ps=29.12u pd=19.52u
XC0p outp x0p cap_cmim w=4.45u l=4.45u
XC0n outn x0n cap_cmim w=4.45u l=4.45u
XM0p x0p vdd b0 vss sg13_lv_nmos w=18u l=0.13u ng=4 m=1 as=4.77p ad=3.42p ps=29.12u pd=19.52u
XM0n x0n vdd b0 vss sg13_lv_nmos w=18u l=0.13u ng=4 m=1 as=4.77p ad=3.42p ps=29.12u pd=19.52u
.ends tq_vco
