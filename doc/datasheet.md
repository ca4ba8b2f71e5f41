# brodem datasheet

brodem is the forward-link PWM demodulator of a passive UHF RFID tag, a SKY130 macro that runs on about a microwatt. The envelope is sliced against vref, and the sliced level steers one differential current into a fully differential integrator. Up and down ramps use the same source and sink, so the value held at the end of a symbol is proportional to its high time less its low time, and the decision threshold sits at 50% duty whatever the absolute current or capacitance. A static 4-bit trim current raises one ramp and lowers the other to centre the threshold on each die.

## Sources of the figures

Unless another run is named beside it, every figure below whose source is "extracted core", "core alone" or "model" comes from one run of .ci/run (`make test`) on a clean clone of commit aea4469 (the CI run), with `signoff run` on signoff/brodem.toml and signoff/brodem_core.toml. The run ended SIGNOFF PASS for both. The "logic" and "routed logic" figures come from the same run, and are the same as in the runs before it, as rtl/ and flow/ did not change.

| Source | What was simulated |
|---|---|
| extracted core | the whole macro, with the integrator core (OTA with CMFB, steering, trim DAC and capacitors) from its drawn and extracted layout (capacitance only), and the bias, slicer, steering delay, pulse generator, carrier timer and decision blocks as schematics |
| core alone | the configuration of brodem_core, the extracted core loaded as in the macro, without mismatch |
| schematic | the whole macro from cells/, with the run named where it is used |
| model | the error-and-noise model (brodem/model.py), with its parts measured at the corner by the model bench on the macro's netlist (nominal die, extracted core) |
| logic | rtl/brodem_cal.sv in its testbenches (Icarus and Verilator, reset test in Icarus) |
| routed logic | the calibration logic after the stock OpenROAD flow on sky130hd, timed at the slow and fast views |

signoff's own table writes "on the schematic" for every row of brodem, because the macro's top level is a schematic netlist. The core inside it is the extracted one in every bench.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.1 to 1.35 V | one supply |
| env | input | 0.2 V low, 0.8 V high | detector envelope |
| vref | input | 0.5 V | slicing reference and integrator common mode |
| iref | input | 20 nA into the pin | bias reference |
| range | input | CMOS | 0 selects the slow range, 1 the fast range |
| trim3 to trim0 | input | CMOS | static trim code, a rising code raises the threshold and code 8 adds no trim current |
| pd | input | CMOS | 1 cuts the block currents, holds the integrator dumped and drives data and valid low |
| data | output | rail to rail | decision of the last symbol, written once per decision inside the capture slot |
| valid | output | rail to rail | one pulse after each falling edge of env, about 120 ns wide at tt (function bench, extracted core) |

A symbol starts at a falling edge of env and is a one when its high time exceeds 50% of the period. The strobe at the first falling edge after power-up, a pd release or a continuous carrier carries no symbol, and the tag logic must drop it. No strobe fires before that edge. The first falling edge of env must come at least 70 us after the supply reaches its level. Once env has stayed high for about two periods, the integrator is held dumped until env falls, so the symbol after the strobe that ends a carrier starts from a dump like every other symbol.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.1 to 1.35 V, 1.2 V nominal |
| Temperature | 0 to 70 C |
| iref | 20 nA |
| vref | 0.5 V |
| env | 0.2 V low and 0.8 V high, driven from 200 kOhm with 1 us edges |
| Symbol period | 16 us in the slow range (range = 0), 4 us in the fast range (range = 1) |
| Trim | chosen once per range and die at 1.2 V and 27 C, then held over supply and temperature |
| First falling edge of env | at least 70 us after the supply reaches its level (first symbol at 47% and 53% after power-up, ss_cold, slow range) |

The results are given at three corners. The threshold rows are run on eight fixed-seed mismatch samples at each corner and range.

| Corner | Transistors | vdd | Temperature | MIM and resistors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | nominal |
| ss_cold | ss | 1.1 V | 0 C | high |
| ff_hot | ff | 1.35 V | 70 C | low |

## Results

The table holds every row of the specification's locked limits for brodem and brodem_core. Where a row has mismatch samples, a cell gives the sample furthest from 50% and, in parentheses, the least and greatest of the eight. Stretch rows gate nothing.

| Row | Limit | Corner | Slow range | Fast range | Status | Source |
|---|---|---|---|---|---|---|
| threshold_trimmed | 47 to 53% | tt | 48.70 (48.70 to 50.84) | 48.09 (48.09 to 51.57) | met | extracted core |
|  |  | ss_cold | 51.23 (49.16 to 51.23) | 51.74 (48.93 to 51.74) | met | extracted core |
|  |  | ff_hot | 48.84 (48.84 to 50.91) | 51.75 (48.93 to 51.75) | met | extracted core |
| threshold_untrimmed (code 8) | none, printed | tt | 53.25 (49.25 to 53.25) | 55.31 (47.76 to 55.31) | printed | extracted core |
|  |  | ss_cold | 53.20 (48.77 to 53.20) | 57.46 (47.54 to 57.46) | printed | extracted core |
|  |  | ff_hot | 54.11 (50.06 to 54.11) | 55.42 (49.07 to 55.42) | printed | extracted core |
| threshold_trimmed_tight (stretch) | 48.5 to 51.5% | tt | 48.70 (48.70 to 50.84) | 48.09 (48.09 to 51.57) | missed, 2 of 16 | extracted core |
|  |  | ss_cold | 51.23 (49.16 to 51.23) | 51.74 (48.93 to 51.74) | missed, 2 of 16 | extracted core |
|  |  | ff_hot | 48.84 (48.84 to 50.91) | 51.75 (48.93 to 51.75) | missed, 2 of 16 | extracted core |
| trim_min_step | 0% or more | tt | 1.133% | 1.218% | met | extracted core |
| trim_max_step | 1.5% or less | tt | 1.285% | 1.346% | met | extracted core |
| trim_span | 16% or more | tt | 17.75% | 19.04% | met | extracted core |
| function_typical | 0 bits | tt | 0 | 0 | met | extracted core |
| pattern_errors | 0 bits | tt | 0 | 0 | met | extracted core |
|  |  | ss_cold | 0 | 0 | met | extracted core |
|  |  | ff_hot | 0 | 0 | met | extracted core |
| valid_delay | 1.0 us or less | tt | 0.555 us | 0.542 us | met | extracted core |
|  |  | ss_cold | 0.683 us | 0.671 us | met | extracted core |
|  |  | ff_hot | 0.467 us | 0.450 us | met | extracted core |
| startup_errors | 0 bits | tt | 0 | 0 | met | extracted core |
|  |  | ss_cold | 0 | 0 | met | extracted core |
|  |  | ff_hot | 0 | 0 | met | extracted core |
| ota_phase_margin | 55 deg or more | tt | 70.7 deg | 69.8 deg | met | extracted core |
|  |  | ss_cold | 71.1 deg | 70.6 deg | met | extracted core |
|  |  | ff_hot | 70.6 deg | 69.5 deg | met | extracted core |
| cmfb_phase_margin | 45 deg or more | tt | 84.2 deg | 76.0 deg | met | extracted core |
|  |  | ss_cold | 84.6 deg | 76.1 deg | met | extracted core |
|  |  | ff_hot | 83.9 deg | 76.1 deg | met | extracted core |
| model_agreement | 1% or less | tt | 0.355% | 0.305% | met | model |
|  |  | ss_cold | 0.369% | 0.304% | met | model |
|  |  | ff_hot | 0.255% | 0.331% | met | model |
| threshold_noise (stretch, a .noise estimate) | 0.5% rms or less | tt | 0.113% | 0.146% | met | extracted core |
|  |  | ss_cold | 0.097% | 0.122% | met | extracted core |
|  |  | ff_hot | 0.135% | 0.174% | met | extracted core |
| power_slow_range | 1.2 uW or less | tt | 1.095 uW | | met | extracted core |
| power_fast_range | 3.5 uW or less | tt | | 3.462 uW | met | extracted core |
| cal_bench_failures | 0 cases | no corners | 0 of 120 | | met | logic |
| cal_reset_unknowns | 0 bits | no corners | 0 | | met | logic |
| cal_setup_slack | 0 ns or more | slow view, derated | 143.17 ns | | met | routed logic |
| cal_hold_slack | 0 ns or more | fast view | 0.140 ns | | met | routed logic |
| cal_route_violations | 0 | | 0 | | met | routed logic |
| core_ota_phase_margin (brodem_core) | 55 deg or more | every corner | 69.5 deg worst (ff_hot, fast range), 69.5 to 71.1 deg over the six runs | | met | core alone |
| threshold_first_symbol (signoff/brodem.toml) | 47 to 53% | tt | 50.84% | 50.92% | met | extracted core |
|  |  | ss_cold | 49.18% | 50.98% | met | extracted core |
|  |  | ff_hot | 49.28% | 49.29% | met | extracted core |

Power is the supply power averaged over the pattern bench at tt. valid_delay runs from the 50% falling crossing of env that ends a symbol to the rising edge of valid. signoff's table for brodem_core gives only the worst figure and the spread of its row.

threshold_trimmed is met in all 48 runs. Every run gave a value: 34 confirmed their brackets in the second round and 14 after one confirming trial missed and moved, and none fell back to the bracketing search. Each history's bracket takes the decision of its own interpolation trial as one edge (a 0 the lower edge, a 1 the upper) where it lies no more than 1.2% beyond the interpolated threshold on that side, and a confirming trial 0.25% beyond the threshold for the other edge, so the brackets are 0.5% to 1.45% wide (0.50% to 1.40% in this run) and the figure is the edge farther from 50%. The stretch row, 50 +/- 1.5%, is missed by 0.07% to 0.41% on six fast-range runs (tt samples 5 and 6, ss_cold samples 6 and 8, ff_hot samples 7 and 8). Code 8 takes one trial right after a code-8 symbol near 50%, interpolated with the held value's slope in duty from the trimmed code's 40% and 60% history symbols (doc/notes/brodem_paused-transients.md).

threshold_first_symbol is the project's own row, in signoff/brodem.toml. The pattern bench finds the threshold of the first symbol after a continuous carrier at the trimmed code, each trial starting from the operating point with env high. The two interpolation trials' decisions are the edges of its bracket where they fall either side of it, and a missing edge takes a trial 0.25% beyond it. The figure is the bracket's far edge.

The wait from power-up in the operating conditions comes from one run outside CI on commit d4442ee, `signoff sim signoff/brodem.toml startup --corner ss_cold --at range=0` 16 times (nominal die, extracted core), each with the startup deck's sequence replaced by env high from the start of the 10 us supply ramp, its first falling edge the wait after the supply reaches its level, then symbols of D, 60%, D, 40% and D duty with D at 47% or 53%, at code 7 or code 8. Every decision was right. The table gives the first symbol's held value beside that of the same symbol two symbols later, and the output common mode 0.6 us before the first falling edge. The held value moves 4.75 mV per 1% of duty here.

| Wait | Code | Common mode | 47%, first | 47%, two later | 53%, first | 53%, two later |
|---|---|---|---|---|---|---|
| 20 us | 7 | 0.324 V | -7.46 mV | -7.79 mV | +21.70 mV | +20.71 mV |
| 20 us | 8 | 0.320 V | -9.60 mV | -13.32 mV | +19.51 mV | +15.20 mV |
| 35 us | 7 | 0.614 V | -11.83 mV | -7.82 mV | +17.50 mV | +20.77 mV |
| 35 us | 8 | 0.615 V | -13.28 mV | -13.35 mV | +16.03 mV | +15.23 mV |
| 50 us | 7 | 0.560 V | -8.28 mV | -7.74 mV | +20.17 mV | +20.78 mV |
| 50 us | 8 | 0.560 V | -13.26 mV | -13.29 mV | +15.14 mV | +15.23 mV |
| 70 us | 7 | 0.489 V | -6.98 mV | -7.74 mV | +21.44 mV | +20.80 mV |
| 70 us | 8 | 0.489 V | -14.77 mV | -13.29 mV | +13.64 mV | +15.26 mV |

In the 50 and 70 us runs the carrier timer trips 48.7 us after the supply reaches its level, and in the 70 us runs the output common mode is within 0.48 to 0.49 V from 55 us on. After 20 and 35 us the integrator has run on the carrier (the strobe at the first falling edge held 233 to 235 mV and 476 mV) while its common mode still moves, and the first symbol lies up to 4.3 mV (0.9% of duty) from the later one. At 50 us the timer has tripped only 1.3 us before the falling edge. At 70 us the first symbol starts from a dump on a settled common mode and lies within 1.6 mV (0.34% of duty) of the later one. The startup bench (startup_errors) starts its sequence 20 us after the supply reaches its level with a 60% symbol first; it counts decision errors and does not put the first symbol near the threshold.

The noise figure is an estimate from .noise of the integrator, weighted by the reset integrator's window, not a periodic noise analysis.

## Threshold before and after trim

The untrimmed threshold is the one at code 8. The offset is the threshold less 50%, in % duty, as the least to the greatest of the eight samples. All figures are from the extracted core in the CI run. doc/trim_table.csv lists the code, the prediction and both thresholds of each of the 48 runs, made by `benches/trim_table.py` from the threshold runs of the CI run (doc/trim_table.md).

| Corner | Range | Code 8 | Offset at code 8 | Trimmed | Offset after trim | Codes |
|---|---|---|---|---|---|---|
| tt | slow | 49.25 to 53.25% | -0.75 to +3.25 | 48.70 to 50.84% | -1.30 to +0.84 | 5 to 8 |
| tt | fast | 47.76 to 55.31% | -2.24 to +5.31 | 48.09 to 51.57% | -1.91 to +1.57 | 3 to 10 |
| ss_cold | slow | 48.77 to 53.20% | -1.23 to +3.20 | 49.16 to 51.23% | -0.84 to +1.23 | 6 to 9 |
| ss_cold | fast | 47.54 to 57.46% | -2.46 to +7.46 | 48.93 to 51.74% | -1.07 to +1.74 | 3 to 10 |
| ff_hot | slow | 50.06 to 54.11% | +0.06 to +4.11 | 48.84 to 50.91% | -1.16 to +0.91 | 5 to 8 |
| ff_hot | fast | 49.07 to 55.42% | -0.93 to +5.42 | 48.93 to 51.75% | -1.07 to +1.75 | 4 to 9 |

Over all 48 runs the offset is -2.46 to +7.46 before trim and -1.91 to +1.75 after it. The steering delay moves time from the up ramp to the down ramp in the fast range and cancels most of the strobes' dead time there, so both ranges start near 50% and every trimmed code lies between 3 and 10, well inside the trim's reach. The trimmed threshold is the edge of the confirmed bracket farther from 50%, so each figure holds for every threshold inside the bracket.

## Model

The error-and-noise model (brodem/model.py) puts the threshold at 50% plus one term for each part of the held value, each measured at the corner on the macro's netlist by the model bench. The terms at code 8 on a nominal die, in % duty, from the model bench of the CI run:

| Corner | Range | Ramp ratio | Dead time | OTA lag | Slicer | Steering delay | Comparator | CMFB | Residue | Settling | Threshold | Transistors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | slow | +0.01 | -0.62 | -3.61 | +0.38 | -0.00 | +0.05 | -0.00 | -0.10 | +4.31 | 50.42 | 50.31 |
| tt | fast | +0.28 | -2.52 | -4.00 | +1.07 | +5.25 | +0.02 | +0.00 | -0.11 | +0.51 | 50.50 | 50.44 |
| ss_cold | slow | +0.31 | -0.89 | -3.64 | +0.50 | -0.00 | +0.26 | -0.04 | -0.03 | +3.47 | 49.93 | 50.05 |
| ss_cold | fast | +0.22 | -3.60 | -4.35 | +1.53 | +7.46 | -0.12 | +0.06 | +0.24 | -0.55 | 50.88 | 50.83 |
| ff_hot | slow | +0.02 | -0.38 | -3.54 | +0.36 | -0.00 | +0.02 | +0.00 | -0.18 | +5.06 | 51.35 | 51.34 |
| ff_hot | fast | -0.02 | -1.53 | -4.03 | +0.98 | +4.02 | +0.06 | +0.00 | -0.15 | +2.39 | 51.72 | 51.75 |

The OTA's lag is the largest term that lowers the threshold, in both ranges. In the slow range the output has not yet turned when sample falls, so the settling term gives it back, while in the fast range the steering delay does. The transistors' threshold at code 8, interpolated from two trials and confirmed by a decision 0.25% either side after a 40% and after a 60% symbol, came within 0.01% to 0.12% of the model; the row's figure is the distance to the confirmed bracket's far edge, 0.26% to 0.37%. The model rows run on the nominal die. On a mismatch sample the block decks place the macro's earlier blocks, idle, so each block draws its die as in the macro; doc/model_samples.md records the samples at ss_cold (model 0.00% to 0.66% from the interpolated transistor threshold, row figure up to 1.004%), and doc/notes/brodem_model-samples-die.md those of tt in the fast range (0.02% to 0.26%). The model's noise, from the .noise estimate, is 0.10% to 0.16% rms. doc/threshold_vs_code.png and doc/error_probability.png come from the earlier run of `make sweep` recorded in doc/threshold_sweep.md, before the steering delay and the merged slicer and OTA changes; they are not brought up to date.

## Calibration logic

rtl/brodem_cal.sv sets the trim code at start-up. While cal is high, the envelope must carry 50% symbols. From the MSB down, it sets the bit under trial, drops the first decision after each code change, counts eight decisions and keeps the bit when five or more are ones. done rises on the 36th strobe, and trim then holds. It is clocked by valid and reads data on valid's falling edge.

| Port | Direction | Function |
|---|---|---|
| valid | input | the macro's strobe, used as the clock |
| rst_n | input | asynchronous reset, active low |
| cal | input | runs the search while high |
| data | input | the macro's decision |
| trim[3:0] | output | the code under trial, then the result, to the macro's trim pins |
| done | output | high once all four bits are decided |

The search ends on the largest code whose threshold lies below 50%, so the trimmed threshold lies up to one step below 50%. The routed block was timed with valid at the fast range's 4 us period and data's 170 ns lead, with the slow corner's late cell delays scaled by 1.05 times 1.92 for the macro's 1.1 V supply (flow/derate/record.md).

## Area

The integrator core is drawn and measures 51,191 um2 (the area figure of brodem_core in the CI run). In that run it had no DRC violation in Magic and in the kit's KLayout deck and matched its schematic in LVS. The other blocks are still schematics, so their area is an estimate. doc/area_estimate.py made every number in the table below, from cells/ and the drawn area of the core. It sums the gate area (W x L, with W the total over the fingers) and the MIM capacitor area of every device under each block, and multiplies the sum by a layout factor.

The factor comes from the drawn core. Its devices take 3,757 um2 (1,833 um2 of gate and 1,925 um2 of MIM), and its layout is 13.6 times that, but the MIM sits in one dense array. The capm shapes of that array have a bounding box of 3,414 um2 on the GDS that layout/brodem_core.py draws, under twice their own area. The rest of the core (transistor arrays with their dummies, rails and spines) takes 47,777 um2 for 1,833 um2 of gate, a factor of 26.1. The schematic blocks are about 77% gate area, so we apply 26.1 to their whole device area. That counts their 157 um2 of small MIM capacitors at the transistors' rate and overstates them by about 3,800 um2 at most.

| Block | Gate area (um2) | MIM area (um2) | Layout area (um2) | From |
|---|---|---|---|---|
| brodem_bias | 112.8 | 0.0 | 2,941 | estimate |
| brodem_slicer | 102.9 | 0.0 | 2,683 | estimate |
| brodem_core | 1,832.7 | 1,924.5 | 51,191 | drawn |
| brodem_pulsegen | 111.4 | 14.5 | 3,283 | estimate |
| brodem_decide | 118.6 | 40.5 | 4,149 | estimate |
| brodem_envdelay | 31.2 | 1.6 | 853 | estimate |
| brodem_carrier | 58.3 | 100.0 | 4,127 | estimate |
| brodem | 2,367.9 | 2,081.1 | 69,227 | sum |

The macro comes to about 0.069 mm2, before the wiring between the blocks at the top level, which the estimate leaves out.

## Curves

![held value against duty](held_vs_duty.png)

The held differential value against the envelope's duty at code 8 and tt, in both ranges, from `make plots` (benches/held_sweep.py) on the schematic of commit 18d98e8.

![threshold against trim code](threshold_vs_code.png)

The decision threshold against the trim code, from the model.

![error probability against duty](error_probability.png)

The probability of a wrong decision against the envelope's duty, from the model.

## Not done yet

signoff/pending holds every open item with its reason and its run; in short:

- The CI run took 7,324 s on 8 cores, 124 s over CI's 120 minutes on the machine at hand, so this design does not land there yet; it is also over the budget of 60 minutes, the aim of 45 and the specification's 30. The threshold bench now takes one confirming trial a history, with the interpolation trial's decision as the bracket's other edge, and is 74% of the check's CPU time.
- Only the integrator core is drawn. The pulse generator's layout is next; the bias, slicer, steering delay, carrier timer and decision blocks are schematics.
- Whether a range-selected trim leg should replace or join the steering delay is open: the leg drifted code 8 less to the corners when both were measured.
- The slicer has about 2 mV of hysteresis against the plan's 30 to 50 mV, an input offset sigma of 12.4 mV against 4 mV, and a fall-minus-rise skew that spreads 56 ns rms over the eight samples at tt against 30 ns.
- The DC gain of the OTA is 59.5 dB (slow range) and 58.0 dB (fast range) at ff_hot, against the plan's 60 dB.
- After a long pd, the OTA's output common mode sat up to 144 mV from vref at the first judged strobe (against 100 mV), though every decision was right.
- On mismatch samples at ss_cold in the slow range the model lies up to 0.66% from the transistors (0.15% on the nominal die), not traced; tt's slow range and ff_hot have no sample record.
- The off-state leakage of the steering and trim switches at ff_hot has not been measured.
- The sampler, comparator and latch draw 79.7 nA (slow range) and 92.3 nA (fast range) at tt against the plan's 60 nA. The pulse generator drew 36.5 nA and 81 nA against 20 and 60 nA, measured before its arming latch was added.
- The calibration logic is timed with one supply derate, from its slowest synthesised cell (1.92). The delay cells that the flow inserts slow down more at 1.1 V (3.59 for clkdlybuf4s50_1), and the kit's ss model of the hold buffer dlygate4sd3_1 does not run in ngspice. With 3.59 on every cell the setup slack was still 119 ns.
- The crossings of supply, temperature and process that the specification allows were only partly run again on the drawn core.
