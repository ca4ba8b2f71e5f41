Design review findings
======================

The plan was reviewed twice before design work, and the first whole-macro netlist once more. The
reviews worked concrete cases through the plan by hand or ran the first cut, and reported only faults
they could show with a failing case. This table keeps each finding, its fix, and what in this
project covers it now. A cover marked pending has no run or test yet and stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trim units that add to one ramp only give a 0.6% step and a 9% span at tt.
     - fatal
     - Differential source-and-sink units of 0.012 I_r steered by the trim bits, one fixed unit, constant I_t = u (16 - 2c); C_f raised to 2 pF.
     - trim bench (trim_min_step, trim_max_step, trim_span)
   * - R2
     - A 50 nA single-stage comparator without regeneration keeps the previous decision for bits within 2 to 5% of threshold (fast range).
     - fatal
     - Cross-coupled comparator load shorted during sample, regenerating when sample falls; a latch transparent only during capture drives data.
     - threshold bench (trials after 40% and 60% symbols), pattern_errors, valid_delay
   * - R3
     - A 60 ns slicer fall-minus-rise difference moves the fast-range threshold by 1.5%, and the trim had no such term.
     - serious
     - The trim procedure takes an effective dead time from the held value of a 50% symbol, referred to env's 50% crossings.
     - tests/test_trim.py (slicer skew of +60 ns and -60 ns); threshold_trimmed
   * - R4
     - The OTA's lag (C_f + C_L)/g_m and its offset were missing from the prediction, about 3% at tt.
     - serious
     - Both are inside the measured dead time; OTA tail doubled to 240 nA. The model takes the lag from the settled ramps either side of a turn in its core bench, and the offset as the residue after a real dump.
     - threshold_trimmed at every corner; model bench (model_agreement at every corner and range)
   * - R5
     - At ss, 1.1 V, 0 C, strong-inversion CMFB pairs need more than the supply.
     - fatal
     - Weak-inversion sense pairs, 20 dB of common-mode loop gain at peak swing, 100 mV across every tail and cascode at ss_cold.
     - stability bench (cmfb_phase_margin, operating-point print)
   * - R6
     - After pd release about 55 mirror gates recharge from 20 nA, taking 25 us against a 4 us symbol.
     - serious
     - pd cuts the legs at their drains and keeps the master and intermediate diodes biased.
     - startup bench (startup_errors)
   * - R7
     - A large OTA load forced by a 20 fF hold leaves the previous symbol in the held value at ff_hot.
     - minor
     - C_h = 20 fF with no added load; the doubled g_m covers W_s five times over.
     - threshold bench (trials after 40% and 60% symbols)
   * - R8
     - No bench gave the code-8 threshold per sample.
     - minor
     - The threshold bench searches at code 8 in the same run.
     - threshold_untrimmed
   * - R9
     - Bisecting all 16 codes in the slow range costs about 15 CPU-minutes.
     - minor
     - Each code's threshold from the held value at 45% and 55% duty, interpolated.
     - trim bench; CI time in the README
   * - R10
     - Linearity mixed differential and per-side swing, the pattern lacked a closing edge, and an I_s to I_k mismatch ramps the summing nodes' common mode.
     - minor
     - Swing stated per side (112 mV, linear to 150 mV at ss_cold); closing falling edge; common-mode excursion in the headroom check.
     - pattern bench; stability bench operating-point print
   * - R11
     - Trapezoidal integration at a 50 ns or 10 ns step turned decisions of the function bench at tt (3 and 8 errors).
     - fatal
     - Every transient runs gear, reltol 1e-4, 10 ns maximum step; a decision that moves with the method or step is a fault of the decision path.
     - [spice] options of signoff/brodem.toml; function bench at 10 ns and at 5 ns (README)
   * - R12
     - Capture rising 40 ns after sample joined the holds to equalizer nodes left at 0.39 V and turned a +55 mV decision.
     - serious
     - Nothing switches onto the holds or comparator inputs while it regenerates; equalizer nodes driven; decision at the rails before capture.
     - function bench (regenerated_min_mv printed; trials after 40% and 60% symbols in the threshold bench)
   * - R13
     - The macro's operating point fails and the fallback leaves latches drawing 6.4 to 6.8 uA until the first edge.
     - serious
     - Power and start-up benches start from a supply ramp; latches get a defined power-on state.
     - pattern bench (power as the larger of carrier and pattern); startup bench
   * - R14
     - The start-up bench counted a cancelled strobe, never released pd with env low, and did not count extra strobes.
     - serious
     - 20 us of carrier after the ramp, one release while env is low, a strobe with no falling edge in the 1.5 us before it is an error.
     - startup bench (startup_errors, extra_strobes)
   * - R15
     - The calibration logic's flow was timed at Liberty voltages far above the 1.1 V supply.
     - serious
     - Data registered on valid's falling edge; real clock and lead in the constraints; derate measured in ngspice.
     - calflow bench (cal_setup_slack, cal_hold_slack, cal_route_violations); the derate's record in flow/derate/record.md
   * - R16
     - A search that only halves a window around the prediction could never report a threshold outside it, so the row could not fail.
     - fatal
     - Both ends and the middle of the window are tried first, the window moves outward until its ends differ, then it is split; beyond reach the search limit is printed.
     - tests/test_search.py (threshold outside the window on each side, beyond reach); threshold bench
   * - R17
     - The comparator offset was taken from an initial condition that the sample pulse overwrites.
     - serious
     - The offset comes from decisions the macro makes at code 8 in a sweep around the predicted threshold.
     - tests/test_trim.py (offsets of +6, -6, +15 and -15 mV)
   * - R18
     - At ss_cold capture rose 50 ns into regeneration, leaving inputs under 22 mV still undecided.
     - serious
     - Capture gets its own slot after regeneration (600 ns for 50 ns at ss_cold), valid at 700 ns.
     - function bench (regenerated_min_mv); valid_delay
   * - R19
     - The CPU estimate of the threshold run was low by half.
     - serious
     - Trim slopes from a settling symbol, code 0 and each bit alone (seven symbols), the other codes by adding bit steps; a first search round at both ends and the middle of a 2.4% window, so two rounds when the prediction holds; code 8 searched to 1.2%, the trimmed code to 0.3%; KLU solver; faults aimed at short benches.
     - tests/test_trim.py (a bit drawn at 1.5 times its weight), tests/test_search.py (two rounds near the prediction); CI time in the README
   * - R20
     - Counting every strobe after a pd release fails a macro that does what its ports say.
     - serious
     - The first strobe after the carrier and after each release is skipped; one release falls inside a zero.
     - startup bench
   * - R21
     - The dump left 31 to 40 mV of the previous symbol at tt and most of it at ss_cold.
     - fatal
     - Dump switches of 15 kOhm or less at ss, 0 C, 1.1 V, matched on both sides with dummies.
     - function bench (residue_one_mv, residue_zero_mv printed)
   * - R22
     - data fell back to zero with no new decision at ff_hot, fast range, and toggled around capture.
     - serious
     - A clocked sense latch resolves once in the capture slot (capture and resolve, no delay cell) and writes a static data latch that holds to the next capture; data changes once per decision.
     - function and pattern benches (data_edge_errors counted in errors)
   * - R23
     - The CI run on dc9508f took 7,575 s, and a run past 120 minutes does not land. A symbol of the extracted macro costs about 8.5 CPU-s whatever the step, and the threshold bench spent about 70 symbols a run.
     - fatal
     - The threshold at a code from the held values of two trials interpolated to the comparator's level and confirmed by a decision 0.25% either side after each history, with the bracketing search as fallback; about 32 symbols a run. The trim bench at three symbols a code. A round switched the trim code onto a held value that was read, which sent slow-range runs to the search or stopped them; the code now switches 1 us into its first history symbol. The trim procedure and every round of a threshold run now play in two paused transients (ngspice's shared library), one at tt, the offset symbols placed one at a time, and the trim bench at 42 symbols; every macro deck keeps only the vectors it reads. The CI run on e0b64d3 took 2,982 s with every row met, inside the 60-minute budget; the aim of 45 minutes and the specification's 30 stay pending.
     - CI time in the README; threshold_trimmed at every corner and sample; pending ci-time; tests of the rounds' trim schedule
   * - R24
     - Code 8 sat at 44.5% (tt), 42.5% (ss_cold) and 46.3% (ff_hot) in the fast range on the nominal die, and three samples ran out of trim at code 15.
     - fatal
     - envd's rising edge reaches the steering cells through a two-ramp starved delay on the pulse generator's lines, in the fast range only (brodem_envdelay). Code 8 at tt: 50.24% (slow) and 50.49% (fast), trim bench of the CI run on d009aee.
     - threshold_trimmed; threshold_untrimmed printed
   * - R25
     - The slicer's fall-minus-rise delay spread from -82 to +156 ns over eight samples at tt, fast range.
     - serious
     - Larger input pair, loads, copies and mirror, and a diode under the cross-coupled pair. 56.3 ns rms against the 30 ns aim, pending.
     - slicer note; threshold_untrimmed spread; pending slicer-skew-spread
   * - R26
     - The OTA's output common mode sat +89 to -355 mV off vref on the same samples.
     - serious
     - Sinks and tops from one mirror path, and a start-up aid on each OTA line that compares a replica with a ramp-line unit. Within 51.3 mV on eight samples at every corner.
     - stability bench (output_cm_error_mv); startup_errors
   * - R27
     - The model missed the transistors by up to 3.7% (tt) and 5.8% (ss_cold) on fast-range samples, because its block decks draw another die.
     - serious
     - On a mismatch sample the core, decision-block and noise decks place the macro's earlier blocks, idle, in its order, so every block draws its die as in the macro. On eight samples at tt, fast range, the model lay 0.02% to 0.26% from the interpolated transistor threshold (0.51% to 3.67% to the bracket before); at ss_cold 0.02% to 0.46% (fast) and up to 0.66% (slow, row figure up to 1.004%).
     - doc/model_samples.md (`make sweep SAMPLES=8`); tests of the decks' block order; pending model-samples-slow
   * - R28
     - model_agreement printed half the search's last bracket.
     - minor
     - The transistor threshold is interpolated and confirmed. The bench prints the interpolated difference and, as the row's figure, the distance to the bracket's edge farther from the model.
     - model_agreement
   * - R29
     - The planned threshold run came to about 44 symbols.
     - serious
     - An offset sweep of five symbols, widened outward only when its decisions do not change; then offset symbols placed one at a time, two either side of the prediction and one a grid step further out for each decision that does not change.
     - trim procedure tests (offsets of either sign and size, a replayed record that must follow the search); CI time in the README
   * - R30
     - A confirmation 0.15% either side would miss in about half the runs.
     - serious
     - 0.25% either side; a one-sided miss moves the pair by 0.5% once.
     - tests of the confirmation with a comparator level off by half a step and by more
   * - R31
     - One fitted dead time mispredicts the far codes by (I_t/I_r) delta/T.
     - serious
     - The trim procedure fits the steering shift and the dead time from the held values of 50% symbols at codes 0 and 8.
     - trim procedure tests with known shifts and dead times in both orders of size
   * - R32
     - A starved delay speeds up when hot while the lag grows.
     - serious
     - Code 8's drift measured for the delay and for a range-selected leg: delay +0.16% (ss_cold) and +0.53% (ff_hot), leg -0.23% and +0.40%. The delay is kept because the leg is not built.
     - steering delay note; pending centring-drift
   * - R33
     - ss_cold fast sample 5 would stay near 42% after centring alone.
     - serious
     - The slicer's rework (R25).
     - threshold_trimmed at ss_cold
   * - R34
     - A timed start-up charge at pd release is pure overdrive.
     - serious
     - The aid ends on the line's level and has no state. At a pd release after 200 us it took no part, but the common mode at the first judged strobe sat -144 mV (ss_cold) and -98 mV (ff_hot) from a kick it does not cause.
     - startup_errors; pending ota-cm-pd-release
   * - R35
     - With a delay outside the core, the model would read delta/T low.
     - serious
     - The model's core deck drives the steering cells through the delay stage, and its timing deck reads the stage's delays as an edge term.
     - model_agreement
   * - R36
     - A pass at the interpolated 52.90% could hide a threshold up to 53.15%.
     - minor
     - The bench prints the confirmed bracket's edge farther from 50%.
     - threshold_trimmed

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Result here
     - Covered by
   * - C1
     - Releasing pd while env is low lets the unbiased slicer's envd fall, firing a strobe that env never had and shifting every later bit.
     - Holds for the supply ramp, not for pd: envd is clamped low through pd and after release, and no strobe fired at release with env low at tt, ss_cold and ff_hot (fast range). The start-up bench found a strobe while the supply ramps instead, at about 0.6 V. The pulse generator now has an arming latch that powers up clear, is cleared by pd and is set only by envd high, so no strobe fires before the first falling edge.
     - startup bench, which releases pd once with env low and counts every strobe with no falling edge in the 1.5 us before it (extra_strobes)
   * - C2
     - The calibration logic would be timed with Liberty views at 1.28 V or more, while the macro's supply reaches 1.1 V, and with a clock that is neither valid nor data's 20 ns lead.
     - Holds as fixed. The logic reads data on valid's falling edge, the constraints clock it with valid at 4 us and give data 170 ns of lead, and the slow corner's late cell delays carry 1.05 times 1.92, the delay of the netlist's slowest cell (or4_1) at ss, 0 C and 1.1 V in ngspice over its slow-view delay. The delay cells that the flow inserts slow down more (3.59 for clkdlybuf4s50_1, and the kit's ss model of dlygate4sd3_1 does not run in ngspice); with 3.59 on every cell the setup slack of the same routed block was 119 ns.
     - calflow bench (cal_setup_slack, cal_hold_slack); flow/derate/record.md
   * - C3
     - After a long carrier the railed integrator's dump leaves its common mode low, so the first symbol is decided at 44% to 46%.
     - Held. A carrier timer keeps the integrator dumped after two periods of envd high.
     - pattern bench (threshold_first_symbol)
   * - C4
     - CI does not end inside its 120 minutes on the machine at hand.
     - Not held: with one confirming trial a history, whose other edge is the interpolation trial's decision, CI took 7,324 s, 124 s over.
     - CI time in the README; threshold_trimmed with its resolution (trimmed_resolution_pct)
   * - C5
     - 20 us from power-up is too short at ss_cold in the slow range: the OTA's common mode still moves, and the first symbol can be decided wrong.
     - Held: the datasheet asks for 70 us.
     - startup deck outside CI (datasheet, Results)
