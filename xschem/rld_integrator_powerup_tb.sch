v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-up: VDD ramps from 0 in 10 us with IBIAS, VREF at VDD/2, loop closed through electrode, body and averager} -200 -380 0 0 0.3 0.3 {}
C {rld_integrator.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 200 -20 0 0 {name=l1 lab=vcm}
C {lab_pin.sym} 200 20 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 270 -80 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 300 -80 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 300 80 0 1 {name=l5 lab=0}
C {lab_pin.sym} 400 0 0 1 {name=l6 lab=rld}
C {vsource.sym} -200 -200 0 0 {name=VDD value="pwl(0 0 10u \{vdd\})" savecurrent=false}
C {lab_pin.sym} -200 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -200 -170 0 1 {name=l8 lab=0}
C {isource.sym} -50 -200 0 0 {name=IBIAS value="pwl(0 0 10u 100n)"}
C {lab_pin.sym} -50 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -50 -170 0 1 {name=l10 lab=ibias}
C {vcvs.sym} -200 100 0 0 {name=EREF value=0.5}
C {lab_pin.sym} -200 70 0 1 {name=l11 lab=ref}
C {lab_pin.sym} -200 130 0 1 {name=l12 lab=0}
C {lab_pin.sym} -240 80 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -240 120 0 0 {name=l14 lab=0}
T {right-leg electrode and body} 800 -120 0 0 0.25 0.25 {}
C {res.sym} 850 0 0 0 {name=RELEC value="51k" m=1}
C {lab_pin.sym} 850 -30 0 1 {name=l15 lab=rld}
C {lab_pin.sym} 850 30 0 1 {name=l16 lab=body}
C {capa.sym} 950 0 0 0 {name=CELEC value="47n" m=1}
C {lab_pin.sym} 950 -30 0 1 {name=l17 lab=rld}
C {lab_pin.sym} 950 30 0 1 {name=l18 lab=body}
C {capa.sym} 1050 0 0 0 {name=CBODY value="200p" m=1}
C {lab_pin.sym} 1050 -30 0 1 {name=l19 lab=body}
C {lab_pin.sym} 1050 30 0 1 {name=l20 lab=0}
T {front-end: two signal electrodes on the body, 200 MOhm each, averaged, 200 kHz pole, 6 kOhm} 800 200 0 0 0.25 0.25 {}
C {res.sym} 850 350 0 0 {name=RCM1 value="200meg" m=1}
C {lab_pin.sym} 850 320 0 1 {name=l21 lab=body}
C {lab_pin.sym} 850 380 0 1 {name=l22 lab=ref}
C {res.sym} 950 350 0 0 {name=RCM2 value="200meg" m=1}
C {lab_pin.sym} 950 320 0 1 {name=l23 lab=body}
C {lab_pin.sym} 950 380 0 1 {name=l24 lab=ref}
C {vcvs.sym} 1100 350 0 0 {name=EAVG1 value=0.5}
C {lab_pin.sym} 1100 320 0 1 {name=l25 lab=avg1}
C {lab_pin.sym} 1100 380 0 1 {name=l26 lab=0}
C {lab_pin.sym} 1060 330 0 0 {name=l27 lab=body}
C {lab_pin.sym} 1060 370 0 0 {name=l28 lab=0}
C {vcvs.sym} 1250 350 0 0 {name=EAVG2 value=0.5}
C {lab_pin.sym} 1250 320 0 1 {name=l29 lab=avg}
C {lab_pin.sym} 1250 380 0 1 {name=l30 lab=avg1}
C {lab_pin.sym} 1210 330 0 0 {name=l31 lab=body}
C {lab_pin.sym} 1210 370 0 0 {name=l32 lab=0}
C {res.sym} 1400 350 0 0 {name=RPOLE value="1k" m=1}
C {lab_pin.sym} 1400 320 0 1 {name=l33 lab=avg}
C {lab_pin.sym} 1400 380 0 1 {name=l34 lab=pole}
C {capa.sym} 1500 350 0 0 {name=CPOLE value="795.77p" m=1}
C {lab_pin.sym} 1500 320 0 1 {name=l35 lab=pole}
C {lab_pin.sym} 1500 380 0 1 {name=l36 lab=0}
C {vcvs.sym} 1650 350 0 0 {name=EBUF value=1}
C {lab_pin.sym} 1650 320 0 1 {name=l37 lab=buf}
C {lab_pin.sym} 1650 380 0 1 {name=l38 lab=0}
C {lab_pin.sym} 1610 330 0 0 {name=l39 lab=pole}
C {lab_pin.sym} 1610 370 0 0 {name=l40 lab=0}
C {res.sym} 1800 350 0 0 {name=RVCM value="6k" m=1}
C {lab_pin.sym} 1800 320 0 1 {name=l41 lab=buf}
C {lab_pin.sym} 1800 380 0 1 {name=l42 lab=vcm}
C {code_shown.sym} -200 500 0 0 {name=control only_toplevel=false value="
* KLU solver, as in the cmrr and sat benches
.options klu
.control
set num_threads=1
* steps of at most 0.1 us, because with 1 us the OTA's start-up bench stopped on a timestep
* too small on the extracted OTA
tran 0.1u 5m 0 0.1u uic
let error = v(body) - v(ref)
let error_mv = abs(error) * 1e3

* body error over the last millisecond
* A meas max over a window past the end of the data gives 0 without an error, and an if on an
* undefined vector takes its else branch without a word. Each figure is therefore printed only
* in the then branch of an if on error_end, which exists only where the run reached 5 ms.
meas tran error_end find error_mv at=5m
meas tran error_max max error_mv from=4m to=5m
if error_end >= 0
let body_error_mv = error_max
print body_error_mv
else
echo no body_error_mv: the run stopped before 5 ms
end

* settling: the later of the last crossings of the band's two edges
* A side that the body never passes counts as left at 0, so a body that never leaves the band
* gets 0, settled from the start. A failed meas leaves its vector undefined, so the let that
* reads it fails with an error and settle_ms is not printed.
let high = vecmax(error)
let low = vecmin(error)
if error_end < 20
if high >= 0.02
meas tran leave_high when error=0.02 cross=last
else
let leave_high = 0
end
if low <= -0.02
meas tran leave_low when error=-0.02 cross=last
else
let leave_low = 0
end
let settle = leave_high + (leave_low - leave_high) * (leave_low gt leave_high)
let settle_ms = settle * 1e3
print settle_ms
else
echo no settle_ms: the body does not end within 20 mV of VREF
end
.endc
"}
