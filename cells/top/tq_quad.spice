.subckt tq_quad ckp ckn ip in qp qn lo_ip lo_in lo_qp lo_qn t4 t3 t2 t1 t0 ib_div ib_c2c ib_cml vdd vss

* DIVIDER
XDIV ckp ckn ip in qp qn t4 t3 t2 t1 t0 ib_div vdd vss tq_div2

* LO BUFFERS
XBI ip in lo_ip lo_in ib_c2c vdd vss tq_c2c
XBQ qp qn lo_qp lo_qn ib_c2c vdd vss tq_c2c

* DUMMY MMD CELL ON Q
* p low makes it divide by two, as the real cell on I does in most cycles.
XDUM qp qn vss vss dummy_modout dummy_o ib_cml vdd vss tq_dv23cml
Cwdmod dummy_modout vss 5f
Cwdo dummy_o vss 5f

* WIRES
Cwckp ckp vss 30f
Cwckn ckn vss 30f
Cwip ip vss 20f
Cwin in vss 20f
Cwqp qp vss 20f
Cwqn qn vss 20f
.ends tq_quad
