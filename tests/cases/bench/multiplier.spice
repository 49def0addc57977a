.subckt rld_integrator D G S B
XM1 D G S B sg13_lv_pmos w=2u l=10u ng=1 m=2
.ends
