.subckt tq_mixer_load lo vss
XM1 vss lo vss vss sg13_lv_nmos w=16u l=0.13u ng=1 m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; the two switch gates of one phase
Cwlo lo vss 20f
.ends tq_mixer_load
