.subckt tq_coil p n ct
* The kit has no inductor model, so ideal L, R and C stand for the coil here and nowhere else.
Lp p mp 0.3333n
Rp mp ct 1.52
Ln ct mn 0.3333n
Rn mn n 1.52
Kpn Lp Ln 0.5

* substrate branch, returned to the tap as AC ground
Csubp p sp 15f
Rsubp sp ct 200
Csubn n sn 15f
Rsubn sn ct 200
.ends tq_coil
