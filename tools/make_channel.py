#!/usr/bin/env python3
# ===========================================================================
# make_channel.py          Writes the channel's SPICE view and its plot
# ===========================================================================

import os

# One BLAS thread, because the vector fit shares the machine
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import sys
import warnings
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from homshift import channel_ac, spice
from model import channel

COMMAND = "python3 tools/make_channel.py"
SPICE_FILE = ROOT / "channel" / "channel.sp"
PLOT_FILE = ROOT / "doc" / "channel_loss.png"
RUN_FOLDER = Path("/tmp/channel/make")


def plot(sections, frequency, through, fext):
    model = channel.channel_network(sections, np.arange(0, channel.FIT_MAX + 1, channel.AC_STEP))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(model.f / 1e9, 20 * np.log10(np.abs(model.s[:, channel.VOUT, channel.VIN]) + 1e-30),
              color="tab:blue", label="insertion, model")
    axes.plot(frequency / 1e9, 20 * np.log10(np.abs(through)), "--", color="tab:cyan",
              label="insertion, SPICE view")
    axes.plot(model.f / 1e9, 20 * np.log10(np.abs(model.s[:, channel.VOUT, channel.AIN]) + 1e-30),
              color="tab:red", label="FEXT, model")
    axes.plot(frequency / 1e9, 20 * np.log10(np.abs(fext)), "--", color="tab:orange",
              label="FEXT, SPICE view")
    axes.axvline(channel.AIM_FREQUENCY / 1e9, color="grey", linewidth=0.8)
    axes.set_xlim(0, channel.FIT_MAX / 1e9)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(f"Channel loss and FEXT, drawn by {COMMAND}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    PLOT_FILE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT_FILE, metadata={"Software": None})


def main():
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fit, delay, sections = channel.write_spice(SPICE_FILE, COMMAND)
    frequency, through, fext = channel_ac.spice_ac(SPICE_FILE, RUN_FOLDER)
    plot(sections, frequency, through, fext)
    loss, crosstalk = channel.figures_db(channel.channel_network(sections))
    print(f"delay_ps = {delay * 1e12:.0f}")
    print(f"poles = {len(fit.poles)}")
    print(f"model_loss_db = {loss:.3f}")
    print(f"model_fext_db = {crosstalk:.3f}")
    print(f"spice_loss_db = {-20 * np.log10(abs(channel.at_frequency(frequency, through))):.3f}")
    print(f"spice_fext_db = {20 * np.log10(abs(channel.at_frequency(frequency, fext))):.3f}")


if __name__ == "__main__":
    spice.main(main)
