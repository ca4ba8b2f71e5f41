# brodem

brodem is the forward-link PWM demodulator of a passive UHF RFID tag, a SKY130 macro that runs on about a microwatt from one 1.1 to 1.35 V supply. Each symbol starts at a falling edge of the detector envelope, and a symbol is a one when its high time exceeds 50% of the period. The slow range decodes 16 us symbols and the fast range 4 us symbols.

The envelope is sliced against vref, and the sliced level steers one differential current into a fully differential integrator: the same source and sink make the up ramp while env is high and the down ramp while it is low. The held value at the end of a symbol is therefore proportional to the difference of high and low time, and the decision threshold sits at 50% duty whatever the absolute current or capacitance, less a dead time of the strobes that shifts it by a few percent. A static trim current raises one ramp and lowers the other to centre the threshold on each die.

In the fast range envd's rising edge reaches the steering cells through a delay of about 215 ns at tt (brodem_envdelay, two current-starved ramps on the pulse generator's bias lines), while the pulse generator keeps the undelayed envd. The delay moves time from the up ramp to the down ramp and so cancels the part of the dead time that is an absolute time, which at a 4 us symbol pulled code 8 down to about 44.5%. In the slow range envd passes in a few gate delays.

```
          vref ──────────────┬──────────────────┬────────────────────────────────┐
                             │                  │ output common mode             │
env ──► SLICER ──envd──┬──► STEER ──sum± ──► OTA + CMFB ──out±──► SAMPLE ──► COMPARATOR ──► LATCH ──► data
                       │     TRIM DAC ┘          ▲ dump              ▲ sample    ▲ sample      ▲ capture
                       │     ▲ trim[3:0]         │                   │           │             │
                       └──► PULSE GENERATOR ─────┴───────────────────┴───────────┴─────────────┴──► valid
iref ──► BIAS ──► every block         range ──► BIAS (x1 / x4)         pd ──► BIAS, PULSE GENERATOR
```

![held value against duty](doc/held_vs_duty.png)

The plot shows the held differential value against the envelope's duty at code 8, tt, in both ranges, from a run of `make plots` (benches/held_sweep.py) on the schematic of commit 18d98e8; the numbers are in doc/held_vs_duty.csv. The ramp current scales with the range pin, so both ranges move by about 6.4 mV per 1% of duty (6.2 mV slow and 6.7 mV fast here) although their periods differ by four. Each line crosses zero below 50% by the dead time over twice the period (48.0% slow and 44.6% fast at code 8), which the trim removes.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.1 to 1.35 V | one supply, 0 to 70 C |
| env | input | 0.2 V low, 0.8 V high | detector envelope, from 200 kOhm with 1 us edges |
| vref | input | 0.5 V | slicing reference and integrator common mode |
| iref | input | 20 nA into the pin | bias reference |
| range | input | CMOS | 0 slow range (16 us), 1 fast range (4 us) |
| trim3 to trim0 | input | CMOS | static trim code; a rising code raises the threshold, code 8 adds no trim current |
| pd | input | CMOS | 1 cuts the block currents, holds the integrator dumped and drives data and valid low |
| data | output | rail to rail | decision of the last symbol, written once per decision inside the capture slot |
| valid | output | rail to rail | one pulse after each falling edge of env, about 120 ns wide at tt (function bench of the CI run) |

The strobe at the first falling edge after power-up, a pd release or a continuous carrier carries no symbol, and the tag logic drops it. No strobe fires before that edge.

## Results

Every figure below comes from one run of .ci/run (`make test`) on a clean clone of commit dc9508f, with `signoff run` on signoff/brodem.toml over tt, ss_cold and ff_hot in both ranges and eight fixed-seed mismatch samples where the row asks for them, and on signoff/brodem_core.toml. The integrator core (OTA with CMFB, steering, trim array and capacitors) is simulated from its drawn and extracted layout (C only) in every macro bench; the bias, slicer, pulse generator and decision blocks are still schematics. The model rows compare the model with the same netlists, and the calibration rows come from the logic's own benches and the routed block. The run ended SIGNOFF OPEN for brodem and SIGNOFF PASS for brodem_core, exit 0. Later commits change documents, the pending list and the record lines of the sweep and trim-table scripts, and tidy two sources whose decks and flow figures were checked to come out the same.

| Row | Limit | Worst figure | Corner, range | Core | Status |
|---|---|---|---|---|---|
| threshold_trimmed | 47 to 53% | 42.9% (46.1%, 46.6%); the other 45 runs 47.8% to 51.6% | ss_cold fast sample 5 (ss_cold fast sample 6, tt fast sample 5) | extracted | unmet, pending |
| threshold_untrimmed (printed) | none | 35.0% to 52.6% | ss_cold fast sample 5, ff_hot slow sample 7 | extracted | printed |
| threshold_trimmed_tight (stretch) | 48.5 to 51.5% | 42.9%, 8 of 48 runs outside | ss_cold fast sample 5 | extracted | missed, stretch |
| trim_min_step | 0% or more | 1.139% | tt slow | extracted | met |
| trim_max_step | 1.5% or less | 1.385% | tt fast | extracted | met |
| trim_span | 16% or more | 18.01% | tt slow | extracted | met |
| function_typical | 0 bits | 0 | tt, both ranges | extracted | met |
| pattern_errors | 0 bits | 0 | every corner, both ranges | extracted | met |
| valid_delay | 1.0 us or less | 0.746 us | ss_cold slow | extracted | met |
| startup_errors | 0 bits | 0 | every corner, both ranges | extracted | met |
| ota_phase_margin | 55 deg or more | 69.0 deg | ss_cold fast | extracted | met |
| cmfb_phase_margin | 45 deg or more | 76.1 deg | ff_hot fast | extracted | met |
| power_slow_range | 1.2 uW or less | 1.042 uW | tt | extracted | met |
| power_fast_range | 3.5 uW or less | 3.308 uW | tt | extracted | met |
| threshold_noise (stretch, a .noise estimate) | 0.5% rms or less | 0.170% | ff_hot fast | extracted | met |
| core_ota_phase_margin (brodem_core alone) | 55 deg or more | 69.0 deg | ss_cold fast | extracted | met |
| model_agreement | 1% or less | 0.15% (at most 0.3%, the search's bracket) | every corner, both ranges | model and extracted | met |
| cal_bench_failures | 0 cases | 0 of 120 (60 in Icarus, 60 in Verilator) | no corners | logic | met |
| cal_reset_unknowns | 0 bits | 0 | no corners | logic, Icarus | met |
| cal_setup_slack | 0 ns or more | 143.172 ns | slow view, derated 1.05 x 1.92 | routed logic | met |
| cal_hold_slack | 0 ns or more | 0.140 ns | fast view | routed logic | met |
| cal_route_violations | 0 | 0 | | routed logic | met |

The noise row, which gave no value in the run before, when KLU was first chosen, now runs its deck on Sparse 1.3 (doc/notes/brodem_noise-klu.md).

The macro's planted faults were all caught in the same run: the decision block wired to the integrator outputs the wrong way round (tests/faults/decide_swapped.patch) by function_typical with 16 wrong bits, the slow range's trim leg of the bias block drawn at twice its width (tests/faults/bias_trim_leg_width.patch, which moves the model's trim slopes) by trim_max_step at 2.04%, and the calibration search keeping a bit on a minority of ones (tests/faults/cal_minority.patch) by cal_bench_failures with 120 failed cases. The core's fault (tests/faults/core_cap_pattern.patch, one unit capacitor typed onto the other side's plate) was caught by LVS.

The threshold row misses only where the trim runs out of reach. In the fast range the dead time of the strobes and the OTA's lag are a large part of a 4 us symbol, so code 8 sits at 35% to 47.5% there against 45.9% to 52.6% in the slow range, and three samples needed more than code 15. The decision path no longer limits it: the history dependence at ff_hot in the slow range and the fast-range samples whose data never left zero are gone (doc/notes/brodem_decide-low-common-mode.md, brodem_decide-write-window-race.md). The attempts on the reach are in doc/notes/brodem_threshold-fast-range-reach.md.

## Layout

![drawn core](doc/brodem_core_layout.png)

brodem_core is drawn by layout/brodem_core.py, a klayout.db script that writes build/gds/brodem_core.gds; doc/brodem_core_layout.png is made from it by layout/plot_core.py (`make layout-plot`). The OTA's input pair is interdigitated in three AABBBBAA groups in a well of its own, each CMFB pair has its narrow device between the halves of its wide one, the steering and trim units share one common-centroid array a polarity with the steering diode and source in the middle rows, and the two 2 pF capacitors are 16 units of 125 fF each in a 4 x 8 checkerboard. Every array ends in shorted dummies, and every port is labelled on metal 3. In the CI run above the core had zero DRC errors in Magic and in the kit's KLayout deck and matched its schematic in netgen. It measures 48,534 um2 and carries 3,587 fF of extracted wiring, 262 to 304 fF of it on each summing node and output.

## Crossings

Each block's shortest bench was run once outside CI at the crossings the specification allows (ss at 1.35 V and 0 C, ff at 1.1 V and 70 C, each with the passives at both corners). Every block worked. The trim span was short at ss, because the trim DAC's diodes were single 76-finger devices that the models shift unlike the separate units. They are now 76 separate units, as drawn, and the span at ss is 17.4% to 17.9% on the extracted core. doc/crossings.md has the runs and what was not run again after the mends.

## Model

brodem/model.py builds the decision threshold from its parts. A symbol's held value is the up ramp over its high time plus the down ramp over the rest, less the dead time between sample's fall and the dump's end, the slicer's fall-minus-rise delay and the OTA's lag, plus the dump's residue and the output's distance from its settled line when sample falls. The threshold is where that value meets the comparator's decision level, and noise held with the .noise estimate's sigma gives the error probability against duty. The model bench (benches/model.py) measures each part at the corner on the macro's own netlist: the slicer, steering-delay and strobe timing from a run of the whole macro, ramp slopes of codes 0, 1, 2, 4 and 8 with the lag, residue and settling from the core with its bias, pulse generator, decision block and steering delay driven only by envd (the lag is read at the steering input, so the delay is not taken for lag), the comparator's level from the decision block behind the pulse generator at the output common mode the CMFB holds and at vref, and sigma from the noise deck. The steering delay enters as an edge term, the delay stage's fall less rise delay over the period. The bench then finds the transistors' threshold at code 8 as the threshold bench does: two trials 1.2% apart around the model's value, the lower after a 40% symbol and the upper after a 60% symbol, interpolated to the comparator's level, then confirmed by a decision 0.25% either side after each history. It prints the interpolated difference and, as threshold_error_pct, the distance from the model to the confirmed bracket's edge farther from it, so the row holds for every transistor threshold inside the bracket.

| Corner | Range | Model, code 8 | Transistors, code 8 | Difference |
|---|---|---|---|---|
| tt | slow | 49.96% | 49.81% | 0.15% |
| tt | fast | 44.65% | 44.50% | 0.15% |
| ss_cold | slow | 49.38% | 49.24% | 0.15% |
| ss_cold | fast | 42.66% | 42.51% | 0.15% |
| ff_hot | slow | 50.73% | 50.58% | 0.15% |
| ff_hot | fast | 46.45% | 46.30% | 0.15% |

These come from `signoff sim signoff/brodem.toml model` at the three corners on the tree of commit eeb9ef5, nominal die, extracted core, and the CI run named above gave the same six figures. The transistor figure is the middle of a 0.3% bracket, and in every run the model sat at its upper end, so the difference is at most 0.3%. The largest terms are the OTA's lag (-3.5% to -4.4%) and, in the slow range, the settling at sample (+3.1% to +4.8%), which nearly cancel there because the OTA has not caught up with the turn when sample falls. The first core bench, with ideal 500 ns dumps, put the residue 4 mV off (doc/notes/brodem_model-core-bench-strobes.md).

`make sweep` runs the same bench with transistor searches at codes 0, 8 and 15 and writes doc/threshold_sweep.csv, doc/threshold_sweep.md (its run), doc/threshold_vs_code.png and doc/error_probability.png. In its run (simulated in the working copy at commit 4b3b2b1, where every corner exited 0) the model stayed within 0.75% of the transistors at codes 0 and 15 (tt fast range at code 15 and ff_hot fast range at code 0 were the farthest), and in the slow range the code-8 search after a 60% symbol came 0.3% lower than in the code-8-only run, because its trials follow other symbols, which put the difference there at 0.45%.

![threshold against code](doc/threshold_vs_code.png) `make trim-table` collects the trim code, the code-8 threshold and the trimmed threshold of every corner, range and sample from the threshold bench into doc/trim_table.csv, .md and .png; with RUNS=build/signoff/brodem it reads a finished sign-off run instead of simulating. The committed table was made by benches/trim_table.py from the threshold runs of the CI run named above (45 of 48 runs trimmed within 47% to 53%, the three others being the samples beyond code 15).

## Calibration logic

rtl/brodem_cal.sv finds the trim code at start-up by successive approximation. While cal is high the envelope carries 50% symbols. From the MSB down it sets the bit under trial, drops the first decision after each code change, counts eight decisions and keeps the bit when five or more are ones, so done rises after 36 strobes and trim then holds. It reads data on valid's falling edge.

| Port | Direction | Function |
|---|---|---|
| valid | input | the macro's strobe, the clock |
| rst_n | input | asynchronous reset, active low |
| cal | input | run the search while high |
| data | input | the macro's decision |
| trim[3:0] | output | code under trial, then the result |
| done | output | high once the four bits are decided |

The calbench bench (benches/calbench.py) runs tb/brodem_cal_tb.sv in Icarus and in Verilator around a behavioural demodulator whose threshold at each code and noise come from doc/threshold_sweep.csv, ten offsets on each of the six curves, including offsets where code 0 or code 15 is the answer and beyond each end, and prints failures. tb/brodem_cal_reset_tb.sv in Icarus counts unknown outputs after reset. The calflow bench (benches/calflow.py) runs the stock OpenROAD flow on sky130hd (flow/config.mk, flow/brodem_cal.sdc) with the slow (ss, -40 C, 1.28 V) and fast (ff, -40 C, 1.95 V) views, times the routed block one corner at a time and counts router, antenna and unrouted faults. The constraints clock it with valid at the fast range's 4 us period, give data 170 ns of lead on valid's falling edge, and scale the slow corner's late cell delays by 1.05 times 1.92, the delay of the netlist's slowest cell (or4_1) at ss, 0 C and 1.1 V in ngspice over its slow-view delay (flow/derate/record.md).

## Simulation settings

Every transient runs gear integration with reltol 1e-4 and a 10 ns maximum step, set in signoff/brodem.toml and in every deck. The function bench at tt was run once more outside CI at a 5 ns maximum step, from the same netlists (extracted core, commit 18d98e8) as a 10 ns `signoff sim` run. Both gave no errors in both ranges:

| Range | Maximum step | errors | valid_delay_us | residue_one_mv | residue_zero_mv | regenerated_min_mv |
|---|---|---|---|---|---|---|
| slow | 10 ns | 0 | 0.600 | 10.80 | 10.70 | 841 |
| slow | 5 ns | 0 | 0.597 | 10.82 | 10.68 | 842 |
| fast | 10 ns | 0 | 0.588 | 11.96 | 12.31 | 734 |
| fast | 5 ns | 0 | 0.589 | 11.94 | 12.29 | 735 |

The [spice] options also select ngspice's KLU matrix solver, which ran the fast-range function bench at tt in 69 s against 80 s for the default Sparse 1.3, run side by side outside CI on the same deck (the schematic core, before it was drawn). The noise deck sets Sparse 1.3 for itself, because KLU has no noise analysis. Both gave no errors, valid_delay_us 0.591, residue_zero_mv 8.847 and regenerated_min_mv 812.39, and residue_one_mv 8.770 (KLU) against 8.767 (Sparse).

The residues are outp - outn 150 ns after the dump ends. About 11 to 12 mV is left after both a one and a zero, from the new symbol's first down ramp and the OTA's lag, so the memory of the previous symbol is the difference of the two columns, under 0.4 mV.

## Running it

brodem needs `signoff`, the project's sign-off command, together with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means every failing item stands in signoff/pending with its reason.

Two commands do all the set-up themselves:

| Command | What it does |
|---|---|
| `make signoff` | the main job: installs the Python packages, draws the core and runs the whole sign-off of every configuration in signoff/ |
| `make test` | the tests: installs the Python packages, draws the core, runs pytest, prints signoff/pending and runs the whole sign-off; .ci/run calls it |

`signoff sim signoff/brodem.toml BENCH --corner tt` runs one bench at one corner while working. The Python packages are numpy, pytest, matplotlib and klayout (requirements.txt).

The run of .ci/run named above took 7,575 s on 8 cores (126 minutes), of which the macro's specification check took 6,712 s and its three faults 843 s; brodem_core's checks took under a minute. Most of it is the threshold bench, 48 runs of 9 minutes (fast range) to 13 minutes (slow range) each on the extracted core, whose 451 transistors and 1,334 wiring capacitors simulate more slowly than the schematic's 200 devices. The model bench adds six runs of up to 14 minutes and the trim-leg fault a slow-range trim run of 13 minutes; the run before the model and the logic took 4,930 s. The threshold bench was cut from 135 to about 70 symbols a run (the trim slopes from seven symbols, two search rounds where the prediction holds) and the solver changed to KLU, which halved a run on the schematic, but the drawn core took most of that back. CI time stands in signoff/pending against the aim of 30 minutes.

## Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block, cells/brodem_core.spice (the drawn core) and cells/brodem.spice, the top level |
| benches/ | ngspice decks and the command benches (threshold, pattern, model, calbench, calflow), and the sweep and trim-table scripts |
| brodem/ | trim procedure, threshold search, the model and its block benches, and the measurements on waveforms |
| rtl/, tb/ | the calibration logic and its testbenches |
| flow/ | the stock-flow configuration, constraints and the supply derate's measurement |
| signoff/ | configuration, the locked limits and the pending list |
| layout/ | the core's layout script and its plot |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design review table, crossings run, design notes and plots |
