* begam_comparator: StrongARM with four separately tailed input branches, NAND SR latch
*
* signoff sim signoff/begam.toml comparator (schematic, 20 kOhm and 50 fF per input):
*   --corner slow --samples 40    threshold error at most 30.9 mV at 0 C (38 of 40 samples ran,
*                                 two stopped on "timestep too small") and 35.9 mV at 85 C (40 of 40),
*                                 decision time at most 4.8 ns at 0 C and 4.0 ns at 85 C
*   --corner slow --samples 0     threshold error 6.4 mV, decision time 4.6 ns, energy 99 fJ
*   --corner tt --samples 0       threshold error 7.4 mV, decision time 2.9 ns, energy 141 fJ
*   --corner fast --samples 0     threshold error 18.1 mV, decision time 1.9 ns, energy 276 fJ
*
* Drawn (layout/begam_comparator.tcl, 15 x 70 um) and extracted:
*   signoff run signoff/begam.toml, comparator at slow, 40 samples at 0 and 85 C:
*                                 threshold error at most 35.9 mV, decision time at most 7.0 ns
*   the same run, comparator at tt: energy 190 fJ (over the 150 fJ stretch row; the wiring
*                                 adds about 50 fJ, mostly on clk, op and on)
*   signoff sim signoff/begam_comparator.toml comparator_alone --corner tt:
*                                 threshold error 10.3 mV, decision time 4.3 ns
.subckt begam_comparator inp inn refp refn clk q qb vdd vss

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

* output buffers
* The NAND inputs load op and on by an amount that depends on the latch state,
* which gave more than 2 mV of hysteresis. The buffers load both sides alike.
Xbop1 opb op  vdd vss sg13g2_inv_1
Xbop2 ops opb vdd vss sg13g2_inv_1
Xbon1 onb on  vdd vss sg13g2_inv_1
Xbon2 ons onb vdd vss sg13g2_inv_1

* SR latch, set by op falling
Xnq  q  ops qb vdd vss sg13g2_nand2_1
Xnqb qb ons q  vdd vss sg13g2_nand2_1
.ends begam_comparator
