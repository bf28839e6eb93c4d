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
    threshold.emit("ib_ua", 1e6 * figures["ib_a"])
    threshold.emit("idac_ua", 1e6 * figures["idac_a"])

    for copy in startup.COPIES:
        prefix = "" if copy[0] == "nominal" else f"{copy[0]}_"
        if prefix:
            threshold.emit(f"{prefix}vref_v", figures[f"{prefix}vref_v"])
            threshold.emit(f"{prefix}dc_shift_pct", figures[f"{prefix}dc_shift_pct"])
        for case in startup.CASES:
            name = f"{prefix}{case[0]}"
            threshold.emit(f"{name}_error_pct", figures[f"{name}_error_pct"])
            if f"{name}_within_s" in figures:
                threshold.emit(f"{name}_within_us", 1e6 * figures[f"{name}_within_s"])

    print(f"worst case: {figures['worst_case']}")
    threshold.emit("vref_error_pct", figures["vref_error_pct"])


if __name__ == "__main__":
    spice.main(main)
