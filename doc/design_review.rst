Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. The findings below were fixed in the plan. The last column says whether the test or run that covers each finding exists in the project yet.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - int2 and the adder could not settle in cascade within p1 at slow, so the effective f1 and f2 fell to about 0.9 and 0.7
     - major
     - Adder units Ca = Cu/4 so its load on int2 is one Cu, int2 at half of int1's size and current, sum within 1 % at the strobe
     - adder_step at every corner, sum error at the strobe
     - no
   * - CM overshoot rows had no step, startup read a CM that flips each phase, int1's final value read too early, decision time with the latch already in the right state
     - critical
     - 50 mV CM step, CM read at the end of each valid phase, final value from a 1 us p2, latch set opposite before each timed decision
     - int1_step, int2_step, startup and comparator decks
     - no
   * - The quantization line used the linear formula although the three-level quantizer overloads
     - major
     - Quantization taken from the iterated loop
     - make budget against the ideal loop
     - no
   * - The idle-row budget booked half of the window end effect
     - major
     - Input-referred offset after auto-zero limited to 2 mV
     - idle deck prints x1 at the window edges
     - no
   * - Swing bounds and int1's worst step were understated
     - minor
     - Swings from the iterated loop, int1_step uses the wrong extreme level for 40 ns and then the opposite one
     - int1_step at every corner
     - no
   * - Window effects used up most of the model agreement row
     - minor
     - The model starts from the transistor run's integrator states, with its noise off
     - model_agreement at tt
     - no
   * - The CPU budget did not add up
     - minor
     - 1 ns steps or more, 16 clocks of warm-up, faults on short benches, no run over 12 CPU minutes
     - CI prints each bench's CPU time
     - yes
   * - Comparator thresholds move with the adder's common mode, which a centred comparator bench hides
     - major
     - Separate tails for the input and reference pairs, and the comparator deck sweeps the input common mode over +-40 mV
     - comparator deck (threshold at three common modes)
     - no
