.subckt rld_integrator A B
XC A B cap_cmim w=45.59e-6 m=1
.ends
