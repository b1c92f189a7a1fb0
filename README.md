# begam

begam is the audio and sensor ADC front end of a microcontroller family on IHP SG13G2. It is a second-order, feedforward, 1.5-bit switched-capacitor delta-sigma modulator sampling at 2.56 MHz with OSR 64 (20 kHz band), running from one 1.14 to 1.32 V supply at 0 to 85 C. Both integrators and the analog adder are CMOS inverters with offset-storage auto-zero. The feedforward sum is formed by a quarter-size auto-zeroed inverter adder that resets its integrating capacitor on p2r and sums the feedforward charges on p1. A sinc3 filter decimates the three-level output by 64.

```
 inp/inn --+--> [int1  b=1/2] --x1--+--> [int2  a2=1/2] --x2--+
           |        ^               | f1                      | f2
           |        |               v                         v
           +---------------f0--> [adder  g=1/3, Ci reset] --> [2x StrongARM + SR] --> DU DN DD --> sinc3 /64
                    |                                         ^ ladder +-VDD/6
                    +---------- [three-level DAC: VDD VCM GND] <--+
```

## Results

No figure is signed off yet. The table says what exists and what each row still needs; every unmet row also stands in signoff/pending, which CI prints.

| Row | Limit | Figure | State |
|---|---|---|---|
| mean_error | 0.03 FS | none | pending: int2, comparator and ladder cells not built |
| idle_mean | 0.01 FS | none | pending: idle deck and the modulator's missing cells |
| analog_power | 150 uW | none | pending: the modulator deck cannot run yet |
| startup | 32 clocks | none | pending: startup deck |
| threshold_error, decision_time, comparator_energy | 60 mV, 40 ns, 150 fJ | none | pending: comparator, ladder and their deck |
| int1_settling, int1_overshoot, int1_cm_overshoot | 0.5 %, 10 %, 10 % | none | pending: begam_int1 written but not simulated, int1_step deck missing |
| int2_overshoot, int2_cm_overshoot, adder_overshoot | 10 % | none | pending: begam_int2 and both step decks missing, begam_adder not simulated |
| model and decimator rows | | none | pending: model, decimator and flow come later |

The ideal loop equations (begam/loop.py) convert -0.5, 0 and +0.5 FS to a mean within 0.01 FS over 960 clocks (`make test`, no transistors).

## Set-up

The project needs the sign-off tool `signoff`, ngspice, the IHP SG13G2 kit under PDK_ROOT, Python 3 with NumPy and pytest. Only a run whose last line is SIGNOFF PASS is signed off.

```
make typ     # the whole modulator on transistors at typical, one run per input level
make test    # the project's own tests
```

`make corners` runs the modulator at tt, slow and fast. CI (.ci/run) runs `make test` and then `signoff run` on every configuration in signoff/.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE |
| netlist/ | begam_quantizer and begam_modulator |
| benches/ | ngspice decks |
| begam/ | Python product code |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | pytest, cases/, fixtures/, faults/ |
| doc/ | design review table, failure notes |
