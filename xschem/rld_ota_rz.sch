v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R[37:0] w=1e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=PLUS,r[36:0]}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=r[36:0],MINUS}
C {iopin.sym} -160 -40 0 0 {name=p1 lab=PLUS}
C {iopin.sym} -160 -10 0 0 {name=p2 lab=MINUS}
C {iopin.sym} -160 20 0 0 {name=p3 lab=VSS}
