# ===========================================================================
# test_lane_figures.py     Tests of the lane's codes, currents and checks
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import link  # noqa: E402
from homshift import blocks, measure, netlist  # noqa: E402
from homshift.spice import BenchError  # noqa: E402
from model.link import BlockError  # noqa: E402

# ---------------------------------------------------------------------------
# Collector current per emitter unit
# ---------------------------------------------------------------------------

TIME = np.linspace(0.0, 1e-9, 11)


def currents_run(peaks):
    vectors = {"time": TIME}
    for name, peak in peaks.items():
        vectors[f"i({name})"] = peak * np.sin(np.pi * TIME / 1e-9)
    return vectors


def test_current_per_unit_known_answer():
    vectors = currents_run({"q1": 4.4e-3, "q2": 3.0e-3})
    currents = {"q1": "i(q1)", "q2": "i(q2)"}
    peak, device = measure.largest_current_per_unit(vectors, currents, {"q1": 2, "q2": 1}, 0.0)
    assert (peak, device) == (pytest.approx(3.0e-3), "q2")
    peak, device = measure.largest_current_per_unit(vectors, currents, {"q1": 1, "q2": 1}, 0.0)
    assert (peak, device) == (pytest.approx(4.4e-3), "q1")


def test_current_per_unit_picks_the_worst_in_both_orders():
    vectors = currents_run({"q1": 2.0e-3, "q2": 3.2e-3})
    units = {"q1": 1, "q2": 1}
    for order in (("q1", "q2"), ("q2", "q1")):
        currents = {name: f"i({name})" for name in order}
        assert measure.largest_current_per_unit(vectors, currents, units, 0.0) == \
            (pytest.approx(3.2e-3), "q2")


def test_current_per_unit_counts_a_reversed_current_and_the_window():
    vectors = {"time": TIME, "i(q1)": np.where(TIME < 0.5e-9, -5e-3, 1e-3)}
    found, _ = measure.largest_current_per_unit(vectors, {"q1": "i(q1)"}, {"q1": 1}, 0.0)
    assert found == pytest.approx(5e-3)
    found, _ = measure.largest_current_per_unit(vectors, {"q1": "i(q1)"}, {"q1": 1}, 0.6e-9)
    assert found == pytest.approx(1e-3)


def test_current_per_unit_refuses_missing_garbled_or_unmatched_inputs():
    vectors = currents_run({"q1": 1e-3})
    with pytest.raises(BenchError):
        measure.largest_current_per_unit(vectors, {"q2": "i(q2)"}, {"q2": 1}, 0.0)
    with pytest.raises(BenchError):
        measure.largest_current_per_unit(vectors, {"q1": "i(q1)"}, {"q2": 1}, 0.0)
    with pytest.raises(BenchError):
        measure.largest_current_per_unit(vectors, {"q1": "i(q1)"}, {"q1": 0}, 0.0)
    with pytest.raises(BenchError):
        measure.largest_current_per_unit(vectors, {}, {}, 0.0)
    vectors["i(q1)"][3] = np.nan
    with pytest.raises(BenchError):
        measure.largest_current_per_unit(vectors, {"q1": "i(q1)"}, {"q1": 1}, 0.0)


def test_current_per_unit_refuses_a_device_that_does_not_exist():
    # ngspice saves the current of a misnamed device as zeros
    vectors = currents_run({"q1": 1e-3})
    vectors["i(q2)"] = np.zeros(TIME.size)
    with pytest.raises(BenchError, match="no device"):
        measure.largest_current_per_unit(vectors, {"q1": "i(q1)", "q2": "i(q2)"},
                                         {"q1": 1, "q2": 1}, 0.0)


def test_collector_current_names_the_kits_vbic_device():
    assert link.collector_current("xrx.xfe.xtsu.xqip") == "@q.xrx.xfe.xtsu.xqip.qnpn13g2[ic]"


CELLS = """
.subckt pair a b out vcc vss
xq1 c1 a e vss npn13g2 nx=1
xq2 out b e vss npn13G2 Nx=2
xq3 out b e vss npn13g2
.ends
.subckt top in1 in2 out vcc vss
xp in1 in2 out vcc vss pair
xq4 vcc out mid vss npn13G2 Nx = 4
.ends
"""


def test_units_read_nx_through_the_hierarchy():
    library = netlist.subcircuits(CELLS)
    assert netlist.units(library, "top", "xrx", "npn13g2") == \
        {"xrx.xp.xq1": 1, "xrx.xp.xq2": 2, "xrx.xp.xq3": 1, "xrx.xq4": 4}
    paths = netlist.devices(library, "top", "xrx", ["a", "b", "y", "vcc", "0"], "npn13g2")
    assert set(paths) == set(netlist.units(library, "top", "xrx", "npn13g2"))


def test_units_refuse_a_parameter_that_is_no_count():
    library = netlist.subcircuits(".subckt top a\nxq a a a 0 npn13g2 nx={n}\n.ends\n")
    with pytest.raises(BenchError):
        netlist.units(library, "top", "xrx", "npn13g2")
    with pytest.raises(BenchError):
        netlist.units(library, "other", "xrx", "npn13g2")


def test_lane_hbts_have_unit_counts():
    cells = Path(__file__).resolve().parents[1] / "cells"
    text = "\n".join(path.read_text() for path in sorted(cells.glob("*.sp")))
    library = netlist.subcircuits(text, *[(link.ROOT / level).read_text() for level in link.LEVELS])
    units = netlist.units(library, "lane", "xrx", "npn13g2")
    paths = netlist.devices(library, "lane", "xrx", link.TOPS["lane"]["ports"], "npn13g2")
    assert set(units) == set(paths) and len(units) > 100
    assert max(units.values()) > 1 and min(units.values()) == 1


# ---------------------------------------------------------------------------
# Codes read back from the run
# ---------------------------------------------------------------------------

def code_run(codes, vdd=1.2):
    vectors = {"time": TIME}
    for prefix, code in (("u", codes["upper"]), ("l", codes["lower"])):
        names = [f"{prefix}sign"] + [f"{prefix}b{bit}" for bit in range(6, -1, -1)]
        for name, level in zip(names, link.code_levels(code, vdd)):
            vectors[f"v({name})"] = np.full(TIME.size, level)
    return vectors


def test_applied_code_known_answer():
    for codes in ({"upper": 38, "lower": -38}, {"upper": 127, "lower": 0},
                  {"upper": -1, "lower": 64}):
        vectors = code_run(codes)
        assert {side: link.applied_code(vectors, side[0], 1.2) for side in codes} == codes


def test_applied_code_refuses_a_moving_or_missing_pin():
    vectors = code_run({"upper": 24, "lower": -26})
    vectors["v(ub3)"] = np.where(TIME < 0.5e-9, 0.0, 1.2)
    with pytest.raises(BenchError):
        link.applied_code(vectors, "u", 1.2)
    del vectors["v(lsign)"]
    with pytest.raises(BenchError):
        link.applied_code(vectors, "l", 1.2)


# ---------------------------------------------------------------------------
# Missing and garbled figures
# ---------------------------------------------------------------------------

def test_vector_refuses_missing_and_nan():
    vectors = {"time": TIME, "v(a)": np.full(TIME.size, np.nan)}
    with pytest.raises(BenchError):
        link.vector(vectors, "v(b)")
    with pytest.raises(BenchError):
        link.vector(vectors, "v(a)")
    assert np.array_equal(link.vector(vectors, "time"), TIME)


def test_finite_stops_on_nan_and_infinity():
    link.finite({"energy": 34.2, "errors": 0})
    for bad in (float("nan"), float("inf"), np.float64("nan"), None):
        with pytest.raises(BenchError):
            link.finite({"energy": 34.2, "agreement": bad})


def lane_run():
    """A lane run with every vector that figures reads first, all at rest."""
    hbts = {"xrx.xq1": ["c1", "b1", "e1", "0"]}
    vectors = {"time": TIME, "i(vvcc)": np.full(TIME.size, -0.1), "i(vvdd)": np.zeros(TIME.size),
               "v(ckout)": np.zeros(TIME.size), "v(c1)": np.full(TIME.size, 2.0),
               "v(e1)": np.full(TIME.size, 1.0), f"i({link.collector_current('xrx.xq1')})":
               np.full(TIME.size, 1e-3)}
    vectors.update({f"v({name})": np.zeros(TIME.size)
                    for name in [f"q{lane}" for lane in range(link.LANES)] + ["wk", "mu", "ml"]})
    return vectors, hbts


def test_figures_stop_on_a_missing_vector():
    vectors, hbts = lane_run()
    env = {"vcc": 3.3, "vdd": 1.2}
    for name in ("v(q3)", "i(vvdd)", "v(e1)", f"i({link.collector_current('xrx.xq1')})", "v(mu)"):
        partial = {key: value for key, value in vectors.items() if key != name}
        with pytest.raises(BenchError, match="saved no vector"):
            link.figures(partial, {}, env, hbts, {"xrx.xq1": 1}, {}, 0.0)


def test_figures_stop_on_a_nan():
    vectors, hbts = lane_run()
    vectors["v(c1)"] = vectors["v(c1)"].copy()
    vectors["v(c1)"][5] = np.nan
    with pytest.raises(BenchError, match="NaN"):
        link.figures(vectors, {}, {"vcc": 3.3, "vdd": 1.2}, hbts, {"xrx.xq1": 1}, {}, 0.0)


# ---------------------------------------------------------------------------
# Latency in the model's block figures
# ---------------------------------------------------------------------------

def test_latency_words_add_the_logics_two_registers():
    parts = {"latency": {"latency": 6.4e-9}}
    assert blocks.latency_words(parts) == pytest.approx(3.0)
    parts = {"latency": {"latency": 9.6e-9}}
    assert blocks.latency_words(parts) == pytest.approx(3.5)
    for bad in (float("nan"), -1e-9, 0.0):
        with pytest.raises(BlockError):
            blocks.latency_words({"latency": {"latency": bad}})
