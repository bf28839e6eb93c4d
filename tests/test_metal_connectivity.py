# ===========================================================================
# test_metal_connectivity.py  Named nets joined in metal alone
# ===========================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "metal_connectivity.py"
sys.path.insert(0, str(ROOT / "tools"))

import metal_connectivity  # noqa: E402
from metal_connectivity import ConnectivityError, check  # noqa: E402

# ---------------------------------------------------------------------------
# Layers, typed in from the kit's layer table
# ---------------------------------------------------------------------------

ACTIV     = (1, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
MIM       = (36, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
METAL2_TEXT    = (10, 25)
METAL5_TEXT    = (67, 25)
TOPMETAL1_TEXT = (126, 25)


def write_gds(path, boxes, texts):
    """One top cell of boxes (layer, x1, y1, x2, y2) and texts (layer, name, x, y) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, *corners in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    for layer, name, x, y in texts:
        top.shapes(layout.layer(*layer)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


# two Metal2 pads, each labelled vss, under one Metal3 strap
PADS = [(METAL2, 0, 0, 2, 2), (METAL2, 10, 0, 12, 2), (METAL3, 0, 0, 12, 2)]
VIAS = [(VIA2, 0.8, 0.8, 1.0, 1.0), (VIA2, 10.8, 0.8, 11.0, 1.0)]
VSS_TEXTS = [(METAL2_TEXT, "vss", 1, 1), (METAL2_TEXT, "vss", 11, 1)]

# a vcc wire of one piece, well away
VCC = [(METAL2, 0, 20, 12, 22)]
VCC_TEXTS = [(METAL2_TEXT, "vcc", 1, 21), (METAL2_TEXT, "vcc", 11, 21)]


def summary(net, texts, islands):
    return f"{net}: one piece, {texts} texts, substrate ties on {islands} Metal1 islands"


def failure(path, nets=("vss", "vcc"), ties=None):
    with pytest.raises(ConnectivityError) as caught:
        check(path, list(nets), ties)
    return str(caught.value)


# ---------------------------------------------------------------------------
# Pieces through the stack
# ---------------------------------------------------------------------------

def test_kit_table_gives_the_typed_in_layers():
    layers = metal_connectivity.kit_layers()
    assert layers["Metal2.drawing"] == METAL2
    assert layers["Via2.drawing"] == VIA2
    assert layers["Metal2.text"] == METAL2_TEXT
    assert layers["TopVia1.drawing"] == TOPVIA1


def test_pads_joined_through_via2_on_metal3_pass(tmp_path):
    path = write_gds(tmp_path / "joined.gds", PADS + VIAS + VCC, VSS_TEXTS + VCC_TEXTS)
    assert check(path, ["vss", "vcc"]) == [summary("vss", 2, 0), summary("vcc", 2, 0)]


def test_pads_without_a_via_fail_with_both_sites(tmp_path):
    path = write_gds(tmp_path / "open.gds", PADS + VIAS[:1] + VCC, VSS_TEXTS + VCC_TEXTS)
    message = failure(path)
    assert message.startswith("vss lies on 2 pieces of metal")
    assert "text vss on Metal2 at (1.000, 1.000)" in message
    assert "text vss on Metal2 at (11.000, 1.000)" in message


def test_split_vss_is_named_while_vcc_is_whole(tmp_path):
    path = write_gds(tmp_path / "split.gds", PADS + VCC, VSS_TEXTS + VCC_TEXTS)
    message = failure(path, nets=("vcc", "vss"))
    assert "vss lies on 2 pieces" in message
    assert "vcc" not in message


def test_split_vcc_is_named_while_vss_is_whole(tmp_path):
    vcc = [(METAL2, 0, 20, 2, 22), (METAL2, 10, 20, 12, 22)]
    path = write_gds(tmp_path / "split.gds", PADS + VIAS + vcc, VSS_TEXTS + VCC_TEXTS)
    message = failure(path)
    assert message.startswith("vcc lies on 2 pieces")
    assert "vss" not in message


@pytest.mark.parametrize("order", [1, -1])
def test_order_of_the_texts_does_not_matter(tmp_path, order):
    path = write_gds(tmp_path / "open.gds", PADS + VCC, (VSS_TEXTS + VCC_TEXTS)[::order])
    assert "vss lies on 2 pieces" in failure(path)


def test_vias_on_the_wrong_layer_join_nothing(tmp_path):
    vias = [(VIA1, *corners) for _, *corners in VIAS]
    path = write_gds(tmp_path / "via1.gds", PADS + vias + VCC, VSS_TEXTS + VCC_TEXTS)
    assert "vss lies on 2 pieces" in failure(path)


def test_topvia1_inside_mim_joins_no_metal5(tmp_path):
    boxes = [(METAL5, 0, 0, 10, 10), (TOPMETAL1, 2, 2, 8, 8), (TOPVIA1, 4, 4, 4.5, 4.5)]
    texts = [(METAL5_TEXT, "vss", 1, 1), (TOPMETAL1_TEXT, "vss", 5, 5)]
    plain = write_gds(tmp_path / "plain.gds", boxes, texts)
    assert check(plain, ["vss"]) == [summary("vss", 2, 0)]
    capacitor = write_gds(tmp_path / "mim.gds", boxes + [(MIM, 3, 3, 7, 7)], texts)
    assert "vss lies on 2 pieces" in failure(capacitor, nets=("vss",))


# ---------------------------------------------------------------------------
# Substrate ties
# ---------------------------------------------------------------------------

# a p+ tap with its contact under a Metal1 island of its own
TIE = [(ACTIV, 20, 0, 22, 2), (PSD, 19.7, -0.3, 22.3, 2.3), (CONT, 20.92, 0.92, 21.08, 1.08),
       (METAL1, 20.5, 0.5, 21.5, 1.5)]


def test_tie_off_the_ground_fails_with_ties_and_passes_without(tmp_path):
    path = write_gds(tmp_path / "tie.gds", PADS + VIAS + VCC + TIE, VSS_TEXTS + VCC_TEXTS)
    message = failure(path, ties="vss")
    assert "vss lies on 2 pieces" in message
    assert "piece 2: substrate ties on 1 Metal1 islands at (21.000, 1.000)" in message
    assert check(path, ["vss", "vcc"])[0] == summary("vss", 2, 0)


def test_tie_on_the_ground_passes(tmp_path):
    joined = [(METAL1, 10.5, 0.5, 21.5, 1.5), (VIA1, 10.9, 0.9, 11.1, 1.1)]
    path = write_gds(tmp_path / "tie.gds", PADS + VIAS + VCC + TIE + joined,
                     VSS_TEXTS + VCC_TEXTS)
    assert check(path, ["vss", "vcc"], "vss")[0] == summary("vss", 2, 1)


def test_p_plus_inside_nwell_is_no_tie(tmp_path):
    well = [(NWELL, 19, -1, 23, 3)]
    path = write_gds(tmp_path / "well.gds", PADS + VIAS + VCC + TIE + well,
                     VSS_TEXTS + VCC_TEXTS)
    assert check(path, ["vss", "vcc"], "vss")[0] == summary("vss", 2, 0)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_text_on_no_metal_fails(tmp_path):
    texts = VSS_TEXTS + VCC_TEXTS + [(METAL2_TEXT, "vss", 6, 1)]
    path = write_gds(tmp_path / "loose.gds", PADS + VIAS + VCC, texts)
    assert failure(path) == "text vss on Metal2 at (6.000, 1.000) sits on no Metal2"


def test_missing_net_name_fails(tmp_path):
    path = write_gds(tmp_path / "novcc.gds", PADS + VIAS + VCC, VSS_TEXTS)
    assert failure(path) == "no text vcc on any metal"


def test_missing_file_fails(tmp_path):
    assert "does not exist" in failure(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = write_gds(tmp_path / "garbled.gds", PADS + VIAS + VCC, VSS_TEXTS + VCC_TEXTS)
    path.write_bytes(path.read_bytes()[:60] + b"\x00\x17garbled")
    assert "cannot read" in failure(path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    path = write_gds(tmp_path / "joined.gds", PADS + VIAS + VCC, VSS_TEXTS + VCC_TEXTS)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert "cannot read the kit's layer table" in failure(path)


def test_command_exits_1_with_the_pieces(tmp_path):
    path = write_gds(tmp_path / "open.gds", PADS + VCC, VSS_TEXTS + VCC_TEXTS)
    run = subprocess.run([sys.executable, str(TOOL), str(path)], capture_output=True, text=True)
    assert run.returncode == 1
    assert "FAIL" in run.stderr and "vss lies on 2 pieces" in run.stderr
    joined = write_gds(tmp_path / "joined.gds", PADS + VIAS + VCC, VSS_TEXTS + VCC_TEXTS)
    run = subprocess.run([sys.executable, str(TOOL), str(joined)], capture_output=True, text=True)
    assert run.returncode == 0 and ": pass" in run.stdout
