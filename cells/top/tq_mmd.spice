.subckt tq_mmd ckp ckn p3 p2 p1 p0 div ib_cml vdd vss

* 2/3 CHAIN
Xcml ckp ckn p0 mod2 mod1 o1 ib_cml vdd vss tq_dv23cml
Xtspc2 o1 p1 mod3 mod2 o2 vdd vss tq_dv23tspc
Xtspc3 o2 p2 mod4 mod3 o3 vdd vss tq_dv23tspc
Xtspc4 o3 p3 vdd mod4 o4 vdd vss tq_dv23tspc

* DIV OUTPUT
* div rises when mod1 falls, one I period after the edge at which the first cell samples p0,
* so p0 through p3 may all change right after div rises.
Xdivn divn mod1 vdd vss sg13g2_inv_1
Xdivb div divn vdd vss sg13g2_buf_2

* WIRING
Cwo1 o1 vss 20f
Cwo2 o2 vss 20f
Cwo3 o3 vss 20f
Cwmod2 mod2 vss 20f
Cwmod3 mod3 vss 20f
Cwmod4 mod4 vss 20f
Cwmod1 mod1 vss 5f
Cwdivn divn vss 2f
.ends tq_mmd
