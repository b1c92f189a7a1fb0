* begam decision: quantizer thresholds, then p2 to the first DAC select and wrong selects around them
.include benches/phases.spice
.include netlist/begam_quantizer.spice
.param rsrc=20k

* supplies and common mode
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
Vcm  vcms 0 {vdd/2}
Rcm  vcms vcm 1k

* phases
Xphases p1 p1d p2 p2d p2r vddd 0 bench_phases
Xclocks p1 p1d p2 p2d p2r p1t p1b p1dt p1db p2t p2b p2dt p2db p2rt p2rb clkc vddd 0 begam_clocks
Cp1t p1t 0 40f
Cp1b p1b 0 40f
Cp2t p2t 0 40f
Cp2b p2b 0 40f

* adder outputs, through the adder's output impedance
Vyp yps 0 pwl(0 {vdd/2} 1u {vdd/2})
Vyn yns 0 pwl(0 {vdd/2} 1u {vdd/2})
Ryp yps yp {rsrc}
Ryn yns yn {rsrc}
Cyp yp 0 50f
Cyn yn 0 50f

* quantizer, decoder and DAC, wired as in the modulator
Xq yp yn clkc a b va vb vdd 0 begam_quantizer
Xdecoder a b va vb p2dt du dn dd dub dnb ddb code_du code_dd vddd 0 begam_decoder
Xdac botp botn du dn dd dub dnb ddb vcm vdd 0 begam_dac

* CS1 and wire on each plate
Xcsp botp 0 cap_cmim w=7.9u l=63.2u
Xcsn botn 0 cap_cmim w=7.9u l=63.2u
Xwp botp 0 cparasitic c=10f
Xwn botn 0 cparasitic c=10f

.control
option klu
option rshunt=1e12
* xmu 0.45 damps trapezoidal ringing at a comparator's regeneration, where plain trap stopped at vcm (doc/failures.md, Solver stops at a comparator's regeneration)
option reltol=5e-4 vntol=1e-6 abstol=1e-10 itl4=100 method=trap chgtol=1e-16 xmu=0.45
save v(a) v(b) v(vdd)
op
let vddv = v(vdd)
set vdd_v = "$&vddv"
destroy all

* threshold search
* A comparator's threshold moves with its decision of the clock before, so every test
* clock follows a clock at the opposite extreme for the comparator tested: -0.4 V (DD)
* before an A test, +0.4 V (DU) before a B test. Step s tests A on clock 4 s + 1 and B on
* clock 4 s + 3. The run stops 5 ns into the clock after each B test, reads both
* decisions late in their clocks and sets both next levels, which start at their own
* clocks. Seven steps leave a bracket of 1 mV, so each threshold is read to within
* 0.5 mV, well inside the 2 mV of the timed clocks below.
let period = 390.625e-9
let idle = $vdd_v/2
let extreme = 0.4
let nominal = unitvec(2)*$vdd_v/6*1.079
let nominal[1] = -nominal[0]
let lo = nominal - 0.064
let hi = nominal + 0.064
let tested_lo = 0*unitvec(2)
let tested_hi = 0*unitvec(2)
let steps = 7
let clocks = 4*steps + 1
let level = unitvec(clocks)*extreme
let c = 0
while c lt clocks
  if c % 4 eq 0
    let level[c] = -extreme
  end
  let c = c + 1
end
let level[1] = nominal[0]
let level[3] = nominal[1]

* PWL points of clock c: 4 c and 4 c + 2 are its start and 1 ns later, 4 c + 1 and
* 4 c + 3 the levels of the clock before and of its own
let pwlp = unitvec(4*clocks + 2)
let pwln = unitvec(4*clocks + 2)
let c = 0
while c lt clocks
  let before = c - (c gt 0)
  let pwlp[4*c] = c*period
  let pwln[4*c] = c*period
  let pwlp[4*c + 1] = idle + level[before]/2
  let pwln[4*c + 1] = idle - level[before]/2
  let pwlp[4*c + 2] = c*period + 1e-9
  let pwln[4*c + 2] = c*period + 1e-9
  let pwlp[4*c + 3] = idle + level[c]/2
  let pwln[4*c + 3] = idle - level[c]/2
  let c = c + 1
end
let pwlp[4*clocks] = clocks*period + 1e-6
let pwln[4*clocks] = clocks*period + 1e-6
let pwlp[4*clocks + 1] = idle + level[clocks - 1]/2
let pwln[4*clocks + 1] = idle - level[clocks - 1]/2
alter @vyp[pwl] = pwlp
alter @vyn[pwl] = pwln

let s = 0
while s lt steps
  let tstop = (4*s + 4)*period + 5e-9
  if s eq 0
    stop when time > $&tstop
    let tfinal = clocks*period
    tran 1n $&tfinal 0 5n
  else
    delete all
    stop when time > $&tstop
    resume
  end
  let clock = floor(time/period)
  let late = (time - period*clock) gt 300e-9
  let window = late*(clock eq 4*s + 1)
  let decided_a = mean(window*v(a))/mean(window)
  let window = late*(clock eq 4*s + 3)
  let decided_b = mean(window*v(b))/mean(window)
  * A is high above its threshold, B below its own
  let above = unitvec(2)
  let above[0] = decided_a gt $vdd_v/2
  let above[1] = decided_b lt $vdd_v/2
  let mid = (lo + hi)/2
  let hi = above*mid + (1 - above)*hi
  let lo = (1 - above)*mid + above*lo
  let tested_hi = above + (1 - above)*tested_hi
  let tested_lo = (1 - above) + above*tested_lo
  if s lt steps - 1
    let mid = (lo + hi)/2
    let c = 4*s + 5
    let pwlp[4*c + 3] = idle + mid[0]/2
    let pwln[4*c + 3] = idle - mid[0]/2
    let pwlp[4*c + 5] = idle + mid[0]/2
    let pwln[4*c + 5] = idle - mid[0]/2
    let c = 4*s + 7
    let pwlp[4*c + 3] = idle + mid[1]/2
    let pwln[4*c + 3] = idle - mid[1]/2
    let pwlp[4*c + 5] = idle + mid[1]/2
    let pwln[4*c + 5] = idle - mid[1]/2
    alter @vyp[pwl] = pwlp
    alter @vyn[pwl] = pwln
  end
  let s = s + 1
end
setplot const
destroy all

let threshold = (lo + hi)/2
let threshold_a_mv = 1e3*threshold[0]
let threshold_b_mv = 1e3*threshold[1]
echo threshold_a_mv = $&threshold_a_mv
echo threshold_b_mv = $&threshold_b_mv
* A threshold beyond the bracket was tested from one side only; the timed clocks still run
* at the bracket's end, and the comparator benches judge the threshold itself.
let both_sides = tested_lo*tested_hi
let one_sided = 2 - both_sides[0] - both_sides[1]
echo thresholds_outside_bracket = $&one_sided

* timed clocks
* Clock 0 and every even clock sit at the opposite extreme of the test that follows: DD
* before the three A tests (threshold + 2 mV, at it, - 2 mV), DU before the three B tests
* in the same order. begam.decision reads the odd clocks from decision.txt.
let timed = unitvec(12)
let timed[0] = -extreme
let timed[1] = threshold[0] + 2e-3
let timed[2] = -extreme
let timed[3] = threshold[0]
let timed[4] = -extreme
let timed[5] = threshold[0] - 2e-3
let timed[6] = extreme
let timed[7] = threshold[1] + 2e-3
let timed[8] = extreme
let timed[9] = threshold[1]
let timed[10] = extreme
let timed[11] = threshold[1] - 2e-3
let pwlp = unitvec(50)
let pwln = unitvec(50)
let c = 0
while c lt 12
  let from = c*period
  let before = c - (c gt 0)
  let pwlp[4*c] = from
  let pwln[4*c] = from
  let pwlp[4*c + 1] = idle + timed[before]/2
  let pwln[4*c + 1] = idle - timed[before]/2
  let pwlp[4*c + 2] = from + 1e-9
  let pwln[4*c + 2] = from + 1e-9
  let pwlp[4*c + 3] = idle + timed[c]/2
  let pwln[4*c + 3] = idle - timed[c]/2
  let c = c + 1
end
let pwlp[48] = 12*period + 1e-6
let pwln[48] = 12*period + 1e-6
let pwlp[49] = idle + timed[11]/2
let pwln[49] = idle - timed[11]/2
alter @vyp[pwl] = pwlp
alter @vyn[pwl] = pwln
delete all
save v(vddd) v(p2dt) v(du) v(dn) v(dd) v(dub) v(dnb) v(ddb) v(a) v(b) v(yps) v(yns)
* p2dt falls less than 1 ns before each period ends, so the run goes 5 ns past the last
let tfinal = 12*period + 5e-9
tran 1n $&tfinal 0 5n
wrdata decision.txt v(vddd) v(p2dt) v(du) v(dn) v(dd) v(dub) v(dnb) v(ddb) v(a) v(b) v(yps) v(yns)
rusage time
.endc
.end
