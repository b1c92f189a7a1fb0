* begam model_agreement: 16 clocks of warm-up, then 256 clocks whose codes and start states the model takes
.param level=0
.include benches/modulator_bench.spice

.tran 1n 106.25u 0 10n
.control
* Trapezoidal integration at reltol 3e-3 on KLU with a 0.1 fC charge tolerance, chosen in benches/modulator.sp.
option klu
* xmu 0.45 damps trapezoidal ringing at a comparator's regeneration, where plain trap stopped at vcm (doc/failures.md, Solver stops at a comparator's regeneration)
option reltol=3e-3 method=trap chgtol=1e-16 xmu=0.45
save v(code_du) v(code_dd) v(vdd) v(ips) v(ins) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run
meas tran vdd_v avg v(vdd) from=1u to=2u
let input = v(ips) - v(ins)
meas tran level_v avg input from=1u to=2u
let level_fs = level_v/vdd_v
echo input_fs = $&level_fs

* x1 held on CI1 at the end of int1's p2, x2 on CI2 at the end of int2's p1, both of clock 15
let x1 = (v(xdut.x1p) - v(xdut.x1n))/vdd_v
let x2 = (v(xdut.x2p) - v(xdut.x2n))/vdd_v
meas tran x1_start find x1 at=6.2454u
meas tran x2_start find x2 at=6.0274u
echo x1_start_fs = $&x1_start
echo x2_start_fs = $&x2_start

* code of each clock, read late in its p2
let k = 16
while k < 272
  let tk = k*390.625e-9 + 300e-9
  meas tran du_k find v(code_du) at=$&tk
  meas tran dd_k find v(code_dd) at=$&tk
  let code = (du_k gt vdd_v/2) - (dd_k gt vdd_v/2)
  echo clock $&k code $&code
  let k = k + 1
end
rusage time
.endc
.end
