# brodem

brodem is the forward-link PWM demodulator of a passive UHF RFID tag, a SKY130 macro that runs on about a microwatt from one 1.1 to 1.35 V supply. Each symbol starts at a falling edge of the detector envelope, and a symbol is a one when its high time exceeds 50% of the period. The slow range decodes 16 us symbols and the fast range 4 us symbols.

The envelope is sliced against vref, and the sliced level steers one differential current into a fully differential integrator: the same source and sink make the up ramp while env is high and the down ramp while it is low. The held value at the end of a symbol is therefore proportional to the difference of high and low time, and the decision threshold sits at 50% duty whatever the absolute current or capacitance, less a dead time of the strobes that shifts it by a few percent. A static trim current raises one ramp and lowers the other to centre the threshold on each die.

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

The plot shows the held differential value against the envelope's duty at code 8, tt, in both ranges, from the run of `make plots` (benches/held_sweep.py) on this commit's schematic; the numbers are in doc/held_vs_duty.csv. The ramp current scales with the range pin, so both ranges move by about 6.4 mV per 1% of duty (6.2 mV slow and 6.6 mV fast here) although their periods differ by four. Each line crosses zero below 50% by the dead time over twice the period (48.2% slow and 44.6% fast at code 8), which the trim removes.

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

Every figure below comes from one run of `make test` on a clean clone of commit 071028b (the circuits and benches are unchanged since), with `signoff run signoff/brodem.toml` over tt, ss_cold and ff_hot in both ranges and eight fixed-seed mismatch samples where the row asks for them. Every block is simulated from its schematic: no layout exists yet. The verdict of that run was SIGNOFF FAIL, because the threshold row was not yet on the pending list. That row now stands there with its reason, and a second run of .ci/run on a clean clone of the commit that added it gave the same figures and SIGNOFF OPEN, exit 0, in 4,830 s.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| threshold_trimmed | 47 to 53% | 40.1% and 60.1% (46 of 48 runs gave a value) | ff_hot slow, samples 4 and 2 | unmet, pending |
| threshold_untrimmed (printed) | none | 39.5% to 57.5% | ss_cold fast sample 8, ff_hot slow sample 2 | printed |
| trim_min_step | 0% or more | 1.135% | tt fast | met |
| trim_max_step | 1.5% or less | 1.246% | tt slow | met |
| trim_span | 16% or more | 17.43% | tt fast | met |
| function_typical | 0 bits | 0 | tt, both ranges | met |
| pattern_errors | 0 bits | 0 | every corner, both ranges | met |
| valid_delay | 1.0 us or less | 0.746 us | ss_cold slow | met |
| startup_errors | 0 bits | 0 | every corner, both ranges | met |
| ota_phase_margin | 55 deg or more | 72.7 deg | tt fast | met |
| cmfb_phase_margin | 45 deg or more | 58.4 deg | tt fast | met |
| power_slow_range | 1.2 uW or less | 1.027 uW | tt | met |
| power_fast_range | 3.5 uW or less | 3.223 uW | tt | met |
| threshold_noise (stretch, a .noise estimate) | 0.5% rms or less | 0.187% | ff_hot fast | met |
| model_agreement | 1% or less | no figure | | not built, pending |
| cal_* rows | | no figure | | not built, pending |

The planted fault (tests/faults/steer_swapped.patch, the steering cell wired to the summing nodes the wrong way round) was caught by function_typical in the same run.

The threshold row misses for two reasons. At ff_hot in the slow range two samples moved far from their trimmed code, and at ss_cold in the fast range one sample needed more than code 15. In two fast-range samples the decision block's write window closed before its detector fired, so data never left zero and the trim procedure's offset sweep stopped (doc/notes/brodem_decide-write-window-race.md).

## Simulation settings

Every transient runs gear integration with reltol 1e-4 and a 10 ns maximum step, set in signoff/brodem.toml and in every deck. The function bench at tt was run once more outside CI at a 5 ns maximum step, from the same netlists as its 10 ns run on this commit. Both gave the same decisions in both ranges (1111010110011100010, the first three strobes unjudged) and no errors:

| Range | Maximum step | errors | valid_delay_us | residue_one_mv | residue_zero_mv | regenerated_min_mv |
|---|---|---|---|---|---|---|
| slow | 10 ns | 0 | 0.598 | 8.67 | 9.02 | 856 |
| slow | 5 ns | 0 | 0.595 | 8.67 | 9.02 | 856 |
| fast | 10 ns | 0 | 0.591 | 8.77 | 8.85 | 812 |
| fast | 5 ns | 0 | 0.588 | 8.73 | 8.81 | 813 |

The [spice] options also select ngspice's KLU matrix solver, which ran the fast-range function bench at tt in 69 s against 80 s for the default Sparse 1.3, run side by side outside CI on the same deck. Both gave no errors, valid_delay_us 0.591, residue_zero_mv 8.847 and regenerated_min_mv 812.39, and residue_one_mv 8.770 (KLU) against 8.767 (Sparse).

The residues are outp - outn 150 ns after the dump ends. About 9 mV is left after both a one and a zero, from the new symbol's first down ramp and the OTA's lag, so the memory of the previous symbol is the difference of the two columns, under 0.4 mV.

## Running it

brodem needs `signoff`, the project's sign-off command, together with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means every failing item stands in signoff/pending with its reason.

Two commands do all the set-up themselves:

| Command | What it does |
|---|---|
| `make signoff` | the main job: installs the Python packages and runs the whole sign-off of every configuration in signoff/ |
| `make test` | the tests: installs the Python packages, runs pytest, prints signoff/pending and runs the whole sign-off; .ci/run calls it |

`signoff sim signoff/brodem.toml BENCH --corner tt` runs one bench at one corner while working. The Python packages are numpy, pytest and matplotlib (requirements.txt).

The run of .ci/run named above took about 77 minutes on 8 cores (18:10 to 19:27 by the machine's clock), of which the specification check took 4,462 s and the fault 127 s. Most of it is the threshold bench, 48 runs of about 5 minutes (fast range) to 8 minutes (slow range) each. That is well over the aim of 30 minutes and stands in signoff/pending.

## Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block, and cells/brodem.spice, the top level |
| benches/ | ngspice decks and the command benches (threshold, pattern) |
| brodem/ | trim procedure, threshold search and the measurements on waveforms |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted fault in tests/faults/ |
| doc/ | design review table, design notes and plots |
