* The oscillator's load in the IP: the quadrature path of tq_analog with its mixer loads and the
* MMD's first cell on I. Bench osc, the model's oscillator deck, the jitter budget's decks, bench pump,
* bench iq and the loop's oscillator deck load tq_vco through this one subcircuit, so their tables agree.
* A deck that includes it also includes cells/top/tq_quad.spice and benches/mixer_load.spice.

.subckt tq_osc_load outp outn ip in qp qn lo_ip lo_in lo_qp lo_qn t4 t3 t2 t1 t0 ib_div ib_c2c ib_cml
+ vdd_quad vdd vss

* QUADRATURE PATH
* vdd_quad feeds tq_quad alone, so that a bench can read its power; the others tie it to vdd.
Xquad outp outn ip in qp qn lo_ip lo_in lo_qp lo_qn t4 t3 t2 t1 t0 ib_div ib_c2c ib_cml vdd_quad vss tq_quad

* FIRST MMD CELL ON I
* p low and modin low: it divides by two, as it does in most cycles of the loop.
Xcml ip in vss vss modout o1 ib_cml vdd vss tq_dv23cml
Cwmod modout vss 5f
Cwo1 o1 vss 25f  ; wire and the clock gates of the second cell

* MIXER LOADS
Xload_ip lo_ip vss tq_mixer_load
Xload_in lo_in vss tq_mixer_load
Xload_qp lo_qp vss tq_mixer_load
Xload_qn lo_qn vss tq_mixer_load
.ends tq_osc_load
