.subckt rld_integrator A B
XOTA A B rld_ota
.ends
.subckt rld_ota INP INN OUT
XM1 OUT INP INN INN sg13_lv_nmos w=2u l=10u ng=1 m=1
.ends
