v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Open loop with a DC servo (xdut), and a unity-gain follower on the RLD load broken by a Tian probe (xfol)} -200 -380 0 0 0.3 0.3 {}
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
C {rld_ota.sym} 300 600 0 0 {name=xfol}
C {lab_pin.sym} 220 620 0 0 {name=l21 lab=ref}
C {lab_pin.sym} 220 580 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 380 600 0 1 {name=l23 lab=fout}
C {lab_pin.sym} 270 540 0 0 {name=l24 lab=ibf}
C {lab_pin.sym} 300 540 0 1 {name=l25 lab=vddf}
C {lab_pin.sym} 300 660 0 1 {name=l26 lab=0}
C {vsource.sym} -200 450 0 0 {name=VDDF value="\{vdd\}" m=1}
C {lab_pin.sym} -200 420 0 1 {name=l27 lab=vddf}
C {lab_pin.sym} -200 480 0 1 {name=l28 lab=0}
C {isource.sym} -50 450 0 0 {name=IBIASF value="100n" m=1}
C {lab_pin.sym} -50 420 0 1 {name=l29 lab=vddf}
C {lab_pin.sym} -50 480 0 1 {name=l30 lab=ibf}
C {vsource.sym} 550 450 0 0 {name=VPROBE value="dc 0 ac 0" m=1}
C {lab_pin.sym} 550 420 0 1 {name=l31 lab=fout}
C {lab_pin.sym} 550 480 0 1 {name=l32 lab=fb}
C {isource.sym} 550 700 0 0 {name=IPROBE value="dc 0 ac 0" m=1}
C {lab_pin.sym} 550 670 0 1 {name=l33 lab=0}
C {lab_pin.sym} 550 730 0 1 {name=l34 lab=fout}
C {res.sym} 700 600 0 0 {name=RLOAD value="150k" m=1}
C {lab_pin.sym} 700 570 0 1 {name=l35 lab=fout}
C {lab_pin.sym} 700 630 0 1 {name=l36 lab=body}
C {res.sym} 850 600 0 0 {name=RELEC value="51k" m=1}
C {lab_pin.sym} 850 570 0 1 {name=l37 lab=body}
C {lab_pin.sym} 850 630 0 1 {name=l38 lab=elec}
C {capa.sym} 950 600 0 0 {name=CELEC value="47n" m=1}
C {lab_pin.sym} 950 570 0 1 {name=l39 lab=body}
C {lab_pin.sym} 950 630 0 1 {name=l40 lab=elec}
C {capa.sym} 850 750 0 0 {name=CBODY value="200p" m=1}
C {lab_pin.sym} 850 720 0 1 {name=l41 lab=elec}
C {lab_pin.sym} 850 780 0 1 {name=l42 lab=0}
T {copy of MPOUT at its own terminal voltages, for the output stage's current} 1100 -300 0 0 0.3 0.3 {}
C {vsource.sym} 1100 -200 0 0 {name=VREPS value="\{vdd\}" m=1}
C {lab_pin.sym} 1100 -230 0 1 {name=l60 lab=reps}
C {lab_pin.sym} 1100 -170 0 1 {name=l61 lab=0}
C {bsource.sym} 1300 -200 0 0 {name=BREPG VAR=V FUNC="v(xdut.a)" m=1}
C {lab_pin.sym} 1300 -230 0 1 {name=l62 lab=repg}
C {lab_pin.sym} 1300 -170 0 1 {name=l63 lab=0}
C {vcvs.sym} 1500 -200 0 0 {name=EREPD value=1}
C {lab_pin.sym} 1500 -230 0 1 {name=l66 lab=repd}
C {lab_pin.sym} 1500 -170 0 1 {name=l67 lab=0}
C {lab_pin.sym} 1460 -220 0 0 {name=l68 lab=out}
C {lab_pin.sym} 1460 -180 0 0 {name=l69 lab=0}
C {vsource.sym} 1700 -200 0 0 {name=VREPD value=0 m=1}
C {lab_pin.sym} 1700 -230 0 1 {name=l70 lab=repdm}
C {lab_pin.sym} 1700 -170 0 1 {name=l71 lab=repd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=MREP l=4u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -170 0 1 {name=l72 lab=repdm}
C {lab_pin.sym} 1920 -230 0 1 {name=l73 lab=reps}
C {lab_pin.sym} 1880 -200 0 0 {name=l74 lab=repg}
C {lab_pin.sym} 1920 -200 0 1 {name=l75 lab=reps}
C {code_shown.sym} -200 900 0 0 {name=control only_toplevel=false value="
.nodeset v(out)=\{vdd/2\} v(inn)=\{vdd/2\} v(fout)=\{vdd/2\} v(fb)=\{vdd/2\}
.control
set num_threads=1
op
let supply_ua = -i(vdd) * 1e6
let iq_ua = i(vrepd) * 1e6
print supply_ua iq_ua
alter vprobe ac = 1
ac dec 50 0.1 10meg
let gain = db(v(out) / v(inp))
meas ac dc_gain_db find gain at=0.1
meas ac crossing when gain=0
let gbw_khz = crossing / 1e3
print gbw_khz
alter vprobe ac = 0
alter vin ac = 0
alter iprobe ac = 1
ac dec 50 0.1 10meg
let loop = -1 / (1 - 1 / (2 * (ac1.i(vprobe) * ac2.v(fout) - ac1.v(fout) * ac2.i(vprobe)) + ac1.v(fout) + ac2.i(vprobe)))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac follower_crossing when loop_db=0
meas ac follower_phase find loop_phase when loop_db=0
* negative feedback starts at 0 degrees. A loop that starts at 180 has the wrong sense,
* so its margin is taken from 0 too and comes out negative.
let start = 180 * floor(loop_phase[0] / 180 + 0.5)
let pm_deg = 180 - (start - follower_phase) - abs(start)
* past 45 degrees of lag at the first point the sense is a guess, so no margin is given
if abs(loop_phase[0] - start) < 45
print pm_deg
else
echo no pm_deg: the loop phase at the first point is 45 degrees or more from 0 and from 180
end
alter iprobe ac = 0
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
