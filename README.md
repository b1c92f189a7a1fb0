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

The adder and both comparators are drawn (layout/, `make layout`) and every row below simulates them from their Magic extraction; the integrators, the ladder, the clocks, the decoder and the DAC are schematics with estimated wire loads. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. begam, begam_adder and begam_comparator each ended in SIGNOFF PASS in the CI run of 0ae33ae (CI time, below), with signoff/pending empty. The figures come from that run's `signoff run signoff/begam.toml` (extracted core), except where the last column names another command. The datasheet (doc/datasheet.md, `make datasheet`) gives every row with its source, the power of each block and the plots of the model.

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
| decision_time | 40 ns | 11.50 ns, worst of 80 samples | slow, 0 and 85 C | the same runs |
| comparator_energy (stretch) | 150 fJ | 197 fJ, missed | tt | extracted comparator; its wiring adds about 50 fJ; 193 fJ before the first stage (CI run of dbd34e4) |
| adder_cm_error (own row) | 40 mV | 19.8 to 25.5 mV above VDD/2 | tt, slow, fast | extracted core, modulator bench |
| threshold_error_adder (own row) | 60 mV | 9.4, 12.3 and 13.7 mV | tt, slow, fast | extracted core, comparator_adder bench |
| threshold_error_adder_mismatch (own row) | 60 mV | 45.2 mV, worst of 40 samples (margin 14.8 mV) | fast | the same bench (`make comparator-adder-mc` runs the same samples) |
| threshold_cm_below, threshold_cm_above (own rows) | 40 mV | 48.3 to 61.9 mV below, 41.5 to 48.4 mV above | tt, slow, fast | the same runs |
| threshold_error_memory (own row) | 60 mV | 10.2, 11.1 and 9.2 mV, worst over the codes DD, DN and DU of the clock before | tt, slow, fast | extracted comparators, comparator_memory bench |
| dip_crossings, dip_crossings_adder and their _mismatch rows (own rows) | 0 clocks | 0 in every clock of every run; the lowest dip lies 157 mV above the first stage's threshold over the 80 samples at slow | tt, slow, fast; the samples of threshold_error and threshold_error_adder_mismatch | comparator and comparator_adder benches, begam.dip |
| select_delay, select_delay_hot (own rows) | 40 ns | 7.7, 12.2 and 5.3 ns; 10.2 ns at slow, 85 C | tt, slow, fast; slow at 85 C | extracted comparators, decision bench (ladder, both comparators, decoder and DAC) |
| wrong_selects, undecided_clocks and their _hot rows (own rows) | 0 clocks | 0 | tt, slow, fast; slow at 85 C | the same runs |
| begam_adder (analog) | DRC, LVS, one row | SIGNOFF PASS, adder_overshoot 0.011 % at tt, 10215 um^2 | tt | `signoff run signoff/begam_adder.toml` (adder_alone bench) |
| begam_comparator (analog) | DRC, LVS, one row | SIGNOFF PASS, decision_time 7.73 ns at tt, 1109.2 um^2, the crossed-reference layout fault caught by LVS | tt | `signoff run signoff/begam_comparator.toml` (comparator_alone bench) |
| int1_retention, int2_retention (own rows) | 0.98 | int1 0.986, 0.986, 0.983; int2 0.989, 0.989, 0.987 | tt, slow, fast | extracted adder as load, int1_step and int2_step, a period held with no input |
| int2_gain (own row) | 0.45 to 0.55 | 0.475, 0.478, 0.469 | tt, slow, fast | extracted adder as load, int2_step, its step gain corrected for the share kept (a2 = 1/2) |
| int1_retention_stretch, int2_retention_stretch (own stretch rows) | 0.99 | the same figures, missed | tt, slow, fast | the same runs |
| peak_sndr | 70 dB | 75.5 dB at -2 dBFS | slow | model, parameters from block runs on the extracted core, model_sndr |
| dynamic_range (stretch) | 80 dB | 71.89 dB, missed | slow | the same run; its error budget is in doc/budget.md |
| model_agreement | 0.02 FS | 0 FS at -0.5, 0 and +0.5 FS | tt | model against a 256-clock transistor run of the extracted core, model_agreement |
| decimator_bench, decimator_reset | 0 | 0 failures in 152 words, 0 unknown outputs | one run | RTL in Icarus, decim_bench |
| decimator_setup_slack, hold_slack | 0 ns | 192.8 ns setup (slow), 0.13 ns hold (fast) | kit slow and fast, 5 % derate | routed netlist, stock OpenROAD flow, decim_flow |
| decimator_route | 0 | 0 violations | one run | the same flow |

The three figures of a row are tt, slow and fast in that order. CI on a clean clone of commit 0ae33ae (two cores, nothing else on the machine; CI time, below) exited 0: all 38 rows of begam met (the stretch rows comparator_energy, dynamic_range and both retention stretches missed, as above), all four planted faults of begam and the layout fault of begam_comparator caught, SIGNOFF PASS for begam, begam_adder and begam_comparator, and signoff/pending empty. Against the CI run of c8a4f19 only the rows of the quantizer decks and the model moved, by their looser tolerance (doc/failures.md, Simulation time): decision_time 11.57 to 11.50 ns, threshold_error_adder_mismatch 44.04 to 45.21 mV, threshold_error_adder 13.69 to 13.67 mV, threshold_cm_above 41.35 to 41.49 mV, threshold_cm_below 48.23 to 48.27 mV, comparator_energy 197.0 to 196.5 fJ, and the model's peak_sndr 75.80 to 75.48 dB and dynamic_range 72.68 to 71.89 dB at slow, whose parameters take the comparator bench's thresholds (the lower one at slow moved one 1 mV step); every other figure is the same.

The model takes its parameters from block runs on the netlist under test at the same corner (`make model`): each integrator's leak measured from a period it holds with no input (1.37 % for int1 and 1.10 % for int2 a period at slow), its gain from its step corrected for the share kept, the adder's extracted gains and strobe error, both comparator thresholds, the output limits of the integrators and a noise estimate. In the CI run of dbd34e4 (model_sndr at slow) it peaks at 75.93 dB at -2 dBFS, and its dynamic range, a stretch row, is 72.75 dB. The leaky loop leaves the output at zero for DC inputs under its dead band, 1.78e-4 FS of either sign at slow with the noise on (the same run). The error budget at slow is in doc/budget.md (`make budget`). `make crossings` ran every block bench at five crossings of the ranges, on the schematic of an earlier commit, and every row held (doc/crossings.md); it has not been rerun with the present integrators. Plots of the drawn blocks are in doc/begam_adder.png, doc/begam_comparator.png and doc/begam_core.png.

## CI time

CI (.ci/run) prints the analysis time of every ngspice run, and `python3 scripts/cpu_table.py ci.log` sums them by bench into the table below. It comes from the CI run of 0ae33ae on a clean clone restricted to two cores with nothing else on the machine (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, ../shared beside it, an AMD EPYC of family 23), which ended with exit 0 in 2 h 8 min (09:14 to 11:22), 8 minutes over CI's two-hour limit, with SIGNOFF PASS for begam, begam_adder and begam_comparator, 4 of 4 faults and the layout fault caught and signoff/pending empty; the fault runs are not in the table.

| Bench | Decks with a transient | Seconds a deck | Longest run (s) | CPU minutes |
|---|---|---|---|---|
| comparator_adder | 43 | 88 to 121 | 121 | 72.6 |
| comparator | 83 | 34 to 56 | 56 | 60.1 |
| modulator | 9 | 176 to 268 | 268 | 33.7 |
| model_agreement | 7 | 14 to 509 | 509 | 26.2 |
| decision | 4 | 142 to 174 | 174 | 10.8 |
| idle | 1 | 440 | 440 | 7.3 |
| startup | 3 | 77 to 110 | 110 | 4.6 |
| comparator_memory | 3 | 81 to 88 | 88 | 4.2 |
| int1_step | 3 | 55 to 66 | 66 | 3.1 |
| model_sndr | 4 | 15 to 53 | 151 | 2.5 |
| int2_step | 3 | 39 to 48 | 48 | 2.2 |
| adder_step | 3 | 16 to 20 | 20 | 0.9 |
| begam_comparator: comparator_alone | 1 | 14 | 14 | 0.2 |
| begam_adder: adder_alone | 1 | 4 | 4 | 0.1 |
| total | | | | 228.5 |

The total is 228.5 CPU minutes against the aim of 160, and no run took over 12: the longest is the agreement at -0.5 FS, whose command also made the block runs for all three levels (509 s of transistor run and 135 s of block runs, 10.7 CPU minutes; the table counts the block runs apart). The quantizer decks hold it up: comparator_adder and comparator take 133 of the 228 minutes on Gear, which they run against the solver stops, where trapezoidal integration took 83 and 29 s a run in the two-core CI run of 3b4a491 against 88 to 121 and 34 to 56 s here; a command bench that runs them on trapezoidal integration and again on Gear only where a run stops is the next step (doc/failures.md, Simulation time). The settings tried on the way, and how each moved the figures, are in doc/failures.md (Simulation time), with the runs of earlier commits.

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

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project. Every one was caught in the CI run of 0ae33ae (CI time, above), by the row named here with its figure from that run.

| Fault | Slip | Caught by |
|---|---|---|
| int1_reset_gates_swapped | int1's virtual-ground reset gates on the wrong phases | int1_overshoot (279 to 378 %: its step moves under 0.001 FS, so the retention rows have no value) |
| int1_integrating_cap_halved | int1's integrating capacitors drawn at 8 Cu | peak_sndr (33.1 dB at slow) |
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
