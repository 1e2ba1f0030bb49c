# ------------------------------------------------------------------------------
# test_leaves.py : Magic leaf generation and its input checks
# ------------------------------------------------------------------------------
import klayout.db as db
import pytest

from merac import tech
from merac.leaves import Leaf, build_leaves
from merac.tech import LAYERS, MeracError

N = "sg13_lv_nmos"
P = "sg13_lv_pmos"
NMOS = Leaf(N, 0.50, 0.13)
PMOS = Leaf(P, 0.50, 0.13)


# ---- Generated leaves --------------------------------------------------------
@pytest.mark.parametrize("leaf", [NMOS, PMOS], ids=["nmos", "pmos"])
def test_leaf_gds(leaf_dir, leaf):
    layout = db.Layout()
    layout.read(str(leaf_dir / f"{leaf.name}.gds"))
    top = layout.top_cell()
    assert top.name == leaf.name
    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        index = layout.find_layer(*LAYERS[name])
        assert index is not None, name
        assert not top.bbox_per_layer(index).empty(), name


@pytest.mark.parametrize("leaf, name", [
    (NMOS,                             "nmos_w0p50_l0p13_nf1"),
    (PMOS,                             "pmos_w0p50_l0p13_nf1"),
    (Leaf(N, 2.0, 0.15, 4, "bottom"),  "nmos_w2p00_l0p15_nf4_gb"),
    (Leaf(P, 1.0, 0.13, 2, "both"),    "pmos_w1p00_l0p13_nf2_g2"),
])
def test_leaf_name(leaf, name):
    assert leaf.name == name


# Two legal widths 5 nm apart once shared a name and so one GDS file
def test_leaf_name_unique_on_grid():
    assert Leaf(N, 0.505, 0.13).name != Leaf(N, 0.51, 0.13).name
    assert Leaf(N, 0.5, 0.135).name != Leaf(N, 0.5, 0.14).name
    assert Leaf(N, 0.5, 0.13).name == "nmos_w0p50_l0p13_nf1"


# ---- Parameter limits --------------------------------------------------------
@pytest.mark.parametrize("w, l", [(0.15, 0.13), (10.0, 0.13), (0.5, 10.0)])
def test_inside_limits(w, l):
    Leaf(N, w, l)
    Leaf(P, w, l)


@pytest.mark.parametrize("values, message", [
    ({"w": 0.145},                  "outside the model range"),
    ({"w": 10.005},                 "outside the model range"),
    ({"l": 0.125},                  "outside the model range"),
    ({"l": 10.005},                 "outside the model range"),
    ({"w": 0.502},                  "off the 0.005 um grid"),
    ({"nf": 0},                     "nf = 0 outside"),
    ({"nf": 17},                    "nf = 17 outside"),
    ({"device": "sg13_hv_nmos"},    "unknown device"),
    ({"gate": "left"},              "gate contact side"),
])
def test_bad_leaf(values, message):
    arguments = {"device": N, "w": 0.5, "l": 0.13, **values}
    with pytest.raises(MeracError, match=message):
        Leaf(**arguments)


# ---- Kit and tools -----------------------------------------------------------
def test_wrong_kit(tmp_path):
    with pytest.raises(MeracError, match="kit 'nokit' is not supported"):
        tech.check_kit("nokit")
    with pytest.raises(MeracError, match="kit 'nokit' is not supported"):
        build_leaves([NMOS], tmp_path / "out", kit="nokit")
    assert not (tmp_path / "out").exists()


def test_pdk_root_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeracError, match="PDK_ROOT is not set"):
        build_leaves([NMOS], tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_pdk_root_empty(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeracError, match="ihp-sg13g2 not found under PDK_ROOT"):
        build_leaves([NMOS], tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_magic_missing(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(MeracError, match="'magic' not found on PATH"):
        build_leaves([NMOS], tmp_path / "out")
    assert not (tmp_path / "out").exists()
