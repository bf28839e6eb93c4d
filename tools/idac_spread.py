#!/usr/bin/env python3
# ===========================================================================
# idac_spread.py           Mismatch spread of the DAC reference current
# ===========================================================================

import argparse
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import spice  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "npn13G2", "rsil", "rppd")
METER = "i(v.xb.vmeas)"

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

HEADER = """\
.lib {models}/cornerMOSlv.lib mos_tt_mismatch
.lib {models}/cornerMOShv.lib mos_tt_mismatch
.lib {models}/cornerRES.lib res_typ_mismatch
.lib {models}/cornerCAP.lib cap_typ_mismatch
.lib {models}/cornerHBT.lib hbt_typ_mismatch
.lib {models}/cornerDIO.lib dio_tt
.option seed={seed}
.temp {temp}
"""

BODY = """\
.include cell.sp
vvcc vcc 0 {vcc}
iref vcc iref 50u
xb iref ib idac vcm vcc 0 bias
.control
set num_threads=1
op
print {meter}
.endc
.end
"""


def rewrite_cell(text, keep=None):
    """The bias cell with a 0 V meter in series with Xmdac.

    With keep given, only instances whose names match one of its patterns keep
    their mismatch, and the kit devices of every other instance get mm_ok=0.
    """
    patterns = [re.compile(item, re.IGNORECASE) for item in keep or ()]
    used = set()
    metered = False
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and any(device in fields for device in DEVICES):
            hits = [item.pattern for item in patterns if item.fullmatch(fields[0])]
            used.update(hits)
            if keep is not None and not hits:
                line += " mm_ok=0"
            if fields[0] == "Xmdac":
                if fields[1] != fields[2]:
                    raise BenchError("Xmdac is no longer a diode")
                net = fields[1]
                lines.append(f"Vmeas  {net} {net}m 0")
                line = line.replace(f" {net} {net} ", f" {net}m {net}m ", 1)
                metered = True
        lines.append(line)
    if not metered:
        raise BenchError("the cell has no Xmdac to meter")
    unused = [item.pattern for item in patterns if item.pattern not in used]
    if unused:
        raise BenchError(f"no instance matches {', '.join(unused)}")
    return "\n".join(lines) + "\n"


def spread(values):
    """Mean and one-sigma spread in percent of the mean."""
    if len(values) < 2:
        raise BenchError("a spread needs two samples or more")
    if any(not value > 0 for value in values):
        raise BenchError("a sample has no positive DAC reference current")
    mean = statistics.mean(values)
    return mean, 100 * statistics.stdev(values) / mean


# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

def sample(cell_text, seed, temp, vcc, folder):
    folder = spice.prepare(folder)
    (folder / "cell.sp").write_text(cell_text)
    deck = (f"* idac mismatch sample {seed}\n" + HEADER.format(models=MODELS, seed=seed, temp=temp)
            + BODY.format(vcc=vcc, meter=METER))
    log = spice.run(deck, folder)
    return spice.measures(log, [METER])[METER]


def main():
    parser = argparse.ArgumentParser(description="mismatch spread of idac over seeds")
    parser.add_argument("--cell", default=str(ROOT / "cells" / "bias.sp"))
    parser.add_argument("--keep", nargs="+", help="instance name patterns left with mismatch")
    parser.add_argument("--seeds", type=int, default=16)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vcc", type=float, default=3.3)
    parser.add_argument("--folder", default="/tmp/idac_spread")
    args = parser.parse_args()

    cell = Path(args.cell)
    if not cell.is_file():
        raise BenchError(f"{cell} is missing")
    text = rewrite_cell(cell.read_text(), args.keep)

    values = []
    for seed in range(1, args.seeds + 1):
        current = sample(text, seed, args.temp, args.vcc, args.folder)
        print(f"seed {seed:3d}  idac = {current * 1e6:8.2f} uA")
        values.append(current)
    mean, sigma = spread(values)
    print(f"idac_mean_ua = {mean * 1e6:.2f}")
    print(f"idac_sigma_pct = {sigma:.2f}")


if __name__ == "__main__":
    spice.main(main)
