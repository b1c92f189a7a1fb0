* begam tone: a coherent tone through the modulator; begam.tone sets the three parameters
.param amp=0.708 ftone=2500 tstop=1.6125m
.include benches/modulator_core.spice

* input tone: amp is the differential peak in FS, starting at zero phase at t = 0
Vip ips 0 sin({vdd/2}  {amp*vdd/2} {ftone})
Vin ins 0 sin({vdd/2} {-amp*vdd/2} {ftone})

* KLU: the same 48 codes as Sparse 1.3 at slow -3 dBFS, in 127 s of one core against 136 s
.options klu
.tran 1n {tstop} 0 10n
.control
* Gear 2 with a 0.1 fC charge tolerance: trapezoidal integration (xmu 0.45) stopped the tone at
* every corner during a comparator's regeneration, Gear passed those points; reltol 3e-3 ran 60-clock
* tt runs whole in 0.45 of the time of 1e-3, so that a tone fits a session (doc/failures.md)
option reltol=3e-3 method=gear chgtol=1e-16
save v(code_du) v(code_dd) v(vdd)
run
meas tran vdd_v avg v(vdd) from=1u to=2u
* the two code lines on the 1 ns grid of the .tran step; begam.tone reads each clock late in its p2
linearize v(code_du) v(code_dd)
wrdata codes.txt v(code_du) v(code_dd)
rusage time
.endc
.end
