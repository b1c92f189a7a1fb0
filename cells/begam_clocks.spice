* begam_clocks: local phase buffers and complements
.subckt begam_clocks p1 p1d p2 p2d p2r
+ p1t p1b p1dt p1db p2t p2b p2dt p2db p2rt p2rb clkc vddd vss

* p1
Xp1i   p1n  p1  vddd vss sg13g2_inv_2
Xp1b   p1b  p1n vddd vss sg13g2_inv_4
Xp1t   p1t  p1b vddd vss sg13g2_inv_4

* p1d, comparator clock
Xp1di  p1dn p1d  vddd vss sg13g2_inv_2
Xp1db  p1db p1dn vddd vss sg13g2_inv_4
Xp1dt  p1dt p1db vddd vss sg13g2_inv_4
* the comparators evaluate while p1d is low, and their two tails load this net
Xclkc  clkc p1dt vddd vss sg13g2_inv_4

* p2
Xp2i   p2n  p2  vddd vss sg13g2_inv_2
Xp2b   p2b  p2n vddd vss sg13g2_inv_4
Xp2t   p2t  p2b vddd vss sg13g2_inv_4

* p2d
Xp2di  p2dn p2d  vddd vss sg13g2_inv_2
Xp2db  p2db p2dn vddd vss sg13g2_inv_4
Xp2dt  p2dt p2db vddd vss sg13g2_inv_4

* p2r
Xp2ri  p2rn p2r  vddd vss sg13g2_inv_2
Xp2rb  p2rb p2rn vddd vss sg13g2_inv_4
Xp2rt  p2rt p2rb vddd vss sg13g2_inv_4
.ends begam_clocks
