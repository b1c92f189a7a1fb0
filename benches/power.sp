* begam power: the modulator at +0.5 FS with each block on its own supply, for the datasheet
.include benches/phases.spice
.param level=0.5

* one source a block, all at vdd or vddd
Vint1 vint1 0 {vdd}
Vint2 vint2 0 {vdd}
Vadd  vadd  0 {vdd}
Vlad  vlad  0 {vdd}
Vcmp  vcmp  0 {vdd}
Vdac  vdac  0 {vdd}
Vclk  vclk  0 {vddd}
Vdec  vdec  0 {vddd}
Vddd  vddd  0 {vddd}
Vcm   vcms  0 {vdd/2}
Rcm   vcms  vcm 1k

* input, 1 kOhm per side
Vip ips 0 {vdd/2 + level*vdd/2}
Vin ins 0 {vdd/2 - level*vdd/2}
Rip ips inp 1k
Rin ins inn 1k

* the modulator's wiring, blocks on their own supplies
Xphases p1 p1d p2 p2d p2r vddd 0 bench_phases
Xclocks p1 p1d p2 p2d p2r p1t p1b p1dt p1db p2t p2b p2dt p2db p2rt p2rb clkc vclk 0 begam_clocks
Xint1 inp inn botp botn x1p x1n vcm p1t p1b p1dt p1db p2t p2b vint1 0 begam_int1
Xint2 x1p x1n x2p x2n vcm p1t p1b p2t p2b p2dt p2db vint2 0 begam_int2
Xadder inp inn x1p x1n x2p x2n yp yn vcm p1t p1b p2rt p2rb vadd 0 begam_adder
Xladder vrefh vrefl vlad 0 begam_ladder
Xcmpa yp yn vrefh vrefl clkc a ab va vcmp 0 begam_comparator
Xcmpb yn yp vrefh vrefl clkc b bb vb vcmp 0 begam_comparator
Xdecoder a b va vb p2dt du dn dd dub dnb ddb code_du code_dd vdec 0 begam_decoder
Xdac botp botn du dn dd dub dnb ddb vcm vdac 0 begam_dac
Xw1 x1p 0 cparasitic c=10f
Xw2 x1n 0 cparasitic c=10f
Xw3 x2p 0 cparasitic c=5f
Xw4 x2n 0 cparasitic c=5f
Xw5 botp 0 cparasitic c=10f
Xw6 botn 0 cparasitic c=10f
Xwa yp 0 cparasitic c=5f
Xwb yn 0 cparasitic c=5f

.option rshunt=1e11
.ic v(xint1.xp)={vdd/2} v(xint1.xn)={vdd/2} v(xint1.cip)={vdd/2} v(xint1.cin)={vdd/2}
+ v(xint2.xp)={vdd/2} v(xint2.xn)={vdd/2} v(xint2.cip)={vdd/2} v(xint2.cin)={vdd/2}

* 16 clocks of warm-up, then 32 measured
.tran 1n 18.75u 0 10n
.control
option reltol=1e-4
save v(vint1) v(vclk) vint1#branch vint2#branch vadd#branch vlad#branch vcmp#branch vdac#branch vclk#branch vdec#branch vcm#branch
run
let t0 = 16*390.625e-9
let t1 = 48*390.625e-9
meas tran i_int1 avg vint1#branch from=$&t0 to=$&t1
meas tran i_int2 avg vint2#branch from=$&t0 to=$&t1
meas tran i_add avg vadd#branch from=$&t0 to=$&t1
meas tran i_lad avg vlad#branch from=$&t0 to=$&t1
meas tran i_cmp avg vcmp#branch from=$&t0 to=$&t1
meas tran i_dac avg vdac#branch from=$&t0 to=$&t1
meas tran i_clk avg vclk#branch from=$&t0 to=$&t1
meas tran i_dec avg vdec#branch from=$&t0 to=$&t1
meas tran i_vcm avg vcm#branch from=$&t0 to=$&t1
meas tran supply avg v(vint1) from=$&t0 to=$&t1
meas tran logic avg v(vclk) from=$&t0 to=$&t1
let int1_uw = -1e6*supply*i_int1
let int2_uw = -1e6*supply*i_int2
let adder_uw = -1e6*supply*i_add
let ladder_uw = -1e6*supply*i_lad
let comparators_uw = -1e6*supply*i_cmp
let dac_uw = -1e6*supply*i_dac
let vcm_uw = -1e6*supply/2*i_vcm
let clocks_uw = -1e6*logic*i_clk
let decoder_uw = -1e6*logic*i_dec
print int1_uw int2_uw adder_uw ladder_uw comparators_uw dac_uw vcm_uw clocks_uw decoder_uw
rusage time
.endc
.end
