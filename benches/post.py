"""Decodes the plain decks' waveforms (run folder's wave.txt) into figures."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from brodem import deck, decode, stimulus  # noqa: E402
from brodem.wave import WaveformError, crossings  # noqa: E402
from benches.make_decks import PATTERN, STARTUP_FIRST, STARTUP_SECOND  # noqa: E402

EXPECTED = {
    "function": [None, None, None] + [int(bit) for bit in PATTERN],
    "startup": [None] + [int(bit) for bit in STARTUP_FIRST] + [None] * 3 + [int(bit) for bit in STARTUP_SECOND],
}


def figures(mode, waves, vdd):
    expected = EXPECTED[mode]
    falls = crossings(waves["time"], waves["env"], (stimulus.LOW + stimulus.HIGH) / 2, "fall")
    if len(falls) != len(expected):
        raise WaveformError(f"{len(falls)} falling edges of env, the {mode} deck plays {len(expected)}")
    found = decode.strobes(waves, falls, vdd, 1.5e-6)
    return {"errors": decode.count_errors(found, expected)}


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
