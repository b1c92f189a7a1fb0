* begam_clocks: local true and complement phases, comparator clock
*
* signoff sim signoff/begam.toml clocks, outputs loaded with their switch gates (4.25 fF/um, 38 to 162 fF):
*   corner   true delay (ns)   complement delay (ns)   clkc delay (ns)   worst skew (ns)   worst edge (ns)
*   slow     0.118 - 0.169     0.164 - 0.404           0.072             0.243             0.744
*   tt       0.089 - 0.126     0.122 - 0.300           0.054             0.179             0.567
*   fast     0.063 - 0.089     0.091 - 0.211           0.038             0.123             0.409
* Delays are 50% to 50% from the input phase, skew is between pNt and pNb, edges are 10-90%.
* Every pNt follows pN (polarity 1), every pNb and clkc are inverted (-1) at all three corners.
* The complements lag by up to 0.24 ns at slow, well inside the 1.5 ns by which each delayed phase
* falls after its phase; the two rise together, so a delayed phase is not a delayed copy.
.subckt begam_clocks p1 p1d p2 p2d p2r
+ p1t p1b p1dt p1db p2t p2b p2dt p2db p2rt p2rb clkc vddd vss

* The true output goes through two stages and the complement through one smaller one, sized
* so that both land together at the drafted loads. Counted from the cells, p1b and p2b drive
* 38 and 26 um of switch gate at L = 0.3 um, the other outputs 9 to 22 um.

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
