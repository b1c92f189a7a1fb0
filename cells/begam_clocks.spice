* begam_clocks: local true and complement phases, comparator clock
*
* signoff sim signoff/begam.toml clocks, outputs loaded with 40 fF (p1, p2) and 10 fF:
*   corner   true delay (ns)   complement delay (ns)   clkc delay (ns)   worst skew (ns)   worst edge (ns)
*   slow     0.088 - 0.120     0.075 - 0.117           0.060             0.013             0.172
*   tt       0.066 - 0.090     0.057 - 0.088           0.044             0.009             0.133
*   fast     0.048 - 0.065     0.042 - 0.063           0.031             0.007             0.098
* Delays are 50% to 50% from the input phase, skew is between pNt and pNb, edges are 10-90%.
* Every pNt follows pN (polarity 1), every pNb and clkc are inverted (-1) at all three corners.
.subckt begam_clocks p1 p1d p2 p2d p2r
+ p1t p1b p1dt p1db p2t p2b p2dt p2db p2rt p2rb clkc vddd vss

* The true output goes through two stages and the complement through one smaller one, sized
* so that both land together. The p1 and p2 pairs drive about 40 um of switch gate, the
* others about 10 um.

* p1
Xp1n   p1n  p1   vddd vss sg13g2_inv_2
Xp1t   p1t  p1n  vddd vss sg13g2_inv_4
Xp1b   p1b  p1   vddd vss sg13g2_inv_2

* p1d
Xp1dn  p1dn p1d  vddd vss sg13g2_inv_2
Xp1dt  p1dt p1dn vddd vss sg13g2_inv_4
Xp1db  p1db p1d  vddd vss sg13g2_inv_1

* comparator clock
* High while p1d is low, so both comparators evaluate from the p1d falling edge. A separate
* gate keeps their kickback off p1db.
Xclkc  clkc p1d  vddd vss sg13g2_inv_2

* p2
Xp2n   p2n  p2   vddd vss sg13g2_inv_2
Xp2t   p2t  p2n  vddd vss sg13g2_inv_4
Xp2b   p2b  p2   vddd vss sg13g2_inv_2

* p2d
Xp2dn  p2dn p2d  vddd vss sg13g2_inv_2
Xp2dt  p2dt p2dn vddd vss sg13g2_inv_4
Xp2db  p2db p2d  vddd vss sg13g2_inv_1

* p2r
Xp2rn  p2rn p2r  vddd vss sg13g2_inv_2
Xp2rt  p2rt p2rn vddd vss sg13g2_inv_4
Xp2rb  p2rb p2r  vddd vss sg13g2_inv_1
.ends begam_clocks
