# ===========================================================================
# test_merge_parallel.py   Parallel MOS units of an extraction, merged
# ===========================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import merge_parallel  # noqa: E402
from merge_parallel import NetlistError  # noqa: E402

UNITS = [
    ".subckt dac sfp idac vss kfp ncd",
    "X1 vss idac sfp vss sg13_hv_nmos ad=1.0p pd=6u as=0.6p ps=3u w=3.14u l=1u pre_layout=0",
    "X2 sfp idac vss vss sg13_hv_nmos ad=0.6p pd=3u as=1.0p ps=6u w=3.14u l=1u pre_layout=0",
    "X3 sfp idac vss vss sg13_hv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=3.14u l=1u pre_layout=0",
    "X4 kfp ncd sfp vss sg13_hv_nmos ad=0.6p pd=3u as=0.6p ps=3u w=3.14u l=0.5u pre_layout=0",
    "Cw1 sfp vss 1.5e-15",
    "Xq1 c b e vss npn13g2 nx=2",
    ".ends dac",
]


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def parameters(line):
    return dict(token.split("=") for token in line.split()[6:])


def test_parallel_units_become_one_device_with_their_count():
    lines, units, count = merge_parallel.merge(UNITS)
    found = devices(lines)
    assert (units, count) == (4, 2)
    assert parameters(found["X1"])["m"] == "3"
    assert parameters(found["X4"])["m"] == "1"
    assert "X2" not in found and "X3" not in found


def test_junctions_are_the_mean_with_either_end_as_drain():
    lines, _, _ = merge_parallel.merge(UNITS)
    merged = devices(lines)["X1"]
    drain, source = merged.split()[1], merged.split()[3]
    assert (drain, source) == ("sfp", "vss")
    figures = {name: float(value) for name, value in parameters(merged).items()
               if name in ("ad", "as", "pd", "ps")}
    # drain on sfp: 0.6, 0.6 and 0.4 pF of area; source on vss: 1.0, 1.0 and 0.8
    assert figures["ad"] == pytest.approx(1.6e-12 / 3)
    assert figures["as"] == pytest.approx(2.8e-12 / 3)
    assert figures["pd"] == pytest.approx(8e-6 / 3)
    assert figures["ps"] == pytest.approx(16e-6 / 3)


def test_other_lines_are_kept_in_place():
    lines, _, _ = merge_parallel.merge(UNITS)
    assert lines[0] == UNITS[0] and lines[-1] == UNITS[-1]
    assert "Cw1 sfp vss 1.5e-15" in lines
    assert "Xq1 c b e vss npn13g2 nx=2" in lines


def test_other_sizes_or_gates_stay_apart():
    lines, _, count = merge_parallel.merge([
        "X1 a g b vss sg13_lv_nmos w=1u l=0.13u",
        "X2 a g b vss sg13_lv_nmos w=2u l=0.13u",
        "X3 a h b vss sg13_lv_nmos w=1u l=0.13u",
        "X4 a g b vdd sg13_lv_nmos w=1u l=0.13u",
        "X5 a g b vss sg13_lv_pmos w=1u l=0.13u",
    ])
    assert count == 5


def test_units_that_carry_m_add_up():
    lines, _, _ = merge_parallel.merge([
        "X1 a g b vss sg13_lv_nmos w=1u l=0.13u m=2",
        "X2 b g a vss sg13_lv_nmos w=1u l=0.13u m=3",
    ])
    assert parameters(devices(lines)["X1"])["m"] == "5"


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError):
        merge_parallel.merge(["X1 a g b vss sg13_lv_nmos w=1u l"])
    with pytest.raises(NetlistError):
        merge_parallel.merge(["X1 a g b vss sg13_lv_nmos w=1x l=1u ad=1q"])
    with pytest.raises(NetlistError):
        merge_parallel.merge(["X1 a g b vss sg13_lv_nmos l=1u"])


def test_missing_or_empty_input_fails(tmp_path):
    script = ROOT / "tools" / "merge_parallel.py"
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    for source in (tmp_path / "missing.spice", empty):
        result = subprocess.run([sys.executable, str(script), str(source), str(tmp_path / "out")],
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert "missing or empty" in result.stderr
