Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements and the plan, and each landing is read the same way. This page keeps every finding, what we did about it and the bench or run that shows it. The last column says whether that bench or run exists in the project now.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 25 25 12

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - int2 and the adder could not settle in cascade within p1 at slow, so the effective f1 and f2 fell to about 0.9 and 0.7
     - major
     - Adder units Ca = Cu/4, so its load on int2 is one Cu, int2 at half of int1's inverter, sum within 1 % at the strobe
     - adder_step at every corner prints strobe_error_pct (0.017 % at slow)
     - yes
   * - The common-mode overshoot rows had no step, startup read a common mode that flips each phase, int1's final value was read too early, and a decision time could start with the latch already in the right state
     - critical
     - A 50 mV common-mode step, common mode read at the end of each valid phase, final value from a 1 us phase, latch set opposite before each timed decision
     - int1_step, int2_step, startup and comparator benches; tests/test_waveform.py and tests/test_startup.py check the measurements on known waveforms
     - yes
   * - The quantization line used the linear formula although the three-level quantizer overloads
     - major
     - Quantization taken from the iterated loop
     - make budget (doc/budget.md); tests/test_model.py checks the iterated loop against the ideal model within 0.5 dB over four tone phases
     - yes
   * - The idle-row budget booked half of the window end effect
     - major
     - Input-referred offset after auto-zero limited to 2 mV
     - idle bench prints x1 at the window edges and the end effect; tests/test_model.py runs the model at 0, 1 and 2 mV of offset from 24 start states each and holds every 256-clock mean under 0.01 FS; int1's residual offset against the 2 mV is covered only by make int1-mc
     - the 2 mV only outside CI: make int1-mc (int1_step at slow, 40 fixed-seed mismatch samples) gave 0.26 mV worst and 0.10 mV rms, the drift of each sample's quiet clocks over its gain
   * - Swing bounds and int1's worst step were understated
     - minor
     - Swings from the iterated loop, int1_step takes the wrong extreme level for 40 ns and then the opposite one
     - int1_step at every corner; model_sndr prints the model's histograms of x1, x2 and y at 0.7 FS (peaks 0.47, 0.27 and 0.60 FS at slow)
     - yes
   * - Window effects used up most of the model agreement row
     - minor
     - The model starts from the transistor run's integrator states, with its noise off
     - model_agreement at tt, each level
     - yes
   * - The CPU budget did not add up
     - minor
     - 1 ns steps or more, 16 clocks of warm-up, faults on short benches, no run over 12 CPU minutes
     - every deck prints its analysis time, and CI lists it per bench
     - yes

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 25 25 12

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - With one shared tail, a four-input StrongARM balances only where the signal and reference common modes match, so an adder common-mode error d moves each threshold by about 2d, and a centred comparator bench hides it
     - major
     - Every input transistor has its own degenerated tail, so the common mode cancels. The comparator bench finds both thresholds at VDD/2 and at +-40 mV through 20 kOhm and 50 fF, which is fast enough for the 40 mismatch samples. The comparator_adder bench finds them again through the real adder, whose output recovers slowly from the kickback, with int1's output common mode shifted so that the adder's moves about 44 mV below and 45 mV above VDD/2: the thresholds sit 15 mV (slow), 25 mV (tt) and 35 mV (fast) inside their nominal, against 6 to 18 mV through the estimate, and move by under 5 mV across the band. A row of the project's own configuration holds the adder's output common mode at every strobe of the modulator runs within +-40 mV of VDD/2 (adder_cm_error, 15 to 19 mV above it at every corner, where the adder alone gives 1 to 4 mV). That band is the common-mode budget: with gains of 0.6 for x1 and 1.2 for x2, int1 and int2 each have about +-20 mV at their outputs
     - comparator bench (threshold_error_mv is the worst over the three common modes, 40 samples at slow), comparator_adder bench at every corner (rows threshold_error_adder, threshold_cm_below and threshold_cm_above), modulator bench (the adder_cm_error row at every corner and level)
     - yes; the mismatch samples still run through the estimate, since the adder-driven deck takes 4 to 6 CPU minutes a run

Review of the third-order plan and the DAC timing
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 25 25 12

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - T1. A DAC valid made from the StrongARM outputs fires too early. Both outputs fall together by about \|Vtp\| before they part, to where the sg13g2_inv_1 buffers switch, so the NAND latch can hold q = qb = 1 and the DAC starts p2 on a wrong code. The tone at fast, -3 dBFS stopped at clock 18 (3091873)
     - critical
     - A first stage on each comparator output with its threshold below the common-mode dip feeds the latch; a comparator is valid when exactly one output has crossed and its latch agrees; the DAC's selects wait for both comparators
     - the comparator and comparator_adder benches print each output's lowest level in the dip beside the first stage's threshold, at every corner and in their mismatch samples (rows dip_crossings, dip_crossings_mismatch, dip_crossings_adder, dip_crossings_adder_mismatch); the decision bench (ladder, both comparators, decoder and DAC, the input at each bisected threshold and 2 mV either side after a clock at the opposite extreme) prints the time from p2 to the first select and any select other than the clock's own code (rows select_delay, wrong_selects, undecided_clocks at every corner and their _hot twins at slow, 85 C); comparator_memory reads each threshold after DD, DN and DU (row threshold_error_memory); the fast -3 dBFS tone run whole
     - yes: the decision path is built and drawn, and every row above is met on the extraction in the CI runs of 9459264 and c8a4f19 (12.2 ns from p2 to the first select at slow and 0 C, 10.2 ns at 85 C, 7.7 ns at tt, 5.3 ns at fast; no wrong select and no undecided clock; no first-stage crossing in any clock, the lowest dip 157 mV above the first stage's threshold over the 80 comparator samples at slow). The -3 dBFS tone at fast ran whole on commit ed3e03b (`make tone CORNER=fast LEVEL=-3`, SNDR 70.48 dB, code shares within the model's spread), at tt (76.51 dB, every figure within the spread) and at slow (78.43 dB, SNDR and SNR within the spread, the code shares just outside it), in segments of 64 clocks: ngspice still stops now and then in a comparator's regeneration (a NaN iteration that its OSDI transistors carry through every retry), and begam.tone runs such a segment again from an earlier clock (10 of 65 segments at fast, 5 at tt, 6 at slow; doc/tone.md; doc/failures.md, Solver stops at a comparator's regeneration)
   * - T2. The third-order weights assumed an x3 that is fresh at the strobe. int3 auto-zeroes in p1, so the adder would see x3 of the clock before and the planned weights put a pole at -1.5
     - major
     - x3 taken in p2r like x1, the NTF written for that timing, f1 = 1.81, f2 = 3.74, f3 = 2.38, rounded with Ci = 3 Ca by the model's maximum stable amplitude and SNDR
     - the model's NTF from an impulse through the cell-ratio coefficients against the equation's, the rounded set's maximum stable amplitude at each corner, adder3_step with every branch's sign and gain
     - open: the third-order loop issue builds it
   * - T3. The CI budget did not close: 160 CPU minutes fill 30 minutes on 8 cores, CI took 292 to 517 CPU minutes of ngspice, and begam3 adds more
     - major
     - Faster decks, never fewer rows: trapezoidal integration for the quantizer decks, the modulator-level decks at reltol 3e-3 on KLU, the comparator_adder search with one run fewer a sample and then its seven steps in one transient, the start-up deck on trapezoidal integration; a CPU table of every bench
     - .ci/run prints the analysis time of every ngspice run; the CPU table in the README comes from one whole CI run; doc/failures.md (Simulation time) compares each faster deck's figures with the old deck's and with converged runs
     - partly: the CPU table in the README is from the CI run of 0ae33ae on a clean clone restricted to two cores with nothing else on the machine, which exited 0 in 2 h 8 min, 8 minutes over the two-hour limit, with 228.5 CPU minutes of ngspice against the 160 of the aim and no run over 12 CPU minutes (the agreement at -0.5 FS with the block runs it makes for all three levels, 10.7); comparator_adder and comparator, on Gear against the solver stops, take 133 of them. Of the settings tried on the decision path, trtol 14 still stopped a modulator run, chgtol 1e-15 moved 14 codes at slow and a 20 ns step moved adder_cm_error by 1.6 mV; reltol 1e-3 on the two quantizer decks (a fifth less time, thresholds within one bisection step) and the agreement's block runs made once a corner were kept (doc/failures.md, Simulation time); the quantizer decks on trapezoidal integration with a Gear run only where a run stops are the next step, and begam3's rows are still to come
   * - T4. int3's CS3 samples x2 in p1 while int2 integrates, so int2's load in p1 triples while the plan booked int2 and int3 at half the landed int2's power
     - major
     - int2 and int3 keep the landed int2's size and current; begam3 draws about 100 uW at typical
     - int2_step and adder_step with CS3 on x2 at every corner; begam3's analog power at typical
     - open: the third-order loop issue builds it

First landing
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 25 25 12

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - L1. begam_clocks drove every phase inverted (three inverters on each true output)
     - critical
     - Two stages to each true output, one smaller stage to its complement
     - clocks bench prints each output's polarity and delay; int1_step runs through begam_clocks
     - yes
   * - L2. The x1 feedforward entered the adder with the wrong sign, giving NTF poles at 1 +- j
     - critical
     - int1 and int2 are now non-inverting on each side (the p-side input drives outp), so the adder's u and x1 branches take their own side and only x2 is crossed
     - int1_step and int2_step print gain_sign, adder_step prints sign_u, sign_x1 and sign_x2 (all +1); the modulator at +0.5 FS gives a positive mean
     - yes
   * - L3. int1's inverters drew 2.9 times their power budget
     - major
     - Sized from the settling row at slow: n 1.4u/1u, p 4u/1u (0.11 % at slow against 0.5 %)
     - int1_step at every corner, analog_power in the modulator bench
     - yes
   * - L4. The inverter gives about 30 dB, against the 40 dB that the budget assumes
     - major
     - Longer channels do not help through the offset capacitor (32 dB at L = 1u, no more at 2u or 3u). We keep it and carry the measured gains (b = 0.48, a2 = 0.47, adder 10 % low) into the model
     - int1_step, int2_step and adder_step print the effective coefficients. The model took the gain ratios as leaks of 3.2 % and 3.1 % a period at slow; it now takes its leaks from the hold periods (R2), 1.37 % and 1.10 % at slow, and make budget books their cost at 81.8 dB alone
     - yes
   * - L5. int1's output common mode needed about 30 clocks from the operating point
     - major
     - Common-mode caps of 3 Cu (16/22 a clock instead of 16/18), and the benches start the floating plates at VCM
     - startup bench at every corner
     - yes
   * - L6. int1's auto-zero switch and xp reset opened on the same phase
     - minor
     - The xp reset is released on p1d in int1 and on p2d in int2, after the auto-zero switch. The adder has only p2r, so its reset switch is made minimum size
     - int1_step, adder_step
     - yes
   * - L7. Blocks landed with no run behind their comments
     - process
     - Each block runs on its own bench before the next is built, and its figures go into its comments with the command that made them
     - the cells' comments
     - yes

Landing of the whole specification
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 25 25 12

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1. Both integrators lost far more of their state each period than their gain explains: at slow int1 kept 0.963 and int2 0.939 a period with no input. Each CI rejoined its output on the undelayed phase while xp was still held at VCM, and every capacitor on xp gives up its virtual-ground charge at the reset
     - critical
     - CI output switches on p1d and p2d, with the xp reset; common-mode caps halved (1.5 Cu in int1, 0.5 Cu in int2); offset caps doubled (8 Cu and 4 Cu). Retention 0.986, 0.986, 0.983 (int1) and 0.989, 0.989, 0.987 (int2) at tt, slow and fast. The 0.99 stretch needs more inverter gain (doc/failures.md, Integrators lost state at the reset)
     - int1_step and int2_step at every corner print retention and the corrected gain; own rows int1_retention and int2_retention (0.98), stretch rows at 0.99
     - yes; the stretch rows are missed
   * - R2. The model's leaks were gain ratios, and each gain counted the lost state as gain
     - critical
     - begam/params.py takes LEAK1 and LEAK2 from the hold clocks of int1_step and int2_step and B and A2 from each step corrected for the state kept; the model integrates as x = LEAK x + B u
     - peak_sndr at slow on the measured leaks; tests/test_params.py reads a synthetic run folder with known retention, gain, thresholds in both orders and noise
     - yes
   * - R3. The transistor modulator could not run a tone: every 2.5 kHz tone run stopped with "timestep too small" at vcm a few ns after the strobe
     - major
     - The stops were traced to the truncation check's 10 fC charge floor, which never limited a step on the comparators' nodes while they regenerated (doc/failures.md, Simulation time); the modulator-level decks set chgtol 1e-16. With it, a coherent 2.5 kHz tone at -3 dBFS at slow (2048 clocks after 16 of warm-up, the modulator deck with sine inputs on a copy of this landing's slow run folder, outside CI) ran whole on the extracted core in 6290 s of analysis: DU 26.7 %, DN 46.7 %, DD 26.7 % of the codes, fundamental 0.708 FS. Its tone lies in bin 2, inside begam.sndr's DC exclusion, so no SNDR is read from it. make tone now runs the 4096-clock tone (benches/tone.sp, begam/tone.py, on KLU) and begam.tone_report sets it beside the noise-off model on the same run's parameters, over the model's spread across 16 tone phases; make tone-doc writes doc/tone.md. The first 4096-clock tone at slow, -3 dBFS (b283cc1) stopped at clock 731, 4.2 ns after the strobe; a repeat that kept every node showed that p2 rises 1.3 ns after the strobe, before either comparator at slow has decided, so the DAC starts p2 on the previous clock's code and must switch when the decision lands (doc/failures.md, The tone beside the model). After the ladder mend of ec79d14 the three tones of 4eb9444 (slow and tt at -3 dBFS, slow at -20 dBFS) ran whole on the extracted core with no change to the DAC timing: SNDR 76.73, 76.25 and 59.31 dB, each within the model's 16-phase spread; the code shares lie just outside it at all three (fewer DN codes, by 2 to 18 codes of 4096) and the SNR at tt 1.1 dB under it, listed as misses in doc/tone.md. Over 64 phases the model's spread covers every transistor figure, and at tt the model's thresholds lie 4 mV wider than through the real adder. A doubled int2 leak stays inside the model's own spread; its leak is measured by int2_retention instead
     - make tone, make tone-doc, tests/test_tone.py; outside CI
     - yes, with the code shares listed as misses; the DAC timing at slow is open
   * - R4. Slips in the measurement code passed every test
     - major
     - Known-answer tests for each slip found, each seen to fail on a copy with the slip: INT1 step input halved and the LEAK2 or kT/C slips (tests/test_params.py), thresholds divided by 2 VDD (test_params, both orders), the agreement difference taken as a sum (tests/test_agreement.py), the start-up read on the other phase edge (tests/test_startup.py, a common mode that flips each phase), int1's DD edge taken as falling (tests/test_steps.py)
     - make test
     - yes
   * - R5. make typ failed before make layout, make sndr reran make model, make datasheet failed late
     - major
     - Every transistor target needs the extracted core and makes it. Each signoff sim of a target runs under scripts/watch.py, which prints a line as each ngspice run under its folder ends (signoff sim prints only when its last run is done). The parameter file of make sndr depends on the cells, netlists, benches, begam/params.py and the extraction, so it is reused while it is newer than all of them. make datasheet first runs `python3 -m begam.datasheet --check`, which runs nothing and names the command for each missing input (a whole sign-off run with every row in its table, the drawn GDS, matplotlib, KLayout's module)
     - the Makefile; tests/test_watch.py; a fresh clone of dbd34e4 ran make typ (345 s), then make test (229 passed)
     - yes
   * - R6. The loop had a dead zone: at slow the model gave zero codes for DC inputs up to 3e-4 FS
     - major
     - The leak is smaller (R1). model_sndr prints the dead band, the smallest DC input of each sign whose 4096-clock mean leaves zero, at slow with the noise on
     - model_sndr at slow; tests/test_dead_band.py checks it against the settled loop's own formula for two leaky parameter sets
     - yes
   * - R7. The adder's track channel cannot take a shield, and its couplings move int2_overshoot to 6 % and int1_cm_overshoot to 6 % (with this landing's integrators, int2_overshoot reads 4.2 to 6.6 % and int1_cm_overshoot 0.13 %)
     - major
     - open
     - a channel computed from its track list, with vss shields
     - no
   * - R8. The comparator is mirror-symmetric rather than common-centroid, and no quantizer is drawn
     - major
     - open
     - an ABBA comparator and a drawn quantizer
     - no
   * - R9. Documents contradicted their cited runs; int1's comments gave the wrong current and settling margin; no mismatch run covered int1's offset
     - minor
     - int1's and int2's comments carry this landing's runs; make int1-mc runs int1_step on 40 fixed-seed mismatch samples at slow. The other documents are regenerated from the CI run of this landing
     - make int1-mc (outside CI), the cells' comments
     - partly; the adder and crossing notes are not rerun
   * - R10. The clock bench loaded each phase with 1 fF per um of gate; comparator mismatch and the adder's common-mode shift were never combined; the int1 noise deck left out the common-mode caps
     - minor
     - The clock bench loads each output with its counted switch gates at 4.25 fF/um. The int1 noise deck puts both common-mode caps on the summing node: at slow its output noise moved from 9.26e-9 to 9.20e-9 V^2, since the added capacitance narrows the band as much as it raises the noise gain (the deck run alone on the slow netlist of this landing). Comparator mismatch at fast through the adder reached 65.5 mV over 40 samples; the ladder's taps are now 7.9 % wider than VDD/6, which brings it to 50.6 mV and the comparators' own 80 samples at slow to 51.5 mV, and the case is the own row threshold_error_adder_mismatch. The wider taps left the planted fault int2_integrating_cap_halved uncaught by peak_sndr (72.6 dB at slow in the CI run of ec79d14); the own row int2_gain, int2_step's step gain corrected for the share kept, now catches it (0.905 to 0.931 against 0.45 to 0.55 in the CI run of dbd34e4, whose 40 samples at fast gave 50.6 mV, at reltol 2e-4)
     - clocks bench; model_sndr's int1_noise run; threshold_error_adder_mismatch (40 samples at fast, in CI); int2_gain
     - yes
   * - R11. The datasheet lacked the decimator's response, the clock and analog interfaces, power with the decimator, area and a figure of merit
     - minor
     - open
     - datasheet sections
     - no
   * - R12. The datasheet gave no phase timing; delayed phases that rise late lose the integrators' state
     - major
     - Clock phases table: p1d and p2d rise with p1 and p2, fall 1.5 ns later
     - the datasheet; benches/phases.spice
     - yes
