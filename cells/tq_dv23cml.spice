.subckt tq_dv23cml ckp ckn p modin modout o ib vdd vss

* LAUNCH BIAS
* The clock amplifiers, the retimer and the modout converter take their tails from ibl, behind a
* 20 kOhm and 2 pF filter. The other tails kick ib by 2 to 4 mV in a pattern that follows p, and on
* ib directly that moved the div edge by about 3 ps at slow.
XRbl ib ibl vss rppd w=0.5u l=40u  ; about 20 kOhm, small enough that its noise stays near that of ib
XCbl ibl vss cap_cmim w=36u l=36u  ; about 2 pF, 50 ns with the resistor

* CLOCK AMPLIFIER
* The level-shift resistor lowers both clock levels by about 0.15 V, so the clock pairs of the
* latches stay saturated under their data pairs whatever the common mode of I.
XMai atail ibl vss vss sg13_lv_nmos w=2u l=1u ng=1 m=24 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 240 uA
XMap ckbn ckp atail vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; steers fully with 0.3 Vpp from tq_div2
XMan ckbp ckn atail vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRap vck ckbp vss rppd w=1u l=7.4u  ; about 2 kOhm
XRan vck ckbn vss rppd w=1u l=7.4u
XRls vdd vck vss rppd w=2u l=4.5u

* Q MASTER, transparent while ckp is low
* m and p together pull qm low, and mb then opens the qb branch, so q stays low one more cycle.
* While p is low, pb shorts the mb device and the master toggles as a plain divide-by-two.
* The m device sits below the p device, so its source stays on qmtrack and m sees the same load
* whatever p is.
XRqm vdd qm vss rppd w=0.5u l=6.8u  ; about 3.6 kOhm, 0.4 V swing
XRqmb vdd qmb vss rppd w=0.5u l=6.8u
XMqmi qmtail ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=11 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 110 uA
XMqmt qmtrack ckbn qmtail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMqmh qmhold ckbp qmtail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMqmq qm q qmtrack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMqmm qmswitch m qmtrack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMqmp qm p qmswitch vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMqmr qmb qb qmcut vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMqmc qmcut mb qmtrack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMqmk qmcut pb qmtrack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMqmx qm qmb qmhold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMqmy qmb qm qmhold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Q SLAVE
XRq vdd q vss rppd w=0.5u l=6.8u
XRqb vdd qb vss rppd w=0.5u l=6.8u
XMqsi qstail ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=11 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMqst qstrack ckbp qstail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMqsh qshold ckbn qstail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMqsp qb qm qstrack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMqsn q qmb qstrack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMqsx q qb qshold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMqsy qb q qshold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* M MASTER, modin and q
* modin low opens the q branch, so the tail flows through the qb side alone and mm stays low.
XRmm vdd mm vss rppd w=0.5u l=6.8u
XRmmb vdd mmb vss rppd w=0.5u l=6.8u
XMmmi mmtail ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=11 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmmt mmtrack ckbn mmtail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMmmh mmhold ckbp mmtail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMmmq mmb q mmswitch vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmms mmswitch modin mmtrack vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; wide, modin arrives with a slow edge
XMmmn mm qb mmtrack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmmx mm mmb mmhold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmmy mmb mm mmhold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* M SLAVE
XRm vdd m vss rppd w=0.5u l=6.8u
XRmb vdd mb vss rppd w=0.5u l=6.8u
XMmsi mstail ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=11 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmst mstrack ckbp mstail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMmsh mshold ckbn mstail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMmsp mb mm mstrack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmsn m mmb mstrack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmsx m mb mshold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmsy mb m mshold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RETIMER, a master-slave flop on m with its own clock amplifier
* m moves by a few ps with p, and a latch at slow takes most of half an I period to settle, so div
* is launched by the I edge one period after m falls. On the main amplifier the q latches, whose
* toggle direction at that edge follows p, still moved it by 0.7 ps at tt.
XMri2 rtail2 ibl vss vss sg13_lv_nmos w=2u l=1u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 100 uA, drives two latches' clock pairs
XMrap rckbn ckp rtail2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; half the main pair at half its current
XMran rckbp ckn rtail2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRrap rvck rckbp vss rppd w=1u l=17.8u  ; about 4.8 kOhm, the main amplifier's swing
XRran rvck rckbn vss rppd w=1u l=17.8u
XRrls vdd rvck vss rppd w=1u l=5.4u  ; about 1.4 kOhm, the main amplifier's level shift
XRr vdd r vss rppd w=0.5u l=6.8u  ; as the m slave, so both latches see the same swing
XRrb vdd rb vss rppd w=0.5u l=6.8u
XMri rtail ibl vss vss sg13_lv_nmos w=2u l=1u ng=1 m=11 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 110 uA, as the other latches
XMrt rtrack rckbn rtail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMrh rhold rckbp rtail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMrp rb m rtrack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; not wider, as a heavier m settles later
XMrn r mb rtrack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrx r rb rhold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMry rb r rhold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRs vdd s vss rppd w=0.5u l=6.8u
XRsb vdd sb vss rppd w=0.5u l=6.8u
XMsi stail ibl vss vss sg13_lv_nmos w=2u l=1u ng=1 m=11 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMst strack rckbp stail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMsh shold rckbn stail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMsp sb r strack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsn s rb strack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsx s sb shold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsy sb s shold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* P INVERSE
XMpip pb p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpin pb p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* O OUTPUT
* o is the inverse of qm, half a cycle ahead of q, so that mod2 lands between the sampling edges
* of the m master at every corner.
XMoi otail ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=12 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoa omirror qmb otail vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; narrow, so oamp falls well below the inverter threshold
XMob oamp qm otail vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMod omirror omirror vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoc oamp omirror vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo1p oinv oamp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; strong, so o falls early and the next cell gets its precharge time
XMo1n oinv oamp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo2p o oinv vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; drives 20 fF of wire and the next cell's clock
XMo2n o oinv vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* MODOUT OUTPUT
XMmoi motail ibl vss vss sg13_lv_nmos w=2u l=1u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmoa momirror s motail vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMmob moamp sb motail vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMmod momirror momirror vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmoc moamp momirror vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmo1p moinv moamp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmo1n moinv moamp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMmo2p modout moinv vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmo2n modout moinv vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRING
Cwckbp ckbp vss 5f
Cwckbn ckbn vss 5f
Cwatail atail vss 2f
Cwvck vck vss 2f
Cwqm qm vss 2f
Cwqmb qmb vss 2f
Cwq q vss 2f
Cwqb qb vss 2f
Cwmm mm vss 2f
Cwmmb mmb vss 2f
Cwm m vss 2f
Cwmb mb vss 2f
Cwqmtail qmtail vss 2f
Cwqmtrack qmtrack vss 2f
Cwqmhold qmhold vss 2f
Cwqmswitch qmswitch vss 2f
Cwqmcut qmcut vss 2f
Cwqstail qstail vss 2f
Cwqstrack qstrack vss 2f
Cwqshold qshold vss 2f
Cwmmtail mmtail vss 2f
Cwmmtrack mmtrack vss 2f
Cwmmhold mmhold vss 2f
Cwmmswitch mmswitch vss 2f
Cwmstail mstail vss 2f
Cwmstrack mstrack vss 2f
Cwmshold mshold vss 2f
Cwr r vss 2f
Cwrb rb vss 2f
Cwrtail rtail vss 2f
Cwrtrack rtrack vss 2f
Cwrhold rhold vss 2f
Cws s vss 2f
Cwsb sb vss 2f
Cwstail stail vss 2f
Cwstrack strack vss 2f
Cwshold shold vss 2f
Cwibl ibl vss 2f
Cwrckbp rckbp vss 5f
Cwrckbn rckbn vss 5f
Cwrtail2 rtail2 vss 2f
Cwrvck rvck vss 2f
Cwpb pb vss 2f
Cwotail otail vss 2f
Cwomirror omirror vss 2f
Cwoamp oamp vss 2f
Cwoinv oinv vss 2f
Cwmotail motail vss 2f
Cwmomirror momirror vss 2f
Cwmoamp moamp vss 2f
Cwmoinv moinv vss 2f
Cwo o vss 5f
Cwmodout modout vss 5f
.ends tq_dv23cml
