#!/usr/bin/env python3
# ===========================================================================
# filter.py                Ladder trim from the replica at one corner
# ===========================================================================

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import filter_trim, spice, threshold  # noqa: E402


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    env = spice.corner()
    folder = spice.prepare(env["dir"] / "filter")

    # replica decisions and the search on them
    start = child_seconds()
    decided = filter_trim.decisions(env, env["netlist"], folder)
    code = filter_trim.search(decided)
    middle = child_seconds()

    # band of the ladder at the code found
    band = filter_trim.band(env, env["netlist"], folder, code)
    end = child_seconds()

    print("decisions from code 0: " + "".join(str(value) for value in decided))
    for index, value in enumerate(decided):
        print(f"decision_{index:02d} = {value}")
    print(f"code = {code}")
    threshold.emit("band_ghz", band / 1e9)
    threshold.emit("decisions_cpu_s", middle - start)
    threshold.emit("band_cpu_s", end - middle)


if __name__ == "__main__":
    spice.main(main)
