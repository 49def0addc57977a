.subckt rld_integrator A B
R1 A B 10k
.ends
