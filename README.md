# brodem

brodem is the forward-link PWM demodulator of a passive UHF RFID tag, a SKY130 macro that runs on about a microwatt from one 1.1 to 1.35 V supply. Each symbol starts at a falling edge of the detector envelope, and a symbol is a one when its high time exceeds 50% of the period. The slow range decodes 16 us symbols and the fast range 4 us symbols.

The envelope is sliced against vref, and the sliced level steers one differential current into a fully differential integrator: the same source and sink make the up ramp while env is high and the down ramp while it is low. The held value at the end of a symbol is therefore proportional to the difference of high and low time, and the decision threshold sits at 50% duty whatever the absolute current or capacitance, less a dead time of the strobes that shifts it by a few percent. A static trim current raises one ramp and lowers the other to centre the threshold on each die.

In the fast range envd's rising edge reaches the steering cells through a delay of about 215 ns at tt (brodem_envdelay, two current-starved ramps on the pulse generator's bias lines), while the pulse generator keeps the undelayed envd. The delay moves time from the up ramp to the down ramp and so cancels the part of the dead time that is an absolute time, which at a 4 us symbol pulled code 8 down to about 44.5%. In the slow range envd passes in a few gate delays.

On a continuous carrier no falling edge comes, and an integrator left running would end at its rails, where the dump at the carrier's end leaves its common mode far from vref. A carrier timer (brodem_carrier, a ramp of about 2.5 nA on a feed of its own) therefore holds the integrator dumped once envd has stayed high for about two periods (1.5 to 3.2 periods over the corners and crossings in a scratch deck of the schematic macro, doc/crossings.md), until envd falls. The first symbol after a carrier then starts from a dump like every other symbol (doc/notes/brodem_carrier-first-symbol.md).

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

The strobe at the first falling edge after power-up, a pd release or a continuous carrier carries no symbol, and the tag logic drops it. No strobe fires before that edge. The first falling edge of env must come at least 70 us after the supply reaches its level.

## Results

Every figure below comes from one run of .ci/run (`make test`) on a clean clone of commit aea4469 (the CI run), with `signoff run` on signoff/brodem.toml over tt, ss_cold and ff_hot in both ranges and eight fixed-seed mismatch samples where the row asks for them, then on signoff/brodem_core.toml. The integrator core is simulated from its drawn and extracted layout (C only) in every macro bench; the bias, slicer, steering delay, pulse generator, carrier timer and decision blocks are schematics. The run ended SIGNOFF PASS for brodem (every row of the specification and the first-symbol row met, its three planted faults caught) and SIGNOFF PASS for brodem_core, and took 7,324 s, over CI's 7,200 s (Running it, below). doc/datasheet.md gives the figures of the same run by corner and range.

| Row | Limit | Worst figure | Corner, range | Status |
|---|---|---|---|---|
| threshold_trimmed | 47 to 53% | 48.09% to 51.75% in all 48 runs | tt fast sample 6 (48.09%), ff_hot fast sample 7 (51.75%) | met |
| threshold_untrimmed (printed) | none | 47.54% to 57.46% | ss_cold fast | printed |
| threshold_trimmed_tight (stretch) | 48.5 to 51.5% | 6 of 48 runs outside, at most 1.91% from 50% | tt fast samples 5 (51.57%) and 6 (48.09%), ss_cold fast samples 6 (51.68%) and 8 (51.74%), ff_hot fast samples 7 (51.75%) and 8 (51.74%) | missed, stretch |
| trim_min_step | 0% or more | 1.133% | tt slow | met |
| trim_max_step | 1.5% or less | 1.346% | tt fast | met |
| trim_span | 16% or more | 17.75% | tt slow | met |
| function_typical | 0 bits | 0 | tt, both ranges | met |
| pattern_errors | 0 bits | 0 | every corner, both ranges | met |
| valid_delay | 1.0 us or less | 0.683 us | ss_cold slow | met |
| startup_errors | 0 bits | 0 | every corner, both ranges | met |
| ota_phase_margin | 55 deg or more | 69.5 deg | ff_hot fast | met |
| cmfb_phase_margin | 45 deg or more | 76.0 deg | tt fast | met |
| power_slow_range | 1.2 uW or less | 1.095 uW | tt | met |
| power_fast_range | 3.5 uW or less | 3.462 uW | tt | met |
| threshold_noise (stretch, a .noise estimate) | 0.5% rms or less | 0.174% | ff_hot fast | met |
| model_agreement | 1% or less | 0.369% (interpolated 0.005% to 0.119%) | ss_cold slow | met |
| cal_bench_failures | 0 cases | 0 | logic | met |
| cal_reset_unknowns | 0 bits | 0 | logic, Icarus | met |
| cal_setup_slack | 0 ns or more | 143.17 ns | routed logic, slow view | met |
| cal_hold_slack | 0 ns or more | 0.14 ns | routed logic, fast view | met |
| cal_route_violations | 0 | 0 | routed logic | met |
| core_ota_phase_margin (brodem_core) | 55 deg or more | 69.5 deg | ff_hot fast, extracted core alone | met |
| threshold_first_symbol (signoff/brodem.toml) | 47 to 53% | 49.18% to 50.98% | ss_cold fast (50.98%) | met |

The macro's three planted faults were all caught in the same run (670 s; the three run side by side, and the trim bench under the trim-leg fault was the longest), and the core's layout fault by LVS. doc/trim_table.md and .csv hold every run's code and thresholds, made by benches/trim_table.py from that run's threshold runs.

Every one of the 48 threshold runs gave a value: 34 confirmed their brackets in the second round and 14 after one confirming trial missed and moved, and none fell back to the bracketing search. A threshold run plays its trim procedure (seven slope symbols, then offset symbols placed one at a time as their decisions come in) in one transient and all its rounds of trials in a second, each paused between rounds in ngspice's shared library while the bench decides the next symbols; at tt, whose supply and temperature are the trim's own, the rounds play on in the trim transient (doc/notes/brodem_paused-transients.md). The trimmed code's two interpolation trials, 1.2% apart, follow a 40% and a 60% symbol. The decision of each is one edge of its history's bracket (a 0 the lower edge, a 1 the upper) where it lies no more than 1.2% beyond the interpolated threshold on that side, and only the missing edge takes a confirming trial 0.25% beyond the threshold. A confirming trial that misses moves that side 0.5% once, and a second miss falls back to the bracketing search. The brackets are therefore 0.5% to 1.45% wide, and the figure is the edge farther from 50%, so it holds for every threshold inside the bracket; the bench prints the widest bracket as the figure's resolution (trimmed_resolution_pct, 0.50% to 1.40% in the CI run). Code 8, printed only, takes one trial right after a code-8 symbol near 50% (the settling symbol of the rounds' transient, or at tt the symbol under way after the offset search), interpolated with the slope in duty of the trimmed code's history symbols.

The fast range is centred in the circuit. With the steering delay, code 8 sits at 50.26% (slow) and 50.44% (fast) on the nominal die at tt in the trim bench of the CI run, and at 47.54% to 57.46% over every corner and sample; the trim procedure's predictions put 50% at least 4.9% inside the span of codes 0 to 15 in every run. The drift of code 8 to the corners was measured for the delay and for a range-selected trim leg, and the leg drifts less (doc/notes/brodem_envdelay-centring.md), so that choice stays open. The slicer's skew spread over the eight samples at tt fell from 75 to 56 ns rms against an aim of 30 ns (doc/notes/brodem_slicer-skew-mismatch.md). The OTA's output common mode stays within 51 mV of vref at rest on eight samples at every corner with one feed path and a start-up aid (doc/notes/brodem_ota-common-mode-range.md). These three aims stand in signoff/pending.

The pattern bench also finds the threshold of the first symbol after a continuous carrier, at the trimmed code. Each trial starts from the operating point with env high, the state a long carrier settles to. The threshold is interpolated from two trials 1.2% apart, whose decisions are the edges of its bracket where they fall either side of it, and a missing edge takes a trial 0.25% beyond it, as in the threshold bench. In the CI run it came to 50.84% and 50.92% at tt, 49.18% and 50.98% at ss_cold and 49.28% and 49.29% at ff_hot (slow and fast range, the bracket's far edge). In every run the two interpolation trials fell either side of the threshold, so each bracket is their 1.2% and no further trial was needed. Before the carrier timer the same bench gave 46.22% at tt and 44.31% at ss_cold in the fast range (doc/notes/brodem_carrier-first-symbol.md). This row is the project's own, in signoff/brodem.toml.

## Layout

![drawn core](doc/brodem_core_layout.png)

brodem_core is drawn by layout/brodem_core.py, a klayout.db script that writes build/gds/brodem_core.gds; doc/brodem_core_layout.png is made from it by layout/plot_core.py (`make layout-plot`). The OTA's input pair is interdigitated in three AABBBBAA groups in a well of its own, each CMFB pair has its narrow device between the halves of its wide one, the steering and trim units share one common-centroid array a polarity with the steering diode and source in the middle rows, and the two 2 pF capacitors are 16 units of 125 fF each in a 4 x 8 checkerboard. Every array ends in shorted dummies, and every port is labelled on metal 3. In the CI run `signoff run signoff/brodem_core.toml` found no DRC violation in Magic and in the kit's KLayout deck (density and antenna rules not run), a netgen match of 354 devices and 26 ports, and its layout fault caught. It measures 51,191 um2, and the extracted wiring is 3,878 fF (C only).

## Crossings

Each block's shortest bench was run once outside CI at the crossings the specification allows (ss at 1.35 V and 0 C, ff at 1.1 V and 70 C, each with the passives at both corners). Every block worked. The trim span was short at ss, because the trim DAC's diodes were single 76-finger devices that the models shift unlike the separate units. They are now 76 separate units, as drawn, and the span at ss is 17.4% to 17.9% on the extracted core. doc/crossings.md has the runs and what was not run again after the mends.

## Model

brodem/model.py builds the decision threshold from its parts. A symbol's held value is the up ramp over its high time plus the down ramp over the rest, less the dead time between sample's fall and the dump's end, the slicer's fall-minus-rise delay and the OTA's lag, plus the dump's residue and the output's distance from its settled line when sample falls. The threshold is where that value meets the comparator's decision level, and noise held with the .noise estimate's sigma gives the error probability against duty. The model bench (benches/model.py) measures each part at the corner on the macro's own netlist: the slicer, steering-delay and strobe timing from the first three symbols of a transient of the whole macro, in which the bench's rounds of trials later play on, ramp slopes of codes 0, 1, 2, 4 and 8 with the lag, residue and settling from the core with its bias, pulse generator, decision block and steering delay driven only by envd (the lag is read at the steering input, so the delay is not taken for lag), the comparator's level from the decision block behind the pulse generator at the output common mode the CMFB holds and at vref, and sigma from the noise deck. The steering delay enters as an edge term, the delay stage's fall less rise delay over the period. The bench then finds the transistors' threshold at code 8 as the threshold bench does: two trials 1.2% apart around the model's value, the lower after a 40% symbol and the upper after a 60% symbol, interpolated to the comparator's level, then confirmed by a decision 0.25% either side after each history. It prints the interpolated difference and, as threshold_error_pct, the distance from the model to the confirmed bracket's edge farther from it, so the row holds for every transistor threshold inside the bracket.

| Corner | Range | Model, code 8 | Transistors, code 8 (interpolated) | Confirmed bracket | Difference | Row figure |
|---|---|---|---|---|---|---|
| tt | slow | 50.42% | 50.31% | 50.06% to 50.56% | 0.11% | 0.36% |
| tt | fast | 50.50% | 50.44% | 50.19% to 50.69% | 0.06% | 0.31% |
| ss_cold | slow | 49.93% | 50.05% | 49.80% to 50.30% | 0.12% | 0.37% |
| ss_cold | fast | 50.88% | 50.83% | 50.58% to 51.08% | 0.05% | 0.30% |
| ff_hot | slow | 51.35% | 51.34% | 51.09% to 51.59% | 0.01% | 0.26% |
| ff_hot | fast | 51.72% | 51.75% | 51.75% to 52.05% after a 40% symbol, 51.50% to 52.00% after a 60% symbol | 0.03% | 0.33% |

These come from the model bench of the CI run, nominal die, extracted core. Each transistor threshold was confirmed in the bench's second round, except at ff_hot in the fast range, which took five rounds. The row's figure (threshold_error_pct) is the distance from the model to the confirmed bracket's edge farther from it, so it holds for every transistor threshold inside the bracket. The largest terms are the OTA's lag (-3.5% to -4.4%), the steering delay in the fast range (+4.0% to +7.5%) against the fast range's dead time (-1.5% to -3.6%), and, in the slow range, the settling at sample (+3.5% to +5.1%), which nearly cancels the lag there because the OTA has not caught up with the turn when sample falls. The first core bench, with ideal 500 ns dumps, put the residue 4 mV off (doc/notes/brodem_model-core-bench-strobes.md). On a mismatch sample the model's block decks place the macro's earlier blocks, idle, in its order, so each measured block draws the die it has in the macro (doc/notes/brodem_model-samples-die.md). CI runs the model rows on the nominal die; `make sweep SAMPLES=8` records the agreement per sample (doc/model_samples.md). On eight samples it came to 0.02% to 0.26% from the interpolated transistor threshold at tt in the fast range (`signoff sim` on 3d1d041's tree), and at ss_cold to 0.02% to 0.46% in the fast range and up to 0.66% in the slow range, with row figures up to 1.004% (slow range, sample 8; `make sweep` on 81dfdfd), against 0.51% to 3.67% on tt's fast-range samples before; tt's slow range and ff_hot were not run.

`make sweep` runs the same bench with transistor searches at codes 0, 8 and 15 and writes doc/threshold_sweep.csv, doc/threshold_sweep.md (its run), doc/threshold_vs_code.png and doc/error_probability.png. In its run (simulated in the working copy at commit 4b3b2b1, where every corner exited 0) the model stayed within 0.75% of the transistors at codes 0 and 15 (tt fast range at code 15 and ff_hot fast range at code 0 were the farthest), and in the slow range the code-8 search after a 60% symbol came 0.3% lower than in the code-8-only run, because its trials follow other symbols, which put the difference there at 0.45%.

![threshold against code](doc/threshold_vs_code.png) `make trim-table` collects the trim code, the code-8 threshold and the trimmed threshold of every corner, range and sample from the threshold bench into doc/trim_table.csv, .md and .png; with RUNS=build/signoff/brodem it reads a finished sign-off run instead of simulating. The committed table was made by benches/trim_table.py from the 48 threshold runs of the CI run (all 48 trimmed within 47% to 53%).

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

brodem needs `signoff`, the project's sign-off command, together with ngspice 45 with its shared library (libngspice, which the threshold, pattern and model benches drive through Python's ctypes) and the SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means every failing item stands in signoff/pending with its reason.

Two commands do all the set-up themselves:

| Command | What it does |
|---|---|
| `make signoff` | the main job: installs the Python packages, draws the core and runs the whole sign-off of every configuration in signoff/ |
| `make test` | the tests: installs the Python packages, draws the core, runs pytest, prints signoff/pending and runs the whole sign-off; .ci/run calls it |

`signoff sim signoff/brodem.toml BENCH --corner tt` runs one bench at one corner while working. The Python packages are numpy, pytest, matplotlib and klayout (requirements.txt).

The CI run took 7,324 s on 8 cores from `make test` to the last verdict: brodem's specification check 6,631 s, its three faults 670 s side by side and brodem_core with the set-up under a minute. That is 124 s over CI's 120 minutes, so this design does not land on this machine yet, and it is over the budget of 60 minutes, the aim of 45 and the specification's 30 (signoff/pending, ci-time). The check's runs took 50,822 CPU-s (threshold 37,582, pattern 4,735, model 3,106, startup 2,189, trim 2,083, function 963, the rest 163), against 67,413 in the run on 04e3650 on an earlier machine. A threshold run simulates about a sixth less than before (16% and 18% less time at tt for sample 2, slow and fast range), with one confirming trial a history where nothing misses and code 8 without a history symbol of its own, and the startup bench 17 symbols in place of 26. The machine's speed moved during the run: the threshold runs at tt took about 1.5 times as long a symbol as in a `signoff sim` run of the same decks made before it, and the faults took 670 s while the same trim bench's slow range had taken 1,182 s in the check (doc/notes/brodem_ci-time.md).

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
