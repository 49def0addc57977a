v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p4 lab=D}
C {lab_pin.sym} 20 30 0 1 {name=p5 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=p6 lab=G}
C {lab_pin.sym} 20 0 0 1 {name=p7 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p8 lab=n1}
C {lab_pin.sym} 20 130 0 1 {name=p9 lab=S}
C {lab_pin.sym} -20 100 0 0 {name=p10 lab=G}
C {lab_pin.sym} 20 100 0 1 {name=p11 lab=B}
C {iopin.sym} -160 -80 0 0 {name=p0 lab=D}
C {ipin.sym} -160 -50 0 0 {name=p1 lab=G}
C {iopin.sym} -160 -20 0 0 {name=p2 lab=S}
C {iopin.sym} -160 10 0 0 {name=p3 lab=B}
