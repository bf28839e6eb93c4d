#!/usr/bin/env python3
# ===========================================================================
# filter.py                Ladder trim from the replica at one corner
# ===========================================================================

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT / "benches", ROOT):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import logic as logic_bench  # noqa: E402
from homshift import filter_trim, spice, threshold  # noqa: E402
from homshift.spice import BenchError  # noqa: E402


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    env = spice.corner()
    folder = spice.prepare(env["dir"] / "filter")

    # replica decisions on transistors, then the logic's trim on them
    start = child_seconds()
    decided = filter_trim.decisions(env, env["netlist"], folder)
    middle = child_seconds()
    trim = logic_bench.train_filter(decided, folder / "logic")
    if trim["timeout"]:
        raise BenchError("the logic's filter trim timed out on the replica's decisions")
    code = trim["code"]

    # band of the ladder at the trimmed code
    band = filter_trim.band(env, env["netlist"], folder, code)
    end = child_seconds()

    print("decisions from code 0: " + "".join(str(value) for value in decided))
    print(f"code = {code}")
    print(f"rail = {int(trim['rail'])}")
    print(f"trim_words = {trim['words']}")
    threshold.emit("band_ghz", band / 1e9)
    threshold.emit("decisions_cpu_s", middle - start)
    threshold.emit("band_cpu_s", end - middle)


if __name__ == "__main__":
    spice.main(main)
