* begam_dac: three-level feedback DAC on the CS1 bottom plates
.subckt begam_dac botp botn du dn dd dub dnb ddb vcm vdd vss

* side p: DU to VDD, DD to GND, DN to VCM
XMpu botp dub vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMpd botp dd  vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMpcn botp dn  vcm vss sg13_lv_nmos w=4u l=0.13u ng=2
XMpcp botp dnb vcm vdd sg13_lv_pmos w=8u l=0.13u ng=4

* side n: DU to GND, DD to VDD, DN to VCM
XMnu botn ddb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMnd botn du  vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMncn botn dn  vcm vss sg13_lv_nmos w=4u l=0.13u ng=2
XMncp botn dnb vcm vdd sg13_lv_pmos w=8u l=0.13u ng=4

* VCM decoupling
* 20 Cu holds VCM within a few mV while a DN level and the p1 top plates draw on it.
XCv1 vcm vss cap_cmim w=20u l=20u
XCv2 vcm vss cap_cmim w=20u l=20u
XCv3 vcm vss cap_cmim w=20u l=20u
.ends begam_dac
