* begam_int1: first integrator, samples in p1, integrates in p2
* The p-side input drives outp: outp gains b (inp - botp level) each period, so x1 = +b sum(u - v).
*
* signoff sim signoff/begam.toml int1_step --corner tt|slow|fast, schematic, loaded by int2 and the adder:
*   corner  settling error  overshoot  cm overshoot  retention  gain (b)
*   tt      0.0004 %        0.0004 %   0.080 %       0.9860     0.4754
*   slow    0.0047 %        0.0001 %   0.045 %       0.9863     0.4782
*   fast    0.0031 %        0.0032 %   0.130 %       0.9832     0.4677
* Retention is the share of x1 kept over a period with no input, gain the step corrected for it.
* Inverter at its trip point: 17.3 uA at tt, 9.3 uA at slow, 30.5 uA at fast.
.subckt begam_int1 inp inn botp botn outp outn vcm p1 p1b p1d p1db p2 p2b vdd vss

* p side: sampling
* mid-rail switches at L = 0.3u: 3x less on-resistance than 0.13u at slow (27k -> 8.5k for 1u/2u)
Xbotpn botp p1d  inp  vss sg13_lv_nmos w=3u l=0.3u ng=1
Xbotpp botp p1db inp  vdd sg13_lv_pmos w=6u l=0.3u ng=2
* CS1 = 8 Cu
Xcsp   topp botp cap_cmim w=7.9u l=63.2u
Xtvpn  topp p1   vcm  vss sg13_lv_nmos w=3u l=0.3u ng=1
Xtvpp  topp p1b  vcm  vdd sg13_lv_pmos w=6u l=0.3u ng=2
Xtxpn  topp p2   xp   vss sg13_lv_nmos w=3u l=0.3u ng=1
Xtxpp  topp p2b  xp   vdd sg13_lv_pmos w=6u l=0.3u ng=2
* xp released on p1d, after the auto-zero switch
Xxvpn  xp   p1d  vcm  vss sg13_lv_nmos w=1u l=0.3u ng=1
Xxvpp  xp   p1db vcm  vdd sg13_lv_pmos w=2u l=0.3u ng=1

* p side: auto-zeroed inverter
* Cc = 8 Cu: the gate and its Miller capacitance take less of the gain through Cc than at 4 Cu
Xccp   xp gp cap_cmim w=7.9u l=63.2u
Xazpn  gp p1  outp vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xazpp  gp p1b outp vdd sg13_lv_pmos w=1u l=0.3u ng=1
* L = 1u: at 2u and the same current the larger gate keeps less of the gain (retention 0.972 at slow)
* W from the settling row at slow, which it meets 100 times over since Cm was halved
Xinvpn outp gp vss vss sg13_lv_nmos w=1.4u l=1u ng=1
Xinvpp outp gp vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* p side: integrating cap
* CI1 = 16 Cu, its output plate floats in p1 and keeps x1
* Switched on p1d, with the xp reset: on the p1 edge CI rejoined the output while xp was still
* held at VCM and lost about 1.5 % of x1 a period. It stays on the output until p1d rises, so
* x1 holds while int2 and the adder sample it on the p2 edge.
Xcip   xp cip cap_cmim w=7.9u l=126.4u
Xcopn  cip p1db outp vss sg13_lv_nmos w=3u l=0.3u ng=1
Xcopp  cip p1d  outp vdd sg13_lv_pmos w=6u l=0.3u ng=2

* p side: common-mode caps
* Cm = 1.5 Cu to each output: the common mode falls by 16/19 a clock, the difference cancels.
* Every cap on xp gives up its virtual-ground charge at the reset, so Cm is kept small.
Xcmop  xp mop cap_cmim w=7.9u l=11.85u
Xmovpn mop p1  vcm  vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xmovpp mop p1b vcm  vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xmoopn mop p2  outp vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xmoopp mop p2b outp vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xcmxp  xp mxp cap_cmim w=7.9u l=11.85u
Xmxvpn mxp p1  vcm  vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xmxvpp mxp p1b vcm  vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xmxopn mxp p2  outn vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xmxopp mxp p2b outn vdd sg13_lv_pmos w=1u l=0.3u ng=1

* n side: sampling
Xbotnn botn p1d  inn  vss sg13_lv_nmos w=3u l=0.3u ng=1
Xbotnp botn p1db inn  vdd sg13_lv_pmos w=6u l=0.3u ng=2
Xcsn   topn botn cap_cmim w=7.9u l=63.2u
Xtvnn  topn p1   vcm  vss sg13_lv_nmos w=3u l=0.3u ng=1
Xtvnp  topn p1b  vcm  vdd sg13_lv_pmos w=6u l=0.3u ng=2
Xtxnn  topn p2   xn   vss sg13_lv_nmos w=3u l=0.3u ng=1
Xtxnp  topn p2b  xn   vdd sg13_lv_pmos w=6u l=0.3u ng=2
Xxvnn  xn   p1d  vcm  vss sg13_lv_nmos w=1u l=0.3u ng=1
Xxvnp  xn   p1db vcm  vdd sg13_lv_pmos w=2u l=0.3u ng=1

* n side: auto-zeroed inverter
Xccn   xn gn cap_cmim w=7.9u l=63.2u
Xaznn  gn p1  outn vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xaznp  gn p1b outn vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xinvnn outn gn vss vss sg13_lv_nmos w=1.4u l=1u ng=1
Xinvnp outn gn vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* n side: integrating cap
Xcin   xn cin cap_cmim w=7.9u l=126.4u
Xconn  cin p1db outn vss sg13_lv_nmos w=3u l=0.3u ng=1
Xconp  cin p1d  outn vdd sg13_lv_pmos w=6u l=0.3u ng=2

* n side: common-mode caps
Xcmon  xn mon cap_cmim w=7.9u l=11.85u
Xmovnn mon p1  vcm  vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xmovnp mon p1b vcm  vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xmoonn mon p2  outn vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xmoonp mon p2b outn vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xcmxn  xn mxn cap_cmim w=7.9u l=11.85u
Xmxvnn mxn p1  vcm  vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xmxvnp mxn p1b vcm  vdd sg13_lv_pmos w=1u l=0.3u ng=1
Xmxonn mxn p2  outp vss sg13_lv_nmos w=0.5u l=0.3u ng=1
Xmxonp mxn p2b outp vdd sg13_lv_pmos w=1u l=0.3u ng=1

* wire loads
Xwxp xp   vss cparasitic c=3f
Xwxn xn   vss cparasitic c=3f
Xwtp topp vss cparasitic c=3f
Xwtn topn vss cparasitic c=3f
.ends begam_int1
