* begam comparator_memory: quantizer thresholds after each code of the clock before
.param rsrc=20k

* supplies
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

.control
option rshunt=1e12
* xmu 0.45 damps trapezoidal ringing at a comparator's regeneration, where plain trap stopped at vcm (doc/failures.md, Solver stops at a comparator's regeneration)
option reltol=5e-4 vntol=1e-6 abstol=1e-10 itl4=100 method=trap chgtol=1e-16 xmu=0.45
save v(a) v(b) v(vdd)
op
let vddv = v(vdd)
set vdd_v = "$&vddv"
destroy all

* tests
* A then B, each after DD, DN and DU in the clock before (-0.4, 0 and +0.4 V differential)
let period = 390.625e-9
let polarity = unitvec(6)
let polarity[3] = -1
let polarity[4] = -1
let polarity[5] = -1
let before = unitvec(6)*0
let before[0] = -0.4
let before[2] = 0.4
let before[3] = -0.4
let before[5] = 0.4
let nominal = polarity*$vdd_v/6
let lo = nominal - 0.064
let hi = nominal + 0.064
let idle = $vdd_v/2

* threshold search
* One run a step. Clock 0 decides at zero input, as a warm-up from the operating point,
* then each test takes two clocks: its code before, then its level. Ten steps leave a
* bracket of 0.125 mV, fine enough for a memory of a few millivolts.
* A threshold beyond the bracket reads as 64 mV off and is reported below.
let nclock = 13
let tfinal = nclock*period
let step = 0
while step lt 10
  let mid = (lo + hi)/2
  let level = unitvec(nclock)*0
  let k = 0
  while k lt 6
    let level[1 + 2*k] = before[k]
    let level[2 + 2*k] = mid[k]
    let k = k + 1
  end

  * PWL points: each clock's level from the end of the clock before
  let npoint = 2*nclock
  let pwp = unitvec(2*npoint)
  let pwn = unitvec(2*npoint)
  let pwp[0] = 0
  let pwn[0] = 0
  let pwp[1] = idle
  let pwn[1] = idle
  let c = 1
  while c lt nclock
    let edge = c*period
    let pwp[4*c - 2] = edge
    let pwn[4*c - 2] = edge
    let pwp[4*c - 1] = idle + level[c - 1]/2
    let pwn[4*c - 1] = idle - level[c - 1]/2
    let pwp[4*c] = edge + 1e-9
    let pwn[4*c] = edge + 1e-9
    let pwp[4*c + 1] = idle + level[c]/2
    let pwn[4*c + 1] = idle - level[c]/2
    let c = c + 1
  end
  let pwp[2*npoint - 2] = tfinal + 1e-6
  let pwn[2*npoint - 2] = tfinal + 1e-6
  let pwp[2*npoint - 1] = idle + level[nclock - 1]/2
  let pwn[2*npoint - 1] = idle - level[nclock - 1]/2
  alter @vyp[pwl] = pwp
  alter @vyn[pwl] = pwn
  tran 7n $&tfinal

  * decisions late in each test clock
  let clock = floor(time/period)
  let late = (time - period*clock) gt 300e-9
  let k = 0
  while k lt 6
    let window = late*(clock eq (2 + 2*k))
    if k lt 3
      let out = v(a)
    else
      let out = v(b)
    end
    let settled = mean(window*out)/mean(window)
    set d$&k = "$&settled"
    let k = k + 1
  end

  * The decisions leave the transient's plot as strings, because destroy takes its vectors along.
  setplot const
  destroy all
  let decided = unitvec(6)
  let decided[0] = $d0 gt $vdd_v/2
  let decided[1] = $d1 gt $vdd_v/2
  let decided[2] = $d2 gt $vdd_v/2
  let decided[3] = $d3 gt $vdd_v/2
  let decided[4] = $d4 gt $vdd_v/2
  let decided[5] = $d5 gt $vdd_v/2

  * A is high above its threshold, B below its own
  let above = decided eq (polarity gt 0)
  let hi = above*mid + (1 - above)*hi
  let lo = (1 - above)*mid + above*lo
  let step = step + 1
end

* figures
let threshold = 1e3*(lo + hi)/2
print threshold
let inside = (vecmax(abs(threshold - 1e3*nominal)) lt 63)
let threshold_high_after_dd_mv = threshold[0]
let threshold_high_after_dn_mv = threshold[1]
let threshold_high_after_du_mv = threshold[2]
let threshold_low_after_dd_mv = threshold[3]
let threshold_low_after_dn_mv = threshold[4]
let threshold_low_after_du_mv = threshold[5]
echo threshold_high_after_dd_mv = $&threshold_high_after_dd_mv
echo threshold_high_after_dn_mv = $&threshold_high_after_dn_mv
echo threshold_high_after_du_mv = $&threshold_high_after_du_mv
echo threshold_low_after_dd_mv = $&threshold_low_after_dd_mv
echo threshold_low_after_dn_mv = $&threshold_low_after_dn_mv
echo threshold_low_after_du_mv = $&threshold_low_after_du_mv
let high = threshold[0,2]
let low = threshold[3,5]
let memory_high = vecmax(high) - vecmin(high)
let memory_low = vecmax(low) - vecmin(low)
if memory_low gt memory_high
  let memory_mv = memory_low
else
  let memory_mv = memory_high
end

* A threshold at the edge of the bracket was never crossed, so the memory is left unmeasured.
* The worst threshold error over the three codes before: the memory counted in the threshold.
let threshold_error_mv = vecmax(abs(threshold - 1e3*nominal))
if inside
  echo memory_mv = $&memory_mv
  echo threshold_error_mv = $&threshold_error_mv
else
  echo a threshold lies beyond the search bracket, so neither memory_mv nor threshold_error_mv is measured
end
rusage time
.endc
.end
