"""Threshold at a code from the held values of two trials, confirmed by one decision either side.

The held value is a straight line in duty, so two trials 1.2% apart give the duty at which it
meets the comparator's level. That level is known only to the offset sweep's step and drifts to
the corners, so the interpolated threshold is checked by a trial 0.25% either side, which must
decide 0 below and 1 above. A pair that misses on one side moves 0.5% that way once; a second
miss hands the key to the bracketing search.

With reuse, a decision of the interpolation's own trials serves as one edge of its key's bracket
(a 0 the lower edge, a 1 the upper) where it lies no more than 1.2% beyond the interpolated
threshold on that side, and only the missing edge takes a confirming trial, 0.25% beyond the
threshold. The bracket is then up to
1.45% wide in place of 0.5%, and its far edge is the figure.
"""

import math
from dataclasses import dataclass

from . import search
from .wave import WaveformError

SPACING = 0.012  # between the two interpolation trials
CONFIRM = 0.0025  # confirmation trials either side of the interpolated threshold
SHIFT = 0.005  # move of a pair that missed on one side
REACH = SPACING  # farthest an interpolation trial's decision may lie from the threshold to serve as an edge


@dataclass
class Threshold:
    """One threshold: where the held values say it lies, and the duties that bound it."""

    interpolated: float
    low: float = None  # duty decided 0
    high: float = None  # duty decided 1
    limit: float = None  # the search ran into its range
    searched: bool = False  # confirmation failed and the bracketing search found it

    @property
    def confirmed(self):
        return self.limit is not None or (self.low is not None and self.high is not None)

    @property
    def width(self):
        """Width of the confirmed bracket, the figure's resolution (0 at a search limit)."""
        if self.limit is not None:
            return 0.0
        if not self.confirmed:
            raise search.SearchError("the threshold has not been confirmed")
        return self.high - self.low

    def far_edge(self, centre=0.5):
        """The bound farther from centre, so that every threshold inside the bracket is no worse."""
        if self.limit is not None:
            return self.limit
        if not self.confirmed:
            raise search.SearchError("the threshold has not been confirmed")
        return max((self.low, self.high), key=lambda edge: abs(edge - centre))


def _check(trial):
    duty, held = trial
    if not (isinstance(duty, (int, float)) and isinstance(held, (int, float))):
        raise WaveformError(f"a trial is not a pair of numbers: {(duty, held)!r}")
    if not (math.isfinite(duty) and math.isfinite(held)):
        raise WaveformError(f"a trial is not finite: {(duty, held)!r}")


def _line(trials):
    """(mean duty, mean held value, slope in duty) of a least-squares line through (duty, held) trials."""
    if len(trials) < 2:
        raise WaveformError(f"{len(trials)} trials cannot be interpolated")
    for trial in trials:
        _check(trial)
    count = len(trials)
    mean_duty = sum(duty for duty, _ in trials) / count
    mean_held = sum(held for _, held in trials) / count
    spread = sum((duty - mean_duty) ** 2 for duty, _ in trials)
    if spread <= 0:
        raise WaveformError("the trials share one duty")
    gain = sum((duty - mean_duty) * (held - mean_held) for duty, held in trials) / spread
    # a held value that falls with duty is a swapped integrator or a swapped record
    if gain <= 0:
        raise WaveformError(f"the held value falls with duty ({gain:.4g} V per unit duty)")
    return mean_duty, mean_held, gain


def interpolate(trials, level):
    """Duty at which the held value meets level, from (duty, held) trials on a straight line."""
    mean_duty, mean_held, gain = _line(trials)
    return mean_duty + (level - mean_held) / gain


def borrowed(trial, trials, level):
    """Duty at which the held value meets level, from one (duty, held) trial and the slope in duty of
    other (duty, held) points.

    The trim current moves both ramps alike and leaves the held value's slope in duty within about
    1% over the codes, so points of one code give another code's slope.
    """
    _check(trial)
    duty, held = trial
    _, _, gain = _line(trials)
    return duty + (level - held) / gain


def _clip(duty):
    return round(min(max(duty, search.LOWEST), search.HIGHEST), 6)


def _checked(answers, asked):
    for key, duties in asked.items():
        trials = answers.get(key)
        if trials is None or sorted(trial[0] for trial in trials) != sorted(duties):
            raise search.SearchError(f"round did not return the trials asked for {key!r}")
        if any(trial[1] not in (0, 1) for trial in trials):
            raise search.SearchError(f"a trial of {key!r} has no decision")
    return answers


def measure(run_round, predictions, level, confirm=None, groups=None, riders=None, reuse=False):
    """Thresholds of every key from its predicted duty.

    run_round takes {key: [duties]} and returns {key: [(duty, bit, held)]} for exactly those
    trials. Keys in confirm (all by default) are confirmed; the others keep the interpolation only.
    groups lists tuples of two keys with one prediction that share the interpolation, the first
    taking the lower trial and the second the upper (one history each); any other key takes both.
    riders ({key: [duties]}, keys of their own) ride along in the first round, whose answers hold
    them too; measure itself does not read them. With reuse, the interpolation trials' decisions
    serve as edges (module text).
    """
    confirm = set(predictions) if confirm is None else set(confirm)
    groups = [tuple(group) for group in (groups or [])]
    grouped = [key for group in groups for key in group]
    if any(len(group) != 2 for group in groups) or len(set(grouped)) != len(grouped):
        raise search.SearchError("each group must hold two keys, and a key can be in one group only")
    if any(key not in predictions for key in grouped):
        raise search.SearchError("a group names a key with no prediction")
    if any(predictions[first] != predictions[second] for first, second in groups):
        raise search.SearchError("the keys of a group must share one prediction")
    groups += [(key,) for key in predictions if key not in grouped]
    riders = dict(riders or {})
    if any(key in predictions for key in riders):
        raise search.SearchError("a rider must be a key of its own")

    asked = dict(riders)
    for group in groups:
        value = predictions[group[0]]
        pair = [_clip(value - SPACING / 2), _clip(value + SPACING / 2)]
        if len(group) == 1:
            asked[group[0]] = pair
        else:
            asked[group[0]], asked[group[1]] = pair[:1], pair[1:]
    answers = _checked(run_round(asked), asked)
    results = {}
    for group in groups:
        trials = [(duty, held) for key in group for duty, _, held in answers[key]]
        for key in group:
            results[key] = Threshold(interpolate(trials, level))

    if reuse:
        first = {key: [(duty, bit) for duty, bit, _ in answers[key]] for key in confirm}
        _confirm_edges(run_round, results, first)
        return results

    pairs = {key: (_clip(results[key].interpolated - CONFIRM), _clip(results[key].interpolated + CONFIRM))
             for key in confirm}
    moved = set()
    while pairs:
        asked = {key: list(pair) for key, pair in pairs.items()}
        answers = _checked(run_round(asked), asked)
        failed, again = {}, {}
        for key, (below, above) in pairs.items():
            bits = {duty: bit for duty, bit, _ in answers[key]}
            low_bit, high_bit = bits[below], bits[above]
            if (low_bit, high_bit) == (0, 1):
                results[key].low, results[key].high = below, above
            elif low_bit == high_bit and key not in moved and below > search.LOWEST and above < search.HIGHEST:
                step = -SHIFT if low_bit == 1 else SHIFT
                again[key] = (_clip(below + step), _clip(above + step))
                moved.add(key)
            else:
                failed[key] = results[key].interpolated
        pairs = again
        _search(run_round, results, failed)
    return results


def _edges(trials):
    """(highest duty decided 0, lowest duty decided 1) of (duty, bit) trials; None where there is none."""
    low = max((duty for duty, bit in trials if bit == 0), default=None)
    high = min((duty for duty, bit in trials if bit == 1), default=None)
    return low, high


def _confirm_edges(run_round, results, first):
    """Confirm each key of first ({key: [(duty, bit)]}, its interpolation trials) by the edges it lacks.

    A side takes a trial 0.25% beyond the interpolated threshold (or beyond the other edge, where
    that lies past the threshold) where no decision within REACH bounds it. A trial that decides
    the other way becomes the other edge, and its side tries once more 0.5% further out; a second
    miss hands the key to the bracketing search.
    """
    decided = {key: list(trials) for key, trials in first.items()}
    tries = {key: {"low": 0, "high": 0} for key in decided}
    failed = {}
    while True:
        asked = {}
        for key in list(decided):
            threshold = results[key].interpolated
            low, high = _edges(decided[key])
            missing = []
            if low is None or low < threshold - REACH - 1e-9:
                missing.append("low")
            if high is None or high > threshold + REACH + 1e-9:
                missing.append("high")
            if not missing and low < high:
                results[key].low, results[key].high = low, high
                del decided[key]
                continue
            duties = []
            for side in missing:
                if side == "low" and (tries[key]["low"] == 0 or high is None):
                    duties.append(min(threshold, threshold if high is None else high) - CONFIRM)
                elif side == "low":
                    duties.append(high - SHIFT)
                elif tries[key]["high"] == 0 or low is None:
                    duties.append(max(threshold, threshold if low is None else low) + CONFIRM)
                else:
                    duties.append(low + SHIFT)
            # contradicting decisions, a second miss or a trial outside the search's range: search
            contradicted = low is not None and high is not None and low >= high
            if contradicted or any(tries[key][side] >= 2 for side in missing) or \
                    any(not search.LOWEST <= duty <= search.HIGHEST for duty in duties):
                failed[key] = threshold
                del decided[key]
                continue
            for side in missing:
                tries[key][side] += 1
            asked[key] = sorted({round(duty, 6) for duty in duties})
        if not asked:
            break
        answers = _checked(run_round(asked), asked)
        for key in decided:
            decided[key] += [(duty, bit) for duty, bit, _ in answers[key]]
    _search(run_round, results, failed)


def _search(run_round, results, failed):
    """The bracketing search for the keys in failed ({key: interpolated threshold})."""
    if not failed:
        return
    brackets = search.search(_bits_only(run_round), failed)
    for key, bracket in brackets.items():
        results[key].searched = True
        results[key].limit = bracket.limit
        if bracket.limit is None:
            results[key].low, results[key].high = bracket.low, bracket.high


def _bits_only(run_round):
    def run(asked):
        return {key: [(duty, bit) for duty, bit, _ in trials] for key, trials in run_round(asked).items()}
    return run


def worst(thresholds, centre=0.5):
    """The far edge that lies farthest from centre among confirmed thresholds."""
    edges = [threshold.far_edge(centre) for threshold in thresholds]
    if not edges:
        raise search.SearchError("no threshold to pick from")
    return max(edges, key=lambda edge: abs(edge - centre))
