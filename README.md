# begam

begam is the audio and sensor ADC front end of a microcontroller family on IHP SG13G2. It is a second-order, feedforward, 1.5-bit switched-capacitor delta-sigma modulator sampling at 2.56 MHz with OSR 64 (20 kHz band), running from one 1.14 to 1.32 V supply at 0 to 85 C. Both integrators and the analog adder are CMOS inverters with offset-storage auto-zero. The feedforward sum is formed by a quarter-size auto-zeroed inverter adder that resets its integrating capacitor on p2r and sums the feedforward charges on p1. A sinc3 filter will decimate the three-level output by 64.

```
 inp/inn --+--> [int1  b=1/2] --x1--+--> [int2  a2=1/2] --x2--+
           |        ^               | f1                      | f2
           |        |               v                         v
           +---------------f0--> [adder  g=1/3, Ci reset] --> [2x StrongARM + SR] --> DU DN DD --> sinc3 /64
                    |                                         ^ ladder +-VDD/6
                    +---------- [three-level DAC: VDD VCM GND] <--+
```

Each integrator is non-inverting on each side (its p-side input drives outp), so x1 = b sum(u - v) and x2 = a2 sum(x1), and the adder takes u and x1 from its own side and x2 crossed.

## Results

Every figure below comes from the schematic (no block is drawn yet), with the command that made it. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; the rows that are not met, or not built, stand in signoff/pending, which CI prints.

RESULTS_TABLE

## Set-up

The project needs the sign-off tool `signoff`, ngspice 45, the IHP SG13G2 kit under PDK_ROOT, and Python 3 with NumPy and pytest. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off.

```
make typ     # the whole modulator on transistors at typical, one run per input level
make test    # the project's own tests
```

`make corners` runs the modulator at tt, slow and fast, `make idle`, `make startup`, `make steps` and `make comparator` run the other benches, and `make blocks` the clock and DAC benches. CI (.ci/run) runs `make test` and then `signoff run` on every configuration in signoff/, prints signoff/pending and the analysis CPU time of every bench run.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE |
| netlist/ | begam_quantizer and begam_modulator |
| benches/ | ngspice decks |
| begam/ | Python product code: the ideal loop, the figures taken from bench waveforms |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | pytest, cases/, fixtures/, faults/ |
| doc/ | design review table, failure notes |
