# ===========================================================================
# test_startup.py          Bandgap start-up measurement
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from homshift import startup  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

TIME = np.linspace(0, 6e-6, 6001)


def rising(final, start, tau):
    wave = np.zeros(TIME.size)
    after = TIME > start
    wave[after] = final * (1 - np.exp(-(TIME[after] - start) / tau))
    return wave


# ---------------------------------------------------------------------------
# End error
# ---------------------------------------------------------------------------

def test_end_error_known_answer():
    wave = np.full(TIME.size, 1.212)
    assert startup.end_error_pct(TIME, wave, 1.2) == pytest.approx(1.0)


def test_end_error_either_side():
    assert startup.end_error_pct(TIME, np.full(TIME.size, 1.176), 1.2) == pytest.approx(2.0)
    assert startup.end_error_pct(TIME, np.full(TIME.size, 1.224), 1.2) == pytest.approx(2.0)


def test_end_error_sees_only_the_end():
    wave = rising(1.2, 1e-6, 0.2e-6)
    assert startup.end_error_pct(TIME, wave, 1.2) < 1e-6


def test_stuck_bandgap_is_a_full_error():
    assert startup.end_error_pct(TIME, np.zeros(TIME.size), 1.2) == pytest.approx(100.0)


def test_end_error_bad_inputs_fail():
    with pytest.raises(BenchError, match="not positive"):
        startup.end_error_pct(TIME, np.ones(TIME.size), 0.0)
    with pytest.raises(BenchError, match="matching"):
        startup.end_error_pct(TIME[:-1], np.ones(TIME.size), 1.2)
    wave = np.ones(TIME.size)
    wave[3] = np.inf
    with pytest.raises(BenchError, match="not finite"):
        startup.end_error_pct(TIME, wave, 1.2)
    with pytest.raises(BenchError, match="shorter"):
        startup.end_error_pct(TIME[:10], np.ones(10), 1.2)


# ---------------------------------------------------------------------------
# Time within tolerance
# ---------------------------------------------------------------------------

def test_within_known_answer():
    # 1 % of the final value is left after tau ln 100
    wave = rising(1.2, 1e-6, 0.2e-6)
    expected = 1e-6 + 0.2e-6 * np.log(100)
    assert startup.time_within(TIME, wave, 1.2) == pytest.approx(expected, abs=2e-9)


def test_within_twice_as_slow():
    fast = startup.time_within(TIME, rising(1.2, 0, 0.2e-6), 1.2)
    slow = startup.time_within(TIME, rising(1.2, 0, 0.4e-6), 1.2)
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_within_counts_a_late_excursion():
    wave = rising(1.2, 0, 0.1e-6)
    wave[(TIME > 3e-6) & (TIME < 3.5e-6)] = 0.5
    assert startup.time_within(TIME, wave, 1.2) == pytest.approx(3.5e-6, abs=2e-9)


def test_within_never_fails():
    with pytest.raises(BenchError, match="ends outside"):
        startup.time_within(TIME, np.full(TIME.size, 1.1), 1.2)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

ENV = {"header": Path("/nokit/header.spice"), "netlist": Path("/nokit/netlist.spice"),
       "vcc": 3.135, "vdd": 1.14}


def test_late_case_holds_iref_back():
    text = startup.deck(ENV, startup.CASES[1], "late.raw")
    assert "Iref   vcc  iref pwl(0 0 2e-06 0 2.2e-06 5e-05)" in text
    assert "Vcc    vcc  0 pwl(0 0 1e-06 3.135)" in text
    assert "tran" in text


def test_operating_point_deck_is_static():
    text = startup.deck(ENV, None, "op.raw")
    assert "pwl" not in text and "\nop\n" in text
    assert ".nodeset v(iref)=1.0" in text
    assert ".nodeset" not in startup.deck(ENV, startup.CASES[0], "run.raw")


# ---------------------------------------------------------------------------
# Copies of the cell
# ---------------------------------------------------------------------------

NETLIST = """* cells
.subckt other a b
R1 a b 1k
.ends other
.subckt bias iref ib idac vcm vcc vss
Xpa2   no1  nb   nt1  vcc  sg13_hv_pmos w=4u l=1u ng=1 m=1
Xna2   no1  nl1  vss  vss  sg13_hv_nmos w=2u l=2u ng=1 m=3
Xpc2   nb   ngc  vcc  vcc  sg13_hv_pmos w=4u l=2u
+ ng=1
.ends bias
"""


def copy_named(name):
    return next(copy for copy in startup.COPIES if copy[0] == name)


def test_nominal_copy_is_renamed_only():
    text = startup.copy_cell(NETLIST, copy_named("nominal"))
    assert text.splitlines()[0].startswith(".subckt bias_nominal iref ib idac vcm vcc vss")
    assert text.splitlines()[-1] == ".ends bias_nominal"
    assert "R1 a b" not in text and "Voffset" not in text


def test_offset_sits_on_the_second_input_with_its_sign():
    up = startup.copy_cell(NETLIST, copy_named("offset_up"))
    assert "Xpa2 no1 nb_offset nt1 vcc sg13_hv_pmos" in up
    assert "Voffset nb_offset nb dc 0.01" in up
    down = startup.copy_cell(NETLIST, copy_named("offset_down"))
    assert "Voffset nb_offset nb dc -0.01" in down


def test_mirror_error_scales_the_multiplier():
    up = startup.copy_cell(NETLIST, copy_named("load_up"))
    assert "Xna2 no1 nl1 vss vss sg13_hv_nmos w=2u l=2u ng=1 m=3.06" in up
    down = startup.copy_cell(NETLIST, copy_named("load_down"))
    assert "m=2.94" in down and "m=3.06" not in down


def test_mirror_error_on_a_device_without_multiplier():
    text = startup.copy_cell(NETLIST, copy_named("branch_up"))
    assert "Xpc2 nb ngc vcc vcc sg13_hv_pmos w=4u l=2u ng=1 m=1.02" in text


def test_copy_deck_uses_the_copy():
    text = startup.deck(ENV, startup.CASES[0], "run.raw", copy_named("offset_up"), NETLIST)
    assert "Xbias  iref ib idac vcm vcc 0 bias_offset_up" in text
    assert ".subckt bias_offset_up" in text


def test_copy_of_a_missing_cell_or_device_fails():
    with pytest.raises(BenchError, match="0 subcircuits named bias"):
        startup.copy_cell(NETLIST.replace("bias", "bandgap"), copy_named("offset_up"))
    with pytest.raises(BenchError, match="no .ends"):
        startup.copy_cell(NETLIST.replace(".ends bias", ""), copy_named("offset_up"))
    with pytest.raises(BenchError, match="0 devices named xpa2"):
        startup.copy_cell(NETLIST.replace("Xpa2", "Xpa9"), copy_named("offset_up"))
    with pytest.raises(BenchError, match="unknown change"):
        startup.copy_cell(NETLIST, ("odd", "xpa2", "gain", 0.1))


# ---------------------------------------------------------------------------
# DC shift and worst case
# ---------------------------------------------------------------------------

def test_dc_shift_known_answer_and_sign():
    assert startup.dc_shift_pct(1.104, 1.2) == pytest.approx(-8.0)
    assert startup.dc_shift_pct(1.296, 1.2) == pytest.approx(8.0)


def test_dc_shift_of_a_resting_core_fails():
    with pytest.raises(BenchError, match="not the running core"):
        startup.dc_shift_pct(0.66, 1.2)
    with pytest.raises(BenchError, match="missing"):
        startup.dc_shift_pct(float("nan"), 1.2)
    with pytest.raises(BenchError, match="missing"):
        startup.dc_shift_pct(1.2, 0.0)


def test_worst_picks_the_larger_in_either_order():
    assert startup.worst({"offset_up": 44.6, "nominal": 1e-7}) == ("offset_up", 44.6)
    assert startup.worst({"nominal": 1e-7, "offset_up": 44.6}) == ("offset_up", 44.6)


def test_worst_of_nothing_or_nonsense_fails():
    with pytest.raises(BenchError, match="no start-up error"):
        startup.worst({})
    with pytest.raises(BenchError, match="negative or not finite"):
        startup.worst({"a": 1.0, "b": float("nan")})
    with pytest.raises(BenchError, match="negative or not finite"):
        startup.worst({"a": -1.0})
