* begam int2_step: full-scale x1 step and a common-mode step, p1 stretched to 1 us
.include benches/phases.spice
.include netlist/begam_quantizer.spice
.param tl=1220.625n

* supplies and references
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
Vcm  vcms 0 {vdd/2}
Rcm  vcms vcm 1k
Xcv  vcm 0 cap_cmim w=36u l=36u

* x1 from int1's output impedance, changed in p1 while int2 holds its bottom plates at VCM
* 0 until clock 3, -0.25 FS in clock 3, +0.5 FS in clock 4 (the step, integrated in clock 5),
* 0 in clock 5 and a 50 mV common-mode step in clock 6
Vxp xps 0 pwl(0 {vdd/2} {3*tl+500n} {vdd/2} {3*tl+501n} {vdd/2-vdd/8}
+ {4*tl+500n} {vdd/2-vdd/8} {4*tl+501n} {vdd/2+vdd/4}
+ {5*tl+500n} {vdd/2+vdd/4} {5*tl+501n} {vdd/2} {6*tl+500n} {vdd/2} {6*tl+501n} {vdd/2+0.05})
Vxn xns 0 pwl(0 {vdd/2} {3*tl+500n} {vdd/2} {3*tl+501n} {vdd/2+vdd/8}
+ {4*tl+500n} {vdd/2+vdd/8} {4*tl+501n} {vdd/2-vdd/4}
+ {5*tl+500n} {vdd/2-vdd/4} {5*tl+501n} {vdd/2} {6*tl+500n} {vdd/2} {6*tl+501n} {vdd/2+0.05})
Rxp xps x1p 5k
Rxn xns x1n 5k
Vu us 0 {vdd/2}
Rup us up 1k
Run us un 1k

* phases and their local buffers
Xphases p1 p1d p2 p2d p2r vddd 0 bench_phases tp1=1000n tp2=214.625n
Xclocks p1 p1d p2 p2d p2r p1t p1b p1dt p1db p2t p2b p2dt p2db p2rt p2rb clkc vddd 0 begam_clocks

* int2 loaded by the adder and the quantizer
Xint2 x1p x1n x2p x2n vcm p1t p1b p2t p2b p2dt p2db vdd 0 begam_int2
Xadder up un x1p x1n x2p x2n yp yn vcm p1t p1b p2rt p2rb vdd 0 begam_adder
Xquant yp yn clkc a b va vb vdd 0 begam_quantizer
Xw3 x2p 0 cparasitic c=5f
Xw4 x2n 0 cparasitic c=5f

* a 100 GOhm shunt on every node gives the floating switched-cap nodes a DC path for the operating point
.option rshunt=1e11
* start the floating plates at VCM, as they are in steady state
.ic v(xint2.xp)={vdd/2} v(xint2.xn)={vdd/2} v(xint2.cip)={vdd/2} v(xint2.cin)={vdd/2}
.tran 1n {8*tl}
.control
save v(vdd) v(p1) v(x2p) v(x2n)
run
wrdata int2_step.txt v(vdd) v(p1) v(x2p) v(x2n)
rusage time
.endc
.end
