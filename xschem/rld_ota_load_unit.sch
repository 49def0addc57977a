v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M1 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=p4 lab=D}
C {lab_pin.sym} 20 670 0 1 {name=p5 lab=n1}
C {lab_pin.sym} -20 700 0 0 {name=p6 lab=G}
C {lab_pin.sym} 20 700 0 1 {name=p7 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M2 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=p8 lab=n1}
C {lab_pin.sym} 20 570 0 1 {name=p9 lab=n2}
C {lab_pin.sym} -20 600 0 0 {name=p10 lab=G}
C {lab_pin.sym} 20 600 0 1 {name=p11 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M3 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=p12 lab=n2}
C {lab_pin.sym} 20 470 0 1 {name=p13 lab=n3}
C {lab_pin.sym} -20 500 0 0 {name=p14 lab=G}
C {lab_pin.sym} 20 500 0 1 {name=p15 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M4 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=p16 lab=n3}
C {lab_pin.sym} 20 370 0 1 {name=p17 lab=n4}
C {lab_pin.sym} -20 400 0 0 {name=p18 lab=G}
C {lab_pin.sym} 20 400 0 1 {name=p19 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=p20 lab=n4}
C {lab_pin.sym} 20 270 0 1 {name=p21 lab=n5}
C {lab_pin.sym} -20 300 0 0 {name=p22 lab=G}
C {lab_pin.sym} 20 300 0 1 {name=p23 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M6 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p24 lab=n5}
C {lab_pin.sym} 20 170 0 1 {name=p25 lab=n6}
C {lab_pin.sym} -20 200 0 0 {name=p26 lab=G}
C {lab_pin.sym} 20 200 0 1 {name=p27 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M7 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=p28 lab=n6}
C {lab_pin.sym} 20 70 0 1 {name=p29 lab=n7}
C {lab_pin.sym} -20 100 0 0 {name=p30 lab=G}
C {lab_pin.sym} 20 100 0 1 {name=p31 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M8 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p32 lab=n7}
C {lab_pin.sym} 20 -30 0 1 {name=p33 lab=S}
C {lab_pin.sym} -20 0 0 0 {name=p34 lab=G}
C {lab_pin.sym} 20 0 0 1 {name=p35 lab=B}
C {iopin.sym} -160 -80 0 0 {name=p0 lab=D}
C {ipin.sym} -160 -50 0 0 {name=p1 lab=G}
C {iopin.sym} -160 -20 0 0 {name=p2 lab=S}
C {iopin.sym} -160 10 0 0 {name=p3 lab=B}
