# ------------------------------------------------------------------------------
# test_interface_cells.py : in_cmos2dr and out_dr2cmos layout tests
# ------------------------------------------------------------------------------
import re
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from layouts import build_cells, drawn_devices, region
from merac import build, primitives, template
from merac.cells import PORTS
from merac.cells.interface import well_bodies
from merac.cells.sizes import INTERFACE
from merac.tech import LAYERS, MeracError

CELLS = ("in_cmos2dr", "out_dr2cmos")
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_cells(tmp_path_factory.mktemp("interface"), CELLS)


def boundary(layout):
    return region(layout, "prBoundary").bbox()


def schematic_devices(name):
    """(type, W nm, L nm) of every device in the cell's CDL."""
    devices = []
    for line in (ROOT / "cells" / f"{name}.cdl").read_text().splitlines():
        found = re.match(r"^M\S+ .* (sg13_lv_[np]mos) .*w=([\d.]+)u l=([\d.]+)u", line)
        if found:
            kind, w, l = found.groups()
            devices.append((kind[8], round(float(w) * 1000), round(float(l) * 1000)))
    return sorted(devices)


# ---- Build and outline -------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_width_whole_sites(built, name):
    _, layouts = built
    box = boundary(layouts[name])
    assert box.height() == round(template.HEIGHT * 1000)
    assert box.width() % round(template.SITE_WIDTH * 1000) == 0
    assert template.site_count(box.width() / 1000) >= 1


@pytest.mark.parametrize("name", CELLS)
def test_lef_written(built, name):
    folder, _ = built
    text = (folder / "views" / "lef" / f"{name}.lef").read_text()
    assert f"MACRO {name}" in text
    for port in PORTS[name]:
        assert f"PIN {port}\n" in text


@pytest.mark.parametrize("name", CELLS)
def test_ports_labelled(built, name):
    _, layouts = built
    layout = layouts[name]
    top = layout.top_cell()
    assert layout.cells() == 1
    labels = {}
    for metal in ("Metal1", "Metal2"):
        pins = region(layout, metal + ".pin")
        for shape in top.shapes(layout.find_layer(*LAYERS[metal + ".text"])).each():
            x, y = shape.text_pos.x, shape.text_pos.y
            assert pins.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count(), \
                f"label {shape.text_string} lies off its pin"
            labels.setdefault(shape.text_string, set()).add(metal)
    assert set(labels) == set(PORTS[name])
    for port in set(PORTS[name]) - {"PC", "VBP", "VBN"}:
        assert "Metal1" in labels[port]


# ---- Template rules ----------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_body_rule(built, name):
    _, layouts = built
    layout = layouts[name]
    width = boundary(layout).width()
    band = round(template.BAND_BOTTOM * 1000)
    inset = round(template.BODY_INSET * 1000)
    bodies = region(layout, "NWell") & db.Region(db.Box(-1000, -1000, width + 1000, band))
    assert bodies.count() >= 1
    for body in bodies.each():
        box = body.bbox()
        template.check_body(width / 1000, box.left / 1000, box.bottom / 1000, box.right / 1000)
        assert box.left >= inset and box.right <= width - inset
        assert box.top == band


@pytest.mark.parametrize("name", CELLS)
def test_activ_clear_of_sides(built, name):
    _, layouts = built
    layout = layouts[name]
    width = boundary(layout).width()
    strips = db.Region()
    for y in (0, round(template.HEIGHT * 1000)):
        half = round(template.TAP_HALF * 1000)
        strips.insert(db.Box(0, y - half, width, y + half))
    devices = region(layout, "Activ") - strips
    assert devices.bbox().left >= 620 and devices.bbox().right <= width - 620


@pytest.mark.parametrize("name", CELLS)
def test_devices_follow_schematic(built, name):
    _, layouts = built
    assert drawn_devices(layouts[name]) == schematic_devices(name)


def test_latch_pair_guarded(built):
    _, layouts = built
    layout = layouts["out_dr2cmos"]
    activ = region(layout, "Activ")
    rings = [polygon for polygon in activ.each() if polygon.holes()]
    assert len(rings) == 1
    ring = db.Region(rings[0])
    assert (ring - region(layout, "pSD")).is_empty()

    # Dummy poly inside the ring, touching no diffusion
    inner = db.Region(rings[0].bbox()) - ring
    dummies = region(layout, "GatPoly").inside(inner).not_interacting(activ)
    assert dummies.count() == 2

    # Ring strapped on Metal1 to the VSS rail
    metal = region(layout, "Metal1")
    contacts = region(layout, "Cont") & ring
    strapped = metal.interacting(contacts)
    rail = db.Region(db.Box(0, -220, boundary(layout).width(), 220))
    assert strapped.interacting(rail).count() >= 1


# ---- Helpers -----------------------------------------------------------------
def device(left, bottom, right, top):
    return SimpleNamespace(activ=db.Box(left, bottom, right, top))


def test_well_bodies_bridged_either_order():
    low = [device(1000, 4000, 2000, 4500)]
    high = [device(4000, 4600, 5000, 5000)]
    expected = [(690, 3690, 3690), (3690, 4290, 5310)]
    assert well_bodies(low, high) == expected
    assert well_bodies(high, low) == expected


# ---- Refused sizes -----------------------------------------------------------
@pytest.mark.parametrize("cell, role, size, message", [
    ("in_cmos2dr", "first_n", (0.145, 0.13), "w = 0.145 um is outside the model range"),
    ("in_cmos2dr", "pass_p", (0.45, 10.005), "l = 10.005 um is outside the model range"),
    ("out_dr2cmos", "pair", (0.145, 0.13), "w = 0.145 um is outside the model range"),
    ("out_dr2cmos", "load", (0.15, 2.0), "load gates of L = 2.0 um are too long"),
])
def test_broken_size_stops_build(tmp_path, capsys, monkeypatch, cell, role, size, message):
    monkeypatch.setitem(INTERFACE[cell], role, size)
    assert build.main([cell, "--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "gds" / f"{cell}.gds").exists()


@pytest.mark.parametrize("values, message", [
    ({"drain": "top"}, "drain side 'top'"),
    ({"tie": "vbn"}, "tie 'vbn'"),
])
def test_inverter_refused(values, message):
    layout = db.Layout()
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    sizes = {"wn": 0.30, "ln": 0.13, "wp": 0.45, "lp": 0.13}
    with pytest.raises(MeracError, match=message):
        primitives.draw("Inverter", canvas, **sizes, **values)


def test_missing_role_stops_build(tmp_path, capsys, monkeypatch):
    monkeypatch.delitem(INTERFACE["out_dr2cmos"], "tail")
    assert build.main(["out_dr2cmos", "--out", str(tmp_path)]) == 1
    assert "no size for tail" in capsys.readouterr().err
