* begam_comparator: StrongARM with four separately tailed input branches, a first stage below
* the outputs' common-mode dip, NAND SR latch and a valid output
*
* Drawn (layout/begam_comparator.tcl, 15 x 74 um) and extracted, 20 kOhm and 50 fF per input,
* signoff sim signoff/begam.toml comparator --corner C --samples 0 (commit 05701a8, Gear):
*   corner   threshold error (mV)   decision time (ns)   energy (fJ)
*   tt       16.5                   7.80                 197
*   slow     16.5                   11.06                155
*   fast     14.5                   5.47                 326.5
* The schematic at slow gives 20.5 mV, 7.9 ns and 132 fJ. The first stage's load on op and on
* makes the decision slower than with the kit inverters (4.6 ns on the schematic at slow).
* The first stage switches at 0.393 V at slow, 0.366 V at tt and 0.336 V at fast; the lowest
* level of a losing output before the two part is 0.560, 0.609 and 0.673 V in the same runs,
* with no first-stage output crossing in the dip (begam.dip). Over the 80 mismatch samples at
* slow (0 and 85 C) the lowest dip lies 157 mV above the first stage's threshold, the worst
* threshold error is 46.5 mV and the worst decision time 11.57 ns.
* Memory of the clock before (signoff sim signoff/begam.toml comparator_memory --corner fast
* --samples 0, extracted): the upper threshold reads 216.2, 226.9 and 229.2 mV after DD, DN
* and DU, 13 mV apart (3.1 mV at slow, 7.1 mV at tt); the tail nodes tip, tin, trp and trn
* keep the last decision's charge. Resetting them cost decision time (doc/failures.md,
* Comparator), so the memory stays and counts in the row threshold_error_memory.
.subckt begam_comparator inp inn refp refn clk q qb valid vdd vss

* input branches
* Every branch has its own degeneration and tail, so each is a near-linear V-to-I
* and a common-mode error on inp and inn cancels between dp and dn. With one shared
* tail the threshold moved by about twice the common-mode error.
* L = 0.5u for a low Vt at slow, W*L = 1 um^2 for 3.9 mV of Vt sigma
Xmip dp inp sip vss sg13_lv_nmos w=2u l=0.5u ng=1
Xmrn dp refn srn vss sg13_lv_nmos w=2u l=0.5u ng=1
Xmin dn inn sin vss sg13_lv_nmos w=2u l=0.5u ng=1
Xmrp dn refp srp vss sg13_lv_nmos w=2u l=0.5u ng=1

* degeneration
* about 80 kOhm at slow, well above 1/gm of the branch; w = 1u keeps the
* width mismatch of rhigh near 1 %
Xrip sip tip vss rhigh w=1u l=45u b=0
Xrrn srn trn vss rhigh w=1u l=45u b=0
Xrin sin tin vss rhigh w=1u l=45u b=0
Xrrp srp trp vss rhigh w=1u l=45u b=0

* tails
* The switches sit at the ground end, where their gate feedthrough cannot reach
* the sources. A long tail next to the sources threw them above vdd at the clock edge.
Xtip tip clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xtrn trn clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xtin tin clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xtrp trp clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* regenerative latch
* The degenerated branches give little gain before the latch takes over, so the
* latch offset counts nearly in full. W*L = 1 um^2 (nmos) and 0.5 um^2 (pmos).
Xlnp op on dp vss sg13_lv_nmos w=2u l=0.5u ng=1
Xlnn on op dn vss sg13_lv_nmos w=2u l=0.5u ng=1
Xlpp op on vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
Xlpn on op vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1

* precharge while clk is low
Xpop op clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xpon on clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xpdp dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xpdn dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* first stage
* Both outputs fall together before they part, to the latch's trip point near the
* threshold: 0.5 to 0.6 V at slow, where the kit inverters switch (0.573 V at slow,
* 0.606 V at tt, 0.663 V at fast). These inverters switch below that dip: the long
* nmos has the kit's reverse short-channel low Vt and out-drives the minimum pmos
* 6.7 to 1, so the threshold is 0.393 V at slow 0 C, 0.349 V at slow 85 C, 0.366 V
* at tt and 0.336 V at fast (DC sweep of this pair). Their gates load op and on by
* 0.58 um^2 each, alike on both sides.
Xsnp opb op vss vss sg13_lv_nmos w=1u l=0.5u ng=1
Xspp opb op vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
Xsnn onb on vss vss sg13_lv_nmos w=1u l=0.5u ng=1
Xspn onb on vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1

* second stage, active-low set and reset
Xbop2 ops opb vdd vss sg13g2_inv_1
Xbon2 ons onb vdd vss sg13g2_inv_1

* SR latch, set by op falling
Xnq  q  ops qb vdd vss sg13g2_nand2_1
Xnqb qb ons q  vdd vss sg13g2_nand2_1

* valid: exactly one output has crossed and the latch agrees with it.
* vp = opb and not qb, vn = onb and not q. If both crossed, q = qb = 1 and neither
* term holds; while the latch is still turning, the old side's output blocks the term.
* valid falls when clk precharges op and on.
Xvp vp ops qb vdd vss sg13g2_nor2_1
Xvn vn ons q  vdd vss sg13g2_nor2_1
Xvo valid vp vn vdd vss sg13g2_or2_1
.ends begam_comparator
