#!/usr/bin/env python3
# ===========================================================================
# plot_lane_eye.py         Lane eye at the limiting-amplifier inputs
# ===========================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import link  # noqa: E402
from homshift import spice  # noqa: E402
from homshift.spice import BenchError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="eye of a lane run at the limiting-amplifier inputs")
    parser.add_argument("run", help="run folder of the lane bench, holding lane.raw")
    parser.add_argument("--title", required=True, help="which run drew the plot")
    parser.add_argument("--out", default=str(ROOT / "doc" / "lane_eye.png"))
    options = parser.parse_args()

    vectors = spice.read_raw(Path(options.run) / "lane.raw")
    time = vectors["time"]
    nodes = link.node_names("lane")
    start = time[-1] - link.WORDS * link.LANES * link.UNIT
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), sharey=True)
    for axis, (a, b), name in zip(axes, (("tup", "tun"), ("tlp", "tln")), ("upper", "lower")):
        signal = link.differential(vectors, nodes[a], nodes[b]) * 1e3
        inside = time >= start
        fold = ((time[inside] - start) % (2 * link.UNIT)) * 1e12
        order = np.argsort(time[inside])
        breaks = np.flatnonzero(np.diff(fold[order]) < 0) + 1
        for piece_time, piece_value in zip(np.split(fold[order], breaks),
                                           np.split(signal[inside][order], breaks)):
            axis.plot(piece_time, piece_value, color="tab:blue", linewidth=0.4, alpha=0.5)
        axis.axhline(0, color="black", linewidth=0.6)
        axis.set_title(f"{name} comparator", fontsize=9)
        axis.set_xlabel("time in two UI (ps)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("differential (mV)", fontsize=8)
    figure.suptitle(options.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(options.out, dpi=100)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        spice.fail(str(error))
