* begam_int1: first integrator, offset-storage auto-zero inverters, samples in p1, integrates in p2
.subckt begam_int1 inp inn botp botn outp outn vcm p1 p1b p1d p1db p2 p2b vdd vss

* input sampling, p side (drives outn)
* bottom plate switch sees the input and the DAC levels, so it is sized for the full range at slow
Xbotpn botp p1d  inp vss sg13_lv_nmos w=2u l=0.13u ng=1
Xbotpp botp p1db inp vdd sg13_lv_pmos w=4u l=0.13u ng=2
* CS1 = 8 Cu
Xcsp topp botp cap_cmim w=7.9u l=63.2u
* mid-rail switches: near-zero overdrive at slow, so wide
Xtvpn topp p1  vcm vss sg13_lv_nmos w=4u l=0.13u ng=2
Xtvpp topp p1b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=4
Xtxpn topp p2  xp  vss sg13_lv_nmos w=4u l=0.13u ng=2
Xtxpp topp p2b xp  vdd sg13_lv_pmos w=8u l=0.13u ng=4
Xxvpn xp   p1  vcm vss sg13_lv_nmos w=4u l=0.13u ng=2
Xxvpp xp   p1b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=4

* auto-zero inverter, p side
* Cc = 2 Cu, large against the inverter gate to keep the attenuation small
Xccp xp gp cap_cmim w=7.9u l=15.8u
Xazpn gp p1  outn vss sg13_lv_nmos w=1u l=0.13u ng=1
Xazpp gp p1b outn vdd sg13_lv_pmos w=2u l=0.13u ng=1
* L = 0.5u for lower Vt and higher gain, W set for 170 ns settling at slow
Xinvpn outn gp vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xinvpp outn gp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2

* integrating cap, p side
* CI1 = 16 Cu, floats in p1 through the output-side switch
Xcip xp cip cap_cmim w=7.9u l=126.4u
* carries the integrating current, so the widest switch
Xcopn cip p2  outn vss sg13_lv_nmos w=6u l=0.13u ng=3
Xcopp cip p2b outn vdd sg13_lv_pmos w=12u l=0.13u ng=6

* common-mode caps, p side
* Cm = 1 Cu each, common-mode pole at 16/18 per period
Xcmop xp mop cap_cmim w=7.9u l=7.9u
Xmovpn mop p1  vcm  vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmovpp mop p1b vcm  vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xmoopn mop p2  outn vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmoopp mop p2b outn vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xcmxp xp mxp cap_cmim w=7.9u l=7.9u
Xmxvpn mxp p1  vcm  vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmxvpp mxp p1b vcm  vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xmxopn mxp p2  outp vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmxopp mxp p2b outp vdd sg13_lv_pmos w=2u l=0.13u ng=1

* input sampling, n side (drives outp)
Xbotnn botn p1d  inn vss sg13_lv_nmos w=2u l=0.13u ng=1
Xbotnp botn p1db inn vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xcsn topn botn cap_cmim w=7.9u l=63.2u
Xtvnn topn p1  vcm vss sg13_lv_nmos w=4u l=0.13u ng=2
Xtvnp topn p1b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=4
Xtxnn topn p2  xn  vss sg13_lv_nmos w=4u l=0.13u ng=2
Xtxnp topn p2b xn  vdd sg13_lv_pmos w=8u l=0.13u ng=4
Xxvnn xn   p1  vcm vss sg13_lv_nmos w=4u l=0.13u ng=2
Xxvnp xn   p1b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=4

* auto-zero inverter, n side
Xccn xn gn cap_cmim w=7.9u l=15.8u
Xaznn gn p1  outp vss sg13_lv_nmos w=1u l=0.13u ng=1
Xaznp gn p1b outp vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xinvnn outp gn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xinvnp outp gn vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2

* integrating cap, n side
* CI1 = 16 Cu, floats in p1 through the output-side switch
Xcin xn cin cap_cmim w=7.9u l=126.4u
Xconn cin p2  outp vss sg13_lv_nmos w=6u l=0.13u ng=3
Xconp cin p2b outp vdd sg13_lv_pmos w=12u l=0.13u ng=6

* common-mode caps, n side
Xcmon xn mon cap_cmim w=7.9u l=7.9u
Xmovnn mon p1  vcm  vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmovnp mon p1b vcm  vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xmoonn mon p2  outp vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmoonp mon p2b outp vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xcmxn xn mxn cap_cmim w=7.9u l=7.9u
Xmxvnn mxn p1  vcm  vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmxvnp mxn p1b vcm  vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xmxonn mxn p2  outn vss sg13_lv_nmos w=1u l=0.13u ng=1
Xmxonp mxn p2b outn vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends begam_int1
