# ===========================================================================
# test_channel.py          Channel model and its SPICE view
# ===========================================================================

import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from homshift import channel_ac, spice
from model import channel

SPICE_FILE = ROOT / "channel" / "channel.sp"
RUN = Path(os.environ.get("CHANNEL_TEST_DIR", "/tmp/channel/test"))
STEP = 1e-12
PULSE_START = 1e-9
STOP = 14e-9


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def test_lossless_line_is_a_pure_delay():
    lossless = replace(channel.CABLE, length=1.0, tan_delta=0.0, r_dc=1e-9, r_skin=1e-9)
    network = channel.channel_network((lossless,), np.array([1e9, 3e9]))
    through = network.s[:, channel.VOUT, channel.VIN]
    assert np.abs(through) == pytest.approx(1.0, abs=1e-6)
    delay = math.sqrt(lossless.permittivity) / channel.LIGHT
    assert np.angle(through[0]) == pytest.approx(np.angle(np.exp(-2j * np.pi * 1e9 * delay)), abs=1e-3)


def test_dc_through_is_the_series_resistance():
    sections = channel.fitted_sections()
    network = channel.channel_network(sections, np.array([0.0]))
    resistance = sum(section.r_dc * section.length for section in sections)
    assert network.s[0, channel.VOUT, channel.VIN].real == pytest.approx(100 / (100 + resistance), rel=1e-6)


def test_uncoupled_lines_have_no_crosstalk():
    network = channel.channel_network((channel.CABLE,), np.array([5e9]))
    assert abs(network.s[0, channel.VOUT, channel.AIN]) < 1e-12


def test_fitted_figures_inside_the_rows():
    loss, fext = channel.figures_db(channel.channel_network(channel.fitted_sections()))
    assert 15.0 < loss < 15.5
    assert -26.0 < fext < -25.5


def test_network_is_passive_and_reciprocal():
    s = channel.channel_network(channel.fitted_sections()).s
    assert np.max(np.abs(s - s.transpose(0, 2, 1))) < 1e-9
    assert np.max(np.linalg.svd(s, compute_uv=False)) < 1 + 1e-9


# ---------------------------------------------------------------------------
# SPICE view against the model
# ---------------------------------------------------------------------------

def pulse_deck(path):
    return "\n".join([
        "* channel pulse",
        f".include {Path(path).resolve()}",
        f"Vthr thr_src 0 PULSE(0 1 {PULSE_START:g} 10p 10p 90p)",
        "Rthr thr_src thr_in 50",
        "Xthr thr_in thr_out thr_ain thr_aout 0 channel",
        "Rthr_out thr_out 0 50",
        "Rthr_ain thr_ain 0 50",
        "Rthr_aout thr_aout 0 50",
        f"Vext ext_src 0 PULSE(0 1 {PULSE_START:g} 10p 10p 90p)",
        "Rext ext_src ext_ain 50",
        "Xext ext_in ext_out ext_ain ext_aout 0 channel",
        "Rext_in ext_in 0 50",
        "Rext_out ext_out 0 50",
        "Rext_aout ext_aout 0 50",
        ".control",
        "set num_threads=1",
        "option klu",
        f"tran {STEP:g} {STOP:g}",
        "write pulse.raw v(thr_out) v(ext_out)",
        ".endc",
        ".end",
        ""])


def spice_pulses(path, folder):
    channel_ac.check_file(path)
    spice.run(pulse_deck(path), folder, "pulse")
    vectors = spice.read_raw(Path(folder) / "pulse.raw")
    time = np.arange(0.0, STOP, STEP)
    return time, [np.interp(time, vectors["time"].real, vectors[name].real)
                  for name in ("v(thr_out)", "v(ext_out)")]


def reference_pulses():
    """Same source through the model: V(out) = S Vs / 2, by FFT on the channel's grid."""
    network = channel.channel_network(channel.fitted_sections())
    count = int(round(1 / (channel.FREQUENCY_STEP * STEP)))
    time = np.arange(count) * STEP
    source = np.interp(time, PULSE_START + np.array([0, 10e-12, 100e-12, 110e-12]), [0, 1, 1, 0],
                       left=0, right=0)
    spectrum = np.fft.rfft(source)
    grid = np.fft.rfftfreq(count, STEP)
    inside = grid <= network.f[-1]
    result = []
    for column in (channel.VIN, channel.AIN):
        transfer = network.s[:, channel.VOUT, column]
        shaped = np.zeros_like(spectrum)
        shaped[inside] = spectrum[inside] * 0.5 * (np.interp(grid[inside], network.f, transfer.real)
                                                   + 1j * np.interp(grid[inside], network.f, transfer.imag))
        result.append(np.fft.irfft(shaped, count))
    return time, result


@pytest.fixture(scope="module")
def pulses():
    return spice_pulses(SPICE_FILE, RUN / "pulse"), reference_pulses()


def test_through_pulse_matches_model(pulses):
    (time, (through, _)), (model_time, (model_through, _)) = pulses
    model = np.interp(time, model_time, model_through)
    peak = np.argmax(model)
    assert np.max(through) == pytest.approx(model[peak], rel=0.03)
    assert abs(time[np.argmax(through)] - time[peak]) < 5e-12
    window = (time > time[peak] - 0.3e-9) & (time < time[peak] + 3e-9)
    assert np.sqrt(np.mean((through[window] - model[window]) ** 2)) < 0.01 * model[peak]


def test_fext_pulse_matches_model(pulses):
    (time, (_, fext)), (model_time, (_, model_fext)) = pulses
    model = np.interp(time, model_time, model_fext)
    peak = np.argmax(np.abs(model))
    assert fext[peak] == pytest.approx(model[peak], rel=0.05)
    window = (time > time[peak] - 0.3e-9) & (time < time[peak] + 3e-9)
    assert np.sqrt(np.mean((fext[window] - model[window]) ** 2)) < 0.03 * abs(model[peak])


# ---------------------------------------------------------------------------
# Bad SPICE view
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.BenchError, match="missing"):
        channel_ac.spice_ac(tmp_path / "channel.sp", tmp_path / "run")


def test_cut_file_fails(tmp_path):
    cut = tmp_path / "channel.sp"
    cut.write_text(SPICE_FILE.read_text().split(".ends")[0])
    with pytest.raises(spice.BenchError, match=".ends"):
        spice_pulses(cut, tmp_path / "run")


def test_garbled_element_fails(tmp_path):
    text = SPICE_FILE.read_text().splitlines()
    index = next(i for i, line in enumerate(text) if line.startswith("Gr1"))
    text[index] = text[index].split()[0] + " ref s1 nonsense"
    garbled = tmp_path / "channel.sp"
    garbled.write_text("\n".join(text) + "\n")
    with pytest.raises(spice.BenchError):
        channel_ac.spice_ac(garbled, tmp_path / "run")


def test_garbled_number_fails(tmp_path):
    text = SPICE_FILE.read_text().splitlines()
    index = next(i for i, line in enumerate(text) if line.startswith("Rx"))
    words = text[index].split()
    text[index] = " ".join(words[:-1] + ["1.0e+x"])
    garbled = tmp_path / "channel.sp"
    garbled.write_text("\n".join(text) + "\n")
    with pytest.raises(spice.BenchError, match="garbled"):
        channel_ac.spice_ac(garbled, tmp_path / "run")
