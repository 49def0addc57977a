v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Closed RLD loop, noise read at the body and referred to VIN in series with VCM. The second loop has VREF through 100 kOhm with 0.5 uVrms of its own noise from 0.5 to 100 Hz.} -200 -380 0 0 0.3 0.3 {}
C {vsource.sym} -200 -200 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -200 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -200 -170 0 1 {name=l2 lab=0}
C {vsource.sym} -200 100 0 0 {name=VREF value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} -200 70 0 1 {name=l3 lab=ref}
C {lab_pin.sym} -200 130 0 1 {name=l4 lab=0}
C {rld_integrator.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 200 -20 0 0 {name=l101 lab=vcm}
C {lab_pin.sym} 200 20 0 0 {name=l102 lab=ref}
C {lab_pin.sym} 270 -80 0 0 {name=l103 lab=ibias}
C {lab_pin.sym} 300 -80 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 300 80 0 1 {name=l105 lab=0}
C {lab_pin.sym} 400 0 0 1 {name=l106 lab=rld}
C {isource.sym} -50 -200 0 0 {name=IBIAS value="100n"}
C {lab_pin.sym} -50 -230 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} -50 -170 0 1 {name=l108 lab=ibias}
C {res.sym} 850 0 0 0 {name=RELEC value="51k noisy=0" m=1}
C {lab_pin.sym} 850 -30 0 1 {name=l109 lab=rld}
C {lab_pin.sym} 850 30 0 1 {name=l110 lab=body}
C {capa.sym} 950 0 0 0 {name=CELEC value="47n" m=1}
C {lab_pin.sym} 950 -30 0 1 {name=l111 lab=rld}
C {lab_pin.sym} 950 30 0 1 {name=l112 lab=body}
C {capa.sym} 1050 0 0 0 {name=CBODY value="200p" m=1}
C {lab_pin.sym} 1050 -30 0 1 {name=l113 lab=body}
C {lab_pin.sym} 1050 30 0 1 {name=l114 lab=0}
C {res.sym} 850 350 0 0 {name=RCM1 value="200meg noisy=0" m=1}
C {lab_pin.sym} 850 320 0 1 {name=l115 lab=body}
C {lab_pin.sym} 850 380 0 1 {name=l116 lab=ref}
C {res.sym} 950 350 0 0 {name=RCM2 value="200meg noisy=0" m=1}
C {lab_pin.sym} 950 320 0 1 {name=l117 lab=body}
C {lab_pin.sym} 950 380 0 1 {name=l118 lab=ref}
C {vcvs.sym} 1100 350 0 0 {name=EAVG1 value=0.5}
C {lab_pin.sym} 1100 320 0 1 {name=l119 lab=avg1}
C {lab_pin.sym} 1100 380 0 1 {name=l120 lab=0}
C {lab_pin.sym} 1060 330 0 0 {name=l121 lab=body}
C {lab_pin.sym} 1060 370 0 0 {name=l122 lab=0}
C {vcvs.sym} 1250 350 0 0 {name=EAVG2 value=0.5}
C {lab_pin.sym} 1250 320 0 1 {name=l123 lab=avg}
C {lab_pin.sym} 1250 380 0 1 {name=l124 lab=avg1}
C {lab_pin.sym} 1210 330 0 0 {name=l125 lab=body}
C {lab_pin.sym} 1210 370 0 0 {name=l126 lab=0}
C {res.sym} 1400 350 0 0 {name=RPOLE value="1k noisy=0" m=1}
C {lab_pin.sym} 1400 320 0 1 {name=l127 lab=avg}
C {lab_pin.sym} 1400 380 0 1 {name=l128 lab=pole}
C {capa.sym} 1500 350 0 0 {name=CPOLE value="795.77p" m=1}
C {lab_pin.sym} 1500 320 0 1 {name=l129 lab=pole}
C {lab_pin.sym} 1500 380 0 1 {name=l130 lab=0}
C {vcvs.sym} 1650 350 0 0 {name=EBUF value=1}
C {lab_pin.sym} 1650 320 0 1 {name=l131 lab=buf}
C {lab_pin.sym} 1650 380 0 1 {name=l132 lab=0}
C {lab_pin.sym} 1610 330 0 0 {name=l133 lab=pole}
C {lab_pin.sym} 1610 370 0 0 {name=l134 lab=0}
C {res.sym} 1800 350 0 0 {name=RVCM value="6k noisy=0" m=1}
C {lab_pin.sym} 1800 320 0 1 {name=l135 lab=buf}
C {lab_pin.sym} 1800 380 0 1 {name=l136 lab=src}
C {vsource.sym} 1950 350 0 0 {name=VIN value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 1950 320 0 1 {name=l137 lab=vcm}
C {lab_pin.sym} 1950 380 0 1 {name=l138 lab=src}
C {rld_integrator.sym} 300 1000 0 0 {name=xdutv}
C {lab_pin.sym} 200 980 0 0 {name=l201 lab=vcmv}
C {lab_pin.sym} 200 1020 0 0 {name=l202 lab=refv}
C {lab_pin.sym} 270 920 0 0 {name=l203 lab=ibiasv}
C {lab_pin.sym} 300 920 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 300 1080 0 1 {name=l205 lab=0}
C {lab_pin.sym} 400 1000 0 1 {name=l206 lab=rldv}
C {isource.sym} -50 800 0 0 {name=IBIASV value="100n"}
C {lab_pin.sym} -50 770 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} -50 830 0 1 {name=l208 lab=ibiasv}
C {res.sym} 850 1000 0 0 {name=RELECV value="51k noisy=0" m=1}
C {lab_pin.sym} 850 970 0 1 {name=l209 lab=rldv}
C {lab_pin.sym} 850 1030 0 1 {name=l210 lab=bodyv}
C {capa.sym} 950 1000 0 0 {name=CELECV value="47n" m=1}
C {lab_pin.sym} 950 970 0 1 {name=l211 lab=rldv}
C {lab_pin.sym} 950 1030 0 1 {name=l212 lab=bodyv}
C {capa.sym} 1050 1000 0 0 {name=CBODYV value="200p" m=1}
C {lab_pin.sym} 1050 970 0 1 {name=l213 lab=bodyv}
C {lab_pin.sym} 1050 1030 0 1 {name=l214 lab=0}
C {res.sym} 850 1350 0 0 {name=RCM1V value="200meg noisy=0" m=1}
C {lab_pin.sym} 850 1320 0 1 {name=l215 lab=bodyv}
C {lab_pin.sym} 850 1380 0 1 {name=l216 lab=ref}
C {res.sym} 950 1350 0 0 {name=RCM2V value="200meg noisy=0" m=1}
C {lab_pin.sym} 950 1320 0 1 {name=l217 lab=bodyv}
C {lab_pin.sym} 950 1380 0 1 {name=l218 lab=ref}
C {vcvs.sym} 1100 1350 0 0 {name=EAVG1V value=0.5}
C {lab_pin.sym} 1100 1320 0 1 {name=l219 lab=avg1v}
C {lab_pin.sym} 1100 1380 0 1 {name=l220 lab=0}
C {lab_pin.sym} 1060 1330 0 0 {name=l221 lab=bodyv}
C {lab_pin.sym} 1060 1370 0 0 {name=l222 lab=0}
C {vcvs.sym} 1250 1350 0 0 {name=EAVG2V value=0.5}
C {lab_pin.sym} 1250 1320 0 1 {name=l223 lab=avgv}
C {lab_pin.sym} 1250 1380 0 1 {name=l224 lab=avg1v}
C {lab_pin.sym} 1210 1330 0 0 {name=l225 lab=bodyv}
C {lab_pin.sym} 1210 1370 0 0 {name=l226 lab=0}
C {res.sym} 1400 1350 0 0 {name=RPOLEV value="1k noisy=0" m=1}
C {lab_pin.sym} 1400 1320 0 1 {name=l227 lab=avgv}
C {lab_pin.sym} 1400 1380 0 1 {name=l228 lab=polev}
C {capa.sym} 1500 1350 0 0 {name=CPOLEV value="795.77p" m=1}
C {lab_pin.sym} 1500 1320 0 1 {name=l229 lab=polev}
C {lab_pin.sym} 1500 1380 0 1 {name=l230 lab=0}
C {vcvs.sym} 1650 1350 0 0 {name=EBUFV value=1}
C {lab_pin.sym} 1650 1320 0 1 {name=l231 lab=bufv}
C {lab_pin.sym} 1650 1380 0 1 {name=l232 lab=0}
C {lab_pin.sym} 1610 1330 0 0 {name=l233 lab=polev}
C {lab_pin.sym} 1610 1370 0 0 {name=l234 lab=0}
C {res.sym} 1800 1350 0 0 {name=RVCMV value="6k noisy=0" m=1}
C {lab_pin.sym} 1800 1320 0 1 {name=l235 lab=bufv}
C {lab_pin.sym} 1800 1380 0 1 {name=l236 lab=srcv}
C {vsource.sym} 1950 1350 0 0 {name=VINV value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 1950 1320 0 1 {name=l237 lab=vcmv}
C {lab_pin.sym} 1950 1380 0 1 {name=l238 lab=srcv}
T {VREF source: 100 kOhm at the corner's temperature, then BOWN adds in series the open-circuit noise of a 151.58 kOhm resistor, scaled to its 27 C value, 0.5 uVrms from 0.5 to 100 Hz at any temperature} -200 1600 0 0 0.25 0.25 {}
C {res.sym} -200 1800 0 0 {name=RSRCV value="100k" m=1}
C {lab_pin.sym} -200 1770 0 1 {name=l300 lab=ref}
C {lab_pin.sym} -200 1830 0 1 {name=l301 lab=refs}
C {bsource.sym} 0 1800 0 0 {name=BOWN VAR=V FUNC="v(own) * sqrt(300.15 / (temper + 273.15))" m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l302 lab=refv}
C {lab_pin.sym} 0 1830 0 1 {name=l303 lab=refs}
C {res.sym} 150 1800 0 0 {name=ROWN value="151.58k" m=1}
C {lab_pin.sym} 150 1770 0 1 {name=l306 lab=own}
C {lab_pin.sym} 150 1830 0 1 {name=l307 lab=0}
C {code_shown.sym} -200 2000 0 0 {name=control only_toplevel=false value="
.nodeset v(rld)=\{vdd/2\} v(body)=\{vdd/2\} v(vcm)=\{vdd/2\} v(xdut.sum)=\{vdd/2\} v(xdut.out)=\{vdd/2\}
.nodeset v(rldv)=\{vdd/2\} v(bodyv)=\{vdd/2\} v(vcmv)=\{vdd/2\} v(xdutv.sum)=\{vdd/2\} v(xdutv.out)=\{vdd/2\}
.control
set num_threads=1
op
* a linear sweep ends on 100 Hz, where a log one from 0.5 Hz stops short
noise v(body) vin lin 200 0.5 100 1
setplot noise2
let vn_uvrms = inoise_total * 1e6
print vn_uvrms
noise v(bodyv) vinv lin 200 0.5 100 1
setplot noise4
let vn_vref_source_uvrms = inoise_total * 1e6
print vn_vref_source_uvrms
.endc
"}
