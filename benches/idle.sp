* begam idle: mean output over 256 clocks at zero input after 16 clocks of warm-up
.param level=0
.include benches/modulator_bench.spice

.tran 1n 106.25u 0 10n
.control
* Trapezoidal integration at reltol 3e-3 on KLU with a 0.1 fC charge tolerance, chosen in benches/modulator.sp.
option klu
* xmu 0.45 damps trapezoidal ringing at a comparator's regeneration, where plain trap stopped at vcm (doc/failures.md, Solver stops at a comparator's regeneration)
option reltol=3e-3 method=trap chgtol=1e-16 xmu=0.45
save v(code_du) v(code_dd) v(vdd) v(xdut.x1p) v(xdut.x1n)
run
meas tran vdd_v avg v(vdd) from=1u to=2u

* x1 at the window's edges, late in p2, where the end effect (x1 start - x1 end)/(b N) comes from
let t_start = 15*390.625e-9 + 385e-9
let t_end = 271*390.625e-9 + 385e-9
let x1 = v(xdut.x1p) - v(xdut.x1n)
meas tran x1_start find x1 at=$&t_start
meas tran x1_end find x1 at=$&t_end
let x1_start_fs = x1_start/vdd_v
let x1_end_fs = x1_end/vdd_v
let end_effect_fs = (x1_start_fs - x1_end_fs)/(0.5*256)

let total = 0
let k = 16
while k < 272
  let tk = k*390.625e-9 + 300e-9
  meas tran du_k find v(code_du) at=$&tk
  meas tran dd_k find v(code_dd) at=$&tk
  let total = total + (du_k gt vdd_v/2) - (dd_k gt vdd_v/2)
  let k = k + 1
end
let mean_signed_fs = total/256
let mean_fs = abs(mean_signed_fs)
print mean_signed_fs
print mean_fs
print x1_start_fs
print x1_end_fs
print end_effect_fs
rusage time
.endc
.end
