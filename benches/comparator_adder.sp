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
Xq yp yn clkc a b va vb vdd 0 begam_quantizer

* copy of the comparator's first stage, for its switching threshold, on its own supply
* Its input ramps from 0 to VDD over the whole run, slow enough to read as a DC sweep. A DC
* sweep would need the operating point of the whole bench, which at fast only ngspice's
* transient fallback found, after gmin and source stepping had failed.
Vstage vstage 0 {vdd}
Vstagein stagein 0 pwl(0 0 17.1875u {vdd})
Xstagen stageout stagein 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
Xstagep stageout stagein vstage vstage sg13_lv_pmos w=0.15u l=0.5u ng=1

.control
* Gear 2 at reltol 1e-3 with a 0.1 fC charge tolerance. With the valid logic, trapezoidal
* integration (xmu 0.45) at reltol 5e-4 stopped 1 of the 40 samples at fast during regeneration; Gear ran all 40,
* each threshold error of the 39 others within 1.3 mV of trap's, at 137 s at 5e-4 a sample against 78 s
* (doc/failures.md, Solver stops at a comparator's regeneration). Trap at 5e-4 had read every
* threshold within 0.053 mV of reltol 1e-4 at fast (doc/failures.md, Simulation time).
* Reltol 1e-3 read 37 of the 40 samples at fast within 0.15 mV of reltol 5e-4 and 3 of them one
* bisection step apart (0.88 to 1.17 mV), in fewer iterations (doc/failures.md, Simulation time).
option klu
option rshunt=1e12
option reltol=1e-3 vntol=1e-6 abstol=1e-10 itl4=100 method=gear chgtol=1e-16
save v(a) v(b) v(yp) v(yn) v(vdd) v(vddd) v(clkc) v(stagein) v(vstage) v(stageout)
save v(xq.xcmpa.op) v(xq.xcmpa.on) v(xq.xcmpa.opb) v(xq.xcmpa.onb)
save v(xq.xcmpb.op) v(xq.xcmpb.on) v(xq.xcmpb.opb) v(xq.xcmpb.onb)
tran 1n 2n 0 1n uic
let vddv = v(vdd)[0]
set vdd_v = "$&vddv"
destroy all

* Clocks 0 and 1 are warm-up. Six tests run in turn, each on the clock after the one before, and
* every test is a bisection of seven steps, so one run takes 42 test clocks in sequence, with no
* warm-up clocks between the steps (a run a step took 56 clocks). From the second step on, test 0
* follows test 5, so the adder comes to it from the other sign and the other common mode.
* Against a run a step it took 17 % fewer iterations and read threshold_error_mv within 0.25 mV
* at fast, nominal and samples 1 to 6 (doc/failures.md, Simulation time).
* x2 carries the differential level, which the adder passes in p1, and x1 carries a
* common-mode shift, which the adder samples in p2r and passes at about 0.6. Both
* change at 250 ns of the clock before. Tests 0 and 1 take comparator A and B with
* the output common mode pulled low, 2 and 3 at the adder's own, 4 and 5 pulled high.
* The run stops 5 ns into the clock after each test, reads its decision and the adder's
* output at its strobe, and sets the test's next level, six clocks on. The threshold the
* loop sees is the mean of the outputs read at the two ends of the last bracket.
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
let idle = $vdd_v/2
* clocks 2 to 43: test k of step s on clock 2 + 6 s + k
let last = 2 + 6*6 + 5
let nslot = last - 1
* PWL points: the idle level from 0, then each clock's level from 250 ns of the clock before
let npw = 2 + 4*nslot + 2
let pwp = unitvec(npw)*idle
let pwn = unitvec(npw)*idle
let pwc = unitvec(npw)*idle
let pwp[0] = 0
let pwn[0] = 0
let pwc[0] = 0
let j = 0
while j lt nslot
  let c = j + 2
  let edge = (c - 1)*period + 250e-9
  let pwp[2 + 4*j] = edge
  let pwn[2 + 4*j] = edge
  let pwc[2 + 4*j] = edge
  let edge = edge + 1e-9
  let pwp[4 + 4*j] = edge
  let pwn[4 + 4*j] = edge
  let pwc[4 + 4*j] = edge
  let level = idle + shift[(c - 2) % 6]
  let pwc[5 + 4*j] = level
  let pwc[7 + 4*j] = level
  let j = j + 1
end
let pwp[2 + 4*nslot] = last*period + 1e-6
let pwn[2 + 4*nslot] = last*period + 1e-6
let pwc[2 + 4*nslot] = last*period + 1e-6
* the first step's levels
let k = 0
while k lt 6
  let mid = (lo[k] + hi[k])/2
  let pwp[5 + 4*k] = idle + mid/2
  let pwp[7 + 4*k] = idle + mid/2
  let pwn[5 + 4*k] = idle - mid/2
  let pwn[7 + 4*k] = idle - mid/2
  let k = k + 1
end
alter @vx2p[pwl] = pwp
alter @vx2n[pwl] = pwn
alter @vx1p[pwl] = pwc
alter @vx1n[pwl] = pwc

let i = 0
while i lt 42
  let s = floor(i/6)
  let k = i % 6
  let c = 2 + 6*s + k
  let tstop = (c + 1)*period + 5e-9
  if i eq 0
    stop when time > $&tstop
    let tfinal = (last + 1)*period + 10e-9
    tran 1n $&tfinal 0 5n uic
  else
    delete all
    stop when time > $&tstop
    resume
  end
  if k % 2
    let out = v(b)
  else
    let out = v(a)
  end
  let clock = floor(time/period)
  let late = (time - period*clock) gt 300e-9
  let window = late*(clock eq c)
  let dk = mean(window*out)/mean(window)
  let ts = c*period + 171e-9
  meas tran ysk find v(yp) at=$&ts
  meas tran ynk find v(yn) at=$&ts
  let yk = ysk - ynk
  let cmk = (ysk + ynk)/2 - $vdd_v/2
  let mid = (lo[k] + hi[k])/2
  * A is high above its threshold, B below its own
  let above = (dk gt $vdd_v/2) eq (polarity[k] gt 0)
  if above
    let hi[k] = mid
    let yhi[k] = yk
    let cmhi[k] = cmk
    let tested_hi[k] = 1
  else
    let lo[k] = mid
    let ylo[k] = yk
    let cmlo[k] = cmk
    let tested_lo[k] = 1
  end
  * the test's next level, set from 250 ns of the clock before its next turn
  if s lt 6
    let j = c + 4
    let mid = (lo[k] + hi[k])/2
    let pwp[5 + 4*j] = idle + mid/2
    let pwp[7 + 4*j] = idle + mid/2
    let pwn[5 + 4*j] = idle - mid/2
    let pwn[7 + 4*j] = idle - mid/2
    alter @vx2p[pwl] = pwp
    alter @vx2n[pwl] = pwn
  end
  let i = i + 1
end

* waveforms for begam.dip
set wr_singlescale
set wr_vecnames
wrdata comparator_dip.txt v(vdd) v(vddd) v(clkc) v(xq.xcmpa.op) v(xq.xcmpa.on) v(xq.xcmpa.opb) v(xq.xcmpa.onb) v(xq.xcmpb.op) v(xq.xcmpb.on) v(xq.xcmpb.opb) v(xq.xcmpb.onb)
wrdata comparator_stage.txt v(stagein) v(vstage) v(stageout)

setplot const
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
