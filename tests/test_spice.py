# ===========================================================================
# test_spice.py            Nodesets from a power-up run
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from homshift import spice  # noqa: E402
from homshift.spice import BenchError  # noqa: E402

RUN = {"time": np.array([0.0, 1e-6, 2e-6]),
       "v(vcc)": np.array([0.0, 3.3, 3.3]),
       "v(xbias.na)": np.array([0.0, 0.5, 0.7277]),
       "v(ib)": np.array([0.0, 0.9, 0.9315]),
       "v(n.xbias.xmib.nsg13_hv_nmos#di)": np.array([0.0, 0.9, 0.9315]),
       "i(vcc)": np.array([0.0, -1e-3, -4e-3])}


def test_nodesets_take_the_last_point():
    lines = spice.nodesets(RUN, ["vcc"]).splitlines()
    assert lines == [".nodeset v(ib)=0.9315", ".nodeset v(xbias.na)=0.7277"]


def test_nodesets_leave_out_sources_and_internal_nodes():
    text = spice.nodesets(RUN, ["VCC", "ib"])
    assert "v(vcc)" not in text and "v(ib)" not in text and "#" not in text
    assert "i(vcc)" not in text


def test_nodesets_of_a_broken_run_fail():
    with pytest.raises(BenchError, match="no time points"):
        spice.nodesets({"v(ib)": np.ones(3)})
    with pytest.raises(BenchError, match="not finite"):
        spice.nodesets(dict(RUN, **{"v(ib)": np.array([0.0, 1.0, np.nan])}))
    with pytest.raises(BenchError, match="no node voltage"):
        spice.nodesets({"time": RUN["time"], "v(vcc)": RUN["v(vcc)"]}, ["vcc"])
