v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: VDD ramps from 0 in 10 us with IBIAS, follower on the RLD load} -200 -380 0 0 0.3 0.3 {}
C {rld_ota.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 220 20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 220 -20 0 0 {name=l2 lab=out}
C {lab_pin.sym} 380 0 0 1 {name=l3 lab=out}
C {lab_pin.sym} 270 -60 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} 300 -60 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 300 60 0 1 {name=l6 lab=0}
C {vsource.sym} -200 -200 0 0 {name=VDD value="pwl(0 0 10u \{vdd\})" m=1}
C {lab_pin.sym} -200 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -200 -170 0 1 {name=l8 lab=0}
C {isource.sym} -50 -200 0 0 {name=IBIAS value="pwl(0 0 10u 100n)" m=1}
C {lab_pin.sym} -50 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -50 -170 0 1 {name=l10 lab=ibias}
C {vcvs.sym} -200 100 0 0 {name=EREF value=0.5}
C {lab_pin.sym} -200 70 0 1 {name=l11 lab=ref}
C {lab_pin.sym} -200 130 0 1 {name=l12 lab=0}
C {lab_pin.sym} -240 80 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -240 120 0 0 {name=l14 lab=0}
C {res.sym} 550 100 0 0 {name=RLOAD value="150k" m=1}
C {lab_pin.sym} 550 70 0 1 {name=l15 lab=out}
C {lab_pin.sym} 550 130 0 1 {name=l16 lab=body}
C {res.sym} 700 100 0 0 {name=RELEC value="51k" m=1}
C {lab_pin.sym} 700 70 0 1 {name=l17 lab=body}
C {lab_pin.sym} 700 130 0 1 {name=l18 lab=elec}
C {capa.sym} 800 100 0 0 {name=CELEC value="47n" m=1}
C {lab_pin.sym} 800 70 0 1 {name=l19 lab=body}
C {lab_pin.sym} 800 130 0 1 {name=l20 lab=elec}
C {capa.sym} 700 250 0 0 {name=CBODY value="200p" m=1}
C {lab_pin.sym} 700 220 0 1 {name=l21 lab=elec}
C {lab_pin.sym} 700 280 0 1 {name=l22 lab=0}
C {code_shown.sym} -200 300 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
* steps of at most 0.1 us, because with 1 us the extracted OTA stopped on a timestep
* too small at slow_cold, 24 us after the ramp
tran 0.1u 2m 0 0.1u uic
let error = abs(v(out) - v(ref)) * 1e3
meas tran error_mv find error at=2m
meas tran settle_time when error=20 fall=last
let settle_us = settle_time * 1e6
print settle_us
.endc
"}
