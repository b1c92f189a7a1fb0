* begam comparator: thresholds at three input common modes, decision time and energy
.param rsrc=20k

* supplies
* the comparators have their own source, so their energy can be read alone
Vdd  vdd  0 {vdd}
Vcmp vddc 0 {vdd}
Vddd vddd 0 {vddd}

* adder outputs, through the adder's output impedance
Vyp yps 0 pwl(0 {vdd/2} 1u {vdd/2})
Vyn yns 0 pwl(0 {vdd/2} 1u {vdd/2})
Ryp yps yp {rsrc}
Ryn yns yn {rsrc}
Cyp yp 0 50f
Cyn yn 0 50f

* comparator clock, high from 171.5 ns to the end of each period
Vclk clks 0 pulse(0 {vddd} 171n 1n 1n 218.125n 390.625n)
Rclk clks clkr 50
Xclk clk clkr vddd 0 sg13g2_buf_2

* quantizer
Xladder vrefh vrefl vdd 0 begam_ladder
Xcmpa yp yn vrefh vrefl clk a ab va vddc 0 begam_comparator
Xcmpb yn yp vrefh vrefl clk b bb vb vddc 0 begam_comparator

* copy of the comparator's first stage, for its DC threshold
* It has its own supply, so that neither the ladder current nor the comparator energy sees it.
Vstage vstage 0 {vdd}
Vstagein stagein 0 0
Xstagen stageout stagein 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
Xstagep stageout stagein vstage vstage sg13_lv_pmos w=0.15u l=0.5u ng=1

.control
* Gear 2 at reltol 1e-3 with a 0.1 fC charge tolerance. With the valid logic, trapezoidal
* integration (xmu 0.45) at reltol 5e-4 stopped 2 of the 80 samples during regeneration; Gear ran
* all 80, with each threshold error of the 78 others within one 1 mV bisection step and each
* decision time within 0.35 ns, at 55 s a sample against 34 s (doc/failures.md, Solver stops at a
* comparator's regeneration). Reltol 1e-3 against 5e-4 took a fifth less time, moved one
* threshold by one step in 6 of the 81 runs at slow and kept the worst threshold error (46.5 mV);
* the worst decision time read 11.50 against 11.57 ns (doc/failures.md, Simulation time).
option rshunt=1e12
option reltol=1e-3 vntol=1e-6 abstol=1e-10 itl4=100 method=gear chgtol=1e-16
save v(a) v(b) v(clk) i(vcmp) i(vdd) v(vdd) v(vddd) v(stagein) v(vstage) v(stageout)
save v(xcmpa.op) v(xcmpa.on) v(xcmpa.opb) v(xcmpa.onb) v(xcmpb.op) v(xcmpb.on) v(xcmpb.opb) v(xcmpb.onb)
op
let vddv = v(vdd)
let vdddv = v(vddd)
let ladder_ua = -1e6*i(vdd)
set vdd_v = "$&vddv"
set vddd_v = "$&vdddv"
echo ladder_ua = $&ladder_ua
destroy all

* waveforms for begam.dip, one block of named columns per transient
set wr_singlescale
set wr_vecnames

* threshold search
* Each run takes one bisection step for all six thresholds (A and B at three common
* modes). Clock 0 decides at zero input and clocks 1 to 6 each test one threshold, so
* every test strobe starts from the state it has in the modulator: all branches
* discharged in the evaluation before, then 171.5 ns of precharge. The operating
* point is a different state, and starting from it moved the threshold of an early
* version by 38 mV.
* A threshold beyond the bracket reads as 64 mV off, which fails the row. Seven steps
* leave a bracket of 1 mV, so each threshold is read to within 0.5 mV and the 2 mV
* overdrive of the timed decisions below to within 0.5 mV. Nine steps took a fifth more
* CPU time a sample.
let shift = 0.04*(floor(vector(6)/2) - 1)
let polarity = 1 - 2*(vector(6) - 2*floor(vector(6)/2))
let nominal = polarity*$vdd_v/6
let lo = nominal - 0.064
let hi = nominal + 0.064
let step = 0
while step lt 7
  let mid = (lo + hi)/2
  let vc = $vdd_v/2 + shift
  let idle = $vdd_v/2
  let level = vc[0] + mid[0]/2
  set p0 = "$&level"
  let level = vc[0] - mid[0]/2
  set n0 = "$&level"
  let level = vc[1] + mid[1]/2
  set p1 = "$&level"
  let level = vc[1] - mid[1]/2
  set n1 = "$&level"
  let level = vc[2] + mid[2]/2
  set p2 = "$&level"
  let level = vc[2] - mid[2]/2
  set n2 = "$&level"
  let level = vc[3] + mid[3]/2
  set p3 = "$&level"
  let level = vc[3] - mid[3]/2
  set n3 = "$&level"
  let level = vc[4] + mid[4]/2
  set p4 = "$&level"
  let level = vc[4] - mid[4]/2
  set n4 = "$&level"
  let level = vc[5] + mid[5]/2
  set p5 = "$&level"
  let level = vc[5] - mid[5]/2
  set n5 = "$&level"
  alter @vyp[pwl] = [ 0 $&idle 390.625n $&idle 391.625n $p0 781.25n $p0 782.25n $p1 1171.875n $p1 1172.875n $p2 1562.5n $p2 1563.5n $p3 1953.125n $p3 1954.125n $p4 2343.75n $p4 2344.75n $p5 3u $p5 ]
  alter @vyn[pwl] = [ 0 $&idle 390.625n $&idle 391.625n $n0 781.25n $n0 782.25n $n1 1171.875n $n1 1172.875n $n2 1562.5n $n2 1563.5n $n3 1953.125n $n3 1954.125n $n4 2343.75n $n4 2344.75n $n5 3u $n5 ]
  tran 7n 2731n
  wrdata comparator_dip.txt v(vdd) v(vddd) v(clk) v(xcmpa.op) v(xcmpa.on) v(xcmpa.opb) v(xcmpa.onb) v(xcmpb.op) v(xcmpb.on) v(xcmpb.opb) v(xcmpb.onb)
  set appendwrite
  * decisions late in each test clock
  let clock = floor(time/390.625e-9)
  let late = (time - 390.625e-9*clock) gt 300e-9
  let k = 1
  while k lt 7
    let window = late*(clock eq k)
    if k % 2
      let out = v(a)
    else
      let out = v(b)
    end
    let level = mean(window*out)/mean(window)
    set d$&k = "$&level"
    let k = k + 1
  end
  setplot const
  destroy all
  * A is high above its threshold, B below its own
  let decided = unitvec(6)
  let decided[0] = $d1 gt $vdd_v/2
  let decided[1] = $d2 gt $vdd_v/2
  let decided[2] = $d3 gt $vdd_v/2
  let decided[3] = $d4 gt $vdd_v/2
  let decided[4] = $d5 gt $vdd_v/2
  let decided[5] = $d6 gt $vdd_v/2
  let above = decided eq (polarity gt 0)
  let hi = above*mid + (1 - above)*hi
  let lo = (1 - above)*mid + above*lo
  let step = step + 1
end
let threshold = (lo + hi)/2
print threshold
let threshold_a = threshold[2]
let threshold_b = threshold[3]
let threshold_high_mv = 1e3*threshold_a
let threshold_low_mv = 1e3*threshold_b
echo threshold_high_mv = $&threshold_high_mv
echo threshold_low_mv = $&threshold_low_mv
let threshold_error_mv = 1e3*vecmax(abs(threshold - nominal))

* timed decisions at 2 mV beyond each threshold
* the clock before sets the latch opposite with a large input of the other sign
let decision_worst = 0
let energy_worst = 0
foreach case 1 2 3 4
  if $case eq 1
    let first = -0.4
    let second = threshold_a + 2e-3
  end
  if $case eq 2
    let first = 0.4
    let second = threshold_a - 2e-3
  end
  if $case eq 3
    let first = 0.4
    let second = threshold_b - 2e-3
  end
  if $case eq 4
    let first = -0.4
    let second = threshold_b + 2e-3
  end
  let vp1 = $vdd_v/2 + first/2
  let vn1 = $vdd_v/2 - first/2
  let vp2 = $vdd_v/2 + second/2
  let vn2 = $vdd_v/2 - second/2
  alter @vyp[pwl] = [ 0 $&vp1 390.625n $&vp1 391.625n $&vp2 1u $&vp2 ]
  alter @vyn[pwl] = [ 0 $&vn1 390.625n $&vn1 391.625n $&vn2 1u $&vn2 ]
  tran 5n 781.25n
  wrdata comparator_dip.txt v(vdd) v(vddd) v(clk) v(xcmpa.op) v(xcmpa.on) v(xcmpa.opb) v(xcmpa.onb) v(xcmpb.op) v(xcmpb.on) v(xcmpb.opb) v(xcmpb.onb)
  if $case lt 3
    let out = v(a)
  else
    let out = v(b)
  end
  let early = (time gt 300e-9)*(time lt 390e-9)
  let late = time gt 700e-9
  let out_start = mean(early*out)/mean(early)
  let out_end = mean(late*out)/mean(late)
  meas tran clk_edge when v(clk)=$vddd_v/2 rise=2
  meas tran charge integ i(vcmp) from=390.625n to=781.25n
  let energy = -$vdd_v*charge/2
  let flipped = (out_start gt $vdd_v/2) ne (out_end gt $vdd_v/2)
  if flipped
    if out_end gt $vdd_v/2
      meas tran out_edge when out=$vdd_v/2 rise=1 from=400n
    else
      meas tran out_edge when out=$vdd_v/2 fall=1 from=400n
    end
    let delay = out_edge - clk_edge
  else
    let delay = 1e-6
    echo case $case did not flip
  end
  echo decision case $case: $&delay energy $&energy
  set delay_s = "$&delay"
  set energy_s = "$&energy"
  setplot const
  destroy all
  if $delay_s gt decision_worst
    let decision_worst = $delay_s
  end
  if $energy_s gt energy_worst
    let energy_worst = $energy_s
  end
end
let decision_time_ns = 1e9*decision_worst
let energy_fj = 1e15*energy_worst
echo threshold_error_mv = $&threshold_error_mv
echo decision_time_ns = $&decision_time_ns
echo energy_fj = $&energy_fj

* first stage threshold
* Swept last, so that the searches above start from the deck's own operating point.
unset appendwrite
dc vstagein 0 $vdd_v 2m
wrdata comparator_stage.txt v(stagein) v(vstage) v(stageout)
rusage time
.endc
.end
