* begam tone: a coherent tone through the modulator; begam.tone sets the three parameters
.param amp=0.708 ftone=2500 tstop=1.6125m tshift=0
.include benches/modulator_core.spice

* input tone: amp is the differential peak in FS, at zero phase at t = -tshift (a segment of the
* record starts tshift into it; begam.tone also starts the phases there)
Vip ips 0 sin({vdd/2}  {amp*vdd/2} {ftone} {-tshift})
Vin ins 0 sin({vdd/2} {-amp*vdd/2} {ftone} {-tshift})

* KLU: the same 48 codes as Sparse 1.3 at slow -3 dBFS, in 127 s of one core against 136 s
.options klu
.tran 1n {tstop} 0 10n
.control
* Trapezoidal at reltol 3e-3 with xmu 0.45 and a 0.1 fC charge tolerance, as the modulator decks.
* Every setting tried stops a 4128-clock tone somewhere (Gear at 3e-3 at clock 908, at 5e-3 at
* clock 3065); begam.tone runs the record in segments and runs a stopped one again from an earlier
* clock, so the deck takes the fastest setting that the modulator decks have checked
* (doc/failures.md, Solver stops at a comparator's regeneration)
option reltol=3e-3 method=trap xmu=0.45 chgtol=1e-16
save v(code_du) v(code_dd) v(vdd)
run
meas tran vdd_v avg v(vdd) from=1u to=2u
* the two code lines on the 1 ns grid of the .tran step; begam.tone reads each clock late in its p2
linearize v(code_du) v(code_dd)
wrdata codes.txt v(code_du) v(code_dd)
rusage time
.endc
.end
