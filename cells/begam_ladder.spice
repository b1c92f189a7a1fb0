* begam_ladder: ratiometric threshold ladder, taps at 7/12 and 5/12 of vdd
*
* signoff sim signoff/begam.toml comparator (ladder_ua): 1.8 uA at slow,
* 2.5 uA at tt, 4.2 uA at fast (1.32 V, 85 C)
.subckt begam_ladder vrefh vrefl vdd vss

* twelve equal rhigh segments
* 28 squares each, about 300 kOhm in all at bcs and 85 C, so at most 4.4 uA
* from 1.32 V; w = 1u keeps the width mismatch of each segment near 1 %
Xr12 vdd   n11   vss rhigh w=1u l=27u b=0
Xr11 n11   n10   vss rhigh w=1u l=27u b=0
Xr10 n10   n9    vss rhigh w=1u l=27u b=0
Xr9  n9    n8    vss rhigh w=1u l=27u b=0
Xr8  n8    vrefh vss rhigh w=1u l=27u b=0
Xr7  vrefh n6    vss rhigh w=1u l=27u b=0
Xr6  n6    vrefl vss rhigh w=1u l=27u b=0
Xr5  vrefl n4    vss rhigh w=1u l=27u b=0
Xr4  n4    n3    vss rhigh w=1u l=27u b=0
Xr3  n3    n2    vss rhigh w=1u l=27u b=0
Xr2  n2    n1    vss rhigh w=1u l=27u b=0
Xr1  n1    vss   vss rhigh w=1u l=27u b=0

* tap decoupling
* 0.6 pF on each tap holds the kickback of both comparators' reference gates to a few mV
Xch vrefh vss cap_cmim w=20u l=20u
Xcl vrefl vss cap_cmim w=20u l=20u
.ends begam_ladder
