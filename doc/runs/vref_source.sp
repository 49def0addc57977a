* VREF source resistance against input noise, 0.5 to 100 Hz at 85 C
* The OTA's non-inverting input draws no current, so a divider's Thevenin
* resistance adds its thermal noise straight to the input-referred noise.
vin in 0 dc 0.54 ac 1
rsrc in vref 100k
* gate leakage path, its noise reaches vref divided by 1e10
rgate vref 0 1e15 noisy=0
.options temp=85

.control
set num_threads=1
foreach r 100k 686k 5meg
  alter rsrc $r
  noise v(vref) vin dec 200 0.5 100
  setplot noise2
  let vn_uv = sqrt(onoise_total^2) * 1e6
  let total_uv = sqrt(vn_uv^2 + 1.63^2)
  echo "rsrc = $r vref_noise_uvrms = $&vn_uv with_block_1p63_uvrms = $&total_uv"
  destroy all
end
.endc
.end
