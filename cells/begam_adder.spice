* begam_adder: auto-zeroed inverter adder feeding the quantizer
.subckt begam_adder up un x1p x1n x2p x2n outp outn vcm p1 p1b p2r p2rb vdd vss

* p side, drives outp
* unit Ca = 3.9u x 3.9u cap_cmim, about 25 fF with fringe, a quarter of Cu
Xcup   xp bup cap_cmim w=3.9u l=3.9u
Xcx1p1 xp b1p cap_cmim w=3.9u l=3.9u
Xcx1p2 xp b1p cap_cmim w=3.9u l=3.9u
Xcx2p1 xp b2p cap_cmim w=3.9u l=3.9u
Xcx2p2 xp b2p cap_cmim w=3.9u l=3.9u
Xcx2p3 xp b2p cap_cmim w=3.9u l=3.9u
Xcx2p4 xp b2p cap_cmim w=3.9u l=3.9u
Xcip1  xp cip cap_cmim w=3.9u l=3.9u
Xcip2  xp cip cap_cmim w=3.9u l=3.9u
Xcip3  xp cip cap_cmim w=3.9u l=3.9u
* Cc of 4 Ca, about four times the inverter gate capacitance
Xccp1  xp gp cap_cmim w=3.9u l=3.9u
Xccp2  xp gp cap_cmim w=3.9u l=3.9u
Xccp3  xp gp cap_cmim w=3.9u l=3.9u
Xccp4  xp gp cap_cmim w=3.9u l=3.9u

* n side, drives outn
Xcun   xn bun cap_cmim w=3.9u l=3.9u
Xcx1n1 xn b1n cap_cmim w=3.9u l=3.9u
Xcx1n2 xn b1n cap_cmim w=3.9u l=3.9u
Xcx2n1 xn b2n cap_cmim w=3.9u l=3.9u
Xcx2n2 xn b2n cap_cmim w=3.9u l=3.9u
Xcx2n3 xn b2n cap_cmim w=3.9u l=3.9u
Xcx2n4 xn b2n cap_cmim w=3.9u l=3.9u
Xcin1  xn cin cap_cmim w=3.9u l=3.9u
Xcin2  xn cin cap_cmim w=3.9u l=3.9u
Xcin3  xn cin cap_cmim w=3.9u l=3.9u
Xccn1  xn gn cap_cmim w=3.9u l=3.9u
Xccn2  xn gn cap_cmim w=3.9u l=3.9u
Xccn3  xn gn cap_cmim w=3.9u l=3.9u
Xccn4  xn gn cap_cmim w=3.9u l=3.9u

* inverters
* L = 0.5u for gain, W a first guess not yet checked at slow
Xinpn outp gp vss vss sg13_lv_nmos w=1u l=0.5u ng=1
Xinpp outp gp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
Xinnn outn gn vss vss sg13_lv_nmos w=1u l=0.5u ng=1
Xinnp outn gn vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* auto-zero and reset in p2r
* every switch is a transmission gate of 1u/2u, because mid-rail overdrive at slow is small
Xazpn gp p2r outp vss sg13_lv_nmos w=1u l=0.13u ng=1
Xazpp gp p2rb outp vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xxrpn xp p2r vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
Xxrpp xp p2rb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xcrpn cip p2r vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
Xcrpp cip p2rb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xaznn gn p2r outn vss sg13_lv_nmos w=1u l=0.13u ng=1
Xaznp gn p2rb outn vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xxrnn xn p2r vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
Xxrnp xn p2rb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xcrnn cin p2r vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
Xcrnp cin p2rb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Ci stays on the output until p2r, so the output holds through the strobe
Xcopn cip p2rb outp vss sg13_lv_nmos w=1u l=0.13u ng=1
Xcopp cip p2r outp vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xconn cin p2rb outn vss sg13_lv_nmos w=1u l=0.13u ng=1
Xconp cin p2r outn vdd sg13_lv_pmos w=2u l=0.13u ng=1

* u and x1 sampling
Xsupn bup p2r up vss sg13_lv_nmos w=1u l=0.13u ng=1
Xsupp bup p2rb up vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xs1pn b1p p2r x1p vss sg13_lv_nmos w=1u l=0.13u ng=1
Xs1pp b1p p2rb x1p vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xhupn bup p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
Xhupp bup p1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xh1pn b1p p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
Xh1pp b1p p1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xsunn bun p2r un vss sg13_lv_nmos w=1u l=0.13u ng=1
Xsunp bun p2rb un vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xs1nn b1n p2r x1n vss sg13_lv_nmos w=1u l=0.13u ng=1
Xs1np b1n p2rb x1n vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xhunn bun p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
Xhunp bun p1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xh1nn b1n p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
Xh1np b1n p1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1

* live x2, cross-coupled because a cap switched from vcm to x2 inverts
Xs2pn b2p p1 x2n vss sg13_lv_nmos w=1u l=0.13u ng=1
Xs2pp b2p p1b x2n vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xr2pn b2p p2r vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
Xr2pp b2p p2rb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xs2nn b2n p1 x2p vss sg13_lv_nmos w=1u l=0.13u ng=1
Xs2np b2n p1b x2p vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xr2nn b2n p2r vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
Xr2np b2n p2rb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends begam_adder
