#!/usr/bin/env python3
# ===========================================================================
# step_vs_iref.py          Threshold bench with the reference current moved
# ===========================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import threshold as bench  # noqa: E402
from homshift import spice, threshold  # noqa: E402


def main():
    if len(sys.argv) != 2:
        raise spice.BenchError("give the reference current, for example 45u")
    threshold.IREF = sys.argv[1]
    print(f"iref = {float(sys.argv[1].rstrip('u')) * 1e-6:.6g}")
    bench.main()


if __name__ == "__main__":
    spice.main(main)
