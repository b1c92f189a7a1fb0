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

| Row | Limit | Figure (schematic) | Corners | Run |
|---|---|---|---|---|
| mean_error | 0.03 FS | 0 FS at -0.5, 0 and +0.5 FS (each mean exactly the input) | tt, slow, fast | `signoff sim signoff/begam.toml modulator --corner tt` (and slow, fast) |
| analog_power | 150 uW | 74.6 uW | tt | the same modulator runs |
| idle_mean | 0.01 FS | 0 FS (the loop idles at DN, x1 = 0 at both window edges) | tt | `signoff sim signoff/begam.toml idle --corner tt` |
| startup | 32 clocks | 1 clock | tt, slow, fast | `signoff sim signoff/begam.toml startup --corner tt` (and slow, fast) |
| int1_settling | 0.5 % | 0.003 %, 0.110 %, 0.006 % | tt, slow, fast | `signoff sim signoff/begam.toml int1_step --corner tt` (and slow, fast) |
| int1_overshoot | 10 % | 0.011 %, 0.002 %, 0.015 % | tt, slow, fast | the same int1_step runs |
| int1_cm_overshoot | 10 % | 0.49 %, 0.35 %, 0.57 % | tt, slow, fast | the same int1_step runs |
| int2_overshoot | 10 % | 0.002 %, 0.001 %, 0.013 % | tt, slow, fast | `signoff sim signoff/begam.toml int2_step --corner tt` (and slow, fast) |
| int2_cm_overshoot | 10 % | 0.006 %, 0.007 %, 0.018 % | tt, slow, fast | the same int2_step runs |
| adder_overshoot | 10 % | 0.015 %, 0.003 %, 0.095 % | tt, slow, fast | `signoff sim signoff/begam.toml adder_step --corner tt` (and slow, fast) |
| threshold_error | 60 mV | 35.6 mV, worst of 80 samples | slow, 0 and 85 C, 40 samples | `signoff sim signoff/begam.toml comparator --corner slow --samples 40` |
| decision_time | 40 ns | 4.83 ns, worst of 80 samples | slow, 0 and 85 C, 40 samples | the same comparator runs |
| comparator_energy (stretch) | 150 fJ | 144 fJ | tt | `signoff sim signoff/begam.toml comparator --corner tt` |
| adder_cm_error (own row) | 40 mV | 18.0 mV, 17.0 mV, 19.0 mV (the common mode sits 14 to 19 mV above VDD/2) | tt, slow, fast | the modulator runs |
| peak_sndr, model_agreement | | none: the model is not built yet | | pending |
| dynamic_range (stretch) | 80 dB | none: the model is not built yet | | printed as not measured, gates nothing |
| decimator rows | | none: the decimator is not built yet | | pending |

The three columns of a row are tt, slow and fast in that order. `signoff run signoff/begam.toml` in CI gave the same figures (its spec/table.md); it took 18 minutes on 8 cores, with each modulator run at about 6.5 CPU minutes and the idle run at 9. The rows ask for the extracted core where the specification says so; no block is drawn yet, so every figure here is from the schematic with estimated wire loads, and the layouts stand in signoff/pending. The adder's gains sit about 10 % under their nominal values and int1's b at 0.48 (adder_step and int1_step print them), because the inverters give about 32 dB; the model will carry these measured gains.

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
