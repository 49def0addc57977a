* a cut line
.subckt nmos_w3_l0p13_f3_d1 D G S B
XM1 D G S
.ends nmos_w3_l0p13_f3_d1
