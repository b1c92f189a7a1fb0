* begam adder_alone: the adder's large step into both comparators, x2 from a source
.include benches/phases.spice

.param tp1=170n tp2=214.625n
.param per={tp1+tp2+6n}
.param fs={vdd}

* supplies and common mode
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
Vcm  vcms 0 {vdd/2}
Rcm  vcms vcm 1k
Xcdec vcm 0 cap_cmim w=36.5u l=36.5u

* phases and their complements
Xphases p1 p1d p2 p2d p2r vddd 0 bench_phases tp1={tp1} tp2={tp2}
Xip1  p1b  p1  vddd 0 sg13g2_inv_2
Xip2r p2rb p2r vddd 0 sg13g2_inv_2
Xiclk clkc p1d vddd 0 sg13g2_inv_2

* Inputs in FS, changed 20 ns into p2 of clock 1 and back in clock 2: u 0.8, x1 0.55
* and x2 0.1, which sum to 0.7 FS. x2 comes through int2's output resistance.
.func tk(k) {k*per + tp1 + 20n}
Vup ups 0 pwl(0 {vdd/2} {tk(1)} {vdd/2} {tk(1)+1n} {vdd/2+0.8*fs/2} {tk(2)} {vdd/2+0.8*fs/2} {tk(2)+1n} {vdd/2})
Vun uns 0 pwl(0 {vdd/2} {tk(1)} {vdd/2} {tk(1)+1n} {vdd/2-0.8*fs/2} {tk(2)} {vdd/2-0.8*fs/2} {tk(2)+1n} {vdd/2})
Vx1p x1ps 0 pwl(0 {vdd/2} {tk(1)} {vdd/2} {tk(1)+1n} {vdd/2+0.55*fs/2} {tk(2)} {vdd/2+0.55*fs/2} {tk(2)+1n} {vdd/2})
Vx1n x1ns 0 pwl(0 {vdd/2} {tk(1)} {vdd/2} {tk(1)+1n} {vdd/2-0.55*fs/2} {tk(2)} {vdd/2-0.55*fs/2} {tk(2)+1n} {vdd/2})
Vx2p x2ps 0 pwl(0 {vdd/2} {tk(1)} {vdd/2} {tk(1)+1n} {vdd/2+0.1*fs/2} {tk(2)} {vdd/2+0.1*fs/2} {tk(2)+1n} {vdd/2})
Vx2n x2ns 0 pwl(0 {vdd/2} {tk(1)} {vdd/2} {tk(1)+1n} {vdd/2-0.1*fs/2} {tk(2)} {vdd/2-0.1*fs/2} {tk(2)+1n} {vdd/2})
Rup ups up 1k
Run uns un 1k
Rx1p x1ps x1p 5k
Rx1n x1ns x1n 5k
Rx2p x2ps x2p 5k
Rx2n x2ns x2n 5k

* threshold taps: the ladder's divider and its decoupling
Rr3 vdd vrefh 200k
Rr2 vrefh vrefl 80k
Rr1 vrefl 0 200k
Xch vrefh 0 cap_cmim w=20u l=20u
Xcl vrefl 0 cap_cmim w=20u l=20u

Xadder up un x1p x1n x2p x2n outp outn vcm p1 p1b p2r p2rb vdd 0 begam_adder
Xcmpa outp outn vrefh vrefl clkc a ab va vdd 0 begam_comparator
Xcmpb outn outp vrefh vrefl clkc b bb vb vdd 0 begam_comparator

.control
save v(outp) v(outn) v(vdd)

* settled reference: p1 and p2 stretched to 1 us
alterparam tp1=1u
alterparam tp2=1u
reset
tran 1n 6.1u 0 2n uic
let y = v(outp) - v(outn)
let t = 2*(2u + 6n) + 1u - 1n
meas tran yb_p1 find y at=$&t
set yb_p1 = "$&yb_p1"
destroy all

* clocks at speed
alterparam tp1=170n
alterparam tp2=214.625n
reset
tran 1n 1.2u 0 2n uic
let y = v(outp) - v(outn)
let period = 390.625n
let t0 = 2*period
let t1 = 2*period + 169n
meas tran y_peak max y from=$&t0 to=$&t1
let t = 2*period + 171.5n
meas tran y_strobe find y at=$&t
let step_fs = $yb_p1/v(vdd)[0]
let overshoot_pct = 100*(y_peak - $yb_p1)/$yb_p1
if overshoot_pct < 0
  let overshoot_pct = 0
end
let strobe_error_pct = 100*abs(y_strobe - $yb_p1)/abs($yb_p1)
print step_fs
print overshoot_pct
print strobe_error_pct
rusage time
.endc
.end
