# Trim bench: code 0 depended on the run-in

## What failed

The first runs of the trim bench at tt gave a first step (code 0 to 1) far larger than the rest, while codes 1 to 15 stepped evenly.

| Run-in before code 0 | Slow range, code 0 to 1 | Fast range, code 0 to 1 |
|---|---|---|
| two symbols at 50% | 4.2% | 2.3% |
| two symbols at 45% | 3.4% | not run |
| two symbols at 55% | 5.2% | 2.8% |
| six symbols at 55% | 1.44% | 1.16% |

A DC check of the DAC alone (bias, steer and trim DAC, summing nodes held at 0.5 V) showed even steps at every code (u/I_r of 1.197% slow and 1.200% fast, code 8 at 16 pA), so the DAC was not the cause.

## Cause

The integrator starts with its outputs at the rails, and after two run-in symbols its held values were still far from their steady level. The dump leaves about a fifth of each held value behind, so code 0's trials still carried the start-up transient.

## Fix

- Each trial follows a symbol of its own duty and code (45%, 45%, 55%, 55% per code), so one symbol of memory shifts both trials alike.
- Six run-in symbols at 55% give code 0 the same history as every later code, which follows a 55% trial.

## Memory seen with the present dump

The bench prints memory_pct, the shift in a trial when the symbol before it is 10% of duty higher. It reads 2.14% (slow) and 1.56% (fast) at tt. Two symbols back still reach the trials, and this stretches every step by roughly 10 to 20%. The slow range's largest step of 1.45% sits close to the 1.5% limit for that reason, so the figures should be taken again once the dump meets its 2 mV aim.
