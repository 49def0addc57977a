v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CMRR test: 10 Vrms of mains through 200 pF into the body, 51 kOhm parallel 47 nF in the second signal lead, residual read between the front-end's two inputs} -200 -380 0 0 0.3 0.3 {}
C {rld_integrator.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 200 -20 0 0 {name=l1 lab=vcm}
C {lab_pin.sym} 200 20 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 270 -80 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 300 -80 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 300 80 0 1 {name=l5 lab=0}
C {lab_pin.sym} 400 0 0 1 {name=l6 lab=rldpin}
C {vsource.sym} -200 -200 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -200 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -200 -170 0 1 {name=l8 lab=0}
C {isource.sym} -50 -200 0 0 {name=IBIAS value="100n"}
C {lab_pin.sym} -50 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -50 -170 0 1 {name=l10 lab=ibias}
C {vsource.sym} -200 100 0 0 {name=VREF value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} -200 70 0 1 {name=l11 lab=ref}
C {lab_pin.sym} -200 130 0 1 {name=l12 lab=0}
C {vsource.sym} 600 0 0 0 {name=VSENSE value=0 savecurrent=false}
C {lab_pin.sym} 600 -30 0 1 {name=l13 lab=rldpin}
C {lab_pin.sym} 600 30 0 1 {name=l14 lab=rld}
T {right-leg electrode, body and mains} 800 -120 0 0 0.25 0.25 {}
C {res.sym} 850 0 0 0 {name=RELEC value="51k" m=1}
C {lab_pin.sym} 850 -30 0 1 {name=l15 lab=rld}
C {lab_pin.sym} 850 30 0 1 {name=l16 lab=body}
C {capa.sym} 950 0 0 0 {name=CELEC value="47n" m=1}
C {lab_pin.sym} 950 -30 0 1 {name=l17 lab=rld}
C {lab_pin.sym} 950 30 0 1 {name=l18 lab=body}
C {capa.sym} 1050 0 0 0 {name=CBODY value="200p" m=1}
C {lab_pin.sym} 1050 -30 0 1 {name=l19 lab=body}
C {lab_pin.sym} 1050 30 0 1 {name=l20 lab=0}
C {capa.sym} 1200 0 0 0 {name=CMAINS value="200p" m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l21 lab=mains}
C {lab_pin.sym} 1200 30 0 1 {name=l22 lab=body}
C {vsource.sym} 1350 0 0 0 {name=VMAINS value="dc 0 sin(0 14.142 50)" savecurrent=false}
C {lab_pin.sym} 1350 -30 0 1 {name=l23 lab=mains}
C {lab_pin.sym} 1350 30 0 1 {name=l24 lab=0}
T {signal leads: the first direct, the second through the electrode imbalance} 800 200 0 0 0.25 0.25 {}
C {res.sym} 850 350 0 0 {name=RLEAD value="51k" m=1}
C {lab_pin.sym} 850 320 0 1 {name=l25 lab=body}
C {lab_pin.sym} 850 380 0 1 {name=l26 lab=in2}
C {capa.sym} 950 350 0 0 {name=CLEAD value="47n" m=1}
C {lab_pin.sym} 950 320 0 1 {name=l27 lab=body}
C {lab_pin.sym} 950 380 0 1 {name=l28 lab=in2}
T {front-end: 200 MOhm on each input, averaged, 200 kHz pole, 6 kOhm} 800 500 0 0 0.25 0.25 {}
C {res.sym} 850 650 0 0 {name=RCM1 value="200meg" m=1}
C {lab_pin.sym} 850 620 0 1 {name=l29 lab=body}
C {lab_pin.sym} 850 680 0 1 {name=l30 lab=ref}
C {res.sym} 950 650 0 0 {name=RCM2 value="200meg" m=1}
C {lab_pin.sym} 950 620 0 1 {name=l31 lab=in2}
C {lab_pin.sym} 950 680 0 1 {name=l32 lab=ref}
C {vcvs.sym} 1100 650 0 0 {name=EAVG1 value=0.5}
C {lab_pin.sym} 1100 620 0 1 {name=l33 lab=avg1}
C {lab_pin.sym} 1100 680 0 1 {name=l34 lab=0}
C {lab_pin.sym} 1060 630 0 0 {name=l35 lab=body}
C {lab_pin.sym} 1060 670 0 0 {name=l36 lab=0}
C {vcvs.sym} 1250 650 0 0 {name=EAVG2 value=0.5}
C {lab_pin.sym} 1250 620 0 1 {name=l37 lab=avg}
C {lab_pin.sym} 1250 680 0 1 {name=l38 lab=avg1}
C {lab_pin.sym} 1210 630 0 0 {name=l39 lab=in2}
C {lab_pin.sym} 1210 670 0 0 {name=l40 lab=0}
C {res.sym} 1400 650 0 0 {name=RPOLE value="1k" m=1}
C {lab_pin.sym} 1400 620 0 1 {name=l41 lab=avg}
C {lab_pin.sym} 1400 680 0 1 {name=l42 lab=pole}
C {capa.sym} 1500 650 0 0 {name=CPOLE value="795.77p" m=1}
C {lab_pin.sym} 1500 620 0 1 {name=l43 lab=pole}
C {lab_pin.sym} 1500 680 0 1 {name=l44 lab=0}
C {vcvs.sym} 1650 650 0 0 {name=EBUF value=1}
C {lab_pin.sym} 1650 620 0 1 {name=l45 lab=buf}
C {lab_pin.sym} 1650 680 0 1 {name=l46 lab=0}
C {lab_pin.sym} 1610 630 0 0 {name=l47 lab=pole}
C {lab_pin.sym} 1610 670 0 0 {name=l48 lab=0}
C {res.sym} 1800 650 0 0 {name=RVCM value="\{rvcm\}" m=1}
C {lab_pin.sym} 1800 620 0 1 {name=l49 lab=buf}
C {lab_pin.sym} 1800 680 0 1 {name=l50 lab=vcm}
C {code_shown.sym} -200 900 0 0 {name=control only_toplevel=false value="
* the VCM source's resistance, swept to show the residual against loop gain
.param rvcm=6k
* KLU factors this circuit about 20 times faster than the default solver
.options klu
.control
set num_threads=1
tran 100u 0.2 0 100u
let residual = v(body) - v(in2)
let sink = -i(vsense)
meas tran residual_max max residual from=0.1 to=0.2
meas tran residual_min min residual from=0.1 to=0.2
meas tran body_max max v(body) from=0.1 to=0.2
meas tran body_min min v(body) from=0.1 to=0.2
meas tran sink_max max sink from=0.1 to=0.2
let residual_mvpp = (residual_max - residual_min) * 1e3
let body_mvpp = (body_max - body_min) * 1e3
let sink_peak_ua = sink_max * 1e6
print residual_mvpp
print body_mvpp
print sink_peak_ua
alter @vmains[sin] = [ 0 14.142 60 ]
tran 100u 0.2 0 100u
let residual = v(body) - v(in2)
let sink = -i(vsense)
meas tran residual_max max residual from=0.1 to=0.2
meas tran residual_min min residual from=0.1 to=0.2
meas tran body_max max v(body) from=0.1 to=0.2
meas tran body_min min v(body) from=0.1 to=0.2
meas tran sink_max max sink from=0.1 to=0.2
let residual_mvpp = (residual_max - residual_min) * 1e3
let body_mvpp = (body_max - body_min) * 1e3
let sink_peak_ua = sink_max * 1e6
print residual_mvpp
print body_mvpp
print sink_peak_ua
.endc
"}
