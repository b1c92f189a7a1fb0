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

Each integrator is non-inverting on each side (its p-side input drives outp), so x1 = b sum(u - v) and x2 = a2 sum(x1), and the adder takes u and x1 from its own side and x2 crossed.

## Results

The adder and both comparators are drawn (layout/, `make layout`) and every row below simulates them from their Magic extraction; the integrators, the ladder, the clocks, the decoder and the DAC are schematics with estimated wire loads. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. begam, begam_adder and begam_comparator each ended in SIGNOFF PASS in the CI run of 9459264 (below), with signoff/pending empty. The figures come from that run's `signoff run signoff/begam.toml` (extracted core), except where the last column names another command. The datasheet (doc/datasheet.md, `make datasheet`) gives every row with its source, the power of each block and the plots of the model.

| Row | Limit | Figure | Corners | Source and run |
|---|---|---|---|---|
| mean_error | 0.03 FS | 0 FS at -0.5, 0 and +0.5 FS (each mean exactly the input) | tt, slow, fast | extracted core, modulator bench |
| analog_power | 150 uW | 74.9 uW | tt | extracted core, modulator bench |
| idle_mean | 0.01 FS | 0 FS (the loop idles at DN) | tt | extracted core, idle bench |
| startup | 32 clocks | 1 clock | tt, slow, fast | extracted core, startup bench |
| int1_settling | 0.5 % | 0.0047 % worst (slow) | tt, slow, fast | extracted adder as load, int1_step |
| int1_overshoot | 10 % | 0.0032 % worst (fast) | tt, slow, fast | extracted adder as load, int1_step |
| int1_cm_overshoot | 10 % | 0.13 % worst (fast) | tt, slow, fast | the same runs |
| int2_overshoot | 10 % | 4.8, 6.6 and 4.2 % | tt, slow, fast | extracted adder as load, int2_step; the adder's x1 track couples onto x2 when the bench moves x1 inside int2's integrating phase |
| int2_cm_overshoot | 10 % | 0.013 % worst | tt, slow, fast | the same runs |
| adder_overshoot | 10 % | 0.014 %, 0 %, 0.069 % | tt, slow, fast | extracted adder, `signoff sim signoff/begam.toml adder_step --corner tt,slow,fast` |
| threshold_error | 60 mV | 46.5 mV, worst of 80 samples (margin 13.5 mV) | slow, 0 and 85 C | extracted comparators with their first stage, comparator bench (`make mc` runs the same samples) |
| decision_time | 40 ns | 11.57 ns, worst of 80 samples | slow, 0 and 85 C | the same runs |
| comparator_energy (stretch) | 150 fJ | 197 fJ, missed | tt | extracted comparator; its wiring adds about 50 fJ; 193 fJ before the first stage (CI run of dbd34e4) |
| adder_cm_error (own row) | 40 mV | 19.8 to 25.5 mV above VDD/2 | tt, slow, fast | extracted core, modulator bench |
| threshold_error_adder (own row) | 60 mV | 9.4, 12.3 and 13.7 mV | tt, slow, fast | extracted core, comparator_adder bench |
| threshold_error_adder_mismatch (own row) | 60 mV | 44.0 mV, worst of 40 samples (margin 16.0 mV) | fast | the same bench (`make comparator-adder-mc` runs the same samples) |
| threshold_cm_below, threshold_cm_above (own rows) | 40 mV | 48.2 to 62.2 mV below, 41.3 to 48.4 mV above | tt, slow, fast | the same runs |
| threshold_error_memory (own row) | 60 mV | 10.2, 11.1 and 9.2 mV, worst over the codes DD, DN and DU of the clock before | tt, slow, fast | extracted comparators, comparator_memory bench |
| dip_crossings, dip_crossings_adder and their _mismatch rows (own rows) | 0 clocks | 0 in every clock of every run; the lowest dip lies 157 mV above the first stage's threshold over the 80 samples at slow | tt, slow, fast; the samples of threshold_error and threshold_error_adder_mismatch | comparator and comparator_adder benches, begam.dip |
| select_delay, select_delay_hot (own rows) | 40 ns | 7.7, 12.2 and 5.3 ns; 10.2 ns at slow, 85 C | tt, slow, fast; slow at 85 C | extracted comparators, decision bench (ladder, both comparators, decoder and DAC) |
| wrong_selects, undecided_clocks and their _hot rows (own rows) | 0 clocks | 0 | tt, slow, fast; slow at 85 C | the same runs |
| begam_adder (analog) | DRC, LVS, one row | SIGNOFF PASS, adder_overshoot 0.011 % at tt, 10215 um^2 | tt | `signoff run signoff/begam_adder.toml` (adder_alone bench) |
| begam_comparator (analog) | DRC, LVS, one row | SIGNOFF PASS, decision_time 7.73 ns at tt, 1109.2 um^2, the crossed-reference layout fault caught by LVS | tt | `signoff run signoff/begam_comparator.toml` (comparator_alone bench) |
| int1_retention, int2_retention (own rows) | 0.98 | int1 0.986, 0.986, 0.983; int2 0.989, 0.989, 0.987 | tt, slow, fast | extracted adder as load, int1_step and int2_step, a period held with no input |
| int2_gain (own row) | 0.45 to 0.55 | 0.475, 0.478, 0.469 | tt, slow, fast | extracted adder as load, int2_step, its step gain corrected for the share kept (a2 = 1/2) |
| int1_retention_stretch, int2_retention_stretch (own stretch rows) | 0.99 | the same figures, missed | tt, slow, fast | the same runs |
| peak_sndr | 70 dB | 75.8 dB at -2 dBFS | slow | model, parameters from block runs on the extracted core, model_sndr |
| dynamic_range (stretch) | 80 dB | 72.68 dB, missed | slow | the same run; its error budget is in doc/budget.md |
| model_agreement | 0.02 FS | 0 FS at -0.5, 0 and +0.5 FS | tt | model against a 256-clock transistor run of the extracted core, model_agreement |
| decimator_bench, decimator_reset | 0 | 0 failures in 152 words, 0 unknown outputs | one run | RTL in Icarus, decim_bench |
| decimator_setup_slack, hold_slack | 0 ns | 192.8 ns setup (slow), 0.13 ns hold (fast) | kit slow and fast, 5 % derate | routed netlist, stock OpenROAD flow, decim_flow |
| decimator_route | 0 | 0 violations | one run | the same flow |

The three figures of a row are tt, slow and fast in that order. CI on a clean clone of commit c8a4f19 (`HOME=$(mktemp -d) taskset -c 4-7 bash .ci/run`, ../shared beside it) exited 0 in 72.9 minutes on four of the 8 cores, with three tone runs on the other four: all 38 rows of begam met with the same figures as in the CI run of 9459264 (the stretch rows comparator_energy, dynamic_range and both retention stretches missed, as above), all four planted faults of begam and the layout fault of begam_comparator caught, SIGNOFF PASS for begam, begam_adder and begam_comparator, and signoff/pending empty. Of the decks that CI runs, only the phase generator changed since 9459264 (a start time, 0 in every CI deck).

The model takes its parameters from block runs on the netlist under test at the same corner (`make model`): each integrator's leak measured from a period it holds with no input (1.37 % for int1 and 1.10 % for int2 a period at slow), its gain from its step corrected for the share kept, the adder's extracted gains and strobe error, both comparator thresholds, the output limits of the integrators and a noise estimate. In the CI run of dbd34e4 (model_sndr at slow) it peaks at 75.93 dB at -2 dBFS, and its dynamic range, a stretch row, is 72.75 dB. The leaky loop leaves the output at zero for DC inputs under its dead band, 1.78e-4 FS of either sign at slow with the noise on (the same run). The error budget at slow is in doc/budget.md (`make budget`). `make crossings` ran every block bench at five crossings of the ranges, on the schematic of an earlier commit, and every row held (doc/crossings.md); it has not been rerun with the present integrators. Plots of the drawn blocks are in doc/begam_adder.png, doc/begam_comparator.png and doc/begam_core.png.

## CI time

CI (.ci/run) prints the analysis time of every ngspice run. The first table sums them from the CI run of c8a4f19 on a clean clone (empty HOME, ../shared beside it), restricted to four cores of an AMD EPYC (family 23) with three tone runs on the other four. The fault runs are not in the list.

| Bench | Runs | Each run | Seconds a run | CPU minutes |
|---|---|---|---|---|
| comparator_adder | 43 | one transient of 2 + 42 clocks (the nominal at three corners and 40 samples at fast), Gear | 120 | 86.2 |
| comparator | 83 | 7 runs of 7 clocks and 4 of 2 (80 samples at slow, the nominal at tt, slow and fast), Gear | 52 | 72.3 |
| modulator | 9 | 144 clocks | 198 to 304 | 38.1 |
| model_agreement | 15 | three transistor runs of 272 clocks (455 to 490 s each) and their block decks | 126 | 31.6 |
| decision | 4 | a seven-step threshold search of both comparators, then 12 timed clocks (tt, slow, fast, slow at 85 C) | 143 | 9.5 |
| idle | 1 | 272 clocks | 427 | 7.1 |
| startup | 3 | 1 us ramp and 48 clocks | 80 | 4.0 |
| comparator_memory | 3 | ten bisection steps of 13 clocks | 72 | 3.6 |
| int1_step, int2_step, adder_step | 9 | a step sequence | 16 to 46 | 5.0 |
| model_sndr | 4 | four block decks | 40 | 2.7 |
| adder_alone, comparator_alone | 2 | their own configurations | 4 and 11 | 0.3 |
| total | | | | 260.3 |

The same decks took 465.3 CPU minutes in the CI run of 9459264, eight runs at once on the 8 cores with three tone runs beside them: the load alone moves a run's time by up to a factor of two (a modulator run 425 against 198 to 304 s here, a comparator_adder sample 233 against 120 s), so a CPU total is only comparable at the same load. At 260 CPU minutes CI is still over its aim of 160, and on two cores it would take about 130 minutes of ngspice, over the two-hour limit with the build and the faults; the issue on CI time on the decision path takes that up (doc/failures.md, Simulation time, has the settings tried on this decision path).

The second table is the CI run of 3b4a491, on a clean clone restricted to two cores (`taskset -c 0,1 bash .ci/run`, empty HOME), so two runs at once on the same kind of machine, nothing else on it; the fault runs are not in it either.

| Bench | Runs | Each run | Seconds a run | CPU minutes |
|---|---|---|---|---|
| comparator_adder | 43 | one transient of 2 + 42 clocks (the nominal at three corners and 40 samples at fast) | 83 | 59.6 |
| modulator | 9 | 144 clocks | 361 | 54.1 |
| model_agreement | 3 | 272 clocks and five block decks | 853 | 42.6 |
| comparator | 81 | 7 runs of 7 clocks and 4 of 2 (80 samples at slow and the nominal at tt) | 29 | 39.5 |
| idle | 1 | 272 clocks | 557 | 9.3 |
| int1_step, int2_step, adder_step | 9 | a step sequence | 23 to 83 | 8.5 |
| startup | 3 | 1 us ramp and 48 clocks | 102 | 5.1 |
| model_sndr | 1 | five block decks | 199 | 3.3 |
| adder_alone, comparator_alone | 2 | their own configurations | 5 and 11 | 0.3 |
| total | | | | 222.2 |

That run ended with exit 0 in 7774 s (2 h 10 min), 9.6 minutes over CI's two-hour limit: SIGNOFF PASS for begam, begam_adder and begam_comparator, 27 of 27 rows, 4 of 4 faults, signoff/pending empty, and every figure of the begam report the same as in the CI run of a25b0e7 but the four comparator_adder rows, which the one-transient search moved (threshold_error_adder 17.478 to 17.228 mV, threshold_error_adder_mismatch 50.285 to 50.338 mV, threshold_cm_below 48.213 to 48.26 mV, threshold_cm_above 40.22 to 41.32 mV at slow; doc/failures.md, Simulation time). The modulator and agreement runs gave the same codes as in that run.

The CI run of a25b0e7 (eight runs at once on 8 cores, 42.2 minutes) took 270.4 CPU minutes. Load alone moves the figures: the decks that did not change ran 8 to 18 % faster with two runs at once (a modulator run 442 against 361 s, a comparator sample 32 against 29 s), so of the 48 minutes saved, the comparator_adder search in one transient (117 against 83 s a sample) and the start-up deck on trapezoidal integration (204 against 102 s a run) account for 29.5, part of that from the lighter load too (side by side, 17 % and 43 % fewer Newton iterations), and the rest comes from the lighter load. The total is still above the 160 CPU minutes of the aim, and the modulator-level decks (modulator, idle, agreement: 106 CPU minutes) hold it up: looser solver settings took a quarter to a third off their runs but stopped runs at vcm, the stops of design review R3, so they wait for the decision path that holds the DAC until both comparators are valid (doc/failures.md, Simulation time). The agreement's transistor run (629 to 733 s in this run) is still over the 12 CPU minutes that one run may take at -0.5 FS.

## The modulator on a tone

`make tone` runs a coherent 2.5 kHz tone, 4096 clocks after 32 of warm-up, through the whole modulator on transistors with the extracted core, and sets SNDR, SNR, the in-band harmonics and the shares of DU, DN and DD codes beside the noise-off model on the same run's parameters, held to the model's spread over 16 tone phases. ngspice stops a long run now and then while a comparator regenerates: an iteration goes to NaN and, since its OSDI transistors start every retry from the last iterate, the run never leaves it (doc/failures.md, Solver stops at a comparator's regeneration). Every solver setting tried stopped a 4128-clock tone somewhere, so begam.tone runs the record in segments of 64 clocks, each from the node voltages where the one before ended, and runs a stopped segment again from one to three clocks earlier; a 40-clock tone in four segments gave the codes of the same tone in one run. On the decision path (commit ed3e03b, trapezoidal integration at reltol 3e-3, one core each, about 2 h 10 min with CI on the machine), with each restart listed in doc/tone.md (`make tone-doc`):

| Tone | SNDR, transistors | SNDR, model (spread over 16 phases) | SNR, transistors | DU, DN, DD shares, transistors | segments run again |
|---|---|---|---|---|---|
| tt, -3 dBFS | 76.51 dB | 77.80 dB (74.41 to 79.00) | 82.63 dB | 24.95, 50.10, 24.95 % | 5 of 65 |
| fast, -3 dBFS | 70.48 dB | 50.84 dB (50.10 to 56.43) | 78.25 dB | 24.44, 51.12, 24.44 % | 10 of 65 (11 restarts) |
| slow, -3 dBFS | 78.43 dB | 77.39 dB (74.60 to 81.01) | 87.49 dB | 25.32, 49.37, 25.32 % | 6 of 65 (7 restarts) |

At tt every figure lies within the model's spread. At slow SNDR and SNR lie within it and the code shares just outside it, with fewer DN codes than the model (49.37 against 49.51 to 50.59 %), as in the tones of 4eb9444; they are listed as misses. At fast the code shares lie within it and the transistors beat the model by 14 to 20 dB in SNDR: the model at fast clips x1 and x2 at 0.36 FS, below their normal swing (the review of the landed design, R19; the issue on the noise estimate and output limits at fast), so the fast SNDR and SNR stand as misses of the model, not of the circuit. The planted wrong models behave as in the earlier tones (below). Before the decision path, the three tones of commit 4eb9444 ran whole in one run each:

| Tone | SNDR, transistors | SNDR, model (spread over 16 phases) | SNR, transistors | DU, DN, DD shares, transistors | DN share, model spread |
|---|---|---|---|---|---|
| slow, -3 dBFS | 76.73 dB | 77.83 dB (74.69 to 81.02) | 81.52 dB | 25.44, 49.12, 25.44 % | 49.17 to 50.78 % |
| tt, -3 dBFS | 76.25 dB | 77.77 dB (74.59 to 79.10) | 78.82 dB, 1.1 dB under the spread | 25.29, 49.41, 25.29 % | 49.85 to 50.49 % |
| slow, -20 dBFS | 59.31 dB | 62.67 dB (56.98 to 65.56) | 63.27 dB | 20.07, 59.86, 20.07 % | 59.96 to 63.04 % |

SNDR lies within the model's spread at all three; the code shares lie just outside it at all three, each with fewer DN codes than the model, and are listed as misses. Over 64 phases the model's spread covers every transistor figure, and at tt the model's thresholds lie 4 mV wider than those through the real adder (doc/failures.md, The tone beside the model). A halved upper threshold lands outside the 16-phase spread in all three shares at each tone; a doubled int2 leak lands inside it, so the tone cannot tell that fault, and int2_retention measures the leak instead. At that commit the DAC still started each p2 on the previous clock's code when a comparator at slow decided after p2 rose; the decoder now selects only once both comparators are valid (decision bench, rows select_delay and wrong_selects).

## Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project. Every one was caught in the CI run of 9459264 (above), by the row named here with its figure from that run.

| Fault | Slip | Caught by |
|---|---|---|
| int1_reset_gates_swapped | int1's virtual-ground reset gates on the wrong phases | int1_overshoot (279 to 378 %: its step moves under 0.001 FS, so the retention rows have no value) |
| int1_integrating_cap_halved | int1's integrating capacitors drawn at 8 Cu | peak_sndr (33.0 dB at slow) |
| int2_integrating_cap_halved | int2's integrating capacitors drawn at 2 Cu | int2_gain (own row): int2_step's corrected step gain 0.905 to 0.931 at the three corners, against 0.45 to 0.55; peak_sndr had not caught it in the CI run of ec79d14 (its model peaked at 72.6 dB at -4 dBFS at slow) |
| sinc3_comb_double_delay | the decimator's second comb two samples deep | decimator_bench |
| reference_gates_crossed | the comparator's reference gate tracks crossed in the layout | LVS of begam_comparator |

## Set-up

The project needs the sign-off tool `signoff`, which is its sign-off: only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45, the IHP SG13G2 kit under PDK_ROOT, Magic, netgen and KLayout with its Python module (in PYTHON_EXE), Icarus Verilog, Yosys with its slang front end, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and Python 3.11 or newer with NumPy and pytest. `make datasheet` also needs matplotlib (`python3 -m pip install matplotlib`). CI (.ci/run) installs what is missing of these, apt packages included, except signoff, the kit and the OpenROAD flow.

On a fresh clone the two commands below work in either order; every transistor target first draws and extracts the core (`make layout`, about 10 s) if build/extracted is missing.

```
make typ     # the whole modulator on transistors at typical, one run per input level
make test    # the project's own tests
```

Each target that runs for more than a minute prints a line as each of its ngspice runs ends (scripts/watch.py beside signoff sim, which prints its figures when its last run is done). The times are wall-clock on 8 cores, estimated from the CPU time of the same runs in the CI run of ec79d14 (eight at once), unless the row names another run.

| Target | What it runs | Time |
|---|---|---|
| `make test` | the project's own tests (pytest) | about 25 s (22 s in CI) |
| `make typ` | the modulator bench at tt, three input levels at once | about 6 min (5 min 45 s on a fresh clone of dbd34e4 with three other runs on the machine, then `make test` passed in 23 s) |
| `make corners` | the modulator bench at tt, slow and fast, one corner after another | about 30 min |
| `make idle`, `make startup` | the idle bench at tt; the start-up bench at each corner | 13 min; 8 min |
| `make steps`, `make comparator`, `make blocks` | the step benches; the comparator benches (comparator at slow, comparator_adder, decision and comparator_memory at each corner); the clock and DAC benches at their corners | about 6, 30 and 2 min |
| `make mc` | the comparator's 40 mismatch samples at slow, 0 and 85 C | about 7 min (82 runs of about 37 s of one core) |
| `make comparator-adder-mc` | the quantizer through the real adder, 40 mismatch samples at fast, three cores, outside CI | about 25 min (41 runs of about 100 s of one core on the machine of the CI run below, with eight runs at once) |
| `make int1-mc` | int1_step on 40 fixed-seed mismatch samples at slow, for int1's residual offset | about 6 min (not timed here; 40 runs of about 1 CPU minute) |
| `make layout` | draws the adder and the comparator with Magic, matches and extracts them | about 10 s |
| `make model` | block runs at a corner (CORNER=slow by default), written to build/model/CORNER/begam_params.svh | about 4 min |
| `make sndr` | a coherent 2.5 kHz tone through that model, SNDR from a Hann-windowed FFT; makes the parameter file only if a cell, netlist, bench or begam/params.py is newer | under a minute with the file |
| `make tone` | a coherent 2.5 kHz tone, 4096 clocks, through the whole modulator on transistors at CORNER (slow) and LEVEL (-3 dBFS), in segments of 64 clocks, then the noise-off model on the same run's parameters beside it; one core, outside CI | about 2 h of transient at tt and fast with four runs on the machine (commit ed3e03b), a little over 2 min a segment; then 3 min of block runs for the model |
| `make tone-doc` | doc/tone.md from every run folder of make tone in build/tone | seconds |
| `make budget` | the error budget at slow, doc/budget.md | not timed here |
| `make decim` | the decimator's Icarus testbench, then its stock OpenROAD flow | not timed here |
| `make datasheet` | doc/datasheet.md and its plots, from the last `signoff run signoff/begam.toml`; checks its inputs before any run | not timed here; make model and a power run |
| `make crossings` | the block benches at the crossings of the ranges, outside CI | not timed here |

CI (.ci/run) runs `make test` and `make layout`, then `signoff run` on every configuration in signoff/, prints signoff/pending and the analysis CPU time of every ngspice run.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE |
| layout/ | Magic Tcl scripts of the drawn blocks, and the GDS step for rhigh's layers |
| netlist/ | begam_quantizer and begam_modulator |
| benches/ | ngspice decks |
| begam/ | Python product code: the ideal loop, bench figures, SNDR, model parameters, budget, datasheet |
| model/ | the real-number model of the loop and its driver, in SystemVerilog |
| rtl/, tb/ | the sinc3 decimator and its self-checking testbench |
| flow/ | the decimator's OpenROAD flow settings, constraints and timing script |
| signoff/ | the configurations, the locked limits copy and the pending list |
| tests/ | pytest, its synthetic bench waveforms, cases/ and faults/ |
| doc/ | datasheet, budget, design review table, failure notes, crossing runs, plots |
| crossings/, scripts/ | the crossing configuration and its runner, the layout plot script |
