# ------------------------------------------------------------------------------
# test_lef.py : LEF abstract writer tests
# ------------------------------------------------------------------------------
import random

import klayout.db as kdb
import pytest

from merac.tech import LAYERS, MeracError
from merac.views.lef import main, write_lef

DIRECTIONS = {
    "VDD": "INOUT",
    "VSS": "INOUT",
    "PC":  "INPUT",
    "A":   "INPUT",
    "Y":   "OUTPUT",
}


# ---- Test layout -------------------------------------------------------------
def _add(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(kdb.Box(left, bottom, right, top))


def _label(layout, cell, metal, name, x, y):
    cell.shapes(layout.layer(*LAYERS[f"{metal}.text"])).insert(kdb.Text(name, kdb.Trans(x, y)))


def _port(layout, cell, metal, name, left, bottom, right, top):
    _add(layout, cell, metal, left, bottom, right, top)
    _add(layout, cell, f"{metal}.pin", left, bottom, right, top)
    _label(layout, cell, metal, name, (left + right) // 2, (bottom + top) // 2)


def _layout(width=960, boundary=True):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("CELL")
    if boundary:
        _add(layout, cell, "prBoundary", 0, 0, width, 5880)

    # rails and clock track
    _port(layout, cell, "Metal1", "VSS", 0, -220, width, 220)
    _port(layout, cell, "Metal1", "VDD", 0, 5660, width, 6100)
    _port(layout, cell, "Metal2", "PC", 0, 2740, width, 3140)

    # signal pins, Y with an unlabelled second pin shape
    _port(layout, cell, "Metal1", "A", 100, 1500, 360, 2000)
    _port(layout, cell, "Metal1", "Y", 600, 1000, 860, 3000)
    _add(layout, cell, "Metal1", 600, 3000, 860, 4500)
    _add(layout, cell, "Metal1.pin", 600, 3000, 860, 4500)

    # inner wire
    _add(layout, cell, "Metal1", 100, 3500, 360, 4500)
    return layout, cell


def _save(layout, tmp_path):
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    return path


def _blocks(text):
    """Map each PIN name and OBS to its LAYER and RECT lines."""
    blocks = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = blocks.setdefault(words[1], [])
        elif words[:1] == ["OBS"]:
            current = blocks.setdefault("OBS", [])
        elif words[:1] in (["LAYER"], ["RECT"]) and current is not None:
            current.append(" ".join(words))
    return blocks


# ---- Abstract ----------------------------------------------------------------
def test_abstract(tmp_path):
    gds = _save(_layout()[0], tmp_path)
    text = write_lef(gds, "CELL", tmp_path / "cell.lef", DIRECTIONS).read_text()

    assert "  SIZE 0.96 BY 5.88 ;" in text
    assert "  SITE merac_site ;" in text
    assert text.startswith("VERSION 5.8 ;")
    assert text.rstrip().endswith("END LIBRARY")

    blocks = _blocks(text)
    assert blocks["VSS"] == ["LAYER Metal1 ;", "RECT 0 -0.22 0.96 0.22 ;"]
    assert blocks["VDD"] == ["LAYER Metal1 ;", "RECT 0 5.66 0.96 6.1 ;"]
    assert blocks["PC"] == ["LAYER Metal2 ;", "RECT 0 2.74 0.96 3.14 ;"]
    assert blocks["A"] == ["LAYER Metal1 ;", "RECT 0.1 1.5 0.36 2 ;"]
    assert blocks["Y"] == ["LAYER Metal1 ;", "RECT 0.6 1 0.86 4.5 ;"]
    assert blocks["OBS"] == ["LAYER Metal1 ;", "RECT 0.1 3.5 0.36 4.5 ;"]

    assert "USE GROUND ;\n    SHAPE ABUTMENT ;" in text
    assert "USE CLOCK ;" in text


def test_deterministic(tmp_path):
    gds = _save(_layout()[0], tmp_path)
    first = write_lef(gds, "CELL", tmp_path / "first.lef", DIRECTIONS).read_bytes()
    second = write_lef(gds, "CELL", tmp_path / "second.lef", DIRECTIONS).read_bytes()
    assert first == second


def test_command_line(tmp_path, capsys):
    gds = _save(_layout()[0], tmp_path)
    ports = [f"--dir={name}={direction}" for name, direction in DIRECTIONS.items()]
    assert main([str(gds), "CELL", str(tmp_path / "cell.lef"), *ports]) == 0
    assert main([str(gds), "CELL", str(tmp_path / "cell.lef"), *ports[1:]]) == 1
    assert "without a direction: VDD" in capsys.readouterr().err


# ---- Macro class -------------------------------------------------------------
def test_class_written(tmp_path):
    gds = _save(_layout()[0], tmp_path)
    text = write_lef(gds, "CELL", tmp_path / "core.lef", DIRECTIONS).read_text()
    assert "  CLASS CORE ;" in text
    text = write_lef(gds, "CELL", tmp_path / "spacer.lef", DIRECTIONS, "CORE SPACER").read_text()
    assert "  CLASS CORE SPACER ;" in text
    assert "  CLASS CORE ;" not in text


def test_class_refused(tmp_path):
    gds = _save(_layout()[0], tmp_path)
    with pytest.raises(MeracError, match="'BLOCK' is not one of CORE, CORE SPACER, CORE WELLTAP"):
        write_lef(gds, "CELL", tmp_path / "cell.lef", DIRECTIONS, "BLOCK")
    assert not (tmp_path / "cell.lef").exists()


def test_class_option(tmp_path, capsys):
    gds = _save(_layout()[0], tmp_path)
    ports = [f"--dir={name}={direction}" for name, direction in DIRECTIONS.items()]
    tap = ["--class", "CORE WELLTAP"]
    assert main([str(gds), "CELL", str(tmp_path / "tap.lef"), *tap, *ports]) == 0
    assert "  CLASS CORE WELLTAP ;" in (tmp_path / "tap.lef").read_text()

    # argparse exits with code 2 on an unknown class instead of returning 1
    with pytest.raises(SystemExit) as stop:
        main([str(gds), "CELL", str(tmp_path / "pad.lef"), "--class", "PAD", *ports])
    assert stop.value.code == 2
    assert "invalid choice: 'PAD'" in capsys.readouterr().err
    assert not (tmp_path / "pad.lef").exists()


# ---- Rejected inputs ---------------------------------------------------------
def _outside_label(layout, cell):
    _label(layout, cell, "Metal1", "B", 480, 5000)


def _pin_off_metal(layout, cell):
    _add(layout, cell, "Metal1.pin", 400, 4800, 560, 5000)
    _label(layout, cell, "Metal1", "B", 480, 4900)


@pytest.mark.parametrize("change, directions, message", [
    (_outside_label, {**DIRECTIONS, "B": "INPUT"}, "outside every Metal1 pin"),
    (_pin_off_metal, {**DIRECTIONS, "B": "INPUT"}, "not covered by drawn Metal1"),
    (None, {**DIRECTIONS, "Z": "INPUT"}, "missing from the layout: Z"),
    (None, {name: value for name, value in DIRECTIONS.items() if name != "A"}, "without a direction: A"),
])
def test_bad_ports(tmp_path, change, directions, message):
    layout, cell = _layout()
    if change:
        change(layout, cell)
    with pytest.raises(MeracError, match=message):
        write_lef(_save(layout, tmp_path), "CELL", tmp_path / "cell.lef", directions)


@pytest.mark.parametrize("width, boundary, message", [
    (1000, True, "not a multiple"),
    (960, False, "0 prBoundary shapes"),
])
def test_bad_boundary(tmp_path, width, boundary, message):
    gds = _save(_layout(width, boundary)[0], tmp_path)
    with pytest.raises(MeracError, match=message):
        write_lef(gds, "CELL", tmp_path / "cell.lef", DIRECTIONS)


def test_missing_file(tmp_path):
    with pytest.raises(MeracError, match="not found"):
        write_lef(tmp_path / "none.gds", "CELL", tmp_path / "cell.lef", DIRECTIONS)


def test_garbled_file(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(MeracError, match="cannot read"):
        write_lef(gds, "CELL", tmp_path / "cell.lef", DIRECTIONS)
    assert not (tmp_path / "cell.lef").exists()
