v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Peak output current: inputs overdriven by 100 mV, output held at VREF + 0.2 V and VREF - 0.2 V} -200 -380 0 0 0.3 0.3 {}
C {rld_ota.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 220 20 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 220 -20 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 380 0 0 1 {name=l3 lab=out}
C {lab_pin.sym} 270 -60 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} 300 -60 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 300 60 0 1 {name=l6 lab=0}
C {vsource.sym} -200 -200 0 0 {name=VDD value="\{vdd\}" m=1}
C {lab_pin.sym} -200 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -200 -170 0 1 {name=l8 lab=0}
C {isource.sym} -50 -200 0 0 {name=IBIAS value="100n" m=1}
C {lab_pin.sym} -50 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -50 -170 0 1 {name=l10 lab=ibias}
C {vsource.sym} -200 100 0 0 {name=VREF value="\{vdd/2\}" m=1}
C {lab_pin.sym} -200 70 0 1 {name=l11 lab=ref}
C {lab_pin.sym} -200 130 0 1 {name=l12 lab=0}
C {vsource.sym} -50 100 0 0 {name=VDIFF value="0.1" m=1}
C {lab_pin.sym} -50 70 0 1 {name=l13 lab=inp}
C {lab_pin.sym} -50 130 0 1 {name=l14 lab=ref}
C {vsource.sym} 550 100 0 0 {name=VOUT value="\{vdd/2+0.2\}" m=1}
C {lab_pin.sym} 550 70 0 1 {name=l15 lab=out}
C {lab_pin.sym} 550 130 0 1 {name=l16 lab=0}
C {code_shown.sym} -200 300 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
op
let source_ua = i(vout) * 1e6
print source_ua
let low = v(ref) - 0.2
alter vout dc = $&low
op
let source_ua = i(vout) * 1e6
print source_ua
alter vdiff dc = -0.1
op
let sink_ua = -i(vout) * 1e6
print sink_ua
let high = v(ref) + 0.2
alter vout dc = $&high
op
let sink_ua = -i(vout) * 1e6
print sink_ua
.endc
"}
