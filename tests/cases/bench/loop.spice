.subckt rld_integrator A B
XA A B unit
.ends
.subckt unit P N
XB P N rld_integrator
.ends
