.subckt tq_div2 ckp ckn ip in qp qn t4 t3 t2 t1 t0 ib vdd vss

* CLOCK COUPLING
XCcp ckp gp cap_cmim w=10u l=10u  ; about 150 fF, the load the oscillator was sized with
XCcn ckn gn cap_cmim w=10u l=10u

* CLOCK BIAS REPLICA
* The clock pairs have no tail, so vb comes from a scaled copy of a clock device fed from ib.
XMbm pb ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; five bias units, 50 uA
XMbd pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbo vb pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbr vb vb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; 1/8 of a clock device, so each clock device idles near 0.4 mA
XCvb vb vss cap_cmim w=10u l=10u
XRbp vb gp vss rppd w=0.5u l=5.7u  ; about 3 kOhm, corner far below 4 GHz, and a trim step settles within 1 ns
XRbn vb gn vss rppd w=0.5u l=5.7u

* MASTER LATCH (I)
XRmp vdd ip vss rppd w=2u l=3.6u  ; about 490 Ohm, 0.3 to 0.4 Vpp at 4.9 GHz
XRmn vdd in vss rppd w=2u l=3.6u
XMmtp ip qp mt vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; wide for gm, the lv device gives only about 85 uA/um at 0.75 V
XMmtn in qn mt vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMmhp ip in mh vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMmhn in ip mh vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMmct mt gpm vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; clock pair is the tail, no stacked current source at 1.14 V
XMmch mh gnm vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* SLAVE LATCH (Q)
XRsp vdd qp vss rppd w=2u l=3.6u
XRsn vdd qn vss rppd w=2u l=3.6u
XMstp qp in st vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMstn qn ip st vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMshp qp qn sh vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMshn qn qp sh vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMsct st gns vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMsch sh gps vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* CLOCK FEEDS
* Each latch takes its clock through about 400 Ohm, so a capacitor on its gates delays
* that latch alone. The trim then needs no capacitance on the outputs, which at slow
* stopped the divider near 5.6 GHz.
XRgpm gp gpm vss rppd w=2u l=2.8u
XRgnm gn gnm vss rppd w=2u l=2.8u
XRgps gp gps vss rppd w=2u l=2.8u
XRgns gn gns vss rppd w=2u l=2.8u

* SKEW TRIM ON THE SLAVE CLOCK
* Two switches a bit, sources at vss. A single switch between the two caps leaves its
* channel floating, and gate leakage then lifts it until the switch turns off.
* The trim flattens towards code 31, because each cap lowers the slave's clock swing as it
* delays it. Larger caps or feed resistors delay the clock more but Q less.
* Each bit's switches take their gate through about 27 kOhm. A code step from a bare
* buffer kicked the clock gates through the switches' overlap capacitance, and at slow_cold
* a step from code 0 to 31 at 5 GHz swallowed one oscillator cycle in the divider.
XRg4 t4 g4 vss rhigh w=0.5u l=9u  ; with the gates' 20 fF an edge of about 0.5 ns
XRg3 t3 g3 vss rhigh w=0.5u l=9u
XRg2 t2 g2 vss rhigh w=0.5u l=9u
XRg1 t1 g1 vss rhigh w=0.5u l=9u
XRg0 t0 g0 vss rhigh w=0.5u l=9u
XC4p gps a4p cap_cmim w=4.73u l=4.73u  ; 16 LSB, LSB about 2.3 fF a side
XS4p a4p g4 vss vss sg13_lv_nmos w=8.96u l=0.13u ng=1 as=3.05p ad=3.05p ps=18.6u pd=18.6u  ; about 60 Ohm against 1 kOhm for its cap, narrow for little off capacitance
XC4n gns a4n cap_cmim w=4.73u l=4.73u
XS4n a4n g4 vss vss sg13_lv_nmos w=8.96u l=0.13u ng=1 as=3.05p ad=3.05p ps=18.6u pd=18.6u
XC3p gps a3p cap_cmim w=3.35u l=3.35u
XS3p a3p g3 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XC3n gns a3n cap_cmim w=3.35u l=3.35u
XS3n a3n g3 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XC2p gps a2p cap_cmim w=2.37u l=2.37u
XS2p a2p g2 vss vss sg13_lv_nmos w=2.24u l=0.13u ng=1 as=0.762p ad=0.762p ps=5.16u pd=5.16u
XC2n gns a2n cap_cmim w=2.37u l=2.37u
XS2n a2n g2 vss vss sg13_lv_nmos w=2.24u l=0.13u ng=1 as=0.762p ad=0.762p ps=5.16u pd=5.16u
XC1p gps a1p cap_cmim w=1.69u l=1.69u
XS1p a1p g1 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
XC1n gns a1n cap_cmim w=1.69u l=1.69u
XS1n a1n g1 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
XC0p gps a0p cap_cmim w=1.18u l=1.18u
XS0p a0p g0 vss vss sg13_lv_nmos w=0.56u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.8u pd=1.8u
XC0n gns a0n cap_cmim w=1.18u l=1.18u
XS0n a0n g0 vss vss sg13_lv_nmos w=0.56u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.8u pd=1.8u

* BALANCE ON THE MASTER CLOCK
* About 13 LSB. The trim flattens towards code 31, so code 16 does not sit at the middle of
* its span: this value puts codes 0 and 31 equally far either side of zero error, and Q then
* lags by about 1.3 deg at code 16.
XCfp gpm vss cap_cmim w=4.42u l=4.42u
XCfn gnm vss cap_cmim w=4.42u l=4.42u


* WIRES
Cwgp gp vss 5f
Cwgn gn vss 5f
Cwgpm gpm vss 2f
Cwgnm gnm vss 2f
Cwgps gps vss 2f
Cwgns gns vss 2f
Cwip ip vss 5f
Cwin in vss 5f
Cwqp qp vss 5f
Cwqn qn vss 5f
Cwmt mt vss 2f
Cwmh mh vss 2f
Cwst st vss 2f
Cwsh sh vss 2f
.ends tq_div2
