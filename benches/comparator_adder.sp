* begam comparator_adder: quantizer thresholds driven by the real adder, at three output common modes
.include benches/phases.spice
.include netlist/begam_quantizer.spice

* supplies and common mode
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
Vcm  vcms 0 {vdd/2}
Rcm  vcms vcm 1k
Xcdec vcm 0 cap_cmim w=36.5u l=36.5u

* phases and their complements
Xphases p1 p1d p2 p2d p2r vddd 0 bench_phases
Xip1  p1b  p1  vddd 0 sg13g2_inv_2
Xip2r p2rb p2r vddd 0 sg13g2_inv_2
Xiclk clkc p1d vddd 0 sg13g2_inv_2

* adder inputs through int2-like and int1-like source impedances
Vup  ups  0 {vdd/2}
Vun  uns  0 {vdd/2}
Vx1p x1ps 0 {vdd/2}
Vx1n x1ns 0 {vdd/2}
Vx2p x2ps 0 {vdd/2}
Vx2n x2ns 0 {vdd/2}
Rup  ups  up  1k
Run  uns  un  1k
Rx1p x1ps x1p 5k
Rx1n x1ns x1n 5k
Rx2p x2ps x2p 5k
Rx2n x2ns x2n 5k

Xadder up un x1p x1n x2p x2n yp yn vcm p1 p1b p2r p2rb vdd 0 begam_adder
Xq yp yn clkc a b vdd 0 begam_quantizer

.control
* Trapezoidal at reltol 5e-4 with a 0.1 fC charge tolerance: the same search at reltol 1e-4 reads
* every threshold within 0.053 mV at fast (on a bracket centred on nominal) and 0.24 mV at slow, where
* first order at 2e-4 lay up to 1.7 mV off, in a quarter of its time (doc/failures.md, Simulation time)
option klu
option rshunt=1e12
option reltol=5e-4 vntol=1e-6 abstol=1e-10 itl4=100 method=trap chgtol=1e-16
save v(a) v(b) v(yp) v(yn) v(vdd)
tran 1n 2n 0 1n uic
let vddv = v(vdd)[0]
set vdd_v = "$&vddv"
destroy all

* Clocks 0 and 1 are warm-up. Test k (0 to 5) is judged at the strobe of clock k+2:
* x2 carries the differential level, which the adder passes in p1, and x1 carries a
* common-mode shift, which the adder samples in p2r and passes at about 0.6. Both
* change at 250 ns of the clock before. Tests 0 and 1 take comparator A and B with
* the output common mode pulled low, 2 and 3 at the adder's own, 4 and 5 pulled high.
* Each run takes one bisection step of all six tests on the x2 level and reads the
* adder's output at every strobe. The threshold the loop sees is the mean of the
* outputs read at the two ends of the last bracket.
* The x2 gain is 1.04 to 1.14 over the corners, so a bracket 72 mV either side of
* nominal/1.09 on x2 spans at least 65 mV either side of nominal at the output; a
* threshold beyond it reads at least 65 mV off and fails the row. Seven steps leave
* 1.1 mV on x2, so each threshold is read to within 0.65 mV.
let period = 390.625e-9
let shift = unitvec(6)
let shift[0] = -0.11
let shift[1] = -0.11
let shift[2] = 0
let shift[3] = 0
let shift[4] = 0.07
let shift[5] = 0.07
let polarity = 1 - 2*(vector(6) - 2*floor(vector(6)/2))
let nominal = polarity*$vdd_v/6
let lo = nominal/1.09 - 0.072
let hi = nominal/1.09 + 0.072
let ylo = unitvec(6)
let yhi = unitvec(6)
let cmlo = unitvec(6)
let cmhi = unitvec(6)
let tested_lo = 0*unitvec(6)
let tested_hi = 0*unitvec(6)
let step = 0
while step lt 7
  let mid = (lo + hi)/2
  let idle = $vdd_v/2
  let k = 0
  while k lt 6
    let level = idle + mid[k]/2
    set xp$&k = "$&level"
    let level = idle - mid[k]/2
    set xn$&k = "$&level"
    let level = idle + shift[k]
    set cm$&k = "$&level"
    let edge = (k + 1)*period + 250e-9
    set t$&k = "$&edge"
    let edge = edge + 1e-9
    set e$&k = "$&edge"
    let k = k + 1
  end
  alter @vx2p[pwl] = [ 0 $&idle $t0 $&idle $e0 $xp0 $t1 $xp0 $e1 $xp1 $t2 $xp1 $e2 $xp2 $t3 $xp2 $e3 $xp3 $t4 $xp3 $e4 $xp4 $t5 $xp4 $e5 $xp5 4u $xp5 ]
  alter @vx2n[pwl] = [ 0 $&idle $t0 $&idle $e0 $xn0 $t1 $xn0 $e1 $xn1 $t2 $xn1 $e2 $xn2 $t3 $xn2 $e3 $xn3 $t4 $xn3 $e4 $xn4 $t5 $xn4 $e5 $xn5 4u $xn5 ]
  alter @vx1p[pwl] = [ 0 $&idle $t0 $&idle $e0 $cm0 $t1 $cm0 $e1 $cm1 $t2 $cm1 $e2 $cm2 $t3 $cm2 $e3 $cm3 $t4 $cm3 $e4 $cm4 $t5 $cm4 $e5 $cm5 4u $cm5 ]
  alter @vx1n[pwl] = [ 0 $&idle $t0 $&idle $e0 $cm0 $t1 $cm0 $e1 $cm1 $t2 $cm1 $e2 $cm2 $t3 $cm2 $e3 $cm3 $t4 $cm3 $e4 $cm4 $t5 $cm4 $e5 $cm5 4u $cm5 ]
  tran 1n 3.1u 0 5n uic
  let y = v(yp) - v(yn)
  let ycm = (v(yp) + v(yn))/2 - $vdd_v/2
  let clock = floor(time/period)
  let late = (time - period*clock) gt 300e-9
  let k = 0
  while k lt 6
    let window = late*(clock eq k + 2)
    if k % 2
      let out = v(b)
    else
      let out = v(a)
    end
    let level = mean(window*out)/mean(window)
    set d$&k = "$&level"
    let ts = (k + 2)*period + 171e-9
    meas tran ys$&k find y at=$&ts
    meas tran cms$&k find ycm at=$&ts
    let level = ys$&k
    set y$&k = "$&level"
    let level = cms$&k
    set c$&k = "$&level"
    let k = k + 1
  end
  setplot const
  destroy all

  * A is high above its threshold, B below its own
  let decided = unitvec(6)
  let decided[0] = $d0 gt $vdd_v/2
  let decided[1] = $d1 gt $vdd_v/2
  let decided[2] = $d2 gt $vdd_v/2
  let decided[3] = $d3 gt $vdd_v/2
  let decided[4] = $d4 gt $vdd_v/2
  let decided[5] = $d5 gt $vdd_v/2
  let above = decided eq (polarity gt 0)
  let ymid = unitvec(6)
  let ymid[0] = $y0
  let ymid[1] = $y1
  let ymid[2] = $y2
  let ymid[3] = $y3
  let ymid[4] = $y4
  let ymid[5] = $y5
  let cmmid = unitvec(6)
  let cmmid[0] = $c0
  let cmmid[1] = $c1
  let cmmid[2] = $c2
  let cmmid[3] = $c3
  let cmmid[4] = $c4
  let cmmid[5] = $c5
  let hi = above*mid + (1 - above)*hi
  let yhi = above*ymid + (1 - above)*yhi
  let cmhi = above*cmmid + (1 - above)*cmhi
  let tested_hi = above + (1 - above)*tested_hi
  let lo = (1 - above)*mid + above*lo
  let ylo = (1 - above)*ymid + above*ylo
  let cmlo = (1 - above)*cmmid + above*cmlo
  let tested_lo = (1 - above) + above*tested_lo
  let step = step + 1
end

* A threshold beyond the bracket was tested from one side only: read the end tested
let both = tested_lo*tested_hi
let threshold = both*(ylo + yhi)/2 + (1 - both)*(tested_lo*ylo + tested_hi*yhi)
let cm = both*(cmlo + cmhi)/2 + (1 - both)*(tested_lo*cmlo + tested_hi*cmhi)
print threshold cm
let threshold_error_mv = 1e3*vecmax(abs(threshold - nominal))
let cm_below_mv = -1e3*vecmin(cm)
let cm_above_mv = 1e3*vecmax(cm)
let cm_own_mv = 1e3*(cm[2] + cm[3])/2
echo threshold_error_mv = $&threshold_error_mv
echo cm_below_mv = $&cm_below_mv
echo cm_above_mv = $&cm_above_mv
echo cm_own_mv = $&cm_own_mv
rusage time
.endc
.end
