#!/usr/bin/env python3
# ===========================================================================
# channel.py               Channel loss and FEXT on the SPICE view
# ===========================================================================

import os

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from homshift import channel_ac, spice
from model import channel, taps, transmitter

SPICE_FILE = ROOT / "channel" / "channel.sp"
AGREEMENT_DB = 0.2


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "channel" if folder else Path("/tmp/channel/bench")


def main():
    frequency, through, fext = channel_ac.spice_ac(SPICE_FILE, run_folder())
    loss = -20 * np.log10(abs(channel.at_frequency(frequency, through)))
    crosstalk = 20 * np.log10(abs(channel.at_frequency(frequency, fext)))
    if not (np.isfinite(loss) and np.isfinite(crosstalk)):
        raise spice.BenchError("the AC run gave no finite through or FEXT at 5 GHz")

    sections = channel.fitted_sections()
    model_loss, model_crosstalk = channel.figures_db(channel.channel_network(sections))
    print(f"loss_db = {loss:.3f}")
    print(f"fext_db = {crosstalk:.3f}")
    print(f"model_loss_db = {model_loss:.3f}")
    print(f"model_fext_db = {model_crosstalk:.3f}")

    for name, spice_value, model_value in (("loss", loss, model_loss),
                                           ("fext", crosstalk, model_crosstalk)):
        if abs(spice_value - model_value) > AGREEMENT_DB:
            raise spice.BenchError(f"SPICE view {name} {spice_value:.3f} dB is more than "
                                   f"{AGREEMENT_DB} dB from the model's {model_value:.3f} dB")

    fit = transmitter.fixed_fit(taps.TAPS)
    levels = transmitter.pad_levels(fit)
    print(f"tap_pre = {fit.taps[0]:.4f}")
    print(f"tap_main = {fit.taps[1]:.4f}")
    print(f"tap_post = {fit.taps[2]:.4f}")
    print(f"cursor_time_ps = {fit.cursor_time * 1e12:.1f}")
    print(f"pad_outer_upper_mv = {levels['outer_upper'] * 1e3:.1f}")
    print(f"pad_outer_lower_mv = {levels['outer_lower'] * 1e3:.1f}")
    print(f"pad_subeye_upper_alone_mv = {levels['upper_height'] * 1e3:.1f}")
    print(f"pad_subeye_lower_alone_mv = {levels['lower_height'] * 1e3:.1f}")
    print(f"pad_subeye_upper_mv = {levels['upper_height_aggressor'] * 1e3:.1f}")
    print(f"pad_subeye_lower_mv = {levels['lower_height_aggressor'] * 1e3:.1f}")


if __name__ == "__main__":
    spice.main(main)
