# brodem datasheet

brodem is the forward-link PWM demodulator of a passive UHF RFID tag, a SKY130 macro that runs on about a microwatt. The envelope is sliced against vref, and the sliced level steers one differential current into a fully differential integrator. Up and down ramps use the same source and sink, so the value held at the end of a symbol is proportional to its high time less its low time, and the decision threshold sits at 50% duty whatever the absolute current or capacitance. A static 4-bit trim current raises one ramp and lowers the other to centre the threshold on each die.

## Sources of the figures

The circuit changed after the run named below: the slicer was reworked, a steering delay centres the fast range, and the OTA has one feed path with a start-up aid. The README's results table holds the run on d1b61e3 with those changes. The figures of this datasheet are still those of dc9508f and are not yet brought up to date.

Unless another run is named beside it, every figure below whose source is "extracted core", "core alone", "model", "logic" or "routed logic" comes from one run of .ci/run (`make test`) on a clean clone of commit dc9508f (the CI run), with `signoff run` on signoff/brodem.toml and signoff/brodem_core.toml. The run ended SIGNOFF OPEN for brodem and SIGNOFF PASS for brodem_core. Every transistor figure of that run is the same as in the run before it (commit dcece5d), as cells/ and layout/ did not change between them.

| Source | What was simulated |
|---|---|
| extracted core | the whole macro, with the integrator core (OTA with CMFB, steering, trim DAC and capacitors) from its drawn and extracted layout (capacitance only), and the bias, slicer, pulse generator and decision blocks as schematics |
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

A symbol starts at a falling edge of env and is a one when its high time exceeds 50% of the period. The strobe at the first falling edge after power-up, a pd release or a continuous carrier carries no symbol, and the tag logic must drop it. No strobe fires before that edge.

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
| threshold_trimmed | 47 to 53% | tt | 50.70 (49.47 to 50.70) | 46.56 (46.56 to 50.50) | unmet, 1 fast-range sample | extracted core |
| | | ss_cold | 48.42 (48.42 to 50.69) | 42.93 (42.93 to 51.62) | unmet, 2 fast-range samples | extracted core |
| | | ff_hot | 51.21 (49.58 to 51.21) | 51.63 (49.80 to 51.63) | met | extracted core |
| threshold_untrimmed (code 8) | none, printed | tt | 48.04 (48.04 to 51.78) | 38.28 (38.28 to 45.21) | printed | extracted core |
| | | ss_cold | 45.89 (45.89 to 51.31) | 34.97 (34.97 to 43.88) | printed | extracted core |
| | | ff_hot | 52.60 (48.99 to 52.60) | 41.61 (41.61 to 47.48) | printed | extracted core |
| threshold_trimmed_tight (stretch) | 48.5 to 51.5% | tt | 50.70 (49.47 to 50.70) | 46.56 (46.56 to 50.50) | missed, 1 of 16 | extracted core |
| | | ss_cold | 48.42 (48.42 to 50.69) | 42.93 (42.93 to 51.62) | missed, 6 of 16 | extracted core |
| | | ff_hot | 51.21 (49.58 to 51.21) | 51.63 (49.80 to 51.63) | missed, 1 of 16 | extracted core |
| trim_min_step | 0% or more | tt | 1.139% | 1.176% | met | extracted core |
| trim_max_step | 1.5% or less | tt | 1.273% | 1.385% | met | extracted core |
| trim_span | 16% or more | tt | 18.01% | 18.95% | met | extracted core |
| function_typical | 0 bits | tt | 0 | 0 | met | extracted core |
| pattern_errors | 0 bits | tt | 0 | 0 | met | extracted core |
| | | ss_cold | 0 | 0 | met | extracted core |
| | | ff_hot | 0 | 0 | met | extracted core |
| valid_delay | 1.0 us or less | tt | 0.601 us | 0.589 us | met | extracted core |
| | | ss_cold | 0.746 us | 0.738 us | met | extracted core |
| | | ff_hot | 0.483 us | 0.475 us | met | extracted core |
| startup_errors | 0 bits | tt | 0 | 0 | met | extracted core |
| | | ss_cold | 0 | 0 | met | extracted core |
| | | ff_hot | 0 | 0 | met | extracted core |
| ota_phase_margin | 55 deg or more | tt | 69.6 deg | 69.3 deg | met | extracted core |
| | | ss_cold | 69.2 deg | 69.0 deg | met | extracted core |
| | | ff_hot | 74.4 deg | 70.5 deg | met | extracted core |
| cmfb_phase_margin | 45 deg or more | tt | 81.7 deg | 77.1 deg | met | extracted core |
| | | ss_cold | 80.4 deg | 76.6 deg | met | extracted core |
| | | ff_hot | 81.8 deg | 76.1 deg | met | extracted core |
| power_slow_range | 1.2 uW or less | tt | 1.042 uW | | met | extracted core |
| power_fast_range | 3.5 uW or less | tt | | 3.308 uW | met | extracted core |
| model_agreement | 1% or less | tt | 0.15% | 0.15% | met | model |
| | | ss_cold | 0.15% | 0.15% | met | model |
| | | ff_hot | 0.15% | 0.15% | met | model |
| threshold_noise (stretch, a .noise estimate) | 0.5% rms or less | tt | 0.112% | 0.143% | met | extracted core |
| | | ss_cold | 0.096% | 0.121% | met | extracted core |
| | | ff_hot | 0.134% | 0.170% | met | extracted core |
| cal_bench_failures | 0 cases | no corners | 0 of 120 | | met | logic |
| cal_reset_unknowns | 0 bits | no corners | 0 | | met | logic |
| cal_setup_slack | 0 ns or more | slow view, derated | 143.17 ns | | met | routed logic |
| cal_hold_slack | 0 ns or more | fast view | 0.140 ns | | met | routed logic |
| cal_route_violations | 0 | | 0 | | met | routed logic |
| core_ota_phase_margin (brodem_core) | 55 deg or more | every corner | 69.0 deg worst (ss_cold, fast range), 69.0 to 74.4 deg over the six runs | | met | core alone |

Power is the supply power averaged over the pattern bench at tt. valid_delay runs from the 50% falling crossing of env that ends a symbol to the rising edge of valid. signoff's table for brodem_core gives only the worst figure and the spread of its row.

threshold_trimmed is unmet. Three fast-range samples ran out of trim reach at code 15, at 42.93% (ss_cold, sample 5), 46.11% (ss_cold, sample 6) and 46.56% (tt, sample 5), where the code-8 threshold sat at 34.97% to 38.28%. The dead time of the fast range pulls the code-8 threshold low, and the extracted wiring lowered it further. Three attempts are recorded in the note "Threshold: trim reach in the fast range at ss_cold", and the next is a delay of envd's rising edge at the steering cells.

The noise figure is an estimate from .noise of the integrator, weighted by the reset integrator's window, not a periodic noise analysis.

## Threshold before and after trim

The untrimmed threshold is the one at code 8. The offset is the threshold less 50%, in % duty, as the least to the greatest of the eight samples. All figures are from the extracted core in the CI run. doc/trim_table.csv lists the code, the prediction and both thresholds of each of the 48 runs, made by `benches/trim_table.py` from the threshold runs of the CI run (doc/trim_table.md).

| Corner | Range | Code 8 | Offset at code 8 | Trimmed | Offset after trim |
|---|---|---|---|---|---|
| tt | slow | 48.04 to 51.78% | -1.96 to +1.78 | 49.47 to 50.70% | -0.53 to +0.70 |
| tt | fast | 38.28 to 45.21% | -11.72 to -4.79 | 46.56 to 50.50% | -3.44 to +0.50 |
| ss_cold | slow | 45.89 to 51.31% | -4.11 to +1.31 | 48.42 to 50.69% | -1.58 to +0.69 |
| ss_cold | fast | 34.97 to 43.88% | -15.03 to -6.12 | 42.93 to 51.62% | -7.07 to +1.62 |
| ff_hot | slow | 48.99 to 52.60% | -1.01 to +2.60 | 49.58 to 51.21% | -0.42 to +1.21 |
| ff_hot | fast | 41.61 to 47.48% | -8.39 to -2.52 | 49.80 to 51.63% | -0.20 to +1.63 |

Over all 48 runs the offset is -15.03 to +2.60 before trim and -7.07 to +1.63 after it. The 45 runs that the trim can reach end within -2.16 to +1.63. The fast range starts lower because the dead time of the strobes and the OTA's lag are a larger part of a 4 us symbol.

## Model

The error-and-noise model (brodem/model.py) puts the threshold at 50% plus one term for each part of the held value, each measured at the corner on the macro's netlist by the model bench. The terms at code 8 on a nominal die, in % duty, from the runs of `make sweep` recorded in doc/threshold_sweep.md:

| Corner | Range | Ramp ratio | Dead time | OTA lag | Slicer | Comparator | CMFB | Residue | Settling | Threshold |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | slow | -0.00 | -0.62 | -3.59 | +0.15 | +0.05 | +0.00 | -0.10 | +4.08 | 49.96 |
| tt | fast | +0.10 | -2.48 | -4.01 | +0.45 | +0.05 | -0.00 | -0.06 | +0.60 | 44.65 |
| ss_cold | slow | +0.29 | -0.89 | -3.67 | +0.25 | +0.25 | +0.08 | -0.04 | +3.12 | 49.38 |
| ss_cold | fast | +0.19 | -3.52 | -4.37 | +0.82 | -0.13 | -0.01 | +0.26 | -0.59 | 42.66 |
| ff_hot | slow | -0.01 | -0.39 | -3.49 | -0.03 | +0.04 | -0.00 | -0.21 | +4.83 | 50.73 |
| ff_hot | fast | -0.05 | -1.56 | -3.97 | -0.10 | +0.02 | -0.00 | -0.20 | +2.31 | 46.45 |

The OTA's lag is the largest term that lowers the threshold, in both ranges. In the slow range the output has not yet turned when sample falls, so the settling term gives all of it back or more, while in the fast range the dead time of the strobes adds to it. The transistors' threshold at code 8 came within 0.15% of the model at every corner and range in the CI run (within 0.3%, the width of the search's last bracket), and within 0.75% at codes 0 and 15 in the sweep. The model's noise, from the .noise estimate, is 0.10% to 0.15% rms, so a symbol 0.6% from the threshold is decided wrongly with a probability under 5e-5 at every corner and code (doc/error_probability.png).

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

The integrator core is drawn and measures 48,534 um2 (the area figure of brodem_core in the CI run). In that run it had zero DRC errors and matched its schematic in LVS. The other blocks are still schematics, so their area is an estimate. doc/area_estimate.py made every number in the table below, from cells/ and the drawn area of the core. It sums the gate area (W x L, with W the total over the fingers) and the MIM capacitor area of every device under each block, and multiplies the sum by a layout factor.

The factor comes from the drawn core. Its devices take 3,698 um2 (1,774 um2 of gate and 1,924 um2 of MIM), and its layout is 13.1 times that, but the MIM sits in one dense array. The capm shapes of that array have a bounding box of 3,414 um2 on the GDS that layout/brodem_core.py draws, under twice their own area. The rest of the core (transistor arrays with their dummies, rails and spines) takes 45,120 um2 for 1,774 um2 of gate, a factor of 25.4. The schematic blocks are about 87% gate area, so we apply 25.4 to their whole device area. That counts their 55 um2 of small MIM capacitors at the transistors' rate and overstates them by about 1,300 um2 at most.

| Block | Gate area (um2) | MIM area (um2) | Layout area (um2) | From |
|---|---|---|---|---|
| brodem_bias | 129.0 | 0.0 | 3,281 | estimate |
| brodem_slicer | 24.7 | 0.0 | 627 | estimate |
| brodem_core | 1,773.7 | 1,924.5 | 48,534 | drawn |
| brodem_pulsegen | 111.4 | 14.5 | 3,204 | estimate |
| brodem_decide | 118.6 | 40.5 | 4,048 | estimate |
| brodem | 2,157.4 | 1,979.5 | 59,694 | sum |

The macro comes to about 0.06 mm2, before the wiring between the blocks at the top level, which the estimate leaves out.

## Curves

![held value against duty](held_vs_duty.png)

The held differential value against the envelope's duty at code 8 and tt, in both ranges, from `make plots` (benches/held_sweep.py) on the schematic of commit 18d98e8.

![threshold against trim code](threshold_vs_code.png)

The decision threshold against the trim code, from the model.

![error probability against duty](error_probability.png)

The probability of a wrong decision against the envelope's duty, from the model.

## Not done yet

- The trimmed threshold misses 47% on three fast-range samples, where the trim runs out of reach at code 15.
- Only the integrator core is drawn. A drawn pulse generator is planned, and the bias, slicer and decision blocks are also schematics.
- The slicer has 3.4 mV of hysteresis at tt (1.7 mV at ff_hot) against the plan's 30 to 50 mV.
- The input offset of the slicer has a sigma of about 20 mV (eight samples at tt) against the plan's 4 mV.
- The fall-minus-rise delay of the slicer moves by 23.3 ns from tt to ff_hot, against the plan's 20 ns.
- The DC gain of the OTA is 59.5 dB (slow range) and 58.0 dB (fast range) at ff_hot, against the plan's 60 dB.
- With mismatch, the output common mode of the OTA sits up to 150 mV below vref at tt in the slow range and up to 400 mV below it at tt in the fast range and at ff_hot in the slow range. The range of the common-mode loop is smaller than the mismatch between the bias block's two feed paths, and this design fault is still open.
- The off-state leakage of the steering and trim switches at ff_hot has not been measured.
- The calibration logic is timed with one supply derate, from its slowest synthesised cell (1.92). The delay cells that the flow inserts slow down more at 1.1 V (3.59 for clkdlybuf4s50_1), and the kit's ss model of the hold buffer dlygate4sd3_1 does not run in ngspice. With 3.59 on every cell the setup slack was still 119 ns.
- The sampler, comparator and latch draw 79.7 nA (slow range) and 92.3 nA (fast range) at tt against the plan's 60 nA. The pulse generator drew 36.5 nA and 81 nA against 20 and 60 nA, measured before its arming latch was added.
- The crossings of supply, temperature and process that the specification allows were only partly run again on the drawn core. The slow range at the ff crossings, the fast range at ss with low MIM and resistors, and the function, startup, stability and noise benches were not.
