# Design failures

Each note gives what failed, the cause and the fix, with the run that showed it.

## int1 settled too slowly at slow

The first resized int1 (inverter n 0.7u/1u, p 2u/1u) left 3.8 % of its step after 170 ns at slow (`signoff sim signoff/begam.toml int1_step --corner slow`). The loop time constant was 45 ns, because the load is CI1 in series with CS1 and both common-mode caps, plus int2 and the adder, at a feedback factor of about 0.5. We doubled the inverter (n 1.4u/1u, p 4u/1u) and the offset capacitor (4 Cu), which gives 0.11 % at slow.

## Inverter gain stays near 32 dB

Through its offset capacitor the inverter gives 30 to 32 dB at every corner, for L from 0.5u to 3u (a sweep of six sizes at tt, slow and fast). Longer channels raise the intrinsic gain a little but add gate and Miller capacitance against the offset capacitor. We kept L = 1u. int1_step measures b = 0.48 instead of 0.5, int2_step a2 = 0.47 instead of 0.5, and adder_step puts the sum about 10 % under nominal. These gains go into the model rather than being trimmed in the capacitors.

## The loop's x1 path had the wrong sign

In the first drafts int1's p-side input drove its n output, so x1 entered the adder inverted and the loop had NTF poles at 1 +- j. We renamed the outputs so that int1 and int2 are non-inverting on each side. int1_step and int2_step print gain_sign = 1, and adder_step prints +1 for each branch.

## The operating point failed with every phase low

With every phase low, the integrators' plates and gates are held only by off switches, and ngspice's gmin and source stepping both failed. The benches now put a 100 GOhm shunt on every node (`.option rshunt=1e11`, 6 pA at mid-rail, 6 uV over a phase on the offset capacitor) and start the floating integrator plates at VCM with `.ic`. adder_step and startup start from zero with `uic`.

## Outputs released on the edge where the next stage samples

int2 opened its integrating capacitor on the p1 edge on which the adder's x2 switches open, so x2 jumped by about 0.2 V while the adder still looked at it (about 1 % of the sum). int1 did the same on the p2 edge, where int2 and the adder sample x1. Each integrator now keeps its integrating capacitor on the output until its own auto-zero phase begins (int1 until p1d rises, int2 until p2d rises; see Integrators lost state at the reset).

## Integrators lost state at the reset

With no input and the DAC at DN, int1 kept 0.963 of its state a period and int2 0.939 at slow (`signoff sim signoff/begam.toml int1_step --corner slow`, and int2_step, read from the two hold clocks after each step). The model had taken its leaks as gain ratios (3.2 % and 3.1 %) and so showed 73.2 dB where these holds give about 70 dB. Two causes were found. Each integrating capacitor rejoined its output on the undelayed phase (p1 for int1, p2 for int2), 1.5 ns before the xp reset opened on the delayed one, so CI shared its charge with the output while xp was still held at VCM. And at every reset each capacitor on xp gives up its virtual-ground charge, which costs about (CS + 2 Cm + Cc in series with the gate) / (CI Ae) a period, where Ae is the inverter's gain through Cc.

Each integrator's bench now prints its retention and its step gain corrected for it, and the rows int1_retention and int2_retention hold them at 0.98 or more at every corner, with 0.99 as a stretch. Attempts at slow, retention of int1 and int2 (each run `signoff sim signoff/begam.toml int1_step --corner slow` and int2_step on a patched copy):

| Attempt | int1 | int2 |
|---|---|---|
| landed cells | 0.963 | 0.939 |
| 1. CI output switch on p1d and p2d | 0.978 | 0.978 |
| 2. and Cm halved (1.5 Cu and 0.5 Cu) | 0.983 | 0.986 |
| 2b. and Cc doubled instead (8 Cu and 4 Cu) | 0.982 | 0.983 |
| 2c. inverters at L = 2u, W doubled | 0.972 | 0.968 |
| 3. CI switch on the delayed phase, Cm halved and Cc doubled (kept) | 0.986 | 0.989 |
| 3b. and int1's Cm at 1 Cu | 0.988 | 0.989 |
| 3c. and Cc at 12 Cu and 6 Cu | 0.987 | 0.990 |

Attempt 3 gives 0.986, 0.986 and 0.983 (int1) and 0.989, 0.989 and 0.987 (int2) at tt, slow and fast, so the 0.98 rows are met and the 0.99 stretch rows are missed. The remaining loss is mostly CS itself: with about 34 dB through Cc, CS1/(CI1 Ae) alone is about 1 %. More gain needs a cascode or a second stage, which is an architecture change. Smaller Cm weakens the common-mode loop (16/19 a clock in int1, 4/5 in int2), and the start-up row still reads 1 clock at every corner.

The first CI run with the retention rows (clean clone of 8e9f219, `bash .ci/run` with an empty HOME) met every row but failed the faults check: with int1's reset gates swapped, the step left a state of 0.0002 FS, the post of int1_step stopped on "too small to read a retention from", and so int1_overshoot had no value instead of failing. The post now prints the step and common-mode figures whatever the hold, and leaves out only the hold figures when the state is too small (a test holds it to that); on the saved waveform of that fault at tt it reads an overshoot of 319 %, and the retention rows have no value and fail.

## Common mode started far from VCM

With the integrating capacitor on the output at the operating point, int1's output common mode started at 1.08 V and closed on VCM by the common-mode factor of 16/22 a clock, so the common-mode step in int1_step was buried in the drift. The `.ic` above fixes the start. The common-mode step is also read against a quiet clock, because the adder's sampling kicks int1's common mode by a few mV every clock.

## Comparator kickback moves the held sum

The held adder output moves by 4 to 7 % of its step between the strobe and p2r, 1 to 5 ns after the comparators' clock rises, while they are still deciding (`signoff sim signoff/begam.toml adder_step`, hold_error_pct). The decision is taken on a sum already moved by the kickback, so the effective thresholds move. This is open; the comparator bench drives its inputs through 20 kOhm and 50 fF to stand for the adder.

## Simulation time

The first modulator run took about 4.7 s of CPU a clock (reltol 1e-4, Gear, 1 ns maximum step), so the 272-clock idle run would take over 20 minutes. An 8-clock start-up run took 47 s that way and 13.5 s with reltol 1e-3, trapezoidal integration and a 10 ns maximum step, with the same common-mode readings to 0.1 mV. Trapezoidal integration then stopped the modulator at +0.5 FS (tt) and at -0.5 and 0 FS (fast) with "timestep too small", so every deck now runs Gear at reltol 1e-3 with vntol 1e-5 (signoff/begam.toml), and the long decks use a 10 ns maximum step. int1_step at slow gave 0.110 % at these settings against 0.111 % at reltol 1e-4. In CI a modulator run takes about 6.5 CPU minutes and the idle run 9.

At reltol 1e-3 the modulator deck stopped with "timestep too small" at vcm on a p2 edge: once on the schematic at the crossing of typical transistors with best-case passives (make crossings), and in three of nine runs once the core was extracted (fast at -0.5 and +0.5 FS, slow at +0.5 FS). At reltol 1e-4 each of these ran and met every row, so the modulator and idle decks set reltol 1e-4 for themselves, at about 10 to 12 CPU minutes a modulator run. They have since moved to trapezoidal integration at reltol 1e-3 (below).

The landed CI run of f9c7e65 ended with exit 1 after 52 minutes, although all three configurations gave SIGNOFF PASS. The list of analysis times at the end of .ci/run read each run.log with `grep | awk` under `set -o pipefail`, and the .noise and .dc runs inside the model's command benches print no analysis time, so grep's exit status 1 stopped the script. The list now reads the time with awk alone, which prints nothing and succeeds on such a log.

The same run took 52 minutes against the 30-minute aim, for four reasons: the modulator, idle and agreement decks ran Gear at reltol 1e-4 (10 to 20 CPU minutes each); the agreement and model benches ran their block decks side by side in threads, so a command bench that signoff counts as one job took up to five cores; the comparator searched each threshold in nine bisection steps; and signoff starts the agreement runs late, since it dispatches benches in the order of the specification's rows. The modulator-level decks now run trapezoidal integration at reltol 1e-3, which gave the same means and agreement codes as Gear at 1e-4 on every one of their 13 runs, the command benches run their decks one after another, and the comparator and comparator_adder searches take seven steps. CI on a clean clone of 9416934 then passed in 27.5 minutes (161 CPU minutes), with the agreement runs dispatched 15 minutes in, after the 80 comparator samples (76 CPU minutes). The comparator deck now runs at reltol 2e-4, still first order, which took 37 s a sample against 56 s and moved no threshold by more than one bisection step; CI on a clean clone of b2ac1d0 passed in 23.3 minutes (131 CPU minutes).

With the integrators that keep their state (Integrators lost state at the reset), trapezoidal integration at reltol 1e-3 stopped all three fast modulator runs and the +0.5 FS agreement run at tt with "timestep too small" at vcm (`signoff sim signoff/begam.toml modulator --corner fast`, model_agreement at tt). Each stop fell 172 to 175 ns into its clock, 0.5 to 3 ns after the p1d edge, while the comparators evaluated and int1's bottom plates floated with every DAC switch off. On copies of the fast +0.5 FS run folder, 8 to 12 us long, Gear at reltol 1e-3 and 1e-4, trtol 1 with either method, trtol 3 and a 1 GOhm rshunt ran past the stop, and gmin 1e-10 did not. Whole runs then moved the stop again: Gear at 1e-3 stopped at +0.5 FS (30.3 us), the 1 GOhm rshunt at 0 and +0.5 FS, and trtol 1, which ran the three fast runs, the idle run and the three agreement runs, stopped slow at -0.5 FS at 12.29 us.

A run that saved every node up to that stop showed the cause. Both comparators were regenerating, and the last steps grew from 0.19 to 0.52 ns while their latch nodes moved by 0.2 V a step. ngspice's truncation error check allows each capacitor an error of reltol times the larger of its charge and chgtol, and chgtol defaults to 10 fC, so the check never limited a step on the comparators' nodes of a few fF, nor on the extracted core's wiring. With chgtol at 0.1 fC and the default trtol, trapezoidal integration ran the three fast runs and slow at -0.5 FS whole (5 to 7 CPU minutes each, with eight runs sharing the machine). The modulator, idle and agreement decks now set chgtol 1e-16. The same setting then ran a coherent 2.5 kHz tone at -3 dBFS at slow whole, 2048 clocks after 16 of warm-up on the extracted core (6290 s of analysis on one core, a copy of the slow modulator run folder with sine inputs, outside CI), where every earlier tone run had stopped.

The CI run of ec79d14 took 69.4 minutes, 259 CPU minutes of them the 40 comparator_adder samples at fast (reltol 1e-4, first order). At reltol 2e-4 the threshold error of the nominal and six samples at fast moved by at most 0.02 mV (48.746 against 48.763 mV the worst, `signoff sim signoff/begam.toml comparator_adder --corner fast --samples 6 -j 2` at each tolerance), and the nominal took 192 s at 2e-4 and 185 s at 2e-4 on KLU against 266 s at 1e-4, run side by side; the deck now runs at 2e-4 on KLU. The tone deck runs on KLU too: 48 clocks at slow -3 dBFS gave the same codes as Sparse 1.3 in 127 s against 136 s.

CI on a clean clone of 3091873 took 292 CPU minutes of ngspice analysis against the 160 that fill its 30-minute aim, 135 of them the 40 comparator_adder samples at fast. The machine of this work (8 cores of an AMD EPYC, family 23) runs the same decks about twice as slowly: with eight runs at once, the nine modulator runs of that deck took 629 to 914 s each, against about 347 s in that CI. The comparisons below ran the old decks (a clone of 3091873, with one echo of each clock's code added to the modulator deck) and the new ones side by side on this machine, with eight to twelve runs at once, so their seconds are inflated alike.

The comparator and comparator_adder decks ran first-order integration (maxord 1) at reltol 2e-4, chosen when second-order runs stopped in regeneration at the default 10 fC charge tolerance. On the nominal comparator_adder at fast, trapezoidal integration and Gear 2 at reltol 1e-4, each with chgtol 1e-16, agree on every threshold within 0.002 mV, and at slow trapezoidal at 1e-4 is the reference. First order lies 0.07 to 0.15 mV from them in the adder's output common mode at a strobe, which is enough to move a threshold by a whole bisection step where it falls near a test level: first order at 2e-4 and even at 5e-5 left thresholds one step (about 1.2 mV) from the converged ones. Trapezoidal integration at reltol 5e-4 with chgtol 1e-16 lies within 0.053 mV of the references at fast, run on the same search with its bracket centred on nominal, and both quantizer decks now use it. The landed search, centred on nominal/1.09, was checked against trapezoidal at 1e-4 only at slow: within 0.24 mV on every threshold, its output common mode 0.11 to 0.29 mV high (the comparator_adder run at slow in the CI run of 3fae4b7). At fast the landed deck's readings lie within 0.16 mV of the reference on the other bracket at five thresholds and 1.04 mV at the sixth, where the two brackets' readings quantize differently. No run of them stopped: the 43 comparator_adder runs and the 82 comparator runs (80 samples and the two nominal runs at slow, 0 and 85 C) ran whole.

The old comparator_adder search read each threshold in a last run at the middle of its bracket, 1.56 mV on x2, which is 1.63 mV at the adder's output at fast and 1.77 mV at slow (x2 gains 1.04 and 1.135), not the 1.4 mV its comment gave, so a reading lay up to 0.9 mV from the threshold. The new search reads the adder's output at every strobe and takes the threshold as the mean of the readings at the two ends of the last bracket, so the old last run became one more step of a narrower search: 144 mV on x2 around nominal/1.09, which spans at least 65 mV either side of nominal at the output at every corner and leaves 1.1 mV (within 0.65 mV at the output). A sample is now seven runs of eight clocks. One warm-up clock instead of two moved the first test's threshold at slow by 2.5 mV, since that test then follows the clock that starts from zero, so both warm-up clocks stay. Generating only p1, p1d and p2r took 11 % fewer time points at fast, but the two buffers left out of the bench draw mismatch before the adder and the comparators, so every sample became another draw (the worst of 40 read 45.6 mV); the bench keeps all five phases, and the samples are the draws of the CI runs.

Against the old deck the new thresholds at fast differ by up to 1.84 mV, and 20 of the 42 (nominal and samples 1 to 6, six thresholds each) by more than the 0.7 mV that a faster deck was to keep them within, as the table gives; at slow they differ from the converged run by at most 0.24 mV, where the old deck differed by up to 1.54 mV. The differences are the old reading's quantization (up to 0.9 mV), the new one's (0.65 mV) and the old first-order error, which moves a reading by a whole step where a threshold sits near a test level. The rows hold with the new figures: threshold_error_adder 17.5 mV at fast (17.2 before), threshold_cm_below 48.2 mV and threshold_cm_above 40.2 mV at slow (40.4 before, a margin of 0.2 mV that the first-order error had widened by 0.34 mV).

| comparator_adder at fast | threshold_error_mv, old deck | new deck | largest threshold difference | thresholds more than 0.7 mV apart |
|---|---|---|---|---|
| nominal | 17.168 | 17.478 | 1.838 mV | 2 of 6 |
| sample 1 | 26.044 | 27.587 | 1.542 mV | 2 of 6 |
| sample 2 | 27.600 | 27.487 | 1.711 mV | 3 of 6 |
| sample 3 | 20.076 | 20.693 | 1.155 mV | 4 of 6 |
| sample 4 | 38.793 | 38.606 | 1.381 mV | 4 of 6 |
| sample 5 | 18.733 | 19.735 | 1.001 mV | 3 of 6 |
| sample 6 | 48.746 | 49.316 | 0.827 mV | 2 of 6 |

At tt and slow (nominal) the largest differences are 0.79 and 1.44 mV. The output common mode at each test reads 0.09 to 0.22 mV higher at fast and 0.16 to 0.35 mV lower at slow, which is the first-order error of the old deck.

The comparator bench moved to the same integration. Its 80 samples at slow, 0 and 85 C gave the same worst threshold error, 51.5 mV, and worst decision time 7.05 ns against 7.0 ns. The bisection there reads each threshold to a 1 mV step, so a changed threshold differs by a whole step, against the 0.25 mV that a faster deck was to keep. Only the two nominal runs were compared with the old deck; the old deck's 80 samples were started and stopped unfinished for time, so the per-sample comparison is still to be made. At 0 C the six thresholds are the same. At 85 C five are the same, and comparator A at the upper common mode reads 207.5 mV, as Gear 2 at reltol 1e-4 does, where the old deck read 206.5 mV. Reltol 1e-3 moved another threshold of the same run by a step and the decision times by up to 0.33 ns, so the deck stays at 5e-4.

The modulator, idle and agreement decks moved from reltol 1e-3 to 3e-3 on KLU, still trapezoidal with chgtol 1e-16. A 24-clock run at tt and 0.3 FS took 62.7 s against 122.7 s, with the same codes; reltol 5e-3 took 60 s, so the steps are then set by the breakpoints of the phase edges and by the comparators' regeneration. KLU alone saved 3 %. The nine modulator runs gave the same means (exactly -0.5, 0 and +0.5 FS), the adder's common mode at the strobes within 0.5 mV at tt and slow and within 2 mV at fast (adder_cm_error 24.20 against 24.22 mV at tt, 22.26 against 22.20 at slow, 23.72 against 24.33 at fast) and the analog power within 0.1 uW. Seven of the nine runs gave the same 128 codes. At fast, -0.5 and +0.5 FS, the loop runs a period-four pattern (0--0 and 0++0) that the old deck broke by one clock twice at each level and the new deck not at all, so 86 and 82 of 128 codes agree. Runs of both levels at reltol 1e-4 gave the new deck's 128 codes exactly, so the breaks were the old deck's error. Reltol 2e-3 gave the unbroken pattern at -0.5 FS and stopped at +0.5 FS with "timestep too small" at vcm at 31.0 us, the stop of design review R3, so the looser tolerance does not remove it: the deck at 3e-3 ran every modulator, idle, agreement and start-up run whole, but that is no proof that a run at another level will. The three agreement runs at tt gave the same 256 codes as the old deck, and the model matched all of them at each level. The idle run gave a mean of 0 FS as before. The start-up deck runs Gear at reltol 3e-3 on KLU with the same charge tolerance, and gave 1 clock at every corner as before.

CI on a clean clone of 3fae4b7 with these decks passed in 42.3 minutes on 8 cores with 280.7 CPU minutes of ngspice analysis (the README, CI time), still above the 160 of the aim; the comparator_adder samples (84.9) and the modulator runs (70.1) hold it up. The start-up deck's change saved little (176 to 197 s a run before, 153 to 180 s after, side by side).

The modulator-level decks spend nine tenths of their analysis time loading the devices (a 24-clock copy of the tt 0 FS run folder of the CI run of 3fae4b7, `rusage all`: 40.2 of 44.6 s, 15916 iterations over 4712 time points, 525 of them rejected), so only fewer time points or iterations make them faster. On 24 clocks, trtol 14 took 12 % fewer time points and no maximum step (100 ns) 12 % fewer; abstol 1e-10 and vntol 1e-4 changed nothing and Gear 2 took 43 % more. On whole copies of the CI run folders of 3fae4b7, eight at once: trtol 14 with a 100 ns maximum step gave the same 128 codes at fast -0.5 and +0.5 FS in 267 and 274 s (459 and 396 s in CI), but stopped with "timestep too small" at vcm at slow -0.5 FS (28.7 us) and in the agreement runs at tt -0.5 FS (41.2 us) and +0.5 FS (99.8 us). trtol 14 with the 10 ns step kept gave the same codes in seven modulator runs, in 266 to 394 s against 396 to 517 s, but stopped at tt -0.5 FS at 29.47 us, in the modulator and the agreement run alike. These are the stops of design review R3, which wait for the decision path that holds the DAC until both comparators are valid, so the modulator-level decks keep trtol 7 and the 10 ns step: at today's decision path the settings that would bring the total toward 160 CPU minutes stop runs. The agreement's transistor run takes 699 to 758 s in CI, over the 12 CPU minutes that a single run may take; it is 272 clocks from one start and cannot be split without a saved state.

A 5 ns maximum step in int1_step and int2_step halved their time and kept retention and gain within 2e-4, but moved int2's common-mode overshoot at fast from 0.013 % to 1.3 % and int1's from 0.13 % to 0.49 %, so those decks keep their 1 ns step.

comparator_adder now runs its seven bisection steps in one transient: the run stops 5 ns into the clock after each test, reads the decision and the adder's output at the strobe, and alters the x2 sources for that test's next turn six clocks on (`stop when`, `alter` of the PWL values with fixed edge times, `resume`). That takes 2 + 42 clocks against 7 runs of 8, with two warm-up clocks from `uic` in each. Side by side on a copy of the fast run folder of the CI run of a25b0e7 (`rusage all`, two runs at once), the run took 74009 Newton iterations against 88990 (-17 %) and 87 to 95 s against 106 to 110 s. Over the nominal at all three corners and the 40 samples at fast (copies of that CI run's folders, five runs at once), 241 of 258 thresholds lie within 0.33 mV of the separate runs and three more (at slow) within 0.58 mV; 14 moved by one bisection step (0.89 to 1.36 mV: the seven steps read a threshold to within 0.65 mV, so two readings of one threshold may differ by 1.3 mV). threshold_error_mv moved by at most 0.25 mV at the nominal fast corner and in samples 1 to 6 (sample 6 read two of its thresholds one step higher, which its worst one does not include), by at most 0.95 mV in any of the 43 runs, and the mismatch row's worst from 50.285 to 50.338 mV (sample 23). The common-mode figures moved by at most 0.17 mV at fast and by up to 1.7 mV at slow (threshold_cm_above 40.22 to 41.32 mV, as the CI run of 3b4a491 gives it). From the second step on, test 0 follows test 5 instead of a warm-up clock at zero input, so the adder comes to it from the other sign and the other common mode; test 0 reads 0.08 to 0.33 mV higher in 37 of the 40 samples, inside the bisection's resolution (the other three moved one step down). A version with an idle clock before each step's test 0 kept every test's clock before as it was, moved 13 thresholds by one step as well, and saved only 7 % of the iterations (82385), so the deck has no idle clock.

The comparator bench in one transient in the same way (clock 0 at zero input, then 42 test clocks) read test 0 (comparator A, common mode 40 mV low) 1 to 3 mV lower in 80 of its 81 runs at slow (0 and 85 C): with test 5 before it (B, 40 mV high, -VDD/6) instead of the zero-input clock, the comparator remembers the clock before by that much. Tests 1 to 5 moved by one 1 mV step in 8 of 405 thresholds, the worst threshold error stayed 51.5 mV and the worst decision time 7.05 ns, and the 81 runs took 1683 s against 1691 s, since each of the old seven runs is only seven clocks with no warm-up. The criterion of 0.25 mV is missed and nothing is saved, so the comparator bench keeps a run a step. The memory of the clock before is a property of the comparator that the decision path mend (the DAC that waits for its decision) is to take into its threshold benches.

The start-up deck moved from Gear to trapezoidal integration (reltol 3e-3, KLU, chgtol 1e-16, as the modulator decks). On copies of the three start-up folders of the CI run of a25b0e7 it read 1 clock at every corner, and each integrator's settled common mode within 0.7 mV (int1 593.547 against 593.637 mV at tt, 564.654 against 564.386 at slow, 653.310 against 652.963 at fast). At tt, side by side, it took 33509 Newton iterations and 113 s against 58596 and 209 s with Gear.

The CI run of 939bdc5 ended with exit 2 in its unit tests: scripts/watch.py took a log as a leftover of an earlier run when its mtime lay before the clock read at the start, and a file's mtime comes from the kernel's coarse clock, which can lag that reading by a tick, so a log written just after the start was missed (tests/test_watch.py, a line for each run once). The script now keeps the mtime of each log present at the start and takes a log as new when it was not there or its mtime changed; a test holds that a leftover log is not reported.

On the decision path (commit f58c15f), two settings of the modulator-level decks were tried again for CI time, each on copies of the same tree, several runs at once on the 8 cores. Gear at reltol 3e-3 (the tone deck's setting then) on the modulator deck at tt, -0.5 and +0.5 FS, reached 17.6 to 19.3 us in 13 minutes, about 20 s a clock against 1.5 s on trapezoidal integration at the same load, and 8.6 s a clock with trtol 14 and a 100 ns maximum step; the runs were stopped there, and Gear stays off these decks. A 100 ns maximum step alone (trapezoidal, reltol 3e-3, xmu 0.45 kept) gave the same 128 codes as the CI run of 9459264 in all nine modulator runs, exact means and the analog power within 0.03 uW, in 177 to 266 s a run with eight runs on the machine, but moved adder_cm_error by up to 1.6 mV (fast, +0.5 FS: 23.88 against 25.49 mV; slow, -0.5 FS: 19.52 against 20.59 mV; tt, +0.5 FS: 23.62 against 24.36 mV), because the deck reads the adder's output common mode at each strobe between time points that lie up to 100 ns apart in p1. The deck keeps its 10 ns step; a time point forced at each strobe would let the step grow elsewhere, and is not tried yet.

The CI runs up to c8a4f19, as the README gave them until commit 0ae33ae (the fault runs are in none of their CPU totals):

The decks of c8a4f19 took 465.3 CPU minutes in the CI run of 9459264, eight runs at once on the 8 cores with three tone runs beside them: the load alone moves a run's time by up to a factor of two (a modulator run 425 against 198 to 304 s in the CI run of c8a4f19, a comparator_adder sample 233 against 120 s), so a CPU total is only comparable at the same load. At the 260 CPU minutes of c8a4f19 CI was still over its aim of 160, and on two cores it would have taken about 130 minutes of ngspice, over the two-hour limit with the build and the faults; the trials below took that up.

The CI run of 3b4a491 ran on a clean clone restricted to two cores (`taskset -c 0,1 bash .ci/run`, empty HOME), so two runs at once on the same kind of machine, nothing else on it:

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

The CI run of c8a4f19 (four cores, three tone runs on the other four, 72.9 minutes) took 260.3 CPU minutes: comparator_adder 86.2 (43 runs, 107 to 147 s), comparator 72.3 (83, 42 to 62 s), modulator 38.1 (198 to 304 s), model_agreement 31.6 (transistor runs 455 to 490 s, 652 s the longest level with its block runs), decision 9.5, idle 7.1 (427 s), startup 4.0, comparator_memory 3.6, int1_step, int2_step and adder_step 5.0, model_sndr 2.7, adder_alone and comparator_alone 0.3.

On the DAC that waits for its decision (commit 648e573), the settings were tried again for CI time, one at a time, each by `signoff sim` on a copy of the tree, eight to ten runs at once on the 8 cores, with `rusage all` in the later trials and in a copy of the landed deck run beside them, so that Newton iterations compare where seconds at another load do not. The landed modulator deck, run beside them, gave exactly the codes and figures of the CI run of c8a4f19.

- trtol 14 on the modulator, idle and agreement decks (10 ns step kept): the modulator run at tt, -0.5 FS and the agreement's transistor run at the same level both stopped with "timestep too small" at vcm at 19.318 us (clock 49; the two decks take the same path up to there). The seven other modulator runs gave the same 128 codes in 151 to 195 s, the idle run 0 FS in 294 s, and the two other agreement runs the same 256 codes in 292 and 337 s (455 to 490 s in the CI run of c8a4f19 at another load). Not kept: a stopped run fails its row.
- chgtol 1e-15 (from 1e-16) on the modulator deck: 14 to 18 % fewer iterations than the landed deck beside it (tt 86206 to 95384 against 100200 to 111437; fast 76862 to 90571 against 93133 to 108756) and the same codes at tt and fast, but at slow, -0.5 and +0.5 FS, 14 of the 128 codes differ from the landed deck's, which the same deck at reltol 1e-3 gives exactly. Not kept.
- A 20 ns maximum step (from 10 ns) on the modulator deck: the same 128 codes in all nine runs and the analog power within 0.03 uW, with 4 to 6 % fewer iterations (tt 95693 to 106785, fast 87178 to 105017), but adder_cm_error moved by up to 1.6 mV (fast, +0.5 FS: 23.89 against 25.49 mV). Not kept.
- The reference for those figures, reltol 1e-3 at tt and slow, -0.5 and +0.5 FS (462 to 469 s, 224052 to 225061 iterations at tt): the same codes as the landed deck, and adder_cm_error 23.83 and 23.60 mV at tt (landed 24.83 and 24.36), 21.85 and 21.63 mV at slow (landed 20.59 and 19.97). The landed deck's own error in that figure is thus 1 to 1.7 mV, as large as the moves of the two trials above, which still fail the test of the same figures.
- comparator_adder at reltol 1e-3 (from 5e-4), still Gear: side by side, nominal at tt, slow and fast, 101130 to 107477 iterations against 132609 to 136055 (23 % fewer) and 104 to 116 s against 134 to 142 s. threshold_error_mv moved by at most 0.09 mV at the three corners, the common-mode figures by at most 0.30 mV (threshold_cm_above at slow 41.49 against 41.35 mV, threshold_cm_below 61.87 against 62.17). Of the 40 samples at fast, 37 read every figure within 0.15 mV of the CI run of c8a4f19 and three moved by one bisection step (samples 39, 27 and 32 by 0.88, 1.14 and 1.17 mV); the mismatch row's worst went from 44.04 to 45.21 mV (sample 32, the sample that trapezoidal integration had stopped). No run stopped. Kept: a bisection reads a threshold to within 0.65 mV, so one step is the search's own resolution.
- The comparator bench at reltol 1e-3 (from 5e-4), still Gear: the nominal at slow took 36.3 s against 45.1 s, two runs at once side by side. Over its 81 runs at slow (the nominal and 40 samples at 0 and at 85 C) six moved one threshold by one 1 mV bisection step (the nominal's lower threshold -199.5 to -200.5 mV), the worst threshold error stayed 46.5 mV (sample 40 at 85 C) and the worst decision time read 11.503 against 11.572 ns (sample 30 at 0 C); the decision times lie 0.02 to 0.09 ns lower, and by up to 0.24 ns where a threshold, and with it the 2 mV overdrive, moved a step. No run stopped. Kept, as the step is the search's resolution: at trapezoidal integration a move of 0.33 ns had kept the deck at 5e-4.
- The agreement's block runs (int1_step, int2_step, adder_step, the comparator bench, the noise and swing decks) were made at each of its three levels, 167 s of the 622 to 657 s of each level in the CI run of c8a4f19, and all three gave the same parameter file. They are now made once a corner (begam.params.shared_parameters): beside the level runs, in a folder named by a digest of the header without its title and level line, the netlist and every bench file, under a lock, so the first level to reach it makes them and the others read them. At tt, -0.5, 0 and +0.5 FS this gave the same parameter file as the CI run of c8a4f19 at every level and 256 same codes at each.

CI on a clean clone of 0ae33ae with these changes, restricted to two cores with nothing else on the machine (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`), exited 0 in 2 h 8 min (7699 s), 8 minutes over the two-hour limit, with 228.5 CPU minutes of ngspice against the 222.2 of the CI run of 3b4a491 on the same two cores (the README, CI time, has its table). The changes saved less than they would have at the load of their trials: a comparator run took 34 to 56 s and a comparator_adder run 88 to 121 s here, against 42 to 62 s and 107 to 147 s on Gear at reltol 5e-4 in the CI run of c8a4f19 with seven runs on the machine, while the same decks took 29 and 83 s a run on trapezoidal integration at 5e-4 in the two-core run of 3b4a491, before they moved to Gear against the solver stops. Since 3b4a491 the decision and comparator_memory benches (15.0 CPU minutes here) and the nominal comparator runs at slow and fast have been added. In the comparator deck the 7 ns maximum step that its tstep sets holds 333 of about 1930 time points a run (the CI run of 0ae33ae, slow, sample 1 at 0 C), the rest lying in the clock edges and the regeneration; in comparator_adder nine tenths of the 31554 points of a run are under 1 ns.

The next step for the 160 CPU minutes: the quantizer decks on trapezoidal integration at reltol 5e-4 as command benches (branch trap-fallback, a first cut with known-answer tests on a stand-in ngspice, not yet run on the kit): signoff voids a deck's run on any ngspice error, a stop included, so only a command can run the deck again, whole, on its Gear line where trapezoidal integration stops (2 of 80 comparator samples and 1 of 40 comparator_adder samples in the runs of 1fd094b). At the run times of 3b4a491 that would take about 36 CPU minutes off the table, to about 190; the rest has to come from the modulator-level decks, where every looser setting tried so far moved codes or stopped a run.

## Clock, decoder and DAC drafts

- The clock draft drove every phase inverted (three inverters on each true output). Two stages now drive each true output and one smaller stage its complement, which keeps the skew at 13 ps at slow.
- The decoder's break-before-make fed back its true outputs, but the complements switch last, so the margin was one gate delay. It now feeds back the complements, and each select also waits until the other two codes are low, so two selects cannot start together when the code changes on the p2 edge.
- The DAC's mid-rail transmission gates use L = 0.3u: at slow a gate of 1u and 2u measures 27 kOhm at L = 0.13u, 8.5 kOhm at 0.3u and 12.6 kOhm at 1u.

## Comparator

- With one tail per pair, each pair's gm followed its own common mode, and the +-95 mV of signal on each side saturated it. Every input transistor now has its own rhigh degeneration and tail switch, so each branch is a near-linear V-to-I converter and the common mode cancels between the drain nodes. At slow the thresholds move by about +-5 mV over VDD/2 +- 40 mV, at fast by about 18 mV.
- A long clocked tail next to the sources threw them to 2.4 V at the clock edge. The tail switches now sit at the ground end, under the resistors.
- A switch on the drain side let charge sharing drop the drain nodes at the strobe, so the latch fired at once. It was taken out.
- Inputs of W 4u, L 1u (about 55 fF of gate) kicked the 20 kOhm source down by 130 mV while the stiff ladder taps held, which put the thresholds 100 mV off. Smaller inputs and a lower branch current fixed it.
- The NAND latch loaded the two outputs differently in its two states, which gave more than 2 mV of hysteresis. Inverter pairs now sit between the core and the latch.
- With minimum-size latch devices the threshold error reached 54 mV in 8 samples, because the degenerated branches give little gain before the latch takes over. The latch devices are now about 1 um^2.
- The first threshold searches started from the operating point, which is not the state a strobe sees in the modulator, and read a threshold 38 mV off. Each test clock now follows a decided clock.
- At reltol 1e-3, 8 of 80 mismatch samples stopped with "timestep too small" during regeneration, and the bisection moved thresholds by up to 6 mV. At reltol 1e-4, with Gear or trapezoidal integration, 2 to 4 of 80 still stopped, each time in other samples. The comparator deck now sets reltol 1e-4, a 100 pA current tolerance and first-order integration (maxord 1) for itself, which ran all 80 in CI at about twice the CPU time (50 to 64 s a sample). It has since moved to reltol 2e-4, still first order (Simulation time).
- The comparator bench drives its inputs through 20 kOhm and 50 fF as an estimate of the adder, which recovers from kickback in about a nanosecond. The real adder holds its sum through a slow closed loop, so the kickback is still on its output when the latch decides. Driven by the adder (comparator_adder bench), the thresholds sit 15, 25 and 35 mV inside nominal at slow, tt and fast, against 6, 7 and 18 mV through the estimate. This is within the 60 mV row, so the mismatch samples keep the faster estimate and the adder-driven bench is a row of its own at every corner.
- Quantizer through the adder, with mismatch at fast: the 40 fixed-seed samples of comparator_adder at fast reached 65.5 mV against the 60 mV row (`make comparator-adder-mc`, the tree of b283cc1), 19.1 mV the best. Without mismatch the adder-driven thresholds lay 11 to 32 mV inward at fast, 6 to 22 mV at tt and 2 to 7 mV at slow, and the comparators alone 4.5, 8.5 and 13.5 mV inward at slow, tt and fast (`signoff sim signoff/begam.toml comparator --corner tt,slow,fast --samples 0`): the tap difference reaches the latch a few per cent short, more at the fast corner. The ladder's two middle segments are 29.6 um instead of 27, so its taps sit 7.9 % wider than VDD/6. The same 40 samples then gave at most 50.6 mV, and the comparators' 80 samples at slow, 0 and 85 C at most 51.5 mV against 35.5 mV before (`signoff sim signoff/begam.toml comparator --corner slow`), since at slow they were nearly centred. The case is the own row threshold_error_adder_mismatch. With the wider taps the model's thresholds at slow are 0.176 FS, and the planted fault that halves int2's integrating capacitors is no longer caught by peak_sndr: in the CI run of ec79d14 its model peaked at 72.6 dB at -4 dBFS, a lone level between 65.3 dB at -5 and 69.4 dB at -3 dBFS, against 66.4 dB before, while the healthy design fell from 76.6 to 75.9 dB. The fault stays in and is on signoff/pending; a row that reads the doubled a2 directly is to guard it.

- Outputs of a StrongARM fall together before they part, and near the threshold they hang at the latch's own trip point. The kit's sg13g2_inv_1 buffers switch at 0.573 V at slow, 0.606 V at tt and 0.663 V at fast, inside that dip, so the NAND latch could hold both outputs high and the decoder started p2 on the previous or an illegal code (the tone stops at vcm, The tone beside the model). Each output now drives a first stage with a strong n and a weak p, which switches at 0.393 V at slow, and the decoder selects only once both comparators are valid. On the extraction at slow the outputs' lowest level before they part is 0.561 V in the comparator bench and 0.566 V driven by the adder, 168 and 173 mV above that stage's threshold, with no first-stage output crossing in the dip (`signoff sim signoff/begam.toml comparator --corner slow --samples 0` and the same for comparator_adder, commit 76e97be).
- The comparator remembers the clock before. The comparator_memory bench reads each threshold after a previous DD, DN and DU: on the schematic of commit a123ef6 (`signoff sim signoff/begam.toml comparator_memory --corner slow,fast --samples 0 --schematic`) at slow the upper threshold reads 200.31, 205.69 and 206.69 mV (6.4 mV of memory) and at fast 214.94, 232.44 and 236.44 mV (21.5 mV). The tail nodes under the input branches' degeneration resistors (tip, tin, trp, trn) are not reset while the clock is low and keep the charge of the last decision. Four pmos resets of 0.5/0.13 um on those nodes cut the memory at fast to 0.125 mV, the bracket's resolution, but slowed the decision at slow from 7.9 to 8.65 ns and raised the energy from 132 to 163 fJ (the comparator and comparator_memory benches with --schematic on a copy of a123ef6 with the four resets), and moved the thresholds outward (208.5 mV at slow, 234.5 mV at fast). Since removing it costs decision time, the memory stays and counts in the thresholds, in the own row threshold_error_memory (9.2 to 11.1 mV on the extraction, CI run of 9459264); the decision bench reads each threshold on a clock after the opposite extreme, and the comparator bench times each decision after a clock of the opposite sign.

## Core layout

- Adder, first cut: every stub of the wiring landed on one track, because the script passed net names where it expected track keys, and LVS found the ports shorted. The stubs now take track keys.
- Adder: the gate strap and its tracks ran beside the Ci and output tracks (18.5 and 7.2 fF). Coupling onto the floating inverter gate acts as more feedback capacitance, and the step came out at about 60 % of the schematic's. The straps and tracks were reordered, spaced and shortened.
- Adder: the clock and VCM tracks ran under the n rows only, and the n patterns were not mirrored, which gave 11 mV of offset. A bus below the dummy ring, mirrored patterns and equal strap spans brought it to about 1.3 mV.
- Adder: the branch plates float between p1 and p2r, and input tracks beside them raised the hold error to 12 %. The inputs are grouped behind VCM tracks (7.2 %).
- Adder: a Ci track next to the summing-node track added about 3 % to Ci. An empty slot now separates them.
- Adder: x1's gain stays 8 to 10 % under the schematic's after extraction, from the parasitics on the summing and gate nodes, so the model must take the extracted gains.
- Comparator: with the generator's gate pads (0.16 um tall) a via broke the Via1 enclosure and unused pads broke the Metal1 minimum area. Each gate via got a 0.46 by 0.21 um Metal1 patch and unused pads were grown. Stacked-via pads of Metal2 and Metal3 were also under the minimum area (now 0.29 by 0.55 um).
- Comparator: the first drawn cut matched LVS and DRC but put every threshold about 40 mV inward, an offset common to both comparators. About 0.4 fF of imbalance did it: op ran beside dn, on beside clk, and the clock spine was on one side only. The cell is now mirrored, with grounded shields between track groups, op and on tracks of equal length and a clock spine on each side (threshold error 10 to 13 mV at tt). Every 0.1 fF of imbalance on op, on, dp or dn moves the threshold by 10 to 20 mV.
- Adder, extracted: the output common mode sat 30 to 49 mV above VDD/2 in the adder-driven comparator bench and 55 to 74 mV above it in the modulator runs, against 1 to 4 mV and 15 to 19 mV on the schematic, so the adder_cm_error row failed. The inverter gate track ran beside the p2r track only (1.17 fF against 0.18 fF to p2rb), and the p2r edge at the end of auto-zero put about 1.2 fC on the gate. The gate track now runs between p2r and p2rb (1.26 and 1.03 fF), and the adder alone sits 8 mV above VDD/2 at tt.
- Adder, extracted: the x1 and x2 tracks run side by side (6.8 fF from x1p to x2n and from x1n to x2p). When the int2_step bench moves x1 in the middle of int2's integrating phase, x2 jumps by 14 mV, so int2_overshoot reads 6.0 % at slow (0.001 % on the schematic) and int1_cm_overshoot 6.1 % at tt (0.5 %), both within their 10 % rows. Running u between x1 and x2 cut the coupling to 1.5 fF and int2_overshoot to 2.1 %, but in CI int1_cm_overshoot rose to 13.0 % at slow and failed its row, so that change was taken back. Parting these tracks needs its own channel slot; an extra slot in the present channel shorted x2 to the tap rail.

## Solver stops at a comparator's regeneration

- With the valid-gated decoder, the stops moved from the latch's DU state to the comparator's own regeneration. The decision bench at fast on the extracted comparators stopped at 9.16 us with "timestep too small ... node vcm", 2.5 ns after p2 rose, with every select still off and comparator B regenerating (op 0.649 V, on 0.698 V); the comparator bench at fast on the extraction stopped at 1.737 us, 3 ns after the clock rose. Both ran whole on the schematic. A trapezoidal damping factor xmu of 0.49, 0.45 or 0.4 ran the comparator bench whole (14.5 mV, 5.55 to 5.39 ns, 328 to 331 fJ), as did Gear (5.47 ns, 326.5 fJ) and trap at reltol 2e-4 (5.58 ns, 328 fJ), and xmu 0.49 and 0.45 ran the decision bench whole (thresholds +-221.88 mV, 5.36 and 5.31 ns from p2 to the first select, no wrong select). Every trapezoidal deck took xmu 0.45 (commit ede4a5e).
- xmu 0.45 did not end the stops. On commit 1fd094b, the comparator's 80 samples at slow stopped in 2 (sample 12 at 0 C at 0.573 us, sample 7 at 85 C at 0.568 us, 5 to 11 ns after the clock rose); comparator_adder's 40 samples at fast stopped in 1 (sample 32 at 7.21 us); the tone at tt, -3 dBFS stopped at 4.474 us (clock 11, 4 ns after p2 rose, both comparators still regenerating and no select on), and the tone at fast, -3 dBFS at 122.8 us (clock 314).
- The node that the message names is the first node of the netlist that no source fixes (yp in the comparator decks, vcm in the modulator-level ones), the first one the convergence test looks at, so it tells nothing about where the solver failed. The stopped comparator sample repeats to the same time point, with 1000 Newton iterations a point as well; but the same deck with a shorter save list ran whole, and so did every other setting tried on it (xmu 0.49, 0.3, 0.2 or 0, Gear, reltol 2e-4, abstol 1e-12 or 1e-9, the default charge tolerance, vntol 1e-5). The stop is a numerical event at one time point, which any change of the path moves, not a state of the circuit. In the stopped run the outputs of the decided comparator's logic (valid, the or2's inner node) alternate by up to 0.1 mV from step to step: trapezoidal ringing on the kit cells' stiff nodes, which xmu only damps by about a fifth a step.
- Rates, since single cases cannot tell settings apart: the tt tone deck for 60 clocks at -3, -6 and -20 dBFS stopped in 2 of 3 with trap (xmu 0.45), 1 of 3 with xmu 0.2, and none with Gear or with trap at reltol 5e-4, which took 1.8 and 1.6 times as long. The comparator's 80 samples with xmu 0.2 stopped in 1 of the first 54; with Gear at reltol 5e-4 all 80 ran, with the same worst figures (threshold error 46.5 mV, decision time 11.57 ns, lowest dip 157 mV above the first stage's threshold), at 55 s a sample against 34 s. comparator_adder's 40 samples at fast with Gear all ran, the worst 44.04 mV (sample 32, the one that trap stopped) and the 39 others within 1.3 mV of trap's, at 137 s a sample against 78 s. The comparator and comparator_adder decks now run Gear. The decision and comparator_memory decks keep trap with xmu 0.45: each ran whole at every corner tried. For a faster tone, the same 60-clock tt runs with Gear at reltol 3e-3 all ran whole in 181 to 194 s (Gear at 1e-3: 412 to 435 s; trap at 1e-3 with xmu 0.45: 238 s where whole), while Gear at 2e-3 stopped one of three (-6 dBFS, at 6.43 us) and took 262 and 284 s for the others: three runs a setting do not tell the settings apart, and the accuracy of a tone at 3e-3 against 1e-3 is not measured.
- What the stop is. With `set ngdebug` in the control section, ngspice says what the bare message hides. Sample 12 of the comparator's samples at slow, 0 C, on commit 1fd094b (trapezoidal, xmu 0.45, Sparse 1.3), stops at the same time point on every repeat (0.572963 us), and from its first failed iteration on every node is NaN ("non-convergence, node yp is nan"); the tone deck on trapezoidal integration with KLU (a fast -3 dBFS trial, below) first printed "KLU Matrix is SINGULAR" and then NaN at vcm. Once an iteration has gone to NaN, every retry at a step cut by eight starts from it, so the step falls to 1e-20 s: the named node is only the first free node that the NaN test meets. The same sample under valgrind (memcheck, origins tracked) stopped at the same time point with no read of uninitialised memory, so the NaN comes from a computation on that state, not from stray memory. In the waveforms written up to the stop, comparator A's outputs have parted (op 0.31 V, on 1.12 V) and its first stage's output is crossing mid-rail, with steps of 270 to 540 ps while that node moves 0.1 to 0.2 V a step: the kit cells of the first stage and the SR latch switch in tens of ps, far inside one step. Why every retry inherits the NaN is in ngspice's source: its OSDI load routine (src/osdi/osdiload.c, which evaluates the kit's PSP transistors) hands each model the previous Newton iterate (CKTrhsOld) as its starting point in every mode, while ngspice's own built-in devices start a retry after a step cut from a prediction out of the accepted time points; an OSDI circuit therefore never leaves a NaN iterate once it has one. Which device's evaluation gives the first NaN is not found: trapping the first invalid floating-point operation (feenableexcept under gdb) stopped on a harmless one in ngspice's own start-up, and a trap armed only near the stop was not got working.
- Shunt capacitors on every node (`.option cshunt=1e-17` in the netlist; in .control it is read too late and changes nothing) do not end it: the fast -3 dBFS tone on trapezoidal integration with them stopped at clock 14 (5.646 us), on Gear at reltol 5e-3 with them at clock 149 (58.4 us).
- Gear at reltol 3e-3 does not end it either: the fast -3 dBFS tone on commit f58c15f stopped at clock 908 (354.865 us, 176 ns into the clock), and the slow one at clock 1289 (503.7 us), both while the comparators regenerated.
- The hedge beside them, Gear at reltol 5e-3 (a branch of f58c15f), stopped at clock 3065 (1197.44 us).
- The mend that the diagnosis points to is a run that survives a stop rather than a setting that makes one rarer, and begam.tone now runs the tone so (commit ed3e03b): the record in segments of 64 clocks, each after the first starting 380 ns into a clock (late in p2, every phase steady, both comparators decided) from the node voltages that the segment before held there, read from the last time point of a rawfile of every node and given as .ic lines (ngspice 45 answers 'wric: no such command'; a device's internal nodes are left to the operating point), with the phase generator and the tone started at the segment's own time (a negative delay, which ngspice's pulse and sine sources read periodically). A segment that stops runs again from the state one, two or three clocks before its start, which takes another numerical path, and segments.log keeps each restart. At fast, -3 dBFS, a 40-clock tone in four segments of 10 clocks gave the same 32 codes as the same tone in one run, both on Gear at reltol 3e-3 and on trapezoidal integration at reltol 3e-3 (signoff sim of the tone bench with clocks 32, warmup 8, segment 10 and 64). With a stop no longer the end of a run, the tone deck went back to trapezoidal integration, the modulator decks' setting, at about 1.5 s a clock against 2.4 s on Gear at 3e-3.

## Model, decimator and flow

- The first model parameter run stopped in int1_step with "unknown subckt sg13g2_buf_2". A command bench's $SIGNOFF_NETLIST holds only the cells that its cell key names, kit cells included, so model_sndr and model_agreement list every block and kit cell that their decks use.
- The agreement deck includes benches/modulator_bench.spice, whose own includes are relative to the project root, and ngspice looked for them in the run folder. The run folders now get a start-up file that adds the project root to ngspice's source path.
- The ladder's noise deck printed no spot density, because after `noise` the current plot is the integrated one (noise2). The deck selects noise1 before it reads onoise_spectrum.
- model_sndr first failed at -80 dBFS. The tone is far inside the quantizer's dead zone there, the loop idles at DN and the record holds no signal at all, so the SNDR code refuses it. The sweep starts at -60 dBFS, and the dynamic range comes from the points at -60 to -40 dBFS.
- The planted fault with int2's integrating capacitors halved was not caught at first: the model still gave 74.1 dB at slow. Doubling a2 moves the linear NTF's poles, but the three-level quantizer's effective gain follows, and the model then had no limit on the integrator outputs, so x2 reached 1.2 FS where int2 would clip. The model now limits x1 and x2 where their inverters' gain falls to half its peak (a DC sweep of each inverter on the netlist under test, 0.58 and 0.59 FS at slow). The healthy loop stays inside the limits, because x1 and x2 peak at 0.47 and 0.27 FS, and the fault now reads 59.0 dB (`signoff sim signoff/begam.toml model_sndr --corner slow` on a patched copy). A second model fault halves int1's integrating capacitors (65.4 dB at slow before the limits, 32.7 dB with them in the CI run of f9c7e65).
- The stock flow stopped in OpenSTA with STA-0171 on the `signed` output port that Yosys's own Verilog reader writes into the netlist. The flow reads the RTL with slang (SYNTH_HDL_FRONTEND = slang).
- `set_timing_derate -early 0.95 -late 1.05` is refused (STA-0110), so the timing script gives the two derates in two commands. In a fresh OpenROAD session without the platform's setRC.tcl, estimated wires had no capacitance (EST-0018), so the fallback for a missing SPEF sources it first.
- In Icarus 13, `$isunknown` on a concatenation returned 1 with every bit known, which added false unknown codes in the decimator testbench. The testbench finds unknowns with a reduction XOR compared against X.
- The dynamic range (a stretch row) read 66.8 dB at slow against 80 dB in the CI run of b2ac1d0. The integrators leak 3.2 % (int1) and 3.1 % (int2) a period, because the inverter gives only about 33 dB through its offset capacitor, and a leaky loop with a three-level quantizer holds small inputs inside the dead zone: at -60 dBFS the model gives 8.9 dB. With the leaks set to zero and all else as measured, the same sweep gives 76.3 dB of dynamic range and 77.3 dB peak (a model run on the slow parameters, outside CI). With the integrators that keep 0.986 and 0.989 of their state (Integrators lost state at the reset) and the model's leaks taken from their holds, it read 74.2 dB and the peak 76.4 dB (`signoff sim signoff/begam.toml model_sndr --corner slow`), and 73.5 dB and 76.6 dB in the CI run of edb35b0, whose int1 noise deck also takes the common-mode caps.

## The tone beside the model

- The 4096-clock tone at slow, -3 dBFS (`make tone CORNER=slow LEVEL=-3`, commit b283cc1) stopped at 285.723 us, clock 731, 176.6 ns into the clock, with "timestep too small ... trouble with node vcm", although the 2048-clock tone of the previous landing at the same charge tolerance (chgtol 1e-16) ran whole. A repeat of the same deck from t = 0 that kept every node from 284 us stopped at the same time point, so the stop is set by the circuit's state and not by chance. At that clock p1 fell at 170.9 ns, p1d (the strobe) at 172.4 ns and p2 rose at 173.7 ns, 1.3 ns after the strobe. Both comparators were still regenerating 4 ns after the strobe (A's on at 0.51 V, B's op at 0.80 V and on at 0.52 V, with the adder's output 12 mV from zero, far from either threshold), while the decoder had already selected DD at 174.1 ns from the SR latches, which still held the previous clock's code: the DAC drove botp to ground and botn to VDD for the first 3 ns of p2 and had to switch to VCM when the decisions landed. The stop falls 4.2 ns after the strobe, as the comparators' output buffers cross mid-rail and just before the latches would move the select to DN; which device's equations fail there is not yet found. So the DAC starts each p2 on the previous clock's code whenever the code changes, because p2 rises before a comparator at slow has decided. The mend is open: the DAC select must wait for the decision (a select gated by the comparators' own done signal, or p2 later after the strobe), then the tone must run again.
- The tt, -3 dBFS and slow, -20 dBFS tones of the same commit were ended at 586 and 540 us by a kill aimed at the repeat above, which matched every `ngspice -b tone.sp` process of the machine; the solver did not stop them. They are to be run again after the DAC mend.
- The three tones of commit 4eb9444 ran whole on the extracted core (`make tone CORNER=slow LEVEL=-3`, `CORNER=tt LEVEL=-3`, `CORNER=slow LEVEL=-20`, one core each, started together, with CI and other runs sharing the machine; 176 min of transient at tt), past clock 731 with no solver stop, after the ladder mend of ec79d14 and with no change to the DAC timing; so the earlier stop is not reproduced, and the DAC starting p2 on the previous code remains as described above. SNDR lies within the noise-off model's spread over 16 tone phases at all three (76.73, 76.25 and 59.31 dB); the code shares lie just outside it at all three, always with fewer DN codes than the model (49.12 against at least 49.17 % at slow -3 dBFS, two codes of 4096; 49.41 against 49.85 % at tt; 59.86 against 59.96 % at slow -20 dBFS), and the SNR at tt lies 1.1 dB under it. These are listed as misses in doc/tone.md. Two causes were found by model runs on each run's own parameter file (begam.tone_report.model_runs, called from Python outside make and CI, with its phase list at 64 in place of 16 on the run's begam_params.svh, and at 16 on a copy with TH_HIGH 0.1692 and TH_LOW -0.1696 FS at tt or 0.1761 and -0.1759 FS at slow): over 64 tone phases in place of 16 the model's spread covers every transistor figure of all three runs (at tt DN 49.24 to 50.95 %, SNR 76.35 to 92.80 dB; at slow -20 dBFS DN 59.77 to 63.38 %), so 16 phases undersample how far the phase alone moves the shares; and at tt the model's thresholds, from the comparator bench's estimate of the adder, are 0.1729 and -0.1721 FS, where the comparator_adder runs of the CI run of dbd34e4 put the thresholds through the real adder at the modulator's adder common mode (about +24 mV) near 0.169 FS, 4 mV inward; with those thresholds the 16-phase spread covers every tt figure (DN 48.78 to 50.66 %, SNR 76.48 to 87.47 dB). At slow the two threshold sources agree within 0.3 mV, and the copy with the real-adder thresholds still leaves the slow -3 dBFS shares outside its 16-phase spread (DN 49.22 to 50.88 %), so there only the phase sampling accounts for the miss. The report keeps its 16 phases and the runs stay listed as misses; the mends are the model's thresholds taken from comparator_adder at the modulator's common mode, and a report band over more phases, each to be judged against the two wrong models before it replaces the present one.
- On the decision path (commit 1fd094b, trapezoidal integration with xmu 0.45), `make tone LEVEL=-3` stopped at every corner with "timestep too small" during a comparator's regeneration, with no select on a wrong code: at tt at 4.474 us (clock 11, 4 ns after p2 rose, all selects still off), at fast at 122.8 us (clock 314) and at slow at 1029.9 us (clock 2636), the three started together on one core each (Solver stops at a comparator's regeneration). The same tone deck on Gear at reltol 1e-3 (a copy of that tree with only the integration method changed), started at fast and tt about an hour later, passed both earlier stop points and had reached 406.6 us (clock 1041) at fast and 390.6 us (clock 1000) at tt with no stop at 02:04, the fast one still going when this note was written; at about 1.8 times the time a clock of trapezoidal integration a whole tone takes about 7 to 8 hours of one core, longer than a session. The tone deck now runs Gear. No tone of the decision path is whole, so doc/tone.md has no figures for it, and the fast tone stays the open test of design review T1.
- The tones of commit f58c15f (Gear at reltol 3e-3, one run each) stopped at fast (clock 908), slow (clock 1289) and tt (clock 2183), and four fast trials beside them stopped too (Gear at 5e-3 at clock 3065; shunt capacitors on trapezoidal integration at clock 14 and on Gear at 5e-3 at clock 149) or were ended for cores when the segmented runs started (shunt capacitors on Gear at 3e-3, with and without 100 Newton iterations a point, past clock 1460); doc/tone.md lists each with its commit and solver lines. On commit ed3e03b the tone in segments ran whole at fast and tt: at tt every figure within the model's spread (SNDR 76.51 dB against 74.41 to 79.00), at fast the code shares within it but SNDR 70.48 dB and SNR 78.25 dB far above the model's 50.10 to 56.43 and 55.55 to 63.45 dB, because the model at fast clips x1 and x2 at its output limits (0.36 FS) below their normal swing (the review of the landed design, R19), so the fast misses are the model's. At slow it ran whole too, SNDR 78.43 dB and SNR 87.49 dB within the spread and the code shares just outside it (DN 49.37 against 49.51 to 50.59 %), the miss of the earlier tones. ngspice stopped 11 segment runs at fast, 5 at tt and 7 at slow, each run again from one clock earlier or, for one segment at fast and one at slow, two.
- A doubled int2 leak lands inside the noise-off model's spread over 16 tone phases in every figure (SNDR, SNR and the DU, DN and DD shares) at -3 and at -20 dBFS, and so does a leak four times as large; only eight and sixteen times leave it, by SNDR (begam.tone_report's model runs on a slow parameter file of make model, outside CI). At -3 dBFS the phases alone move the SNDR over 74.4 to 79.0 dB and the DN share over 46.6 to 49.9 %, more than a leak of 2.2 % a period moves them, and lag-one pairs of codes and the lowest noise bins did not separate it either. A halved upper threshold lands outside in all three shares. So one noise-off tone record cannot tell a doubled int2 leak from the model; the leak is measured directly by int2_step's hold period (int2_retention) and checked against the dead band by model_sndr.
