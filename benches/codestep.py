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
    times = settling.code_settling(env, [], folder)
    for name, _, _ in settling.CHANGES:
        threshold.emit(f"settle_{name}_ns", 1e9 * times[name])
    threshold.emit("settle_ns", 1e9 * times["worst"])


if __name__ == "__main__":
    spice.main(main)
