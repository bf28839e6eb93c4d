# ===========================================================================
# test_latch_cold.py       Tests of the cold latch bench's figures
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import latch_cold  # noqa: E402
from homshift.spice import BenchError  # noqa: E402


def vectors_with(values):
    time = np.linspace(0, 1e-9, 11)
    result = {"time": time}
    for node, value in values.items():
        result[f"v({node})"] = np.full(time.size, value, dtype=float)
    return result


# ---------------------------------------------------------------------------
# Latch headroom figures
# ---------------------------------------------------------------------------

def headroom_case(tail_a, tail_b, base_a, base_b):
    vectors = vectors_with({"xdut.ec": tail_a, "xload.ec": tail_b, "ckp": base_a, "ckn": base_b,
                            "xdut.ed": 2.2, "xdut.el": 2.3, "qp": 3.3, "qn": 3.0, "vcc": 3.3})
    hbts = {"xdut.xqc1": ["xdut.ed", "ckp", "xdut.ec", "0"],
            "xdut.xqc2": ["xdut.el", "ckn", "xdut.ec", "0"],
            "xdut.xqd1": ["qn", "qp", "xdut.ed", "0"]}
    tails = {"xdut.xmt": ["xdut.ec", "ib", "0", "0"], "xload.xmt": ["xload.ec", "ib", "0", "0"]}
    return latch_cold.figures(vectors, hbts, tails, 0.0)


def test_headroom_known_answer():
    result = headroom_case(1.1, 0.2, 2.3, 2.0)
    assert result["tail_vds_min_v"] == (pytest.approx(1.1), "xdut.xmt")
    assert result["vbc_max_v"] == (pytest.approx(0.1), "xdut.xqc1")
    assert result["vce_max_v"] == (pytest.approx(1.2), "xdut.xqc2")


@pytest.mark.parametrize("base_a,base_b,worst", [(2.4, 2.0, "xdut.xqc1"), (2.0, 2.45, "xdut.xqc2")])
def test_headroom_clock_vbc_worst_in_either_order(base_a, base_b, worst):
    result = headroom_case(1.1, 1.1, base_a, base_b)
    assert result["vbc_max_v"][1] == worst


def test_headroom_needs_both_clock_devices():
    vectors = vectors_with({"xdut.ec": 1.0, "ckp": 2.3, "xdut.ed": 2.2})
    hbts = {"xdut.xqc1": ["xdut.ed", "ckp", "xdut.ec", "0"]}
    tails = {"xdut.xmt": ["xdut.ec", "ib", "0", "0"]}
    with pytest.raises(BenchError):
        latch_cold.figures(vectors, hbts, tails, 0.0)


def test_latch_cold_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError):
        latch_cold.spice.corner()
