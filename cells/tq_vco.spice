.subckt tq_vco outp outn vtune b4 b3 b2 b1 b0 en ib vb vdd_osc vdd vss rfmode=1

* CROSS-COUPLED PAIR
XQp outp basep tail vss npn13G2 Nx=4  ; Nx=4 pair carries the 3 mA tail
XQn outn basen tail vss npn13G2 Nx=4
XCcp outn basep cap_cmim w=31.6u l=31.6u  ; 1.5 pF passes about 80% of the tank swing to the bases
XCcn outp basen cap_cmim w=31.6u l=31.6u
Cwbp basep vss 5f
Cwbn basen vss 5f

* BASE BIAS
* vb from tq_bias sets the bases, and en low pulls it to vss there.
XRbp vb basep vss rppd w=0.5u l=6u
XRbn vb basen vss rppd w=0.5u l=6u

* TAIL
XCtail tail vss cap_cmim w=36.5u l=36.5u
XMtail tail ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=84 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 84 copies of the diode unit in tq_bias give 3 mA in oscillation
Cwtail tail vss 5f

* VARACTOR, LOW SECTION
* Channel on vtune, bulk at vss. Gates at 0.82 of vb put the inversion step near
* the bottom of the window. rfmode=1 is the kit's RF model, on which the range is
* centred, with its own gate resistance (rgo, 40 ohm an instance). Only the loop
* decks pass rfmode=0, because the RF model's non-quasi-static charge stops their
* 10 ps step at fast during start-up. The quasi-static model has 1.306 times less
* gate capacitance at 4.9 GHz, depleted and inverted alike, so on it the units are
* scaled up by that much, and the loop decks keep the RF model's tuning gain.
.param varactor_scale={rfmode == 1 ? 1 : 1.306}
XRla1 vb vla vss rppd w=1u l=11.5u
XRla2 vla vss vss rppd w=1u l=54u
XRlp vla glp vss rppd w=0.5u l=7.5u
XRln vla gln vss rppd w=0.5u l=7.5u
XClp outp glp cap_cmim w=25u l=25u
XCln outn gln cap_cmim w=25u l=25u
XMlp vtune glp vtune vss sg13_lv_nmos w=3u l=0.2u ng=3 m={12*varactor_scale} rfmode={rfmode} as=0.72p ad=0.48p ps=6.36u pd=4.24u  ; 12 and 15 units hold the gain near 1.1 times the loop design at slow; units of 3 fingers keep each instance's 40 ohm gate resistance small against the channel
XMln vtune gln vtune vss sg13_lv_nmos w=3u l=0.2u ng=3 m={12*varactor_scale} rfmode={rfmode} as=0.72p ad=0.48p ps=6.36u pd=4.24u
Cwlp glp vss 5f
Cwln gln vss 5f

* VARACTOR, HIGH SECTION
* Gates between vb and vdd_osc put the step near the top, so the two sections
* keep the gain flat across the window.
XRha1 vdd_osc vha vss rppd w=1u l=15.5u
XRha2 vha vb vss rppd w=1u l=25.5u
XRhp vha ghp vss rppd w=0.5u l=7.5u
XRhn vha ghn vss rppd w=0.5u l=7.5u
XChp outp ghp cap_cmim w=25u l=25u
XChn outn ghn cap_cmim w=25u l=25u
XMhp vtune ghp vtune vss sg13_lv_nmos w=3u l=0.2u ng=3 m={15*varactor_scale} rfmode={rfmode} as=0.72p ad=0.48p ps=6.36u pd=4.24u
XMhn vtune ghn vtune vss sg13_lv_nmos w=3u l=0.2u ng=3 m={15*varactor_scale} rfmode={rfmode} as=0.72p ad=0.48p ps=6.36u pd=4.24u
Cwhp ghp vss 5f
Cwhn ghn vss 5f

* FIXED TANK CAP
XCfix outp outn cap_cmim w=20.85u l=20.85u  ; 0.65 pF keeps band 31 at trim 31 above 4967 MHz + 1% with cap_cmim at +10%

* BAND BANK
* Bit k is 2^k units of a 25 fF plate a side, its switch and a pull resistor. A
* high bit opens the switches and its PMOS lifts the off plates to vdd, so an off
* switch stays off over the whole swing.

* BIT 4
XIn4 g4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIp4 g4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh4 h4 g4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4p outp x4p cap_cmim w=4.03u l=4.03u m=16  ; 25 fF units keep band 0 below 4800 MHz - 1% with cap_cmim at -10%
XC4n outn x4n cap_cmim w=4.03u l=4.03u m=16
XM4p x4p g4 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 m=16 as=3.71p ad=2.66p ps=22.65u pd=15.18u
XM4n x4n g4 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 m=16 as=3.71p ad=2.66p ps=22.65u pd=15.18u
XR4p x4p h4 vss rhigh w=0.5u l=9u m=16
XR4n x4n h4 vss rhigh w=0.5u l=9u m=16
Cw4p x4p vss 2f m=16
Cw4n x4n vss 2f m=16
Cwg4 g4 vss 2f m=16
Cwh4 h4 vss 2f m=16

* BIT 3
XIn3 g3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIp3 g3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh3 h3 g3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3p outp x3p cap_cmim w=4.03u l=4.03u m=8
XC3n outn x3n cap_cmim w=4.03u l=4.03u m=8
XM3p x3p g3 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 m=8 as=3.71p ad=2.66p ps=22.65u pd=15.18u
XM3n x3n g3 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 m=8 as=3.71p ad=2.66p ps=22.65u pd=15.18u
XR3p x3p h3 vss rhigh w=0.5u l=9u m=8
XR3n x3n h3 vss rhigh w=0.5u l=9u m=8
Cw3p x3p vss 2f m=8
Cw3n x3n vss 2f m=8
Cwg3 g3 vss 2f m=8
Cwh3 h3 vss 2f m=8

* BIT 2
XIn2 g2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIp2 g2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh2 h2 g2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2p outp x2p cap_cmim w=4.03u l=4.03u m=4
XC2n outn x2n cap_cmim w=4.03u l=4.03u m=4
XM2p x2p g2 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 m=4 as=3.71p ad=2.66p ps=22.65u pd=15.18u
XM2n x2n g2 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 m=4 as=3.71p ad=2.66p ps=22.65u pd=15.18u
XR2p x2p h2 vss rhigh w=0.5u l=9u m=4
XR2n x2n h2 vss rhigh w=0.5u l=9u m=4
Cw2p x2p vss 2f m=4
Cw2n x2n vss 2f m=4
Cwg2 g2 vss 2f m=4
Cwh2 h2 vss 2f m=4

* BIT 1
XIn1 g1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIp1 g1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh1 h1 g1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1p outp x1p cap_cmim w=4.03u l=4.03u m=2
XC1n outn x1n cap_cmim w=4.03u l=4.03u m=2
XM1p x1p g1 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 m=2 as=3.71p ad=2.66p ps=22.65u pd=15.18u
XM1n x1n g1 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 m=2 as=3.71p ad=2.66p ps=22.65u pd=15.18u
XR1p x1p h1 vss rhigh w=0.5u l=9u m=2
XR1n x1n h1 vss rhigh w=0.5u l=9u m=2
Cw1p x1p vss 2f m=2
Cw1n x1n vss 2f m=2
Cwg1 g1 vss 2f m=2
Cwh1 h1 vss 2f m=2

* BIT 0
XIn0 g0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIp0 g0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh0 h0 g0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC0p outp x0p cap_cmim w=4.03u l=4.03u
XC0n outn x0n cap_cmim w=4.03u l=4.03u
XM0p x0p g0 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=22.65u pd=15.18u
XM0n x0n g0 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=22.65u pd=15.18u
XR0p x0p h0 vss rhigh w=0.5u l=9u
XR0n x0n h0 vss rhigh w=0.5u l=9u
Cw0p x0p vss 2f
Cw0n x0n vss 2f
Cwg0 g0 vss 2f
Cwh0 h0 vss 2f
.ends tq_vco
