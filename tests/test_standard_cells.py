# ------------------------------------------------------------------------------
# test_standard_cells.py : static, tie, tap and filler cell tests
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import klayout.db as db
import pytest

from layouts import build_cells, drawn_devices, region
from merac import build, primitives, template
from merac.cells import PORTS
from merac.cells.sizes import STATIC
from merac.tech import LAYERS, MeracError

ROOT = Path(__file__).resolve().parents[1]

SITES = {
    "merac_inv_1":  5,
    "merac_inv_2":  5,
    "merac_buf_1":  7,
    "merac_buf_4":  8,
    "merac_tiehi":  5,
    "merac_tielo":  5,
    "merac_tap":    3,
    "merac_fill_1": 1,
    "merac_fill_2": 2,
    "merac_fill_4": 4,
    "merac_fill_8": 8,
}
CELLS = tuple(SITES)
LOGIC = CELLS[:6]
FILLERS = CELLS[7:]

TEMPLATE_PORTS = {"PC", "VBP", "VBN", "VDD", "VSS"}
CLASSES = {"merac_tap": "CORE WELLTAP", **{name: "CORE SPACER" for name in FILLERS}}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_cells(tmp_path_factory.mktemp("standard"), CELLS)


def width_of(layout):
    return region(layout, "prBoundary").bbox().width()


def strips(width):
    half = round(template.TAP_HALF * 1000)
    return db.Region([db.Box(0, y - half, width, y + half)
                      for y in (0, round(template.HEIGHT * 1000))])


def rail(width, y):
    half = round(template.RAIL_WIDTH * 500)
    return db.Region(db.Box(0, y - half, width, y + half))


def schematic_devices(name):
    """(type, W nm, L nm) per gate of the cell's CDL, m expanded."""
    devices = []
    pattern = r"^M\S+ .* (sg13_lv_[np]mos) m=(\d+) w=([\d.]+)u l=([\d.]+)u"
    for line in (ROOT / "cells" / f"{name}.cdl").read_text().splitlines():
        found = re.match(pattern, line)
        if found:
            kind, count, w, l = found.groups()
            devices += [(kind[8], round(float(w) * 1000), round(float(l) * 1000))] * int(count)
    return sorted(devices)


# ---- Outline and views -------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_outline(built, name):
    _, layouts = built
    box = region(layouts[name], "prBoundary").bbox()
    assert box.height() == round(template.HEIGHT * 1000)
    assert template.site_count(box.width() / 1000) == SITES[name]


@pytest.mark.parametrize("name", CELLS)
def test_lef_class_and_pins(built, name):
    folder, _ = built
    text = (folder / "views" / "lef" / f"{name}.lef").read_text()
    expected = CLASSES.get(name, "CORE")
    assert re.findall(r"^  CLASS (.*) ;$", text, re.M) == [expected]
    for port, direction in PORTS[name].items():
        assert f"  PIN {port}\n    DIRECTION {direction} ;" in text


@pytest.mark.parametrize("name", CELLS)
def test_ports_labelled(built, name):
    _, layouts = built
    layout = layouts[name]
    assert layout.cells() == 1
    labels = {}
    for metal in ("Metal1", "Metal2"):
        pins = region(layout, metal + ".pin")
        for shape in layout.top_cell().shapes(layout.find_layer(*LAYERS[metal + ".text"])).each():
            x, y = shape.text_pos.x, shape.text_pos.y
            assert pins.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count(), \
                f"label {shape.text_string} lies off its pin"
            labels.setdefault(shape.text_string, set()).add(metal)
    assert set(labels) == set(PORTS[name])
    if name not in LOGIC:
        assert set(labels) == TEMPLATE_PORTS
    for port in set(labels) - {"PC", "VBP", "VBN"}:
        assert labels[port] == {"Metal1"}


# ---- Template rules ----------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_body_rule(built, name):
    _, layouts = built
    layout = layouts[name]
    width = width_of(layout)
    band = round(template.BAND_BOTTOM * 1000)
    bodies = region(layout, "NWell") & db.Region(db.Box(-1000, -1000, width + 1000, band))
    assert bodies.count() == (0 if name in FILLERS else 1)
    for body in bodies.each():
        box = body.bbox()
        template.check_body(width / 1000, box.left / 1000, box.bottom / 1000, box.right / 1000)
        assert box.top == band


@pytest.mark.parametrize("name", LOGIC)
def test_activ_clear_of_sides(built, name):
    _, layouts = built
    layout = layouts[name]
    width = width_of(layout)
    devices = (region(layout, "Activ") - strips(width)).bbox()
    assert devices.left >= 620 and devices.right <= width - 620


@pytest.mark.parametrize("name", LOGIC)
def test_devices_follow_schematic(built, name):
    _, layouts = built
    assert drawn_devices(layouts[name]) == schematic_devices(name)


# ---- Fillers and tap ---------------------------------------------------------
@pytest.mark.parametrize("name", FILLERS)
def test_filler_empty(built, name):
    _, layouts = built
    layout = layouts[name]
    assert region(layout, "GatPoly").is_empty()
    assert (region(layout, "Activ") - strips(width_of(layout))).is_empty()


def test_tap_columns(built):
    _, layouts = built
    layout = layouts["merac_tap"]
    width = width_of(layout)
    assert region(layout, "GatPoly").is_empty()
    columns = sorted((db.Region(polygon) for polygon in
                      (region(layout, "Activ") - strips(width)).each()),
                     key=lambda column: column.bbox().bottom)
    assert len(columns) == 2
    ptap, ntap = columns
    psd, nwell = region(layout, "pSD"), region(layout, "NWell")
    assert (ptap - psd).is_empty()
    assert (ntap - nwell).is_empty() and (ntap & psd).is_empty()

    # Each column strapped to its own rail only
    metal, contacts = region(layout, "Metal1"), region(layout, "Cont")
    vss, vdd = rail(width, 0), rail(width, round(template.HEIGHT * 1000))
    for column, own, other in ((ptap, vss, vdd), (ntap, vdd, vss)):
        strap = metal.interacting(contacts & column)
        assert strap.count() == 1
        assert strap.interacting(own).count() == 1
        assert strap.interacting(other).is_empty()


# ---- Refusals ----------------------------------------------------------------
def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return primitives.Canvas(layout, layout.create_cell("TOP"))


OUTPUT_STAGE = dict(ln=0.13, wp=2.24, lp=0.13)


@pytest.mark.parametrize("name, values, message", [
    ("Inverter", dict(wn=0.74, **OUTPUT_STAGE, tie="vdd", fingers=2),
     "Inverter tie 'vdd' needs one finger, not 2"),
    ("TieStage", dict(wn=0.30, **OUTPUT_STAGE, diode="x"), "TieStage diode 'x' is not one of n, p"),
    ("WellTie", dict(width=1920), "WellTie of 1920 nm is an even number of sites"),
    ("WellTie", dict(width=960), "WellTie of 960 nm has no room for an n-tap column"),
    ("WellTie", dict(width=480), "WellTie of 480 nm has no room for an n-tap column"),
    ("WellTie", dict(width=1500), "width 1.5 um is not a whole number of 0.48 um sites"),
])
def test_primitive_refused(built, name, values, message):
    primitives.set_leaf_dir(built[0] / "leaves")
    with pytest.raises(MeracError, match=message):
        primitives.draw(name, canvas(), **values)


# The NMOS drain strap of a finger ends 410 nm above W, and a Via1 on the 750 nm
# lane reaches 145 nm. The strap holds it from W = 0.485 um, so 0.48 um is
# refused and 0.49 um is drawn.
def test_finger_drain_below_lane(built):
    primitives.set_leaf_dir(built[0] / "leaves")
    with pytest.raises(MeracError, match="drain strap from y 550 to 890 nm can't hold a Via1 "
                                         "at the lane y 750 nm"):
        primitives.draw("Inverter", canvas(), wn=0.48, **OUTPUT_STAGE, fingers=2)
    drawn = primitives.draw("Inverter", canvas(), wn=0.49, **OUTPUT_STAGE, fingers=2)
    assert len(drawn.devices) == 2


@pytest.mark.parametrize("cell, role", [("merac_inv_1", "n"), ("merac_buf_4", "out_p")])
def test_missing_role_stops_build(tmp_path, capsys, monkeypatch, cell, role):
    monkeypatch.delitem(STATIC[cell], role)
    assert build.main([cell, "--out", str(tmp_path)]) == 1
    assert f"{cell}: no size for {role} in the STATIC table" in capsys.readouterr().err
    assert not (tmp_path / "gds" / f"{cell}.gds").exists()
