* begam_int2: second integrator, samples x1 in p2, integrates in p1
* The p-side input drives outp: outp gains a2 (inp - vcm) each period, so x2 = +a2 sum(x1).
*
* signoff sim signoff/begam.toml int2_step --corner tt|slow|fast, schematic, loaded by the adder and quantizer:
*   corner  settling error  overshoot  cm overshoot  retention  gain (a2)
*   tt      0.0010 %        4.8 %      0.0020 %      0.9894     0.4748
*   slow    0.0134 %        6.6 %      0.0006 %      0.9890     0.4775
*   fast    0.0075 %        4.2 %      0.0128 %      0.9873     0.4693
* The overshoot is x1's track in the drawn adder coupling onto x2 when the bench moves x1.
* Inverter at its trip point: 8.8 uA at tt, 4.6 uA at slow, 15.7 uA at fast.
.subckt begam_int2 inp inn outp outn vcm p1 p1b p2 p2b p2d p2db vdd vss

* p side: sampling
* mid-rail switches at L = 0.3u, as in int1, at half its width for a quarter of its CS
Xbotpn botp p2d  inp  vss sg13_lv_nmos w=1u l=0.3u ng=1
Xbotpp botp p2db inp  vdd sg13_lv_pmos w=2u l=0.3u ng=1
Xbvpn  botp p1   vcm  vss sg13_lv_nmos w=1u l=0.3u ng=1
Xbvpp  botp p1b  vcm  vdd sg13_lv_pmos w=2u l=0.3u ng=1
* CS2 = 2 Cu
Xcsp   topp botp cap_cmim w=7.9u l=15.8u
Xtvpn  topp p2   vcm  vss sg13_lv_nmos w=1u l=0.3u ng=1
Xtvpp  topp p2b  vcm  vdd sg13_lv_pmos w=2u l=0.3u ng=1
Xtxpn  topp p1   xp   vss sg13_lv_nmos w=1u l=0.3u ng=1
Xtxpp  topp p1b  xp   vdd sg13_lv_pmos w=2u l=0.3u ng=1
* xp released on p2d, after the auto-zero switch
Xxvpn  xp   p2d  vcm  vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xxvpp  xp   p2db vcm  vdd sg13_lv_pmos w=1u l=0.3u ng=1

* p side: auto-zeroed inverter
* Cc = 4 Cu, as in int1: less of the gain lost to the gate than at 2 Cu
Xccp   xp gp cap_cmim w=7.9u l=31.6u
Xazpn  gp p2  outp vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xazpp  gp p2b outp vdd sg13_lv_pmos w=1u l=0.3u ng=1
* half of int1's inverter
Xinvpn outp gp vss vss sg13_lv_nmos w=0.7u l=1u ng=1
Xinvpp outp gp vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* p side: integrating cap
* CI2 = 4 Cu, its output plate floats in p2 and keeps x2
* Switched on p2d, with the xp reset, so CI never meets the output while xp is held at VCM.
* It stays on the output until p2d rises, so x2 holds while the adder's x2 switches open on the p1 edge.
Xcip   xp cip cap_cmim w=7.9u l=31.6u
Xcopn  cip p2db outp vss sg13_lv_nmos w=1.5u l=0.3u ng=1
Xcopp  cip p2d  outp vdd sg13_lv_pmos w=3u l=0.3u ng=1

* p side: common-mode caps
* Cm = 0.5 Cu to each output: the common mode falls by 4/5 a clock, and xp resets less charge
Xcmop  xp mop cap_cmim w=7.9u l=3.95u
Xmovpn mop p2  vcm  vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xmovpp mop p2b vcm  vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xmoopn mop p1  outp vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xmoopp mop p1b outp vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xcmxp  xp mxp cap_cmim w=7.9u l=3.95u
Xmxvpn mxp p2  vcm  vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xmxvpp mxp p2b vcm  vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xmxopn mxp p1  outn vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xmxopp mxp p1b outn vdd sg13_lv_pmos w=1u l=0.3u ng=1

* n side: sampling
Xbotnn botn p2d  inn  vss sg13_lv_nmos w=1u l=0.3u ng=1
Xbotnp botn p2db inn  vdd sg13_lv_pmos w=2u l=0.3u ng=1
Xbvnn  botn p1   vcm  vss sg13_lv_nmos w=1u l=0.3u ng=1
Xbvnp  botn p1b  vcm  vdd sg13_lv_pmos w=2u l=0.3u ng=1
Xcsn   topn botn cap_cmim w=7.9u l=15.8u
Xtvnn  topn p2   vcm  vss sg13_lv_nmos w=1u l=0.3u ng=1
Xtvnp  topn p2b  vcm  vdd sg13_lv_pmos w=2u l=0.3u ng=1
Xtxnn  topn p1   xn   vss sg13_lv_nmos w=1u l=0.3u ng=1
Xtxnp  topn p1b  xn   vdd sg13_lv_pmos w=2u l=0.3u ng=1
Xxvnn  xn   p2d  vcm  vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xxvnp  xn   p2db vcm  vdd sg13_lv_pmos w=1u l=0.3u ng=1

* n side: auto-zeroed inverter
Xccn   xn gn cap_cmim w=7.9u l=31.6u
Xaznn  gn p2  outn vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xaznp  gn p2b outn vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xinvnn outn gn vss vss sg13_lv_nmos w=0.7u l=1u ng=1
Xinvnp outn gn vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* n side: integrating cap
Xcin   xn cin cap_cmim w=7.9u l=31.6u
Xconn  cin p2db outn vss sg13_lv_nmos w=1.5u l=0.3u ng=1
Xconp  cin p2d  outn vdd sg13_lv_pmos w=3u l=0.3u ng=1

* n side: common-mode caps
Xcmon  xn mon cap_cmim w=7.9u l=3.95u
Xmovnn mon p2  vcm  vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xmovnp mon p2b vcm  vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xmoonn mon p1  outn vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xmoonp mon p1b outn vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xcmxn  xn mxn cap_cmim w=7.9u l=3.95u
Xmxvnn mxn p2  vcm  vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xmxvnp mxn p2b vcm  vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xmxonn mxn p1  outp vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xmxonp mxn p1b outp vdd sg13_lv_pmos w=1u l=0.3u ng=1

* wire loads
Xwxp xp   vss cparasitic c=2f
Xwxn xn   vss cparasitic c=2f
.ends begam_int2
