v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA alone: open loop with a DC servo, loaded with the RLD load for the follower's loop gain} -200 -380 0 0 0.3 0.3 {}
C {rld_ota.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 220 20 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 220 -20 0 0 {name=l2 lab=inn}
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
C {vsource.sym} -50 100 0 0 {name=VIN value="dc 0 ac 1" m=1}
C {lab_pin.sym} -50 70 0 1 {name=l13 lab=inp}
C {lab_pin.sym} -50 130 0 1 {name=l14 lab=ref}
C {ind.sym} 550 -200 0 0 {name=LSERVO value="1e9" m=1}
C {lab_pin.sym} 550 -230 0 1 {name=l15 lab=out}
C {lab_pin.sym} 550 -170 0 1 {name=l16 lab=inn}
C {capa.sym} 700 -200 0 0 {name=CSERVO value="1" m=1}
C {lab_pin.sym} 700 -230 0 1 {name=l17 lab=inn}
C {lab_pin.sym} 700 -170 0 1 {name=l18 lab=ref}
C {isource.sym} 550 100 0 0 {name=IOUT value="dc 0 ac 0" m=1}
C {lab_pin.sym} 550 70 0 1 {name=l19 lab=0}
C {lab_pin.sym} 550 130 0 1 {name=l20 lab=out}
C {res.sym} 700 100 0 0 {name=RLOAD value="150k" m=1}
C {lab_pin.sym} 700 70 0 1 {name=l21 lab=out}
C {lab_pin.sym} 700 130 0 1 {name=l22 lab=body}
C {res.sym} 850 100 0 0 {name=RELEC value="51k" m=1}
C {lab_pin.sym} 850 70 0 1 {name=l23 lab=body}
C {lab_pin.sym} 850 130 0 1 {name=l24 lab=elec}
C {capa.sym} 950 100 0 0 {name=CELEC value="47n" m=1}
C {lab_pin.sym} 950 70 0 1 {name=l25 lab=body}
C {lab_pin.sym} 950 130 0 1 {name=l26 lab=elec}
C {capa.sym} 850 250 0 0 {name=CBODY value="200p" m=1}
C {lab_pin.sym} 850 220 0 1 {name=l27 lab=elec}
C {lab_pin.sym} 850 280 0 1 {name=l28 lab=0}
C {code_shown.sym} -200 400 0 0 {name=control only_toplevel=false value="
.nodeset v(out)=\{vdd/2\} v(inn)=\{vdd/2\}
.control
set num_threads=1
op
let supply_ua = -i(vdd) * 1e6
let iq_ua = @n.xdut.xmpout.nsg13_lv_pmos[ids] * 1e6
print supply_ua iq_ua
ac dec 50 0.1 10meg
let gain = db(v(out) / v(inp))
let phase = 180 / pi * cph(v(out) / v(inp))
meas ac follower_crossing when gain=0
meas ac follower_phase find phase when gain=0
let pm_deg = 180 + follower_phase
print pm_deg
alter rload = 1e15
ac dec 50 0.1 10meg
let gain = db(v(out) / v(inp))
meas ac dc_gain_db find gain at=0.1
meas ac crossing when gain=0
let gbw_khz = crossing / 1e3
print gbw_khz
alter vin ac = 0
alter iout ac = 1
ac lin 1 5k 5k
let rout_kohm = mag(v(out)) / 1e3
print rout_kohm
alter iout ac = 0
alter vin ac = 1
noise v(out) vin dec 20 0.5 100 1
let vn_uvrms = inoise_total * 1e6
print vn_uvrms
.endc
"}
