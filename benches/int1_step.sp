* begam int1_step: worst in-loop step and a common-mode step, p2 stretched to 1 us
.include benches/phases.spice
.param tl=1176n

* supplies and references
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
Vcm  vcms 0 {vdd/2}
Rcm  vcms vcm 1k

* input, 1 kOhm per side
* u = 0 until clock 4, +0.5 FS sampled in clock 5, 0 in clock 6, a 50 mV common-mode step in clock 7
Vip ips 0 pwl(0 {vdd/2} {4*tl+400n} {vdd/2} {4*tl+401n} {vdd/2+vdd/4}
+ {5*tl+400n} {vdd/2+vdd/4} {5*tl+401n} {vdd/2} {6*tl+400n} {vdd/2} {6*tl+401n} {vdd/2+0.05})
Vin ins 0 pwl(0 {vdd/2} {4*tl+400n} {vdd/2} {4*tl+401n} {vdd/2-vdd/4}
+ {5*tl+400n} {vdd/2-vdd/4} {5*tl+401n} {vdd/2} {6*tl+400n} {vdd/2} {6*tl+401n} {vdd/2+0.05})
Rip ips inp 1k
Rin ins inn 1k

* comparator decisions
* DN, then DU in clock 4 (x1 to -0.5 FS), then in clock 5 DU for 40 ns and DD for the rest of p2
Va as 0 pwl(0 0 {4*tl+100n} 0 {4*tl+101n} {vddd} {4*tl+1174n} {vddd} {4*tl+1175n} 0
+ {5*tl+100n} 0 {5*tl+101n} {vddd} {5*tl+213n} {vddd} {5*tl+214n} 0)
Vb bs 0 pwl(0 0 {5*tl+213n} 0 {5*tl+214n} {vddd} {5*tl+1174n} {vddd} {5*tl+1175n} 0)
Xba a as vddd 0 sg13g2_buf_2
Xbb b bs vddd 0 sg13g2_buf_2

* phases and their local buffers
Xphases p1 p1d p2 p2d p2r vddd 0 bench_phases tp1=170n tp2=1000n
Xclocks p1 p1d p2 p2d p2r p1t p1b p1dt p1db p2t p2b p2dt p2db p2rt p2rb clkc vddd 0 begam_clocks

* int1 with its DAC, loaded by int2 and the adder
Xint1 inp inn botp botn x1p x1n vcm p1t p1b p1dt p1db p2t p2b vdd 0 begam_int1
Xdecoder a b vddd vddd p2dt du dn dd dub dnb ddb code_du code_dd vddd 0 begam_decoder
Xdac botp botn du dn dd dub dnb ddb vcm vdd 0 begam_dac
Xint2 x1p x1n x2p x2n vcm p1t p1b p2t p2b p2dt p2db vdd 0 begam_int2
Xadder inp inn x1p x1n x2p x2n yp yn vcm p1t p1b p2rt p2rb vdd 0 begam_adder
Xw1 x1p 0 cparasitic c=10f
Xw2 x1n 0 cparasitic c=10f
Xw5 botp 0 cparasitic c=10f
Xw6 botn 0 cparasitic c=10f

* a 100 GOhm shunt on every node gives the floating switched-cap nodes a DC path for the operating point
.option rshunt=1e11
* start both integrators' floating plates at VCM, as they are in steady state
.ic v(xint1.xp)={vdd/2} v(xint1.xn)={vdd/2} v(xint1.cip)={vdd/2} v(xint1.cin)={vdd/2}
+ v(xint2.xp)={vdd/2} v(xint2.xn)={vdd/2} v(xint2.cip)={vdd/2} v(xint2.cin)={vdd/2}
.tran 1n {8*tl}
.control
save v(vdd) v(p2) v(dd) v(x1p) v(x1n)
run
wrdata int1_step.txt v(vdd) v(p2) v(dd) v(x1p) v(x1n)
rusage time
.endc
.end
