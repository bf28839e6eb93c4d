#!/usr/bin/env python3
# ===========================================================================
# monitor.py               Monitor samplers on held flip-flop outputs
# ===========================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import monitor, spice  # noqa: E402


def main():
    env = spice.corner()
    figures = monitor.run(env, spice.prepare(env["dir"] / "monitor"), env["seed"])
    for name in ("differing", "decisions", "ambiguous", "unresolved", "not_held"):
        print(f"{name} = {figures[name]}")
    print(f"clock_to_q_ns = {figures['clock_to_q_s'] * 1e9:.4f}")
    print(f"sampler_vcc_ua = {figures['vcc_current_a'] * 1e6:.2f}")
    print(f"sampler_vdd_ua = {figures['vdd_current_a'] * 1e6:.2f}")
    print(f"input_track_ff = {figures['input_track_f'] * 1e15:.2f}")
    print(f"input_hold_ff = {figures['input_hold_f'] * 1e15:.2f}")


if __name__ == "__main__":
    spice.main(main)
