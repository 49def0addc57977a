.subckt rld_integrator A B
XUNIT A B unit m=4
.ends
.subckt unit P N
XR P N N rppd w=1e-6 l=20e-6 m=1 b=0
.ends
