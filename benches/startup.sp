* begam startup: supply ramp with every node at 0, integrator common modes over 48 clocks
.param level=0 ramp=1u
.include benches/phases.spice
.include netlist/begam_modulator.spice

* supplies and references, ramped together
Vdd  vdd  0 pwl(0 0 {ramp} {vdd})
Vddd vddd 0 pwl(0 0 {ramp} {vddd})
Vcm  vcms 0 pwl(0 0 {ramp} {vdd/2})
Rcm  vcms vcm 1k

* zero input, 1 kOhm per side
Rip vcms inp 1k
Rin vcms inn 1k

Xphases p1 p1d p2 p2d p2r vddd 0 bench_phases
Xdut inp inn vcm p1 p1d p2 p2d p2r code_du code_dd vdd vddd 0 begam_modulator

.tran 1n {ramp + 48*390.625n} 0 10n uic
.control
* Trapezoidal at reltol 3e-3 on KLU with a 0.1 fC charge tolerance, as the modulator decks: against
* Gear it read 1 clock at every corner, both settled common modes within 0.7 mV, in two thirds of
* the time (doc/failures.md, Simulation time)
option klu
* xmu 0.45 damps trapezoidal ringing at a comparator's regeneration, where plain trap stopped at vcm (doc/failures.md, Solver stops at a comparator's regeneration)
option reltol=3e-3 method=trap chgtol=1e-16 xmu=0.45
save v(vdd) v(p1) v(p2) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run
wrdata startup.txt v(vdd) v(p1) v(p2) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
rusage time
.endc
.end
