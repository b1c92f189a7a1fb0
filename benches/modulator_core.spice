* begam modulator bench circuit without its input sources, shared by modulator_bench.spice and the tone deck
.include benches/phases.spice
.include netlist/begam_modulator.spice

* supplies and references
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
Vcm  vcms 0 {vdd/2}
Rcm  vcms vcm 1k

* input resistors, 1 kOhm per side, from the sources ips and ins that the including file gives
Rip ips inp 1k
Rin ins inn 1k

Xphases p1 p1d p2 p2d p2r vddd 0 bench_phases
Xdut inp inn vcm p1 p1d p2 p2d p2r code_du code_dd vdd vddd 0 begam_modulator

* a 100 GOhm shunt on every node gives the floating switched-cap nodes a DC path for the operating point
.option rshunt=1e11
* start the integrators' floating plates at VCM, as they are in steady state
.ic v(xdut.xint1.xp)={vdd/2} v(xdut.xint1.xn)={vdd/2} v(xdut.xint1.cip)={vdd/2} v(xdut.xint1.cin)={vdd/2}
+ v(xdut.xint2.xp)={vdd/2} v(xdut.xint2.xn)={vdd/2} v(xdut.xint2.cip)={vdd/2} v(xdut.xint2.cin)={vdd/2}
