* begam modulator: mean output over 128 clocks after 16 clocks of warm-up
.param level=0
.include benches/modulator_bench.spice

.tran 1n 56.25u 0 10n
.control
save v(code_du) v(code_dd) v(vdd) v(ips) v(ins) vdd#branch vcm#branch
run
meas tran vdd_v avg v(vdd) from=1u to=2u
let input = v(ips) - v(ins)
meas tran level_v avg input from=1u to=2u
meas tran idd_avg avg vdd#branch from=6.25u to=56.25u
meas tran icm_avg avg vcm#branch from=6.25u to=56.25u

* code sampled late in p2 of each clock, after the latches have decided
let total = 0
let k = 16
while k < 144
  let tk = k*390.625e-9 + 300e-9
  meas tran du_k find v(code_du) at=$&tk
  meas tran dd_k find v(code_dd) at=$&tk
  let total = total + (du_k gt vdd_v/2) - (dd_k gt vdd_v/2)
  let k = k + 1
end
let mean_fs = total/128
let mean_error_fs = abs(mean_fs - level_v/vdd_v)
let analog_power_uw = -1e6*(vdd_v*idd_avg + vdd_v/2*icm_avg)
print mean_fs
print mean_error_fs
print analog_power_uw
rusage time
.endc
.end
