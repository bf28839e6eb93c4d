#!/usr/bin/env python3
# ===========================================================================
# codestep.py              Threshold settling after a code change
# ===========================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import settling, spice, threshold  # noqa: E402


def main():
    env = spice.corner()
    folder = spice.prepare(env["dir"] / "codestep")
    figures = settling.code_step(env, [], folder)
    names = [name for name, _, _ in settling.CHANGES]

    # stepping stage
    for name in names:
        threshold.emit(f"settle_{name}_ns", 1e9 * figures["settle"][name])
    threshold.emit("settle_ns", 1e9 * figures["settle"]["worst"])

    # held stage on the same idac
    for name in names:
        threshold.emit(f"held_step_{name}_mv", 1e3 * figures["held_step"][name])
        threshold.emit(f"held_excursion_{name}_steps", figures["held"][name])
    threshold.emit("held_excursion_steps", settling.worst(figures["held"])[1])

    # switch pairs with both switches off
    for name in names:
        threshold.emit(f"both_off_{name}_ns", 1e9 * figures["both_off"][name][1])
    change, pair, seconds = settling.worst_pair(figures["both_off"])
    if seconds > 0:
        print(f"# both_off_ns from pair {pair} at {change}")
    else:
        print("# both_off_ns: every pair kept a switch on")
    threshold.emit("both_off_ns", 1e9 * seconds)

    # idac under the change
    for name in names:
        threshold.emit(f"idac_departure_{name}_mv", 1e3 * figures["idac"][name])


if __name__ == "__main__":
    spice.main(main)
