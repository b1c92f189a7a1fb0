* begam adder_step: int2 driving the adder and the quantizer
.include benches/phases.spice
.include netlist/begam_quantizer.spice

.param tp1=170n tp2=214.625n
.param per={tp1+tp2+6n}
.param fs={vdd}

* supplies and common mode
* The adder has a supply of its own, for its power figure.
Vdd  vdd  0 {vdd}
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm  vcms 0 {vdd/2}
Rcm  vcms vcm 1k
Xcdec vcm 0 cap_cmim w=36.5u l=36.5u

* phases and their complements
Xphases p1 p1d p2 p2d p2r vddd 0 bench_phases tp1={tp1} tp2={tp2}
Xip1  p1b  p1  vddd 0 sg13g2_inv_2
Xip2  p2b  p2  vddd 0 sg13g2_inv_2
Xip2d p2db p2d vddd 0 sg13g2_inv_2
Xip2r p2rb p2r vddd 0 sg13g2_inv_2
Xiclk clkc p1d vddd 0 sg13g2_inv_2

* Differential u and x1 in FS, changed 20 ns into p2 of each clock, so the
* value set in clock k is sampled at its end and summed in clock k+1.
*   k     0      1      2      3      4      5      6      7
*   u     0      0.8    0      1      -0.4   0.1    0      0
*   x1    0      0.55   -0.55  0.6    -0.6   0      0.1    0
*   use   zero   step   -      clip   recov  u      x1     x2
* Clock 1 gives a sum of 0.8 FS at slow, and clock 3 drives it past the rail.
.func tk(k) {k*per + tp1 + 20n}
Vup ups 0 pwl(0 {vdd/2}
+ {tk(1)} {vdd/2} {tk(1)+1n} {vdd/2+0.8*fs/2}
+ {tk(2)} {vdd/2+0.8*fs/2} {tk(2)+1n} {vdd/2}
+ {tk(3)} {vdd/2} {tk(3)+1n} {vdd/2+1.0*fs/2}
+ {tk(4)} {vdd/2+1.0*fs/2} {tk(4)+1n} {vdd/2-0.4*fs/2}
+ {tk(5)} {vdd/2-0.4*fs/2} {tk(5)+1n} {vdd/2+0.1*fs/2}
+ {tk(6)} {vdd/2+0.1*fs/2} {tk(6)+1n} {vdd/2})
Vun uns 0 pwl(0 {vdd/2}
+ {tk(1)} {vdd/2} {tk(1)+1n} {vdd/2-0.8*fs/2}
+ {tk(2)} {vdd/2-0.8*fs/2} {tk(2)+1n} {vdd/2}
+ {tk(3)} {vdd/2} {tk(3)+1n} {vdd/2-1.0*fs/2}
+ {tk(4)} {vdd/2-1.0*fs/2} {tk(4)+1n} {vdd/2+0.4*fs/2}
+ {tk(5)} {vdd/2+0.4*fs/2} {tk(5)+1n} {vdd/2-0.1*fs/2}
+ {tk(6)} {vdd/2-0.1*fs/2} {tk(6)+1n} {vdd/2})
Vx1p x1ps 0 pwl(0 {vdd/2}
+ {tk(1)} {vdd/2} {tk(1)+1n} {vdd/2+0.55*fs/2}
+ {tk(2)} {vdd/2+0.55*fs/2} {tk(2)+1n} {vdd/2-0.55*fs/2}
+ {tk(3)} {vdd/2-0.55*fs/2} {tk(3)+1n} {vdd/2+0.6*fs/2}
+ {tk(4)} {vdd/2+0.6*fs/2} {tk(4)+1n} {vdd/2-0.6*fs/2}
+ {tk(5)} {vdd/2-0.6*fs/2} {tk(5)+1n} {vdd/2}
+ {tk(6)} {vdd/2} {tk(6)+1n} {vdd/2+0.1*fs/2}
+ {tk(7)} {vdd/2+0.1*fs/2} {tk(7)+1n} {vdd/2})
Vx1n x1ns 0 pwl(0 {vdd/2}
+ {tk(1)} {vdd/2} {tk(1)+1n} {vdd/2-0.55*fs/2}
+ {tk(2)} {vdd/2-0.55*fs/2} {tk(2)+1n} {vdd/2+0.55*fs/2}
+ {tk(3)} {vdd/2+0.55*fs/2} {tk(3)+1n} {vdd/2-0.6*fs/2}
+ {tk(4)} {vdd/2-0.6*fs/2} {tk(4)+1n} {vdd/2+0.6*fs/2}
+ {tk(5)} {vdd/2+0.6*fs/2} {tk(5)+1n} {vdd/2}
+ {tk(6)} {vdd/2} {tk(6)+1n} {vdd/2-0.1*fs/2}
+ {tk(7)} {vdd/2-0.1*fs/2} {tk(7)+1n} {vdd/2})
Rup ups up 1k
Run uns un 1k
Rx1p x1ps x1p 5k
Rx1n x1ns x1n 5k

* loop filter stages and quantizer
Xint2  x1p x1n x2p x2n vcm p1 p1b p2 p2b p2d p2db vdd 0 begam_int2
Xadder up un x1p x1n x2p x2n outp outn vcm p1 p1b p2r p2rb vdda 0 begam_adder
Xq outp outn clkc a b va vb vdd 0 begam_quantizer

.control
save v(outp) v(outn) v(x2p) v(x2n) v(up) v(un) v(x1p) v(x1n) v(vdd) vdda#branch

* settled reference: p1 and p2 stretched to 1 us, same inputs
alterparam tp1=1u
alterparam tp2=1u
reset
* The operating point fails at slow with every phase low (floating plates and a
* balanced latch), so each run starts from zero and clock 0 is warm-up.
tran 1n 11.1u 0 2n uic
let y = v(outp) - v(outn)
let perb = 1u + 1u + 6n
let t = 2*perb + 1u + 1.5n
meas tran yb_step find y at=$&t
let t = 2*perb + 1u - 1n
meas tran yb_p1 find y at=$&t
let t = 5*perb + 1u + 1.5n
meas tran yb_recover find y at=$&t
let x2b = v(x2p) - v(x2n)
let t = 2*perb + 1u - 1n
meas tran x2b_step find x2b at=$&t
set yb_step = "$&yb_step"
set yb_p1 = "$&yb_p1"
set x2b_step = "$&x2b_step"
set yb_recover = "$&yb_recover"
destroy all

* clocks at speed
alterparam tp1=170n
alterparam tp2=214.625n
reset
tran 1n 3.5u 0 2n uic
let y = v(outp) - v(outn)
let x2 = v(x2p) - v(x2n)
let u = v(up) - v(un)
let x1 = v(x1p) - v(x1n)
let per = 390.625n
let tstrobe = 170n + 1.5n
let tsample = 170n + 214.625n - 5n

* large step
* Overshoot is taken within p1 against the settled end of p1. The x2 switches
* and int2's own release share the p1 edge, so the sum moves by about 1% on it.
let t0 = 2*per
let t1 = 2*per + 169n
meas tran y_peak max y from=$&t0 to=$&t1
let t = 2*per + tstrobe
meas tran y_step find y at=$&t
let step_fs = $yb_step/v(vdd)[0]
print step_fs
let overshoot_pct = 100*(y_peak - $yb_p1)/$yb_p1
if overshoot_pct < 0
  let overshoot_pct = 0
end
let strobe_error_pct = 100*abs(y_step - $yb_step)/abs($yb_step)
print overshoot_pct
print strobe_error_pct
let t = 2*per + 169n
meas tran x2_step find x2 at=$&t
let x2_error_pct = 100*abs(x2_step - $x2b_step)/abs($yb_step)
print x2_error_pct
let p1_edge_pct = 100*($yb_step - $yb_p1)/$yb_step
print p1_edge_pct

* hold from the strobe to p2r, disturbed by comparator kickback
let t0 = 2*per + tstrobe
let t1 = 2*per + 212n
meas tran y_hold_min min y from=$&t0 to=$&t1
meas tran y_hold_max max y from=$&t0 to=$&t1
let hold_error_pct = 100*abs(y_hold_max - y_step)/abs($yb_step)
let hold_low_pct = 100*abs(y_hold_min - y_step)/abs($yb_step)
if hold_low_pct > hold_error_pct
  let hold_error_pct = hold_low_pct
end
print hold_error_pct

* recovery from a clipped sum
let t = 4*per + tstrobe
meas tran y_clip find y at=$&t
let clip_fs = y_clip/v(vdd)[0]
print clip_fs
let t = 5*per + tstrobe
meas tran y_recover find y at=$&t
let recovery_error_pct = 100*abs(y_recover - $yb_recover)/abs($yb_recover)
print recovery_error_pct

* small steps: u alone, x1 with its x2, x2 alone
let t = 5*per + tsample
meas tran u_in find u at=$&t
let t = 6*per + 169n
meas tran x2_0 find x2 at=$&t
let t = 6*per + tstrobe
meas tran y_u find y at=$&t
let t = 6*per + tsample
meas tran x1_in find x1 at=$&t
let t = 7*per + 169n
meas tran x2_a find x2 at=$&t
let t = 7*per + tstrobe
meas tran y_x1 find y at=$&t
let t = 8*per + 169n
meas tran x2_b find x2 at=$&t
let t = 8*per + tstrobe
meas tran y_x2 find y at=$&t
let gain_x2 = y_x2/x2_b
let gain_u = (y_u - gain_x2*x2_0)/u_in
let gain_x1 = (y_x1 - gain_x2*x2_a)/x1_in
let sign_u = gain_u/abs(gain_u)
let sign_x1 = gain_x1/abs(gain_x1)
let sign_x2 = gain_x2/abs(gain_x2)
print gain_u gain_x1 gain_x2
print sign_u sign_x1 sign_x2
let int2_gain = (x2_a - x2_0)/x1_in
print int2_gain

* own offset at zero inputs, less what int2's offset put on x2
let t = per + 169n
meas tran x2_zero find x2 at=$&t
let t = per + tstrobe
meas tran y_zero find y at=$&t
let offset_mv = 1e3*(y_zero - gain_x2*x2_zero)
print offset_mv

* adder supply over one clock at small input
let t0 = 6*per
let t1 = 7*per
meas tran adder_current avg vdda#branch from=$&t0 to=$&t1
let adder_power_uw = -1e6*adder_current*v(vdd)[0]
print adder_power_uw
rusage time
.endc
.end
