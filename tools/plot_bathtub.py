#!/usr/bin/env python3
# ===========================================================================
# plot_bathtub.py          Bathtub of the model's sub-eyes at one corner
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

from model import eye  # noqa: E402
from model.link import Blocks  # noqa: E402
from model.transmitter import UNIT_INTERVAL  # noqa: E402

FLOOR = -30                  # log10 rates below this are drawn at it


def main():
    parser = argparse.ArgumentParser(description="bathtub of the model's sub-eyes")
    parser.add_argument("blocks", help="blocks.json written by a model or lane bench run")
    parser.add_argument("--title", required=True, help="which run made the block figures")
    parser.add_argument("--out", default=str(ROOT / "doc" / "model_bathtub.png"))
    options = parser.parse_args()

    blocks = Blocks.from_json(Path(options.blocks).read_text())
    transfer = eye.measured(np.asarray(blocks.frequency_hz), blocks.response)
    time, victim, crosstalk = eye.pulses(blocks.termination_ohm, transfer,
                                         blocks.pad_capacitance_f)
    setting = (blocks.aggressor_shift, blocks.aggressor_polarity, blocks.aggressor_phase_ui)
    result = eye.bathtub(time, victim, crosstalk, blocks.taps, setting, blocks.pad_noise_v_rms)

    figure, axis = plt.subplots(figsize=(5.0, 3.2))
    offset = (result["instants"] - result["instants"][0]) / UNIT_INTERVAL - 1.0
    for name in ("upper", "lower"):
        axis.plot(offset, np.maximum(result[name], FLOOR), label=f"{name} sub-eye")
    axis.axhline(np.log10(eye.TARGET_BER), color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("sampling instant from the victim's pulse peak (UI)")
    axis.set_ylabel("log10 error rate (estimate)")
    axis.set_ylim(FLOOR, 0)
    axis.legend(loc="lower right", fontsize=8)
    axis.set_title(options.title, fontsize=8)
    figure.text(0.01, 0.01, f"noise {blocks.pad_noise_v_rms * 1e3:.2f} mV rms at the pads, "
                "jitter not included; aggressor at its worst setting", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(options.out, dpi=100)


if __name__ == "__main__":
    main()
