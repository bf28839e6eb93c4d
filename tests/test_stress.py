# ===========================================================================
# test_stress.py           Collector current per emitter unit of the stress bench
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

CELL = """* test stage
.subckt threshold_stage inp inn outp outn vcc vss
Xqf   vcc  inp  e   vss  npn13G2 Nx=2
Xqi   c    e    d
+ vss npn13G2 Nx=4
Xqc   outp cas  c   vss  npn13G2
Xrl   vcc  outp vss rsil w=2u l=27.5u
.ends threshold_stage
"""


def test_units_read_from_netlist():
    assert stress.emitter_units(CELL) == {"xqf": 2, "xqi": 4, "xqc": 1}


def test_units_missing_cell_fails():
    with pytest.raises(BenchError):
        stress.emitter_units(CELL.replace("npn13G2", "other"))


def test_per_unit_known_answer():
    # 4.4 mA in Nx=2 is 2.2 mA a unit, not 4.4 or 1.1; the largest point counts
    current = np.array([1.0e-3, 4.4e-3, 3.0e-3])
    assert stress.per_unit_ma(current, 2) == pytest.approx(2.2)
    assert stress.per_unit_ma(current, 1) == pytest.approx(4.4)
    # a collector current that the model reports as negative is not taken as larger
    assert stress.per_unit_ma(np.array([-5e-3, 1e-3]), 1) == pytest.approx(1.0)


def test_per_unit_missing_data_fails():
    with pytest.raises(BenchError):
        stress.per_unit_ma(np.array([]), 2)
    with pytest.raises(BenchError):
        stress.per_unit_ma(np.array([1e-3, np.nan]), 2)
    with pytest.raises(BenchError):
        stress.per_unit_ma(np.array([1e-3]), 0)


def test_collector_vector_name():
    assert stress.collector_vector("xqip") == ("@q.xstage.xqip.qnpn13g2[ic]",
                                               "i(@q.xstage.xqip.qnpn13g2[ic])")


# sweep points held at their supply and input

def sweep(vcc, drives, sign=1.0):
    drives = np.asarray(drives, dtype=float)
    return {"v-sweep": drives, "v(vcc)": np.full(drives.size, vcc),
            "v(inp)": 3.0 + sign * drives / 2, "v(inn)": 3.0 - sign * drives / 2}


def test_powered_sweep_passes():
    stress.powered(sweep(3.465, [0.0, -0.001, -0.002]), 3.465)


def test_unpowered_or_swapped_point_fails():
    # one point of the unpowered circuit that a transient fallback returned
    lost = sweep(3.465, [0.0, -0.001, -0.002])
    lost["v(vcc)"][1] = 0.0
    with pytest.raises(BenchError, match="1 sweep points"):
        stress.powered(lost, 3.465)
    # the input applied with its sign swapped
    with pytest.raises(BenchError):
        stress.powered(sweep(3.465, [0.0, 0.01, 0.02], sign=-1.0), 3.465)


def test_sweep_missing_or_garbled_fails():
    missing = sweep(3.3, [0.0, 0.001])
    del missing["v(inn)"]
    with pytest.raises(BenchError, match="v\\(inn\\)"):
        stress.powered(missing, 3.3)
    short = sweep(3.3, [0.0, 0.001])
    short["v(vcc)"] = short["v(vcc)"][:1]
    with pytest.raises(BenchError):
        stress.powered(short, 3.3)
    with pytest.raises(BenchError):
        stress.powered({key: value for key, value in sweep(3.3, [0.0]).items()
                        if key != "v-sweep"}, 3.3)
