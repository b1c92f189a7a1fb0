* begam_adder: auto-zeroed inverter adder, (outp - outn) = (u + 2 x1 + 4 x2)/3
*
* signoff sim signoff/begam.toml adder_step --corner tt,slow,fast, with int2 driving
* x2 and the quantizer loading the outputs. Drawn (layout/begam_adder.tcl, 150 x 68 um)
* and extracted, against the schematic (--schematic):
*
*   corner        step   overshoot  strobe error  hold error  recovery  gain u/x1/x2       offset   power
*   tt    drawn   0.70   0%         0.036%        7.5%        0.026%    0.287/0.549/1.119  0.5 mV   6.8 uW
*   slow  drawn   0.76   0%         0.026%        8.9%        0.141%    0.287/0.557/1.132  0.5 mV   3.3 uW
*   fast  drawn   0.62   0.066%     0.084%        7.1%        0.113%    0.290/0.531/1.103  0.7 mV   13.5 uW
*   tt    sch     0.73   0.013%     0.128%        7.0%        0.048%    0.301/0.601/1.182  0        6.8 uW
*   slow  sch     0.79   0.003%     0.003%        5.4%        0.068%    0.303/0.606/1.184  0        3.3 uW
*   fast  sch     0.65   0.093%     0.168%        9.8%        0.067%    0.295/0.587/1.160  0        13.4 uW
*
* Step in FS, errors in % of the step. Every branch has the right sign. The gains sit
* about 10% under 1/3, 2/3 and 4/3 on the schematic because the inverter has about
* 30 dB and the feedback factor is 0.27; the extracted x1 gain is 8% lower again, from
* the wiring on the summing and gate nodes. The hold error is comparator kickback
* between the strobe and p2r. Own offset on the schematic at tt, 4 mismatch samples
* (--samples 4): within 1.2 mV.
.subckt begam_adder up un x1p x1n x2p x2n outp outn vcm p1 p1b p2r p2rb vdd vss

* p side, drives outp: capacitor array
* Ca = Cu/4 (about 25 fF): u 1 Ca, x1 2 Ca, x2 4 Ca, Ci 3 Ca
Xcup   xp bup cap_cmim w=3.95u l=3.95u
Xc1p1  xp b1p cap_cmim w=3.95u l=3.95u
Xc1p2  xp b1p cap_cmim w=3.95u l=3.95u
Xc2p1  xp b2p cap_cmim w=3.95u l=3.95u
Xc2p2  xp b2p cap_cmim w=3.95u l=3.95u
Xc2p3  xp b2p cap_cmim w=3.95u l=3.95u
Xc2p4  xp b2p cap_cmim w=3.95u l=3.95u
Xcip1  xp cip cap_cmim w=3.95u l=3.95u
Xcip2  xp cip cap_cmim w=3.95u l=3.95u
Xcip3  xp cip cap_cmim w=3.95u l=3.95u
* Cc = 4 Ca, about five times the inverter gate; 8 Ca gained only 1.5% of gain
Xccp1  xp gp cap_cmim w=3.95u l=3.95u
Xccp2  xp gp cap_cmim w=3.95u l=3.95u
Xccp3  xp gp cap_cmim w=3.95u l=3.95u
Xccp4  xp gp cap_cmim w=3.95u l=3.95u

* p side: inverter
* L = 1.5u for gain. L = 2u gives exactly a quarter of int1's current but
* recovers more slowly from the comparator kickback.
Xinpn outp gp vss vss sg13_lv_nmos w=0.3u l=1.5u ng=1
Xinpp outp gp vdd vdd sg13_lv_pmos w=0.86u l=1.5u ng=1

* p side: auto-zero and Ci reset
* The auto-zero and xp reset switches both open on the falling p2r edge, so
* their order is not set. We keep both at the smallest size (0.3u/0.6u) to
* keep their charge small; they still settle in p2r after a clipped sum.
Xazpn gp p2r  outp vss sg13_lv_nmos w=0.3u l=0.3u ng=1
Xazpp gp p2rb outp vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
Xxrpn xp p2r  vcm vss sg13_lv_nmos w=0.3u l=0.3u ng=1
Xxrpp xp p2rb vcm vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
Xcrpn cip p2r  vcm vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xcrpp cip p2rb vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
* Ci stays on the output outside p2r, so the sum holds through the strobe.
* This switch is inside the loop, so it is twice the size of the others.
Xcopn cip p2rb outp vss sg13_lv_nmos w=1u l=0.3u ng=1
Xcopp cip p2r  outp vdd sg13_lv_pmos w=2u l=0.3u ng=1

* p side: u and x1 branches
* sampled in p2r, to vcm in p1; int1 is non-inverting, so the p side takes up and x1p
* Every switch here sits near mid-rail, so L = 0.3u (8.5 kOhm for 1u/2u at slow,
* 27 kOhm at 0.13u). Half that width still settles 1 or 2 Ca within 2 ns.
Xsupn bup p2r  up vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xsupp bup p2rb up vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xhupn bup p1   vcm vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xhupp bup p1b  vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xs1pn b1p p2r  x1p vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xs1pp b1p p2rb x1p vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xh1pn b1p p1   vcm vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xh1pp b1p p1b  vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

* p side: x2 branch
* vcm in p2r, live x2 in p1. The branch is crossed (b2p takes x2n), because
* a cap switched from vcm to x2 inverts. 1u/2u, as 4 Ca settle in cascade with int2.
Xs2pn b2p p1   x2n vss sg13_lv_nmos w=1u l=0.3u ng=1
Xs2pp b2p p1b  x2n vdd sg13_lv_pmos w=2u l=0.3u ng=1
Xr2pn b2p p2r  vcm vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xr2pp b2p p2rb vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

* n side, drives outn: capacitor array
Xcun   xn bun cap_cmim w=3.95u l=3.95u
Xc1n1  xn b1n cap_cmim w=3.95u l=3.95u
Xc1n2  xn b1n cap_cmim w=3.95u l=3.95u
Xc2n1  xn b2n cap_cmim w=3.95u l=3.95u
Xc2n2  xn b2n cap_cmim w=3.95u l=3.95u
Xc2n3  xn b2n cap_cmim w=3.95u l=3.95u
Xc2n4  xn b2n cap_cmim w=3.95u l=3.95u
Xcin1  xn cin cap_cmim w=3.95u l=3.95u
Xcin2  xn cin cap_cmim w=3.95u l=3.95u
Xcin3  xn cin cap_cmim w=3.95u l=3.95u
Xccn1  xn gn cap_cmim w=3.95u l=3.95u
Xccn2  xn gn cap_cmim w=3.95u l=3.95u
Xccn3  xn gn cap_cmim w=3.95u l=3.95u
Xccn4  xn gn cap_cmim w=3.95u l=3.95u

* n side: inverter
Xinnn outn gn vss vss sg13_lv_nmos w=0.3u l=1.5u ng=1
Xinnp outn gn vdd vdd sg13_lv_pmos w=0.86u l=1.5u ng=1

* n side: auto-zero and Ci reset
Xaznn gn p2r  outn vss sg13_lv_nmos w=0.3u l=0.3u ng=1
Xaznp gn p2rb outn vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
Xxrnn xn p2r  vcm vss sg13_lv_nmos w=0.3u l=0.3u ng=1
Xxrnp xn p2rb vcm vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
Xcrnn cin p2r  vcm vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xcrnp cin p2rb vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xconn cin p2rb outn vss sg13_lv_nmos w=1u l=0.3u ng=1
Xconp cin p2r  outn vdd sg13_lv_pmos w=2u l=0.3u ng=1

* n side: u and x1 branches
Xsunn bun p2r  un vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xsunp bun p2rb un vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xhunn bun p1   vcm vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xhunp bun p1b  vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xs1nn b1n p2r  x1n vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xs1np b1n p2rb x1n vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xh1nn b1n p1   vcm vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xh1np b1n p1b  vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

* n side: x2 branch
Xs2nn b2n p1   x2p vss sg13_lv_nmos w=1u l=0.3u ng=1
Xs2np b2n p1b  x2p vdd sg13_lv_pmos w=2u l=0.3u ng=1
Xr2nn b2n p2r  vcm vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xr2np b2n p2rb vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

.ends begam_adder
