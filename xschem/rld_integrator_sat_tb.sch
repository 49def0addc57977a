v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Saturated body current: VCM at one rail drives the output to the other, RLD held at the first} -200 -380 0 0 0.3 0.3 {}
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
C {vsource.sym} -50 100 0 0 {name=VCM value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -50 70 0 1 {name=l13 lab=vcm}
C {lab_pin.sym} -50 130 0 1 {name=l14 lab=0}
C {vsource.sym} 550 100 0 0 {name=VBODY value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 550 70 0 1 {name=l15 lab=rld}
C {lab_pin.sym} 550 130 0 1 {name=l16 lab=0}
C {code_shown.sym} -200 300 0 0 {name=control only_toplevel=false value="
* KLU factors this circuit about 20 times faster than the default solver
.options klu
.control
set num_threads=1
* output at VSS, RLD at VDD: the current flows out of VBODY into RLD
op
let low_out_v = v(xdut.out)
let low_ua = -i(vbody) * 1e6
* output at VDD, RLD at VSS: the current flows out of RLD into VBODY
alter vcm dc = 0
alter vbody dc = 0
op
let high_out_v = v(xdut.out)
let high_ua = i(vbody) * 1e6
let low_out_v = op1.low_out_v
let low_ua = op1.low_ua
print low_out_v
print high_out_v
print low_ua
print high_ua
let body_current_ua = high_ua
if low_ua > high_ua
let body_current_ua = low_ua
end
print body_current_ua
.endc
"}
