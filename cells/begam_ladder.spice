* begam_ladder: ratiometric threshold ladder, taps 0.1798 vdd either side of vdd/2
*
* The quantizer's thresholds are to sit at +-VDD/6. The comparators find the tap difference
* 4 to 6 % short at their own input common mode (schematic ladder at exactly VDD/6,
* `signoff sim signoff/begam.toml comparator --corner tt,slow,fast --samples 0`: thresholds
* 191.5, 185.5 and 206.5 mV against 200, 190 and 220), and 10 % short through the adder at
* fast, so the 40 mismatch samples at fast through the adder reached 65.5 mV against the
* 60 mV row (make comparator-adder-mc). The two middle segments are 29.6 um instead of 27,
* which sets the taps 7.9 % wider than VDD/6: thresholds 207.5, 200.5 and 222.5 mV (the same
* run), and through the adder at fast 4 to 18 mV from nominal against 11 to 32 mV before
* (`signoff sim signoff/begam.toml comparator_adder --corner fast --samples 0`).
* With mismatch: 40 samples at fast through the adder, worst 50.6 mV against 65.5 mV before
* (make comparator-adder-mc); the comparators' 80 samples at slow, 0 and 85 C, worst 51.5 mV
* against 35.5 mV before, since their inward error at slow is the smallest (make mc, -j 2).
*
* Taps derived again for the comparator with its first stage (commit 1fd094b, extracted):
* at VDD/2 the comparators now sit outward, 197.9 to 201.1 mV at slow (nominal 190), 203.1 to
* 210.2 mV at tt (200) and 216.2 to 229.2 mV at fast (220), over the three codes before
* (signoff sim signoff/begam.toml comparator_memory --samples 0); through the adder at fast they
* lie 13.7 mV inward at the low common mode and 7.3 mV outward at the high one (comparator_adder
* --corner fast --samples 0). The two mismatch rows bound the taps from both sides: the
* comparators' 80 samples at slow, worst 46.5 mV (margin 13.5 mV against the 60 mV row), where
* the worst nominal error is outward (16.5 mV), and the 40 samples through the adder at fast,
* worst 44.04 mV (margin 15.96 mV), where it is inward. Scaling both worst thresholds with the
* taps balances them at 0.7 % narrower taps (middle segments of 29.4 um), which would gain about
* 1.4 mV on the smaller margin; the taps are kept.
*
* signoff sim signoff/begam.toml comparator (ladder_ua): 1.76 uA at slow,
* 2.46 uA at tt, 4.12 uA at fast (1.32 V, 85 C)
.subckt begam_ladder vrefh vrefl vdd vss

* ten rhigh segments of 27 um and two of 29.6 um between the taps
* 28 squares each, about 300 kOhm in all at bcs and 85 C, so at most 4.4 uA
* from 1.32 V; w = 1u keeps the width mismatch of each segment near 1 %
Xr12 vdd   n11   vss rhigh w=1u l=27u b=0
Xr11 n11   n10   vss rhigh w=1u l=27u b=0
Xr10 n10   n9    vss rhigh w=1u l=27u b=0
Xr9  n9    n8    vss rhigh w=1u l=27u b=0
Xr8  n8    vrefh vss rhigh w=1u l=27u b=0
Xr7  vrefh n6    vss rhigh w=1u l=29.6u b=0
Xr6  n6    vrefl vss rhigh w=1u l=29.6u b=0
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
