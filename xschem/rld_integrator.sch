v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA, VREF on its non-inverting input} -40 -260 0 0 0.3 0.3 {}
C {rld_ota.sym} 200 0 0 0 {name=XOTA}
C {lab_pin.sym} 120 20 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} 120 -20 0 0 {name=l2 lab=sum}
C {lab_pin.sym} 280 0 0 1 {name=l3 lab=out}
C {lab_pin.sym} 170 -60 0 0 {name=l4 lab=IBIAS}
C {lab_pin.sym} 200 -60 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 200 60 0 1 {name=l6 lab=VSS}
T {Rin, 83 x rppd 1/20.035 um over the VREF NWell} 400 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=RIN[82:0] w=1e-6 l=20.035e-6 model=rppd body=VREF spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -130 0 1 {name=l7 lab=VCM,rin[81:0]}
C {lab_pin.sym} 500 -70 0 1 {name=l8 lab=rin[81:0],sum}
T {Cint, 16 x cap_cmim 45.59/45.59 um, top plate on the summing node} 400 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=CINT[15:0] model=cap_cmim w=45.59e-6 l=45.59e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l9 lab=sum}
C {lab_pin.sym} 500 230 0 1 {name=l10 lab=cbot}
T {Rz, 17 x rppd 1/19.645 um, from the bottom plate to the output} 900 60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RZ[16:0] w=1e-6 l=19.645e-6 model=rppd body=VREF spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 1 {name=l11 lab=cbot,rz[15:0]}
C {lab_pin.sym} 1000 230 0 1 {name=l12 lab=rz[15:0],out}
T {Ro, 29 x rppd 1/19.86 um} 900 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=RO[28:0] w=1e-6 l=19.86e-6 model=rppd body=VREF spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -130 0 1 {name=l13 lab=out,ro[27:0]}
C {lab_pin.sym} 1000 -70 0 1 {name=l14 lab=ro[27:0],RLD}
T {dummy segments at the string ends, every pin on VREF} 1400 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1500 -100 0 0 {name=RIND[1:0] w=1e-6 l=20.035e-6 model=rppd body=VREF spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -130 0 1 {name=l15 lab=VREF}
C {lab_pin.sym} 1500 -70 0 1 {name=l16 lab=VREF}
C {sg13g2_pr/rppd.sym} 1700 -100 0 0 {name=RZD[1:0] w=1e-6 l=19.645e-6 model=rppd body=VREF spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -130 0 1 {name=l17 lab=VREF}
C {lab_pin.sym} 1700 -70 0 1 {name=l18 lab=VREF}
C {sg13g2_pr/rppd.sym} 1900 -100 0 0 {name=ROD[1:0] w=1e-6 l=19.86e-6 model=rppd body=VREF spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -130 0 1 {name=l19 lab=VREF}
C {lab_pin.sym} 1900 -70 0 1 {name=l20 lab=VREF}
C {ipin.sym} 1400 100 0 0 {name=p1 lab=VCM}
C {ipin.sym} 1400 130 0 0 {name=p2 lab=VREF}
C {ipin.sym} 1400 160 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 1550 100 0 0 {name=p4 lab=RLD}
C {iopin.sym} 1550 130 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1550 160 0 0 {name=p6 lab=VSS}
