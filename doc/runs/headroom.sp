* Headroom at ss: gate-source voltages of the planned first stage at 85 C and -40 C
.lib cornerMOSlv.lib mos_ss

* input pair device at 250 nA, diode connected
ipair 0 gn 250n
xn gn gn 0 0 sg13_lv_nmos w=400u l=10u ng=40

* PMOS load at 250 nA, diode connected
vdd vdd 0 1.08
ipl gp 0 250n
xp gp gp vdd vdd sg13_lv_pmos w=80u l=80u ng=8

.control
set num_threads=1
foreach t 85 -40
  option temp = $t
  op
  let vgs_n = v(gn)
  let vsg_p = 1.08 - v(gp)
  echo "temp = $t vgs_pair = $&vgs_n vsg_load = $&vsg_p"
end
.endc
.end
