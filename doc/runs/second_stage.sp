* Second-stage devices at 0.3 uA, ss, 85 C: gate-referred noise from 0.5 to 100 Hz
.lib cornerMOSlv.lib mos_ss
vdd vdd 0 1.08

* each device diode-biased through a 100 MOhm, 1 F filter, so its gate is AC-driven by its own vin
xn1 dn1 gn1 0 0 sg13_lv_nmos w=1u l=1u ng=1
in1 vdd dn1 0.3u
rn1 dn1 fn1 1e8
cn1 fn1 0 1
vn1 gn1 fn1 dc 0 ac 1

xn2 dn2 gn2 0 0 sg13_lv_nmos w=2u l=1u ng=1
in2 vdd dn2 0.3u
rn2 dn2 fn2 1e8
cn2 fn2 0 1
vn2 gn2 fn2 dc 0 ac 1

xp1 dp1 gp1 vdd vdd sg13_lv_pmos w=1u l=1u ng=1
ip1 dp1 0 0.3u
rp1 dp1 fp1 1e8
cp1 fp1 0 1
vp1 gp1 fp1 dc 0 ac 1

xp2 dp2 gp2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
ip2 dp2 0 0.3u
rp2 dp2 fp2 1e8
cp2 fp2 0 1
vp2 gp2 fp2 dc 0 ac 1

.control
set num_threads=1
option temp=85
op
foreach dev n1 n2 p1 p2
  noise v(d$dev) v$dev dec 20 0.5 100 1
  let vn = inoise_total * 1e6
  echo "device $dev vn_uvrms = $&vn"
  destroy all
end
.endc
.end
