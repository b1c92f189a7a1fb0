* begam_decoder: 1.5-bit code to DAC selects, gated by p2, break-before-make
.subckt begam_decoder a b p2 du dn dd dub dnb ddb code_du code_dd vddd vss

* code
Xia  an a vddd vss sg13g2_inv_1
Xib  bn b vddd vss sg13g2_inv_1
Xcu  code_du a  bn vddd vss sg13g2_and2_1
Xcn  code_dn an bn vddd vss sg13g2_and2_1
Xcd  code_dd an b  vddd vss sg13g2_and2_1

* break-before-make
* Each select waits until the other two are released, so VDD, VCM and GND never meet on a plate
* while the SR latches change the code in the middle of p2.
Xgu  dub_i code_du p2 nfree_u vddd vss sg13g2_nand3_1
Xgn  dnb_i code_dn p2 nfree_n vddd vss sg13g2_nand3_1
Xgd  ddb_i code_dd p2 nfree_d vddd vss sg13g2_nand3_1
Xfu  nfree_u dn dd vddd vss sg13g2_nor2_1
Xfn  nfree_n du dd vddd vss sg13g2_nor2_1
Xfd  nfree_d du dn vddd vss sg13g2_nor2_1

* drivers
Xou  du dub_i vddd vss sg13g2_inv_2
Xon  dn dnb_i vddd vss sg13g2_inv_2
Xod  dd ddb_i vddd vss sg13g2_inv_2
Xobu dub du vddd vss sg13g2_inv_2
Xobn dnb dn vddd vss sg13g2_inv_2
Xobd ddb dd vddd vss sg13g2_inv_2
.ends begam_decoder
