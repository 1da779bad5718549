tq_dv23cml receiver and clock levels at 2.8 GHz, tied low

.param fck=2.8e9 tck={1/fck}
.param cm=0.92 amp=0.2 tr=30p

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Rib vdd ib 100meg
Xib ib ib 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CML CLOCK through the divide-by-two's load resistance
Vckp ckp_s 0 PULSE({cm-amp} {cm+amp} 0.1n {tr/0.8} {tr/0.8} {tck/2-tr/0.8} {tck})
Vckn ckn_s 0 PULSE({cm+amp} {cm-amp} 0.1n {tr/0.8} {tr/0.8} {tck/2-tr/0.8} {tck})
Rckp ckp_s ckp 400
Rckn ckn_s ckn 400
Cwckp ckp 0 20f
Cwckn ckn 0 20f

Xlow ckp ckn 0 0 modl ol ib vdd 0 tq_dv23cml
Cwol ol 0 20f
Cwml modl 0 5f

.control
option rshunt=1e9
tran 2p 6n
meas tran rxmax max v(xlow.rxo) from=3n to=6n
meas tran rxmin min v(xlow.rxo) from=3n to=6n
meas tran ckmax max v(xlow.ck) from=3n to=6n
meas tran ckmin min v(xlow.ck) from=3n to=6n
let rxo_high = rxmax
let rxo_low = rxmin
let ck_high = ckmax
let ck_low = ckmin
print rxo_high rxo_low ck_high ck_low
.endc
.end
