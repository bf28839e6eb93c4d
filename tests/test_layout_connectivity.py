# ===========================================================================
# test_layout_connectivity.py  Drawn stage's supplies in one metal piece
# ===========================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from metal_connectivity import ConnectivityError, check  # noqa: E402

METAL4 = (50, 0)

# The core's ground return reaches the DAC's tie strap on two Metal4 drops
# at x = +-45 um; this band cuts both and nothing else on Metal4.
LINK_CUT = db.DBox(-50.0, -8.0, 50.0, 4.0)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The stage drawn by its own script into a fresh folder."""
    folder = tmp_path_factory.mktemp("layout")
    gds = folder / "threshold_stage.gds"
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "threshold_stage.py"), str(gds)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert gds.is_file()
    return gds


def without_core_link(source, target):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    shapes = top.shapes(layout.layer(*METAL4))
    cut = db.Region(LINK_CUT.to_itype(layout.dbu))
    metal = db.Region(shapes)
    removed = (metal & cut).area() * layout.dbu ** 2
    shapes.clear()
    shapes.insert(metal - cut)
    layout.write(str(target))
    return removed


def test_drawn_stage_holds_vss_and_vcc_each_in_one_piece(built):
    lines = check(built, ["vss", "vcc"], "vss")
    assert lines[0].startswith("vss: one piece, 2 texts")
    assert lines[1].startswith("vcc: one piece, 2 texts")


def test_drawn_stage_without_the_core_link_fails(built, tmp_path):
    broken = tmp_path / "broken.gds"
    assert without_core_link(built, broken) == pytest.approx(2 * 6.0 * 12.0)
    with pytest.raises(ConnectivityError) as caught:
        check(broken, ["vss", "vcc"], "vss")
    message = str(caught.value)
    assert message.startswith("vss lies on 2 pieces of metal")
    assert "text vss on Metal2 at (0.000, 6.000)" in message


def test_drawn_stage_without_the_core_link_still_holds_vcc(built, tmp_path):
    broken = tmp_path / "broken.gds"
    without_core_link(built, broken)
    assert check(broken, ["vcc"], None)[0].startswith("vcc: one piece")
