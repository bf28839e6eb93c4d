#!/usr/bin/env python3
# ===========================================================================
# reset.py                 Unknown outputs of the logic after reset
# ===========================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import spice  # noqa: E402
from homshift.logic_words import figures  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "reset_tb.sv"]
NAMES = ("unknown_during_reset", "unknown_after_release", "unknown_outputs")
TIME_LIMIT_S = 300


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "reset" if folder else Path("/tmp/logic/reset")


def run(command, folder, name):
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not on PATH")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish in {TIME_LIMIT_S} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited {result.returncode}:\n" + spice.tail(log))
    return log


def main():
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    run(["iverilog", "-g2012", "-o", "reset.vvp", "-s", "reset_tb"]
        + [str(source) for source in SOURCES], folder, "build")
    log = run(["vvp", "-n", "reset.vvp"], folder, "sim")
    found = figures(log, NAMES)
    for name in NAMES:
        print(f"{name} = {int(found[name])}")


if __name__ == "__main__":
    spice.main(main)
