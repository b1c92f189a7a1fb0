* begam modulator: mean output over 128 clocks after 16 clocks of warm-up
.param level=0
.include benches/modulator_bench.spice

.tran 1n 56.25u 0 10n
.control
* Trapezoidal at reltol 3e-3 on KLU with a charge tolerance of 0.1 fC. At the default 10 fC the
* truncation error check allows each capacitor an error of reltol times 10 fC a step, large against
* the comparators' nodes of a few fF, so steps grew while they regenerated and runs stopped with
* "timestep too small" at vcm. Against reltol 1e-3 the nine runs took half the time with the same
* means and powers and the same codes as reltol 1e-4 at fast, +-0.5 FS, where 1e-3 slipped
* (doc/failures.md, Simulation time).
option klu
* xmu 0.45 damps trapezoidal ringing at a comparator's regeneration, where plain trap stopped at vcm (doc/failures.md, Solver stops at a comparator's regeneration)
option reltol=3e-3 method=trap chgtol=1e-16 xmu=0.45
save v(code_du) v(code_dd) v(vdd) v(ips) v(ins) v(xdut.yp) v(xdut.yn) vdd#branch vcm#branch
run
meas tran vdd_v avg v(vdd) from=1u to=2u
let input = v(ips) - v(ins)
meas tran level_v avg input from=1u to=2u
meas tran idd_avg avg vdd#branch from=6.25u to=56.25u
meas tran icm_avg avg vcm#branch from=6.25u to=56.25u

* code sampled late in p2 of each clock, after the latches have decided
* the adder's output common mode at each strobe, against VDD/2, for the comparator bench
let ycm = (v(xdut.yp) + v(xdut.yn))/2 - vdd_v/2
let total = 0
let ycm_low = 1
let ycm_high = -1
let k = 16
while k < 144
  let tk = k*390.625e-9 + 300e-9
  meas tran du_k find v(code_du) at=$&tk
  meas tran dd_k find v(code_dd) at=$&tk
  let code = (du_k gt vdd_v/2) - (dd_k gt vdd_v/2)
  let total = total + code
  echo clock $&k code $&code
  let ts = k*390.625e-9 + 171.5e-9
  meas tran ycm_k find ycm at=$&ts
  if ycm_k < ycm_low
    let ycm_low = ycm_k
  end
  if ycm_k > ycm_high
    let ycm_high = ycm_k
  end
  let k = k + 1
end
let adder_cm_low_mv = 1e3*ycm_low
let adder_cm_high_mv = 1e3*ycm_high
let adder_cm_error_mv = 1e3*abs(ycm_low)
if abs(ycm_high) > abs(ycm_low)
  let adder_cm_error_mv = 1e3*abs(ycm_high)
end
let mean_fs = total/128
let mean_error_fs = abs(mean_fs - level_v/vdd_v)
let analog_power_uw = -1e6*(vdd_v*idd_avg + vdd_v/2*icm_avg)
print mean_fs
print mean_error_fs
print analog_power_uw
print adder_cm_low_mv
print adder_cm_high_mv
print adder_cm_error_mv
rusage time
.endc
.end
