.subckt tq_dnflop ref dn dn_sample vdd vss

* CLOCK FROM REF
* The flop takes ref through its own three buf_1 at the PFD, not from the logic's clock tree. DN
* falls one PFD reset after REF, and a tree's few hundred ps would sample it after the fall. The
* chain puts the sampling point about midway between the rise of DN in the early case and its fall.
Xck1 ck1 ref vdd vss sg13g2_buf_1  ; least load on ref, which the PFD shares
Xck2 ck2 ck1 vdd vss sg13g2_buf_1
Xck3 ck ck2 vdd vss sg13g2_buf_1
Cwck1 ck1 vss 2f
Cwck2 ck2 vss 2f
Cwck ck vss 2f

* SAMPLING FLOP
* dfrbpq_1 is the kit's smallest flop (D 1.4 fF on the PFD's dn, Q only). The kit has no flop
* without a reset, so RESET_B is tied high. The logic retimes dn_sample in reset flops of its own.
Xflop dn_sample ck dn reset_off vdd vss sg13g2_dfrbpq_1
Xtie reset_off vdd vss sg13g2_tiehi
Cwreset reset_off vss 2f
.ends tq_dnflop
