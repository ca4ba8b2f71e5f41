"""Bracketing search for a decision threshold in duty, run in rounds of trials."""

from dataclasses import dataclass

LOWEST = 0.30  # a 1 us edge still fits a 4 us symbol
HIGHEST = 0.70
WINDOW = 0.024  # width of the first window, about two trim steps; the trim predicts within about 1%
FINEST = 0.003  # stop once the bracket is this narrow
SLACK = 1e-9  # rounding of the duties, so that a bracket of exactly FINEST stops
POINTS = 3  # interior trials a refining round adds


class SearchError(Exception):
    """A round came back without the trials that were asked for."""


@dataclass
class Bracket:
    """What is known of one threshold: the highest duty read as a zero and the lowest read as a one."""

    low: float = None  # highest duty decided 0
    high: float = None  # lowest duty decided 1
    limit: float = None  # set when the threshold lies beyond the search's reach
    band: float = 0.0  # width where zeros and ones overlap

    def add(self, trials):
        zeros = [duty for duty, bit in trials if bit == 0]
        ones = [duty for duty, bit in trials if bit == 1]
        if zeros:
            self.low = max(zeros) if self.low is None else max(self.low, max(zeros))
        if ones:
            self.high = min(ones) if self.high is None else min(self.high, min(ones))
        if self.closed and self.low > self.high:
            self.band = self.low - self.high

    @property
    def closed(self):
        return self.low is not None and self.high is not None

    @property
    def value(self):
        """The threshold: the bracket's midpoint, or the search limit it ran into."""
        if self.limit is not None:
            return self.limit
        if not self.closed:
            raise SearchError("the bracket is not closed")
        return (self.low + self.high) / 2


def _clip(duty):
    return round(min(max(duty, LOWEST), HIGHEST), 6)


def _ends(centre, width):
    return [_clip(centre - width / 2), _clip(centre + width / 2)]


def _first(ends):
    """The first round's trials: both ends of the window and its middle."""
    low, high = ends
    return sorted({low, round((low + high) / 2, 6), high})


def search(run_round, starts, window=WINDOW, finest=FINEST, points=POINTS, max_rounds=12):
    """Find each key's threshold from its starting guess; finest may also be a width for each key.

    run_round takes {key: [duties]} and returns {key: [(duty, bit)]} for exactly those trials;
    bit is 0 or 1. The first round tries both ends and the middle of every window. A window whose ends decide
    alike moves outward by its own width, towards the side that would change the decision, until
    its ends differ or it reaches LOWEST or HIGHEST, where the threshold is reported as that limit.
    Closed brackets are then split by interior trials until they are narrower than finest.
    """
    widths = finest if isinstance(finest, dict) else {key: finest for key in starts}
    if set(widths) != set(starts):
        raise SearchError("finest names other keys than the starts")
    brackets = {key: Bracket() for key in starts}
    windows = {key: _ends(start, window) for key, start in starts.items()}
    asked = {key: _first(ends) for key, ends in windows.items()}

    for _ in range(max_rounds):
        asked = {key: duties for key, duties in asked.items() if duties}
        if not asked:
            break
        answers = run_round(asked)
        for key, duties in asked.items():
            trials = answers.get(key)
            if trials is None or sorted(duty for duty, _ in trials) != sorted(duties):
                raise SearchError(f"round did not return the trials asked for {key!r}")
            if any(bit not in (0, 1) for _, bit in trials):
                raise SearchError(f"a trial of {key!r} has no decision")
            brackets[key].add(trials)

        asked = {}
        for key, bracket in brackets.items():
            if bracket.limit is not None:
                continue
            if not bracket.closed:
                # every trial so far alike: a one means the threshold lies lower
                low_end, high_end = windows[key]
                if bracket.high is not None:
                    if low_end <= LOWEST:
                        bracket.limit = LOWEST
                        continue
                    windows[key] = [_clip(low_end - window), low_end]
                else:
                    if high_end >= HIGHEST:
                        bracket.limit = HIGHEST
                        continue
                    windows[key] = [high_end, _clip(high_end + window)]
                asked[key] = [windows[key][0]] if bracket.high is not None else [windows[key][1]]
                continue
            width = bracket.high - bracket.low
            if width > widths[key] + SLACK:
                step = width / (points + 1)
                asked[key] = [round(bracket.low + step * (index + 1), 6) for index in range(points)]
    else:
        raise SearchError(f"no result after {max_rounds} rounds")

    return brackets
