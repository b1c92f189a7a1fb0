* begam_decoder: 1.5-bit code to DAC selects, gated by p2 and both comparators' valid, break-before-make
*
* signoff sim signoff/begam.toml dac (p2 from p2dt, begam_dac and 0.81 pF plates):
*   corner   overlap (ns)   dead time min (ns)   decision to select max (ns)   select in p1 (ns)
*   slow     0              0.337                0.954                         0
*   tt       0              0.238                0.685                         0
*   fast     0              0.171                0.489                         0
* A device counts as on 0.3 V past its off rail. With a = b = 1 every select stays below 5 uV.
.subckt begam_decoder a b va vb p2 du dn dd dub dnb ddb code_du code_dd vddd vss

* code
Xia  an a vddd vss sg13g2_inv_1
Xib  bn b vddd vss sg13g2_inv_1
Xcu  code_du a  bn vddd vss sg13g2_and2_1
Xcn  code_dn a  b  vddd vss sg13g2_nor2_1
Xcd  code_dd an b  vddd vss sg13g2_and2_1

* interlock
* A select may turn on only when the complements of the other two are high, which happens
* after their true outputs have fallen, and only while the other two codes are low. The
* second term keeps two selects from starting together out of the all-off state when the
* code changes at the p2 edge or leaves the illegal a = b = 1 state.
Xou  ocode_u code_dn code_dd vddd vss sg13g2_nor2_1
Xon  ocode_n code_du code_dd vddd vss sg13g2_nor2_1
Xod  ocode_d code_du code_dn vddd vss sg13g2_nor2_1
Xfu  free_u dnb ddb ocode_u vddd vss sg13g2_and3_1
Xfn  free_n dub ddb ocode_n vddd vss sg13g2_and3_1
Xfd  free_d dub dnb ocode_d vddd vss sg13g2_and3_1

* gating by p2 once both comparators are valid
* A comparator's valid rises at least two gates after its latch output has settled (through
* its other latch output, a nor2 and an or2), and this and3 adds two more, so the code
* gates below (an inverter and an and2 or nor2 after a and b) have settled before p2v rises.
Xp2v p2v p2 va vb vddd vss sg13g2_and3_1
Xgu  dub_i code_du p2v free_u vddd vss sg13g2_nand3_1
Xgn  dnb_i code_dn p2v free_n vddd vss sg13g2_nand3_1
Xgd  ddb_i code_dd p2v free_d vddd vss sg13g2_nand3_1

* drivers
* The complement comes after the true output in both directions, so it is the one fed back.
Xdu  du  dub_i vddd vss sg13g2_inv_4
Xdn  dn  dnb_i vddd vss sg13g2_inv_4
Xdd  dd  ddb_i vddd vss sg13g2_inv_4
Xdub dub du    vddd vss sg13g2_inv_4
Xdnb dnb dn    vddd vss sg13g2_inv_4
Xddb ddb dd    vddd vss sg13g2_inv_4
.ends begam_decoder
