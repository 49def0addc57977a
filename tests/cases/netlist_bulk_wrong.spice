* bulk on the source
.subckt nmos_w3_l0p13_f3_d1 D G S B
XM1 D G S S sg13_lv_nmos w=3u l=0.13u ng=3
.ends nmos_w3_l0p13_f3_d1
