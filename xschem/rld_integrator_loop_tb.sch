v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RLD loop broken by a Tian probe at the RLD pin: electrode, body, and the front-end's averager driving VCM} -200 -380 0 0 0.3 0.3 {}
C {rld_integrator.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 200 -20 0 0 {name=l1 lab=vcm}
C {lab_pin.sym} 200 20 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 270 -80 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 300 -80 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 300 80 0 1 {name=l5 lab=0}
C {lab_pin.sym} 400 0 0 1 {name=l6 lab=rld}
C {vsource.sym} -200 -200 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -200 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -200 -170 0 1 {name=l8 lab=0}
C {isource.sym} -50 -200 0 0 {name=IBIAS value="100n"}
C {lab_pin.sym} -50 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -50 -170 0 1 {name=l10 lab=ibias}
C {vsource.sym} -200 100 0 0 {name=VREF value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} -200 70 0 1 {name=l11 lab=ref}
C {lab_pin.sym} -200 130 0 1 {name=l12 lab=0}
T {probe} 550 -120 0 0 0.25 0.25 {}
C {vsource.sym} 600 0 0 0 {name=VPROBE value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 600 -30 0 1 {name=l13 lab=rld}
C {lab_pin.sym} 600 30 0 1 {name=l14 lab=rlde}
C {isource.sym} 550 150 0 0 {name=IPROBE value="dc 0 ac 0"}
C {lab_pin.sym} 550 120 0 1 {name=l15 lab=0}
C {lab_pin.sym} 550 180 0 1 {name=l16 lab=rld}
T {right-leg electrode and body} 800 -120 0 0 0.25 0.25 {}
C {res.sym} 850 0 0 0 {name=RELEC value="51k noisy=0" m=1}
C {lab_pin.sym} 850 -30 0 1 {name=l17 lab=rlde}
C {lab_pin.sym} 850 30 0 1 {name=l18 lab=body}
C {capa.sym} 950 0 0 0 {name=CELEC value="47n" m=1}
C {lab_pin.sym} 950 -30 0 1 {name=l19 lab=rlde}
C {lab_pin.sym} 950 30 0 1 {name=l20 lab=body}
C {capa.sym} 1050 0 0 0 {name=CBODY value="\{cbody\}" m=1}
C {lab_pin.sym} 1050 -30 0 1 {name=l21 lab=body}
C {lab_pin.sym} 1050 30 0 1 {name=l22 lab=0}
T {front-end: two signal electrodes on the body, 200 MOhm each, averaged, 200 kHz pole, source resistance rvcm} 800 200 0 0 0.25 0.25 {}
C {res.sym} 850 350 0 0 {name=RCM1 value="200meg noisy=0" m=1}
C {lab_pin.sym} 850 320 0 1 {name=l23 lab=body}
C {lab_pin.sym} 850 380 0 1 {name=l24 lab=ref}
C {res.sym} 950 350 0 0 {name=RCM2 value="200meg noisy=0" m=1}
C {lab_pin.sym} 950 320 0 1 {name=l25 lab=body}
C {lab_pin.sym} 950 380 0 1 {name=l26 lab=ref}
C {vcvs.sym} 1100 350 0 0 {name=EAVG1 value=0.5}
C {lab_pin.sym} 1100 320 0 1 {name=l27 lab=avg1}
C {lab_pin.sym} 1100 380 0 1 {name=l28 lab=0}
C {lab_pin.sym} 1060 330 0 0 {name=l29 lab=body}
C {lab_pin.sym} 1060 370 0 0 {name=l30 lab=0}
C {vcvs.sym} 1250 350 0 0 {name=EAVG2 value=0.5}
C {lab_pin.sym} 1250 320 0 1 {name=l31 lab=avg}
C {lab_pin.sym} 1250 380 0 1 {name=l32 lab=avg1}
C {lab_pin.sym} 1210 330 0 0 {name=l33 lab=body}
C {lab_pin.sym} 1210 370 0 0 {name=l34 lab=0}
C {res.sym} 1400 350 0 0 {name=RPOLE value="1k noisy=0" m=1}
C {lab_pin.sym} 1400 320 0 1 {name=l35 lab=avg}
C {lab_pin.sym} 1400 380 0 1 {name=l36 lab=pole}
C {capa.sym} 1500 350 0 0 {name=CPOLE value="795.77p" m=1}
C {lab_pin.sym} 1500 320 0 1 {name=l37 lab=pole}
C {lab_pin.sym} 1500 380 0 1 {name=l38 lab=0}
C {vcvs.sym} 1650 350 0 0 {name=EBUF value=1}
C {lab_pin.sym} 1650 320 0 1 {name=l39 lab=buf}
C {lab_pin.sym} 1650 380 0 1 {name=l40 lab=0}
C {lab_pin.sym} 1610 330 0 0 {name=l41 lab=pole}
C {lab_pin.sym} 1610 370 0 0 {name=l42 lab=0}
C {res.sym} 1800 350 0 0 {name=RVCM value="\{rvcm\} noisy=0" m=1}
C {lab_pin.sym} 1800 320 0 1 {name=l43 lab=buf}
C {lab_pin.sym} 1800 380 0 1 {name=l44 lab=vcm}
C {code_shown.sym} -200 500 0 0 {name=control only_toplevel=false value="
.param cbody=200p rvcm=6k
.nodeset v(rld)=\{vdd/2\} v(rlde)=\{vdd/2\} v(body)=\{vdd/2\} v(vcm)=\{vdd/2\} v(xdut.sum)=\{vdd/2\} v(xdut.out)=\{vdd/2\}
.control
set num_threads=1
op
let supply_ua = -i(vdd) * 1e6
print supply_ua
* the OTA's offset, which the loop copies onto the body
let offset_mv = (v(body) - v(ref)) * 1e3
print offset_mv
alter vprobe ac = 1
ac dec 50 1m 10meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 1m 10meg
let loop = -1 / (1 - 1 / (2 * (ac1.i(vprobe) * ac2.v(rld) - ac1.v(rld) * ac2.i(vprobe)) + ac1.v(rld) + ac2.i(vprobe)))
let loop_mag = mag(loop)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac gain_50hz find loop_mag at=50
meas ac crossover when loop_db=0
meas ac crossover_phase find loop_phase when loop_db=0
let crossover_khz = crossover / 1e3
print crossover_khz
* negative feedback starts at 0 degrees. A loop that starts at 180 has the wrong sense,
* so its margin is taken from 0 too and comes out negative.
let start = 180 * floor(loop_phase[0] / 180 + 0.5)
let pm_deg = 180 - (start - crossover_phase) - abs(start)
* past 45 degrees of lag at the first point the sense is a guess, so no margin is given
if abs(loop_phase[0] - start) < 45
print pm_deg
else
echo no pm_deg: the loop phase at the first point is 45 degrees or more from 0 and from 180
end
* the passive averager of 12.5 MOhm in place of the buffered front-end
alter rvcm 12.5meg
alter iprobe ac = 0
alter vprobe ac = 1
ac dec 50 1m 10meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 1m 10meg
let loop = -1 / (1 - 1 / (2 * (ac3.i(vprobe) * ac4.v(rld) - ac3.v(rld) * ac4.i(vprobe)) + ac3.v(rld) + ac4.i(vprobe)))
let loop_mag = mag(loop)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac gain_50hz_passive find loop_mag at=50
meas ac crossover_passive when loop_db=0
meas ac crossover_phase_passive find loop_phase when loop_db=0
let start = 180 * floor(loop_phase[0] / 180 + 0.5)
let pm_deg_passive = 180 - (start - crossover_phase_passive) - abs(start)
if abs(loop_phase[0] - start) < 45
print pm_deg_passive
else
echo no pm_deg_passive: the loop phase at the first point is 45 degrees or more from 0 and from 180
end
.endc
"}
