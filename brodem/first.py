"""Decision threshold of the first symbol after a continuous carrier.

Every trial is a transient of its own that starts from the operating point with env high, which
is the state a long carrier settles to, so each trial symbol follows a settled carrier. The strobe
at the falling edge that ends the carrier carries no symbol and is not read. The threshold comes
from the held values of two trials 1.2% apart, whose decisions are the edges of its bracket where
they fall either side of it; a missing edge takes a trial 0.25% beyond it (brodem.confirm, reuse).
"""

from . import confirm, decode
from .wave import WaveformError

KEY = "first"
STROBE_WINDOW = 1.5e-6


def read_trial(waves, falls, vdd):
    """(decision, held value) of the trial symbol, which ends at the second falling edge in falls."""
    if len(falls) != 2:
        raise WaveformError(f"a first-symbol trial has two falling edges, not {len(falls)}")
    [(_, instant, bit)] = decode.strobes(waves, [falls[1]], vdd, STROBE_WINDOW)
    if instant is None:
        raise WaveformError(f"no decision for the first symbol ending at {falls[1]:.4g} s")
    held = decode.held_difference(waves, vdd, falls[1], STROBE_WINDOW)
    return bit, held


class Trials:
    """Rounds of first-symbol trials for brodem.confirm; simulate(duty) gives (decision, held value)."""

    def __init__(self, simulate):
        self.simulate = simulate
        self.rounds = 0
        self.trials = []  # every (duty, decision, held value), in the order simulated

    def __call__(self, asked):
        self.rounds += 1
        if set(asked) != {KEY}:
            raise WaveformError(f"first-symbol trials were asked for {sorted(map(str, asked))}")
        answers = []
        for duty in asked[KEY]:
            bit, held = self.simulate(duty)
            answers.append((duty, bit, held))
        self.trials += answers
        return {KEY: answers}


def measure(simulate, prediction, level):
    """The first symbol's threshold (a confirm.Threshold) and its trials, from the predicted duty and
    the comparator's level."""
    trials = Trials(simulate)
    found = confirm.measure(trials, {KEY: prediction}, level, reuse=True)
    return found[KEY], trials
