# Steering delay: centring the fast range

In the fast range the strobes' dead time and the output's settling at the fall of sample are absolute times, so code 8 sat near 44.5% at tt against 49.7% in the slow range. brodem_envdelay now passes envd to the core's steering input with its rising edge delayed and its falling edge prompt. Time moves from the up ramp to the down ramp, which raises every code's threshold by delta/T. The pulse generator keeps the undelayed envd, so the strobe window, the valid delay and the pd hold are unchanged.

The delay is two starved ramps in series, fed from the pulse generator's lines (ibp_pg, ibn_pg):

- The first ramp is a pfet source on a 1.25 um MIM unit, read by an nfet, as in the pulse generator's stages. It trips at the nfet threshold, so it gets slower at low supply and cold.
- The second ramp charges the parasitics and is read by a pfet against an 80 nA sink. It trips near vdd less the pfet threshold, so it gets faster at low supply and cold and slower at high supply and hot.
- Both ramps reset while envd is low. pd holds envd low in the slicer, so start-up, a pd release and a carrier always begin from a reset delay.
- The sources never switch. They run whenever the fast range is selected, and their current goes to ground while a ramp is reset (see the note on the steering delay's bias line kick).
- In the slow range both sources are off and two bypass stacks pass envd in a few gate delays.

## Measurement

Each figure below is code 8's threshold from one run of a scratch deck (not committed) in the trim bench's form: four settling symbols at 55%, then 45%, 45%, 55% and 55% symbols, with the held values of the second 45% and the second 55% symbol interpolated to zero. A further pair of 45% symbols agreed with the first within 0.16 mV in every run. All runs are on the nominal die with the extracted core and the other blocks as schematics, run with `signoff sim` and a 10 ns maximum step. "ss 1.2 V" and "ff 1.2 V" are the ss_cold and ff_hot process and passives at 1.2 V and 27 C. Netlisting the same delay with parameter expressions and with plain numbers moved the result by up to 0.06%, which is the resolution of these figures.

The drift without the delay stands for a fixed trim leg selected by range, because a leg's current tracks the ramps and adds no drift of its own.

## Results, fast range

| Circuit | tt | ss 1.2 V | ss_cold | drift | ff 1.2 V | ff_hot | drift |
|---|---|---|---|---|---|---|---|
| no delay (leg) | 44.48% | 42.77% | 42.55% | -0.23% | 45.83% | 46.23% | +0.40% |
| as built | 49.70% | 49.86% | 50.01% | +0.16% | 50.01% | 50.55% | +0.53% |

The delay as built, from envd's rise to the core's input, was 216 ns at tt, 294 ns (ss 1.2 V), 307 ns (ss_cold), 167 ns (ff 1.2 V) and 167 ns (ff_hot). The falling edge took 1.5 to 6.3 ns. The model bench's core deck now drives the steering cells through this block, its timing deck reads the block's rise and fall delays at the steering input, and the model carries them as an edge term. `signoff sim signoff/brodem.toml model --corner tt` on the merged tree (with the reworked slicer) put that term at +5.26% (fast, a 213.5 ns rise delay) and -0.002% (slow), code 8 at 50.40% (model) against 50.31% (transistors) in the fast range and 50.27% against 50.15% in the slow range.

## Results, slow range

| Circuit | tt | ss 1.2 V | ss_cold | drift | ff 1.2 V | ff_hot | drift |
|---|---|---|---|---|---|---|---|
| no delay | 49.72% | 49.13% | 49.25% | +0.12% | 50.28% | 50.63% | +0.35% |
| same delay in both ranges (attempt 1) | 50.74% | 50.48% | 50.80% | +0.33% | 51.04% | 51.30% | +0.26% |
| as built, bypassed | 49.88% | 49.33% | 49.53% | +0.20% | 50.39% | 50.73% | +0.34% |

We select the delay by range. The slow range needs no centring, and the delay there added up to 0.2% of drift at ss_cold for a shift of about 1%.

## Project benches

The committed trim bench at tt (extracted core, nominal die) put code 8 at 49.88% (slow) and 49.70% (fast), as the scratch deck did. Its steps ran from 1.153% to 1.296% (slow) and 1.235% to 1.425% (fast), with spans of 17.98% and 19.34%, so the fast range's largest step rose from 1.385% in the CI run on commit dc9508f. The function bench at tt decoded the pattern with no errors in both ranges, and the startup bench at tt in the fast range had no errors. The pattern bench at tt in the fast range trimmed to code 8 and decoded with no errors, with a valid delay of 0.530 us and 3.350 uW against 3.308 uW in the CI run on commit dc9508f.

## Attempts on the fast range

| Attempt | Change | tt | ss drift | ff drift |
|---|---|---|---|---|
| 1 | one ramp, switch at the source as in the pulse generator, W=2 | 48.09% | +0.41% | +0.15% |
| 2 | one ramp, source always on, W=0.7, slow range bypassed | 50.17% | +1.54% | -0.19% |
| 3 | second ramp read by a pfet from vdd, which trips at the pfet threshold like the first | 49.91% | +0.91% | -0.07% |
| 4 | second ramp tripping near vdd less the pfet threshold, 20 nA sink | 51.54% | -0.76% | +0.87% |
| 5 (as built) | 80 nA sink, first ramp W=1 | 49.70% | +0.16% | +0.53% |

- Attempt 1 was 141 ns at tt in the macro against 213 ns alone, because its source switch kicked the shared bias line. Its process spread looked right only because of that kick.
- In attempt 2 the threshold-tripped ramp drifted by +18% from ss 1.2 V to ss_cold (371 to 439 ns) and spread from 158 ns (ff 1.2 V) to 371 ns (ss 1.2 V). The strobes' own dead time moves far less.
- Attempt 3 split the delay over two ramps (226 and 76 ns at ss 1.2 V). Both grew when cold, so the process spread was right (50.0% at ss, tt and ff at 1.2 V) but the ss_cold drift was not.
- In attempt 4 the second ramp was about 120 ns, set by the 20 nA sink slewing its output, and it shrank from 128 to 79 ns at ss_cold. Its drift then outweighed the first ramp's.

## Choice

The delay as built drifts less than the leg at ss_cold (+0.16% against -0.23%) and more at ff_hot (+0.53% against +0.40%), so the leg has the smaller worst drift, by 0.13%. Neither mechanism in this block makes the delay shrink at ff_hot without growing too much at ss_cold: attempts 3 and 5 bracket the aim and no mix of the two comes below about 0.36% on both (an estimate from those runs, not a run).

A threshold-tripped delay of the attempt 3 kind scaled to about 86 ns (about t_dd/2) with a range-selected leg for the rest should drift by about +0.22% at both corners. That figure scales attempt 3's runs linearly and was not simulated. The leg belongs to the bias and trim DAC blocks and is not built here. Until it is, the delay as built keeps code 8 at 49.7% (fast) and 49.9% (slow) at tt.
