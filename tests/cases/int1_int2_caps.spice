* two integrators' capacitors, for the parameter reader's tests
.subckt begam_int1 inp inn outp outn vdd vss
Xcsp   topp botp cap_cmim w=7.9u l=63.2u
Xcip   xp cip cap_cmim w=7.9u l=126.4u
Xinvpn outp gp vss vss sg13_lv_nmos w=1.4u l=1u ng=1
.ends begam_int1
.subckt begam_int2 inp inn outp outn vdd vss
Xcsp   topp botp cap_cmim w=7.9u l=15.8u
Xcip   xp cip cap_cmim w=7.9u l=31.6u
.ends begam_int2
