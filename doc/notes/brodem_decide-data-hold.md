# brodem_decide: data does not hold its decision

## What failed
At ff_hot, fast range, data fell back to zero after a one with no new decision, and around capture it toggled two or three times within 60 ns.

## Cause
Three things were found.
- A capture glitch from the pulse generator at the rise of envd opened the latch while the comparator was reset, and the reset detector reads as a zero.
- An end-of-capture gate (armed and not capture) glitched at the start of capture, because armed follows capture by only two gates. It set an idle latch early and reset the comparator before the latch was written. At a 2 ns step the gate was clean and at the 10 ns step it glitched in most symbols at ff_hot.
- The data latch itself flipped between two 10 ns time steps with write low (ss_cold and ff_hot, fast range). The same deck at 2 ns kept it.

## Fix
- The pulse generator gates every strobe with envd low, so the reset ripple forms no pulse.
- The armed and idle flags are gone. The pulse generator sends resolve, high from the fall of sample to the end of valid. The comparator is reset and the holds are equalized only while it is low, and write is capture and resolve, so a stray capture can never open the latch and the comparator reset comes a whole valid pulse after the latch has closed.
- store and storeb carry 20 fF of MIM each, which keeps the latch in place across a 10 ns step.

In the whole-macro function run at tt data changed only inside capture slots, with no pulse under 100 ns, in both ranges.
