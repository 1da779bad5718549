Charge pump internal nodes against the output voltage
Vdd vdd 0 {vdd}
Iref vdd ib 10u
Rshunt ib 0 100meg
XMbias ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vout out 0 0.6
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Ven cp_en 0 {vdd}
Xpump up upb dn dnb out cp_en ib vdd 0 tq_cp
.control
op
print v(xpump.vgp) v(xpump.prm) v(xpump.vgn) v(xpump.nrm) v(xpump.pcm)
dc vout 0.2 1.1 0.05
let iu = i(vout)
print v(xpump.ndm) v(xpump.ndd) v(xpump.pum) v(xpump.pud) 
print @n.xpump.xmndb.nsg13_lv_nmos[ids] @n.xpump.xmpub.nsg13_lv_pmos[ids]
.endc
.end
