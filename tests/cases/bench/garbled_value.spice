.subckt rld_integrator A B VREF
XR A B VREF rppd w=1x l=20e-6 m=1 b=0
.ends
