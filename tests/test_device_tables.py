# ===========================================================================
# test_device_tables.py    Extraction of the device sizing tables
# ===========================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import device_tables as tables  # noqa: E402


# ---------------------------------------------------------------------------
# MOS fT from one AC point
# ---------------------------------------------------------------------------

def test_mos_ft_is_gm_over_two_pi_cgg():
    frequency, gm, cgg, cgd, leak = 1e6, 5e-3, 20e-15, 5e-15, 1e-10
    omega = 2 * math.pi * frequency
    drain = gm - 1j * omega * cgd
    gate = leak + 1j * omega * cgg
    assert tables.ft_gm_cgg(frequency, drain, gate) == pytest.approx(gm / (2 * math.pi * cgg), rel=1e-6)


def test_mos_ft_ignores_the_sign_of_the_currents():
    assert tables.ft_gm_cgg(1e6, -2e-3, -1j * 1e-7) == pytest.approx(1e6 * 2e-3 / 1e-7)


@pytest.mark.parametrize("drain, gate", [(1e-3, 1e-9), (0, 1j * 1e-7), (float("nan"), 1j * 1e-7)])
def test_mos_ft_refuses_a_bad_point(drain, gate):
    with pytest.raises(tables.ExtractionError):
        tables.ft_gm_cgg(1e6, drain, gate)


# ---------------------------------------------------------------------------
# HBT fT from an h21 sweep
# ---------------------------------------------------------------------------

def single_pole(beta, ft, frequencies):
    corner = ft / beta
    return beta / (1 + 1j * frequencies / corner)


@pytest.mark.parametrize("ft", [12e9, 350e9])
def test_hbt_ft_of_a_single_pole_h21(ft):
    frequencies = np.logspace(7, 12, 51)
    base = np.full(frequencies.size, 1e-6 + 0j)
    collector = single_pole(400, ft, frequencies) * base
    assert tables.ft_from_h21(frequencies, collector, base) == pytest.approx(ft, rel=0.02)


def test_hbt_ft_refuses_low_current_gain():
    frequencies = np.logspace(7, 12, 51)
    with pytest.raises(tables.ExtractionError, match="too low"):
        tables.ft_from_h21(frequencies, single_pole(20, 50e9, frequencies), np.ones(51))


def test_hbt_ft_refuses_a_sweep_that_stops_short():
    frequencies = np.logspace(7, 9, 21)
    with pytest.raises(tables.ExtractionError, match="stays above"):
        tables.ft_from_h21(frequencies, single_pole(400, 350e9, frequencies), np.ones(21))


def test_hbt_ft_refuses_garbled_data():
    frequencies = np.logspace(7, 12, 51)
    collector = single_pole(400, 350e9, frequencies)
    collector[10] = np.nan
    with pytest.raises(tables.ExtractionError):
        tables.ft_from_h21(frequencies, collector, np.ones(51))
    with pytest.raises(tables.ExtractionError):
        tables.ft_from_h21(frequencies[::-1], collector, np.ones(51))


# ---------------------------------------------------------------------------
# Peak fT
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("top", [1.5e-3, 3.2e-3])
def test_peak_finds_the_vertex(top):
    currents = np.geomspace(1e-4, 1e-2, 31)
    values = 350 - 40 * (np.log(currents) - math.log(top)) ** 2
    current, value = tables.peak(currents, values)
    assert current == pytest.approx(top, rel=1e-6)
    assert value == pytest.approx(350, rel=1e-6)


def test_peak_refuses_a_sweep_ending_at_its_top():
    currents = np.geomspace(1e-4, 1e-2, 11)
    with pytest.raises(tables.ExtractionError, match="no peak"):
        tables.peak(currents, np.log(currents))


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

def test_rows_are_read_from_the_log():
    log = "noise\nDC 0 0.5000 -1.5E-05 0.12\nDC 1 0.5000 -2.5e-05 0.13\n"
    rows = tables.parse_rows(log, "DC", 4)
    assert rows.shape == (2, 4)
    assert rows[1, 2] == pytest.approx(-2.5e-5)


@pytest.mark.parametrize("log", ["", "DC 0 0.5 -1e-5\n", "DC 0 0.5 -1e-5 nan\n", "DC 0 0.5 -1e-5 oops\n"])
def test_missing_or_garbled_log_raises(log):
    with pytest.raises(tables.ExtractionError):
        tables.parse_rows(log, "DC", 4)


def test_wrdata_is_read(tmp_path):
    path = tmp_path / "ac000.txt"
    path.write_text(" frequency a a b b\n 1e7 1 2 3 4\n 1e8 5 6 7 8\n")
    frequency, (first, second) = tables.read_wrdata(path, 2)
    assert list(frequency) == [1e7, 1e8]
    assert first[1] == 5 + 6j
    assert second[0] == 3 + 4j


@pytest.mark.parametrize("text", [None, "", " frequency a a\n 1e7 1 2\n 1e8 3 x\n", " time a a\n 1 1 2\n 2 3 4\n"])
def test_missing_or_garbled_wrdata_raises(tmp_path, text):
    path = tmp_path / "ac000.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(tables.ExtractionError):
        tables.read_wrdata(path, 1)


def test_mos_table_needs_both_sweeps():
    log = "".join(f"DC 0 {0.01 * k:.4f} {-1e-6 * math.exp(k / 5):.6g} 0.1\n" for k in range(20))
    with pytest.raises(tables.ExtractionError, match="no AC line"):
        tables.mos_table("sg13_lv_nmos", {}, log)


# ---------------------------------------------------------------------------
# Corners and model sections
# ---------------------------------------------------------------------------

def test_corners_come_from_the_limits():
    corners = tables.load_corners()
    assert set(corners) == {"typical", "slow", "fast", "cold"}
    assert corners["slow"]["hbt"] == "wcs"
    assert corners["typical"]["hbt"] == "typ"
    assert corners["cold"]["temp"] == -40


def test_corner_without_supply_raises(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(tables.spice.BenchError, match="lacks"):
        tables.load_corners(path)


def test_unknown_model_section_raises():
    with pytest.raises(tables.spice.BenchError, match="no section"):
        tables.check_sections([("cornerMOSlv.lib", "mos_nokit")])


def test_table_rows_must_be_numbers(tmp_path):
    with pytest.raises(tables.ExtractionError):
        tables.write_table(tmp_path / "t.csv", ["x"], ["a", "b"], [[1.0, float("nan")]])
