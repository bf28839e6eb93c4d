# ===========================================================================
# test_stage_bandwidth.py  Measures of the stage bandwidth deck
# ===========================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "stage_bandwidth.sp"

# a differential RC low-pass in place of the stage, on the deck's net names
CIRCUIT = """* stand-in for the stage
Vd     vd    0  dc 0 ac 1
Ep     inp   0  vd 0 0.5
En     inn   0  vd 0 -0.5
Rp     inp   outp 1k
Rn     inn   outn 1k
Cp     outp  0  {cp}
Cn     outn  0  {cn}
.control
{measure}
.endc
.end
"""

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def blocks():
    """The deck's AC run and band measure of each code, as written."""
    text = DECK.read_text()
    found = re.findall(r"(?ms)^(ac dec .*?^meas ac band when gain=\$&limit fall=1)$", text)
    if not found:
        raise ValueError("no AC band measure in the deck")
    return found


def band(tmp_path, poles, measure):
    """Band that the deck's measure finds on an RC pair with these poles, in Hz."""
    cp, cn = (1.0 / (2.0 * math.pi * 1e3 * pole) for pole in poles)
    deck = tmp_path / "rc.sp"
    deck.write_text(CIRCUIT.format(cp=cp, cn=cn, measure=measure + '\necho "found = $&band"'))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    match = re.search(r"^found = (\S+)", result.stdout, re.M)
    if result.returncode or not match or "failed" in result.stdout + result.stderr:
        raise RuntimeError("the band measure found no -3 dB point")
    return float(match[1])


def test_every_code_measures_alike():
    assert len(blocks()) == 5
    assert len(set(blocks())) == 1


@needs_ngspice
@pytest.mark.parametrize("pole", [10e9, 20e9])
def test_known_pole(tmp_path, pole):
    assert band(tmp_path, (pole, pole), blocks()[0]) == pytest.approx(pole, rel=0.03)


@needs_ngspice
def test_unequal_sides(tmp_path):
    # two poles of 10 and 30 GHz: the differential response falls 3 dB near 14.6 GHz
    measure = blocks()[0]
    forward = band(tmp_path, (10e9, 30e9), measure)
    backward = band(tmp_path, (30e9, 10e9), measure)
    assert forward == pytest.approx(backward, rel=1e-6)
    assert 12e9 < forward < 18e9


@needs_ngspice
def test_band_above_the_sweep_fails(tmp_path):
    with pytest.raises(RuntimeError):
        band(tmp_path, (500e9, 500e9), blocks()[0])


def test_garbled_deck_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(DECK.read_text().replace("meas ac band", "meas ac bnd"))
    monkeypatch.setattr(__import__(__name__), "DECK", garbled)
    with pytest.raises(ValueError):
        blocks()
