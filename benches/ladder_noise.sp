* begam ladder_noise: noise between the quantizer's reference taps in the signal band
Vdd vdd 0 dc {vdd} ac 1
Xladder vrefh vrefl vdd 0 begam_ladder

.control
noise v(vrefh, vrefl) vdd dec 20 100 20k
setplot noise1
let spot = onoise_spectrum[20]
let spot_nv = 1e9*spot
echo ladder_density_nv = $&spot_nv
setplot noise2
let ladder_noise_uv = 1e6*onoise_total
echo ladder_noise_uv = $&ladder_noise_uv
.endc
.end
