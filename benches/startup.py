#!/usr/bin/env python3
# ===========================================================================
# startup.py               Bandgap start-up from cold supplies
# ===========================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import spice, startup, threshold  # noqa: E402


def main():
    env = spice.corner()
    folder = spice.prepare(env["dir"] / "startup")
    figures = startup.start_up(env, folder)
    threshold.emit("vref_v", figures["vref_v"])
    for name, _, _ in startup.CASES:
        threshold.emit(f"{name}_error_pct", figures[f"{name}_error_pct"])
        if f"{name}_within_s" in figures:
            threshold.emit(f"{name}_within_us", 1e6 * figures[f"{name}_within_s"])
    threshold.emit("vref_error_pct", figures["vref_error_pct"])


if __name__ == "__main__":
    spice.main(main)
