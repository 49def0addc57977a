.subckt rld_integrator D G S
XM1 D G S sg13_lv_nmos w=2u l=10u ng=1 m=1
.ends
