"""Decodes the plain decks' waveforms (run folder's wave.txt) into figures."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from brodem import deck, decode, stimulus  # noqa: E402
from brodem.wave import WaveformError, crossings  # noqa: E402
from benches.make_decks import PATTERN, STARTUP  # noqa: E402

WINDOW = 1.5e-6  # a strobe belongs to the falling edge of env up to this long before it

EXPECTED = {
    "function": [None, None, None] + [int(bit) for bit in PATTERN],
    "startup": [None] + [int(bit) if judged else None for bit, judged in STARTUP],
}


def function_figures(waves, falls, found, expected, vdd):
    """Decision, data-edge and strobe errors, and the figures read at review."""
    decisions = decode.count_errors(found, expected)
    edges = decode.data_edge_errors(waves, vdd, start=falls[0])
    extra = decode.extra_strobes(waves, falls, vdd, WINDOW)
    ones, zeros, regenerated = [], [], []
    for fall, want in zip(falls, expected):
        if want is None:
            continue
        residue = decode.residue_after_dump(waves, vdd, fall, WINDOW)
        (ones if want == 1 else zeros).append(residue)
        regenerated.append(abs(decode.regenerated_at_capture(waves, vdd, fall, WINDOW)))
    return {
        "errors": decisions + edges + extra,
        "decision_errors": decisions,
        "data_edge_errors": edges,
        "extra_strobes": extra,
        "valid_delay_us": round(decode.worst_valid_delay(found, expected) * 1e6, 4),
        "residue_one_mv": round(decode.largest(ones) * 1e3, 3),
        "residue_zero_mv": round(decode.largest(zeros) * 1e3, 3),
        "regenerated_min_mv": round(min(regenerated) * 1e3, 2),
    }


def startup_figures(waves, falls, found, expected, vdd):
    decisions = decode.count_errors(found, expected)
    extra = decode.extra_strobes(waves, falls, vdd, WINDOW)
    return {"errors": decisions + extra, "decision_errors": decisions, "extra_strobes": extra}


def figures(mode, waves, vdd):
    expected = EXPECTED[mode]
    falls = crossings(waves["time"], waves["env"], (stimulus.LOW + stimulus.HIGH) / 2, "fall")
    if len(falls) != len(expected):
        raise WaveformError(f"{len(falls)} falling edges of env, the {mode} deck plays {len(expected)}")
    found = decode.strobes(waves, falls, vdd, WINDOW)
    if mode == "function":
        return function_figures(waves, falls, found, expected, vdd)
    return startup_figures(waves, falls, found, expected, vdd)


def main(argv):
    if len(argv) != 1 or argv[0] not in EXPECTED:
        print("usage: post.py function|startup", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        waves = deck.read_probes(os.path.join(folder, "wave.txt"))
        for name, value in figures(argv[0], waves, vdd).items():
            print(f"{name} = {value}")
    except (KeyError, WaveformError, OSError, ValueError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
