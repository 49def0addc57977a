v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IBIAS mirrors (NMOS units 2 x 2/10 um, 20 nA each)} -40 -260 0 0 0.3 0.3 {}
C {rld_ota_nbias_unit.sym} 0 0 0 0 {name=XBIAS[4:0]}
C {lab_pin.sym} 0 -40 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 0 40 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l4 lab=VSS}
C {rld_ota_nbias_unit.sym} 200 0 0 0 {name=XTAIL[24:0]}
C {lab_pin.sym} 200 -40 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 160 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 200 40 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=VSS}
C {rld_ota_nbias_unit.sym} 400 0 0 0 {name=XVBPS[2:0]}
C {lab_pin.sym} 400 -40 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 400 40 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l12 lab=VSS}
C {rld_ota_nbias_unit.sym} 600 -100 0 0 {name=XREFH[1:0]}
C {lab_pin.sym} 600 -140 0 1 {name=l13 lab=pref}
C {lab_pin.sym} 560 -100 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 600 -60 0 1 {name=l15 lab=rm[1:0]}
C {lab_pin.sym} 640 -100 0 1 {name=l16 lab=VSS}
C {rld_ota_nbias_unit.sym} 600 0 0 0 {name=XREFL[1:0]}
C {lab_pin.sym} 600 -40 0 1 {name=l17 lab=rm[1:0]}
C {lab_pin.sym} 560 0 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 600 40 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l20 lab=VSS}
C {rld_ota_nbias_unit.sym} 800 -300 0 0 {name=XSNK4[1:0]}
C {lab_pin.sym} 800 -340 0 1 {name=l21 lab=b}
C {lab_pin.sym} 760 -300 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 800 -260 0 1 {name=l23 lab=sk3[1:0]}
C {lab_pin.sym} 840 -300 0 1 {name=l24 lab=VSS}
C {rld_ota_nbias_unit.sym} 800 -200 0 0 {name=XSNK3[1:0]}
C {lab_pin.sym} 800 -240 0 1 {name=l25 lab=sk3[1:0]}
C {lab_pin.sym} 760 -200 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} 800 -160 0 1 {name=l27 lab=sk2[1:0]}
C {lab_pin.sym} 840 -200 0 1 {name=l28 lab=VSS}
C {rld_ota_nbias_unit.sym} 800 -100 0 0 {name=XSNK2[1:0]}
C {lab_pin.sym} 800 -140 0 1 {name=l29 lab=sk2[1:0]}
C {lab_pin.sym} 760 -100 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 800 -60 0 1 {name=l31 lab=sk1[1:0]}
C {lab_pin.sym} 840 -100 0 1 {name=l32 lab=VSS}
C {rld_ota_nbias_unit.sym} 800 0 0 0 {name=XSNK1[1:0]}
C {lab_pin.sym} 800 -40 0 1 {name=l33 lab=sk1[1:0]}
C {lab_pin.sym} 760 0 0 0 {name=l34 lab=IBIAS}
C {lab_pin.sym} 800 40 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 840 0 0 1 {name=l36 lab=VSS}
T {PMOS reference and sources (PMOS units 2 x 2/10 um)} -40 -760 0 0 0.3 0.3 {}
C {rld_ota_pbias_unit.sym} 0 -600 0 0 {name=XPREFH[1:0]}
C {lab_pin.sym} 0 -640 0 1 {name=l37 lab=pm[1:0]}
C {lab_pin.sym} -40 -600 0 0 {name=l38 lab=pref}
C {lab_pin.sym} 0 -560 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 40 -600 0 1 {name=l40 lab=VDD}
C {rld_ota_pbias_unit.sym} 0 -500 0 0 {name=XPREFL[1:0]}
C {lab_pin.sym} 0 -540 0 1 {name=l41 lab=pref}
C {lab_pin.sym} -40 -500 0 0 {name=l42 lab=pref}
C {lab_pin.sym} 0 -460 0 1 {name=l43 lab=pm[1:0]}
C {lab_pin.sym} 40 -500 0 1 {name=l44 lab=VDD}
C {rld_ota_pbias_unit.sym} 200 -600 0 0 {name=XVBNS[2:0]}
C {lab_pin.sym} 200 -640 0 1 {name=l45 lab=vbn}
C {lab_pin.sym} 160 -600 0 0 {name=l46 lab=pref}
C {lab_pin.sym} 200 -560 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 240 -600 0 1 {name=l48 lab=VDD}
C {rld_ota_pbias_unit.sym} 400 -800 0 0 {name=XSRC1[1:0]}
C {lab_pin.sym} 400 -840 0 1 {name=l49 lab=sr1[1:0]}
C {lab_pin.sym} 360 -800 0 0 {name=l50 lab=pref}
C {lab_pin.sym} 400 -760 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 440 -800 0 1 {name=l52 lab=VDD}
C {rld_ota_pbias_unit.sym} 400 -700 0 0 {name=XSRC2[1:0]}
C {lab_pin.sym} 400 -740 0 1 {name=l53 lab=sr2[1:0]}
C {lab_pin.sym} 360 -700 0 0 {name=l54 lab=pref}
C {lab_pin.sym} 400 -660 0 1 {name=l55 lab=sr1[1:0]}
C {lab_pin.sym} 440 -700 0 1 {name=l56 lab=VDD}
C {rld_ota_pbias_unit.sym} 400 -600 0 0 {name=XSRC3[1:0]}
C {lab_pin.sym} 400 -640 0 1 {name=l57 lab=sr3[1:0]}
C {lab_pin.sym} 360 -600 0 0 {name=l58 lab=pref}
C {lab_pin.sym} 400 -560 0 1 {name=l59 lab=sr2[1:0]}
C {lab_pin.sym} 440 -600 0 1 {name=l60 lab=VDD}
C {rld_ota_pbias_unit.sym} 400 -500 0 0 {name=XSRC4[1:0]}
C {lab_pin.sym} 400 -540 0 1 {name=l61 lab=a}
C {lab_pin.sym} 360 -500 0 0 {name=l62 lab=pref}
C {lab_pin.sym} 400 -460 0 1 {name=l63 lab=sr3[1:0]}
C {lab_pin.sym} 440 -500 0 1 {name=l64 lab=VDD}
T {input pair (2 x 10/10 um units) and PMOS mirror load (8 x 10/10 um units)} 1100 -760 0 0 0.3 0.3 {}
C {rld_ota_load_unit.sym} 1200 -600 0 0 {name=XLOADA[7:0]}
C {lab_pin.sym} 1200 -640 0 1 {name=l65 lab=d1}
C {lab_pin.sym} 1160 -600 0 0 {name=l66 lab=d1}
C {lab_pin.sym} 1200 -560 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1240 -600 0 1 {name=l68 lab=VDD}
C {rld_ota_load_unit.sym} 1400 -600 0 0 {name=XLOADB[7:0]}
C {lab_pin.sym} 1400 -640 0 1 {name=l69 lab=a}
C {lab_pin.sym} 1360 -600 0 0 {name=l70 lab=d1}
C {lab_pin.sym} 1400 -560 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1440 -600 0 1 {name=l72 lab=VDD}
C {rld_ota_pair_unit.sym} 1200 -300 0 0 {name=XPAIRA[19:0]}
C {lab_pin.sym} 1200 -340 0 1 {name=l73 lab=d1}
C {lab_pin.sym} 1160 -300 0 0 {name=l74 lab=INN}
C {lab_pin.sym} 1200 -260 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 1240 -300 0 1 {name=l76 lab=VSS}
C {rld_ota_pair_unit.sym} 1400 -300 0 0 {name=XPAIRB[19:0]}
C {lab_pin.sym} 1400 -340 0 1 {name=l77 lab=a}
C {lab_pin.sym} 1360 -300 0 0 {name=l78 lab=INP}
C {lab_pin.sym} 1400 -260 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 1440 -300 0 1 {name=l80 lab=VSS}
T {class-AB control: translinear loops set the output's quiescent current} 1700 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MPB1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -570 0 1 {name=l81 lab=pbm}
C {lab_pin.sym} 1820 -630 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1780 -600 0 0 {name=l83 lab=pbm}
C {lab_pin.sym} 1820 -600 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -450 0 0 {name=MPB2 l=10u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -420 0 1 {name=l85 lab=vbp}
C {lab_pin.sym} 1820 -480 0 1 {name=l86 lab=pbm}
C {lab_pin.sym} 1780 -450 0 0 {name=l87 lab=vbp}
C {lab_pin.sym} 1820 -450 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -450 0 0 {name=MPC l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -420 0 1 {name=l89 lab=b}
C {lab_pin.sym} 2020 -480 0 1 {name=l90 lab=a}
C {lab_pin.sym} 1980 -450 0 0 {name=l91 lab=vbp}
C {lab_pin.sym} 2020 -450 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -250 0 0 {name=MNC l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 1 {name=l93 lab=a}
C {lab_pin.sym} 2020 -220 0 1 {name=l94 lab=b}
C {lab_pin.sym} 1980 -250 0 0 {name=l95 lab=vbn}
C {lab_pin.sym} 2020 -250 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -250 0 0 {name=MNB2 l=10u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 1 {name=l97 lab=vbn}
C {lab_pin.sym} 2220 -220 0 1 {name=l98 lab=nbm}
C {lab_pin.sym} 2180 -250 0 0 {name=l99 lab=vbn}
C {lab_pin.sym} 2220 -250 0 1 {name=l100 lab=VSS}
C {rld_ota_nout_unit.sym} 2220 -80 0 0 {name=XNB1}
C {lab_pin.sym} 2220 -120 0 1 {name=l101 lab=nbm}
C {lab_pin.sym} 2180 -80 0 0 {name=l102 lab=nbm}
C {lab_pin.sym} 2220 -40 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2260 -80 0 1 {name=l104 lab=VSS}
T {output stage and Miller compensation} 2500 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -600 0 0 {name=MPOUT l=4u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -570 0 1 {name=l105 lab=OUT}
C {lab_pin.sym} 2620 -630 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 2580 -600 0 0 {name=l107 lab=a}
C {lab_pin.sym} 2620 -600 0 1 {name=l108 lab=VDD}
C {rld_ota_nout_unit.sym} 2620 -300 0 0 {name=XNOUT[4:0]}
C {lab_pin.sym} 2620 -340 0 1 {name=l109 lab=OUT}
C {lab_pin.sym} 2580 -300 0 0 {name=l110 lab=b}
C {lab_pin.sym} 2620 -260 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2660 -300 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2900 -450 0 0 {name=CC model=cap_cmim w=44.67e-6 l=44.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 -480 0 1 {name=l113 lab=cz}
C {lab_pin.sym} 2900 -420 0 1 {name=l114 lab=OUT}
C {rld_ota_rz.sym} 3100 -450 0 0 {name=XRZ}
C {lab_pin.sym} 3100 -490 0 1 {name=l115 lab=cz}
C {lab_pin.sym} 3100 -410 0 1 {name=l116 lab=a}
C {lab_pin.sym} 3140 -450 0 1 {name=l117 lab=VSS}
C {ipin.sym} 2600 -150 0 0 {name=p1 lab=INP}
C {ipin.sym} 2600 -120 0 0 {name=p2 lab=INN}
C {ipin.sym} 2600 -90 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 2750 -150 0 0 {name=p4 lab=OUT}
C {iopin.sym} 2750 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} 2750 -90 0 0 {name=p6 lab=VSS}
T {dummy units at the row ends of the layout, every pin on the ring's rail} 3400 -760 0 0 0.3 0.3 {}
C {rld_ota_pair_unit.sym} 3500 -600 0 0 {name=XDPAIR[7:0]}
C {lab_pin.sym} 3500 -640 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 3460 -600 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 3500 -560 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 3540 -600 0 1 {name=l203 lab=VSS}
C {rld_ota_load_unit.sym} 3500 -450 0 0 {name=XDLOAD[7:0]}
C {lab_pin.sym} 3500 -490 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 3460 -450 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 3500 -410 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 3540 -450 0 1 {name=l207 lab=VDD}
C {rld_ota_nbias_unit.sym} 3500 -300 0 0 {name=XDNB[12:0]}
C {lab_pin.sym} 3500 -340 0 1 {name=l208 lab=VSS}
C {lab_pin.sym} 3460 -300 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 3500 -260 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 3540 -300 0 1 {name=l211 lab=VSS}
C {rld_ota_pbias_unit.sym} 3500 -150 0 0 {name=XDPB[10:0]}
C {lab_pin.sym} 3500 -190 0 1 {name=l212 lab=VDD}
C {lab_pin.sym} 3460 -150 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 3500 -110 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 3540 -150 0 1 {name=l215 lab=VDD}
