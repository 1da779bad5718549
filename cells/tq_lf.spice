.subckt tq_lf in vtune hold vdd vss

* FILTER
XC2 in vss cap_cmim w=22.83u l=22.83u  ; 0.785 pF, so 1.0 pF with the pump's output (0.19 pF) and wire
XR1 in n1 vss rppd w=1u l=124.3u b=0  ; 32 kohm
XC1 n1 vss cap_cmim w=182.5u l=182.5u  ; 50 pF
XR3 in vtune vss rppd w=1u l=58.1u b=0  ; 15 kohm
XC3 vtune vss cap_cmim w=18.2u l=18.2u  ; 0.5 pF, with the varactors' 0.5 to 0.57 pF a pole near 10 MHz, 5 dB below the varactors alone at fref
Cwin in vss 5f
Cwn1 n1 vss 5f

* HOLD AT MID-RAIL
XRT vdd mid vss rppd w=1u l=76u b=0
XRB mid tail vss rppd w=1u l=76u b=0
XMNDV tail hold vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06  ; divider draws nothing with hold low
XMNHV vtune hold mid vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMNH1 n1 hold mid vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
Cwmid mid vss 2f
.ends tq_lf
