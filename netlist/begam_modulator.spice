* begam_modulator: second-order feedforward loop with a 1.5-bit quantizer
.include netlist/begam_quantizer.spice
.subckt begam_modulator inp inn vcm p1 p1d p2 p2d p2r code_du code_dd vdd vddd vss

* phases
Xclocks p1 p1d p2 p2d p2r p1t p1b p1dt p1db p2t p2b p2dt p2db p2rt p2rb clkc vddd vss begam_clocks

* loop filter
Xint1 inp inn botp botn x1p x1n vcm p1t p1b p1dt p1db p2t p2b vdd vss begam_int1
Xint2 x1p x1n x2p x2n vcm p1t p1b p2t p2b p2dt p2db vdd vss begam_int2
Xadder inp inn x1p x1n x2p x2n yp yn vcm p1t p1b p2rt p2rb vdd vss begam_adder

* quantizer and feedback
Xquant yp yn clkc a b va vb vdd vss begam_quantizer
Xdecoder a b va vb p2dt du dn dd dub dnb ddb code_du code_dd vddd vss begam_decoder
Xdac botp botn du dn dd dub dnb ddb vcm vdd vss begam_dac

* long nets
Xw1 x1p vss cparasitic c=10f
Xw2 x1n vss cparasitic c=10f
Xw3 x2p vss cparasitic c=5f
Xw4 x2n vss cparasitic c=5f
Xw5 botp vss cparasitic c=10f
Xw6 botn vss cparasitic c=10f
.ends begam_modulator
