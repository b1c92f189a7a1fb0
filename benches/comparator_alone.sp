* begam comparator_alone: one comparator's threshold and decision time, references from a divider
.param rsrc=20k

* supplies
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}

* inputs, through the adder's estimated output impedance
Vyp yps 0 pwl(0 {vdd/2} 1u {vdd/2})
Vyn yns 0 pwl(0 {vdd/2} 1u {vdd/2})
Ryp yps yp {rsrc}
Ryn yns yn {rsrc}
Cyp yp 0 50f
Cyn yn 0 50f

* threshold taps: the ladder's divider and its decoupling
Rr3 vdd vrefh 200k
Rr2 vrefh vrefl 80k
Rr1 vrefl 0 200k
Xch vrefh 0 cap_cmim w=20u l=20u
Xcl vrefl 0 cap_cmim w=20u l=20u

* comparator clock, high from 171.5 ns to the end of each period
Vclk clks 0 pulse(0 {vddd} 171n 1n 1n 218.125n 390.625n)
Rclk clks clkr 50
Xclk clk clkr vddd 0 sg13g2_buf_2

Xcmp yp yn vrefh vrefl clk q qb valid vdd 0 begam_comparator

.control
option rshunt=1e12
option reltol=1e-4 vntol=1e-6 abstol=1e-10 itl4=100 maxord=1
save v(q) v(clk) v(vdd) v(vrefh) v(vrefl)
tran 1n 2n 0 1n uic
let vddv = v(vdd)[0]
set vdd_v = "$&vddv"
destroy all

* threshold search
* Clock 0 decides a large negative input, so the test in clock 1 starts from the
* state it has in the modulator after the other decision.
let nominal = $vdd_v/6
let lo = nominal - 0.064
let hi = nominal + 0.064
let step = 0
while step lt 8
  let mid = (lo + hi)/2
  let level = $vdd_v/2 - 0.2
  set p0 = "$&level"
  let level = $vdd_v/2 + 0.2
  set n0 = "$&level"
  let level = $vdd_v/2 + mid/2
  set p1 = "$&level"
  let level = $vdd_v/2 - mid/2
  set n1 = "$&level"
  alter @vyp[pwl] = [ 0 $p0 390.625n $p0 391.625n $p1 1u $p1 ]
  alter @vyn[pwl] = [ 0 $n0 390.625n $n0 391.625n $n1 1u $n1 ]
  tran 5n 781.25n 0 5n
  meas tran q_late avg v(q) from=700n to=780n
  let decided = q_late gt $vdd_v/2
  set above = "$&decided"
  setplot const
  destroy all
  let above = $above
  let hi = above*mid + (1 - above)*hi
  let lo = (1 - above)*mid + above*lo
  let step = step + 1
end
let threshold = (lo + hi)/2
let threshold_error_mv = 1e3*abs(threshold - nominal)

* timed decision at 2 mV above the threshold, from the opposite state
let level = $vdd_v/2 + threshold/2 + 1e-3
set p1 = "$&level"
let level = $vdd_v/2 - threshold/2 - 1e-3
set n1 = "$&level"
alter @vyp[pwl] = [ 0 $p0 390.625n $p0 391.625n $p1 1u $p1 ]
alter @vyn[pwl] = [ 0 $n0 390.625n $n0 391.625n $n1 1u $n1 ]
tran 5n 781.25n 0 5n
meas tran clk_edge when v(clk)=$vdd_v/2 rise=2
meas tran q_edge when v(q)=$vdd_v/2 rise=1 from=400n
let decision_time_ns = 1e9*(q_edge - clk_edge)
echo threshold_error_mv = $&threshold_error_mv
echo decision_time_ns = $&decision_time_ns
rusage time
.endc
.end
