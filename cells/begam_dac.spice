* begam_dac: three-level feedback DAC on the CS1 bottom plates
*
* signoff sim signoff/begam.toml dac (0.8 pF cap_cmim and 10 fF on each plate):
*   corner   error 150 ns after the select (%)   mid-rail level to 0.05% (ns)   vdd (uA)   VCM (uA)
*   slow     1.3e-6                              22.6                           1.25       0.000003
*   tt       3.9e-5                              15.0                           1.20       0.0016
*   fast     2.6e-3                              10.3                           1.20       0.012
* The fast figure is the leakage of the off switches at 85 C, 15 uV on the GND level.
.subckt begam_dac botp botn du dn dd dub dnb ddb vcm vdd vss

* side p: DU to VDD, DD to GND, DN to VCM
XMpu  botp dub vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMpd  botp dd  vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* At slow and mid-rail the nmos gives 11 kOhm um at L = 0.3u against 58 kOhm um at 0.13u,
* because the longer channel has the lower Vt. The gate measures 2.1 kOhm at mid-rail, and the
* plate reaches 0.05% in 22.6 ns at slow (tau about 3 ns).
XMpcn botp dn  vcm vss sg13_lv_nmos w=4u l=0.3u ng=2
XMpcp botp dnb vcm vdd sg13_lv_pmos w=8u l=0.3u ng=4

* side n: DU to GND, DD to VDD, DN to VCM
XMnu  botn ddb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMnd  botn du  vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMncn botn dn  vcm vss sg13_lv_nmos w=4u l=0.3u ng=2
XMncp botn dnb vcm vdd sg13_lv_pmos w=8u l=0.3u ng=4

* VCM decoupling, about 2 pF
XCv1 vcm vss cap_cmim w=26u l=26u
XCv2 vcm vss cap_cmim w=26u l=26u
.ends begam_dac
