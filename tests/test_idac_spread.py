# ===========================================================================
# test_idac_spread.py      Mismatch spread of the DAC reference current
# ===========================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import idac_spread  # noqa: E402
from homshift import spice  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

CELL = """\
.subckt bias iref ib idac vcm vcc vss
* replica pair
Xq1    nc1  nb1  ne1  vss  npn13G2 Nx=1
Xq2    nc2  nb2  ne2  vss  npn13G2 Nx=1
Xpr1   nc1  nc1  vcc  vcc  sg13_hv_pmos w=80u l=0.5u ng=8 m=1
Xmdac  idac idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=12
Xcdac  idac vss            cap_cmim w=36u l=37u
.ends bias
"""


# ---------------------------------------------------------------------------
# Cell rewrite
# ---------------------------------------------------------------------------

def test_meter_goes_in_series_with_the_reference_diode():
    lines = idac_spread.rewrite_cell(CELL).splitlines()
    at = lines.index("Vmeas  idac idacm 0")
    assert lines[at + 1].startswith("Xmdac  idacm idacm vss")
    assert "mm_ok" not in "\n".join(lines)


def test_kept_instances_alone_keep_their_mismatch():
    text = idac_spread.rewrite_cell(CELL, ["Xq[12]"])
    for line in text.splitlines():
        if line.startswith(("Xq1", "Xq2")):
            assert "mm_ok" not in line
        elif line.startswith(("Xpr1", "Xmdac")):
            assert line.endswith(" mm_ok=0")
    assert "Xcdac  idac vss            cap_cmim w=36u l=37u\n" in text


def test_a_pattern_that_matches_nothing_fails():
    with pytest.raises(BenchError, match="Xqx"):
        idac_spread.rewrite_cell(CELL, ["Xq1", "Xqx"])


def test_a_cell_without_the_reference_diode_fails():
    with pytest.raises(BenchError, match="no Xmdac"):
        idac_spread.rewrite_cell(CELL.replace("Xmdac", "Xmdak"))
    with pytest.raises(BenchError, match="diode"):
        idac_spread.rewrite_cell(CELL.replace("Xmdac  idac idac", "Xmdac  idac ng"))


# ---------------------------------------------------------------------------
# Spread
# ---------------------------------------------------------------------------

def test_spread_of_known_samples():
    mean, sigma = idac_spread.spread([190e-6, 210e-6])
    assert mean == pytest.approx(200e-6)
    assert sigma == pytest.approx(7.071, abs=0.01)
    assert idac_spread.spread([180e-6, 220e-6])[1] == pytest.approx(14.142, abs=0.01)


def test_spread_does_not_depend_on_sample_order():
    values = [121e-6, 263e-6, 194e-6]
    assert idac_spread.spread(values) == pytest.approx(idac_spread.spread(values[::-1]))


def test_spread_of_too_few_or_dead_samples_fails():
    with pytest.raises(BenchError, match="two samples"):
        idac_spread.spread([200e-6])
    with pytest.raises(BenchError, match="positive"):
        idac_spread.spread([200e-6, 0.0])
    with pytest.raises(BenchError, match="positive"):
        idac_spread.spread([200e-6, -190e-6])


# ---------------------------------------------------------------------------
# Log reading
# ---------------------------------------------------------------------------

def test_the_meter_is_read_from_the_log():
    log = "No. of Data Rows : 1\ni(v.xb.vmeas) = 1.943067e-04\n"
    assert spice.measures(log, [idac_spread.METER])[idac_spread.METER] == pytest.approx(194.3067e-6)


def test_a_log_without_the_meter_fails():
    with pytest.raises(BenchError, match="found nothing"):
        spice.measures("i(v.xb.vmeas) = nan\n", [idac_spread.METER])
