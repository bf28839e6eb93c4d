#!/usr/bin/env python3
# ===========================================================================
# cmos_tree.py             Converters, retiming and CMOS 1:2 tree bench
# ===========================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import cmos_tree, spice  # noqa: E402

WORDS = 9                    # 288 bits at the 32 outputs

FIGURES = ("errors", "bits", "retime_offset_ui", "stage1_offset_ui", "stage2_offset_ui",
           "output_offset_ui", "vce_max_v", "vdd_power_mw", "vcc_power_mw")


def main():
    env = spice.corner()
    results = cmos_tree.run(env, env["dir"] / "cmos_tree", WORDS)
    for name in FIGURES:
        value = results[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")


if __name__ == "__main__":
    spice.main(main)
