# ===========================================================================
# test_model_bench.py      Tests of the model bench's figures
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from homshift.spice import BenchError  # noqa: E402
from homshift import blocks, model_bench as bench  # noqa: E402
from model import eye  # noqa: E402
from model.link import BlockError  # noqa: E402
from model.transmitter import UNIT_INTERVAL  # noqa: E402


# ---------------------------------------------------------------------------
# Q scaling
# ---------------------------------------------------------------------------

def test_q_at_1e12_is_7_03():
    assert eye.q_factor(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert eye.q_factor(1e-3) == pytest.approx(3.090, abs=1e-3)


@pytest.mark.parametrize("rate", [0.0, 0.5, -1e-3, 1.0])
def test_q_of_an_impossible_rate_raises(rate):
    with pytest.raises(ValueError):
        eye.q_factor(rate)


def test_error_rate_of_a_q_scaled_eye():
    sigma = 1e-3
    height = 2 * eye.q_factor(1e-12) * sigma
    assert bench.log10_error_rate(height, sigma) == pytest.approx(-12.0, abs=1e-3)
    assert bench.log10_error_rate(0.0, sigma) == pytest.approx(np.log10(0.5))
    with pytest.raises(ValueError):
        bench.log10_error_rate(height, 0.0)


def test_width_takes_the_jitter_tails_from_the_smaller():
    jitter = 1e-12
    q = 7.0
    taken = 2 * q * jitter / UNIT_INTERVAL
    assert bench.width_at([0.30, 0.40], jitter, UNIT_INTERVAL, q) == pytest.approx(0.30 - taken)
    assert bench.width_at([0.40, 0.30], jitter, UNIT_INTERVAL, q) == pytest.approx(0.30 - taken)
    assert bench.width_at([0.0, 0.30], jitter, UNIT_INTERVAL, q) == 0.0


def test_noise_and_jitter_known_answer(monkeypatch):
    monkeypatch.setattr(blocks, "SOURCE_JITTER", 0.4e-12)
    front = {"response": np.array([3.0 + 4.0j, 1.0, 0.5]), "noise": 10e-3}
    gain, pad_noise, jitter = bench.noise_and_jitter(front, {"clock_jitter": 0.3e-12})
    assert gain == pytest.approx(5.0, rel=1e-12)
    assert pad_noise == pytest.approx(2e-3, rel=1e-12)
    assert jitter * 1e12 == pytest.approx(0.5, rel=1e-12)

    # 0.3 UI less two tails of 7 x 0.5 ps
    assert bench.width_at([0.40, 0.30], jitter, UNIT_INTERVAL, 7.0) == pytest.approx(0.23)


def test_noise_and_jitter_keep_the_source_alone():
    front = {"response": np.array([2.0]), "noise": 1e-3}
    _, _, jitter = bench.noise_and_jitter(front, {"clock_jitter": 0.0})
    assert blocks.SOURCE_JITTER > 0
    assert jitter / blocks.SOURCE_JITTER == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("front, clock", [
    ({"response": np.array([0.0]), "noise": 1e-3}, {"clock_jitter": 1e-13}),
    ({"response": np.array([2.0]), "noise": float("nan")}, {"clock_jitter": 1e-13}),
    ({"response": np.array([2.0]), "noise": 1e-3}, {"clock_jitter": -1e-13}),
    ({"response": np.array([]), "noise": 1e-3}, {"clock_jitter": 1e-13}),
    ({"response": np.array([2.0])}, {"clock_jitter": 1e-13}),
    ({"response": np.array([2.0]), "noise": 1e-3}, {})])
def test_noise_and_jitter_refuse_missing_or_garbled_figures(front, clock):
    with pytest.raises(BenchError):
        bench.noise_and_jitter(front, clock)


def test_worst_setting_follows_the_narrower_sub_eye_both_orders():
    first = {"upper_width_ui": 0.2, "lower_width_ui": 0.3,
             "upper_setting": (5, 1, 0.1), "lower_setting": (9, -1, 0.5)}
    second = {"upper_width_ui": 0.3, "lower_width_ui": 0.2,
              "upper_setting": (5, 1, 0.1), "lower_setting": (9, -1, 0.5)}
    assert eye.worst_setting(first) == (5, 1, 0.1)
    assert eye.worst_setting(second) == (9, -1, 0.5)


def test_noise_clearance_narrows_the_eye():
    time = np.arange(-2e-9, 28e-9, 1e-12)
    victim = np.where((time >= 0) & (time < 2 * UNIT_INTERVAL), 0.05, 0.0)
    ramp = np.convolve(victim, np.ones(40) / 40)[:time.size]
    quiet = eye.openings(time, ramp, np.zeros_like(time), (0, 1, 0), phase_step=20e-12,
                         clearance=0.0)
    noisy = eye.openings(time, ramp, np.zeros_like(time), (0, 1, 0), phase_step=20e-12,
                         clearance=7.03 * 2e-3)
    assert noisy["upper_width_ui"] < quiet["upper_width_ui"] - 0.1


def test_closed_eyes_report_the_lowest_setting():
    time = np.arange(-2e-9, 28e-9, 1e-12)
    victim = np.where((time >= 0) & (time < 2 * UNIT_INTERVAL), 0.05, 0.0)
    crosstalk = np.where((time >= 0) & (time < UNIT_INTERVAL), 0.06, 0.0)
    result = eye.openings(time, victim, crosstalk, (0, 1, 0), phase_step=20e-12)
    assert result["upper_width_ui"] == 0.0
    assert result["upper_setting"] != (0, 1, 0.0)


def test_openings_report_the_worst_aggressor_setting():
    time = np.arange(-2e-9, 28e-9, 1e-12)
    victim = np.where((time >= 0) & (time < 2 * UNIT_INTERVAL), 0.05, 0.0)
    crosstalk = np.where((time >= 0) & (time < UNIT_INTERVAL), 0.01, 0.0)
    result = eye.openings(time, victim, crosstalk, (0, 1, 0), phase_step=20e-12)
    shift, polarity, phase = result["upper_setting"]
    assert 0 <= shift < 127 and polarity in (1, -1) and 0 <= phase < 1


def test_duobinary_taps_of_a_plain_pulse():
    unit = 80e-12
    time = np.arange(-2e-9, 28e-9, 1e-12)
    pulse = np.where((time >= 0) & (time < unit), 1.0, 0.0)
    pulse = np.convolve(pulse, np.ones(30) / 30)[:time.size]
    taps = bench.duobinary_taps(time, pulse, unit)
    assert sum(abs(tap) for tap in taps) == pytest.approx(1.0, abs=1e-3)
    assert taps[1] > 0.3


# ---------------------------------------------------------------------------
# Block figures
# ---------------------------------------------------------------------------

def test_pad_figures_recover_termination_and_capacitance():
    frequency = np.geomspace(1e7, 1e11, 401)
    termination, capacitance = 149.0, 210e-15
    admittance = 1 / termination + 2j * np.pi * frequency * capacitance / 2
    impedance = 1 / admittance
    pads = impedance / (impedance + 100.0)
    found = blocks.pad_figures(frequency, pads)
    assert found[0] == pytest.approx(termination, rel=1e-3)
    assert found[1] == pytest.approx(capacitance, rel=1e-3)


def test_pad_figures_refuse_an_open_circuit():
    frequency = np.geomspace(1e7, 1e11, 401)
    with pytest.raises(BenchError):
        blocks.pad_figures(frequency, np.full(frequency.size, 1.2 + 0j))


def test_delays_find_a_known_lag_on_both_edges():
    time = np.arange(0, 4e-9, 0.5e-12)
    cause = np.sin(2 * np.pi * 2.5e9 * time)
    effect = np.sin(2 * np.pi * 2.5e9 * (time - 17e-12))
    assert blocks.delays(time, cause, effect, 0.5e-9, 100e-12) == pytest.approx(17e-12, abs=0.2e-12)

    # an inverted effect is a lag of half a period, out of reach of the limit
    with pytest.raises(BenchError):
        blocks.delays(time, cause, -effect, 0.5e-9, 100e-12)


def test_delays_refuse_a_flat_signal():
    time = np.arange(0, 4e-9, 0.5e-12)
    with pytest.raises(BenchError):
        blocks.delays(time, np.sin(2 * np.pi * 2.5e9 * time), np.ones_like(time), 0.5e-9, 1e-10)


def test_clock_and_pattern_sources():
    clock = blocks.clock_points(+1)
    times = np.array([point[0] for point in clock])
    values = np.array([point[1] for point in clock])
    assert np.all(np.diff(times) > 0)
    rises = blocks.CLOCK_START + 2 * UNIT_INTERVAL * np.arange(5)
    assert np.allclose(np.interp(rises, times, values), 0.0, atol=1e-9)
    assert np.interp(rises[0] + 20e-12, times, values) > 0

    pattern = blocks.pattern_points(+1)
    times = np.array([point[0] for point in pattern])
    assert np.all(np.diff(times) > 0)
    assert pattern[0] == (0.0, 0.0)


def test_line_fit_of_the_thresholds():
    codes = [-96, 0, 96]
    step, offset = blocks.line_fit(codes, [-96 * 1.3e-3 + 2e-3, 2e-3, 96 * 1.3e-3 + 2e-3])
    assert step == pytest.approx(1.3e-3)
    assert offset == pytest.approx(2e-3)
    step, _ = blocks.line_fit(codes, [96 * 1.3e-3, 0.0, -96 * 1.3e-3])
    assert step == pytest.approx(-1.3e-3)
    with pytest.raises(BenchError):
        blocks.line_fit([-96, 96], [-0.1, 0.1])


def test_missing_settling_bench_stops_the_model(monkeypatch):
    def absent(name):
        raise ModuleNotFoundError(f"No module named {name!r}")
    monkeypatch.setattr(blocks.importlib, "import_module", absent)
    with pytest.raises(BlockError, match="settling"):
        blocks.settling({}, "cells", Path("/tmp"))


@pytest.mark.parametrize("figures", [{}, None, {"63_to_64": float("nan")},
                                     {"63_to_64": -1e-9}, {"63_to_64": "fast"}])
def test_garbled_settling_figures_raise(monkeypatch, figures):
    class Bench:
        @staticmethod
        def code_settling(env, cells, folder):
            return figures
    monkeypatch.setattr(blocks.importlib, "import_module", lambda name: Bench)
    with pytest.raises(BlockError):
        blocks.settling({}, "cells", Path("/tmp"))


def test_failed_settling_run_stops_the_model(monkeypatch):
    class Bench:
        @staticmethod
        def code_settling(env, cells, folder):
            raise BenchError("the output is still moving at the end of the run")
    monkeypatch.setattr(blocks.importlib, "import_module", lambda name: Bench)
    with pytest.raises(BlockError, match="DAC settling bench gave no figure: the output is still"):
        blocks.settling({}, "cells", Path("/tmp"))


def test_settling_takes_the_slower_change_both_orders(monkeypatch):
    for figures in ({"63_to_64": 4e-9, "-1_to_0": 2e-9}, {"63_to_64": 2e-9, "-1_to_0": 4e-9}):
        class Bench:
            @staticmethod
            def code_settling(env, cells, folder, figures=figures):
                return figures
        monkeypatch.setattr(blocks.importlib, "import_module", lambda name: Bench)
        assert blocks.settling({}, "cells", Path("/tmp"))[0] == pytest.approx(4e-9)


def test_bias_guide_needs_the_front_run(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        blocks.bias_guide(tmp_path)


def test_threshold_deck_takes_the_mean_and_the_gain_at_each_code():
    env = {"header": Path("/tmp/header.spice"), "netlist": Path("/tmp/cells.spice"),
           "vcc": 3.3, "vdd": 1.2}
    deck = blocks.threshold_deck(env, env["netlist"], 21)
    lines = deck.splitlines()
    assert lines.count("op") == len(blocks.ISO_CODES)
    assert sum(line.startswith("ac lin 1 1.0000e+08") for line in lines) == len(blocks.ISO_CODES)
    assert "vd padp padn dc 0 ac 1" in lines
    assert "alter vusign dc=1.2" in deck and "alter vlb6 dc=0.0" in deck
    # ladder code 21 is 10101 on f4..f0
    assert [line for line in lines if line.startswith("vf")] == [
        "vf4 f4 0 dc 1.2", "vf3 f3 0 dc 0", "vf2 f2 0 dc 1.2", "vf1 f1 0 dc 0", "vf0 f0 0 dc 1.2"]


def test_stream_threshold_known_answer_and_signs():
    # 2 V/V from the pads and 80 mV out at the mean: the threshold is 40 mV below the mean
    assert blocks.stream_threshold(0.08, 2.0 + 0.3j) == pytest.approx(-0.04)
    assert blocks.stream_threshold(-0.05, 2.5) == pytest.approx(0.02)
    for gain in (0.0, -2.0, float("nan")):
        with pytest.raises(BenchError):
            blocks.stream_threshold(0.08, gain)
    with pytest.raises(BenchError):
        blocks.stream_threshold(float("nan"), 2.0)


def ramp(switch_time, level_in):
    """Amplifier input falling at 10 mV a ns, its output falling 15 ps after the crossing."""
    time = np.linspace(0.0, 1e-9, 1001)
    amplifier_in = level_in - (time - switch_time) * 1e7
    amplifier_out = -np.tanh((time - switch_time - 15e-12) * 1e11)
    return time, amplifier_in, amplifier_out


def test_input_at_switch_reads_the_input_when_the_output_falls():
    time, amplifier_in, amplifier_out = ramp(400e-12, 0.003)
    assert blocks.input_at_switch(time, amplifier_in, amplifier_out) == \
        pytest.approx(0.003 - 15e-12 * 1e7, abs=2e-6)
    with pytest.raises(BenchError, match="never fell"):
        blocks.input_at_switch(time, amplifier_in, np.ones_like(time))


def test_ramp_switches_reads_upper_then_lower():
    time, upper_in, upper_out = ramp(300e-12, 0.004)
    _, lower_in, lower_out = ramp(600e-12, -0.002)
    vectors = {"time": time, "v(tup)": upper_in, "v(tun)": 0 * time, "v(lup)": upper_out,
               "v(lun)": 0 * time, "v(tlp)": 0 * time, "v(tln)": -lower_in,
               "v(llp)": 0 * time, "v(lln)": -lower_out}
    upper, lower = blocks.ramp_switches(vectors)
    assert upper == pytest.approx(0.004 - 0.00015, abs=2e-6)
    assert lower == pytest.approx(-0.002 - 0.00015, abs=2e-6)


def test_thermal_shift_is_held_less_balanced():
    assert blocks.thermal_shift([-0.006, -0.008], [0.001, -0.001]) == pytest.approx(-0.007)
    assert blocks.thermal_shift([0.001, -0.001], [-0.006, -0.008]) == pytest.approx(0.007)
