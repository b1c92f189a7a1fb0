* begam_quantizer: ladder and two comparators
.subckt begam_quantizer yp yn clk a b va vb vdd vss
Xladder vrefh vrefl vdd vss begam_ladder
* A trips above +VDD/6, B below -VDD/6 (the ladder sets its taps 7.9 % wider, begam_ladder)
Xcmpa yp yn vrefh vrefl clk a ab va vdd vss begam_comparator
Xcmpb yn yp vrefh vrefl clk b bb vb vdd vss begam_comparator
Xwa yp vss cparasitic c=5f
Xwb yn vss cparasitic c=5f
.ends begam_quantizer
