#!/usr/bin/env python3
# ===========================================================================
# make_model_blocks.py     Writes the model's two-pole test block figures
# ===========================================================================
#
# These figures are test inputs, not measurements: an ideal two-pole front end
# at 3.2 GHz with a gain of 2 behind the nominal 100 ohm termination.

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from model import eye, link  # noqa: E402

TAPS = (0.03, 0.61, -0.36)

# replica short of its RC up to code 14, so a search settles on 14
FILTER_DECISIONS = tuple([1] * 15 + [0] * 17)


def two_pole_blocks(**changes):
    frequency = np.geomspace(1e8, 1e11, 301)
    response = 2.0 * eye.two_pole(frequency, 3.2e9) * np.exp(-2j * np.pi * frequency * 30e-12)
    figures = dict(
        corner="typical", unit_interval_s=100e-12, taps=TAPS, termination_ohm=100.0,
        pad_capacitance_f=200e-15,
        frequency_hz=tuple(float(value) for value in frequency),
        response_real=tuple(float(value) for value in response.real),
        response_imag=tuple(float(value) for value in response.imag),
        step_upper_v=1.32e-3, offset_upper_v=0.5e-3, step_lower_v=1.32e-3, offset_lower_v=-0.3e-3,
        amplifier_gain=10.0, amplifier_delay_s=20e-12, amplifier_thermal_v=0.0, noise_v_rms=1e-3,
        clock_jitter_s_rms=0.2e-12, source_jitter_s_rms=0.1e-12, clock_delay_s=18e-12,
        data_delay_s=60e-12, settle_s=5e-9, latency_words=3.5, filter_code=14,
        filter_decisions=FILTER_DECISIONS,
        aggressor_shift=30, aggressor_polarity=-1, aggressor_phase_ui=0.3)
    figures.update(changes)
    return link.Blocks(**figures)


if __name__ == "__main__":
    (HERE / "model_blocks.json").write_text(two_pole_blocks().to_json() + "\n")
