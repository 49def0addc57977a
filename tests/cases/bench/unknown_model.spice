.subckt rld_integrator D G S B
XM1 D G S B nokit_nmos w=2u l=10u ng=1 m=1
.ends
