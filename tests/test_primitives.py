# ------------------------------------------------------------------------------
# test_primitives.py : row template and primitive PCell tests
# ------------------------------------------------------------------------------
import klayout.db as db
import pytest

from merac import primitives, template
from merac.tech import LAYERS, MeracError

WIDTH = 0.96


@pytest.fixture
def layout(leaf_dir):
    primitives.set_leaf_dir(leaf_dir)
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def activ_area(layout, cell):
    return region(layout, cell, "Activ").area()


def gates(layout, cell):
    return (region(layout, cell, "Activ") & region(layout, cell, "GatPoly")).merged()


def nm(*values):
    return tuple(primitives.nm(value) for value in values)


def boxes(layer, bodies=()):
    return [nm(*shape[1:]) for shape in template.shapes(WIDTH, bodies) if shape[0] == layer]


# ---- Template ----------------------------------------------------------------
@pytest.mark.parametrize("width, sites", [(0.48, 1), (9.6, 20)])
def test_site_count(width, sites):
    assert template.site_count(width) == sites


@pytest.mark.parametrize("width", [1.0, 0])
def test_site_count_refused(width):
    with pytest.raises(MeracError, match="not a whole number"):
        template.site_count(width)


@pytest.mark.parametrize("body, message", [
    ((0.30, 1.0, 0.65), "closer than 0.31 um to a side edge"),
    ((0.31, 1.0, 0.66), "closer than 0.31 um to a side edge"),
    ((0.31, 0.6, 0.65), "bottom y 0.6 um is not between"),
    ((0.31, 5.04, 0.65), "bottom y 5.04 um is not between"),
])
def test_body_refused(body, message):
    with pytest.raises(MeracError, match=message):
        template.shapes(WIDTH, [body])


def test_template_shapes():
    half = template.RAIL_WIDTH / 2
    rails = [nm(0, y - half, WIDTH, y + half) for y in (template.VSS_Y, template.VDD_Y)]
    tracks = [nm(0, centre - width / 2, WIDTH, centre + width / 2)
              for centre, width in template.M2_TRACKS.values()]

    assert template.HEIGHT == pytest.approx(5.88)
    assert boxes("Metal1") == rails
    assert len(tracks) == 3
    assert boxes("Metal2") == tracks
    assert boxes("prBoundary") == [nm(0, 0, WIDTH, template.HEIGHT)]


def test_band_bottom():
    body = (template.BODY_INSET, 1.21, WIDTH - template.BODY_INSET)
    band = [box for box in boxes("NWell") if box[0] < 0]
    with_body = [box for box in boxes("NWell", [body]) if box[0] < 0]
    assert len(band) == len(with_body) == 1
    assert band[0][1] == with_body[0][1] == primitives.nm(template.BAND_BOTTOM)
    assert boxes("NWell", [body])[1] == nm(*body[:3], template.BAND_BOTTOM)


# ---- Parameter checks --------------------------------------------------------
@pytest.mark.parametrize("name", ["SensePair", "RestoreStack"])
def test_unknown_parameter(name):
    with pytest.raises(MeracError, match="unknown parameter bogus"):
        primitives.check_parameters(name, {"bogus": 1})


def test_restore_stack_parameters():
    assert list(primitives.PRIMITIVES["RestoreStack"][0]) == ["polarity", "w", "l"]
    primitives.check_parameters("RestoreStack", {"polarity": "p", "w": 0.15, "l": 0.13})
    with pytest.raises(MeracError, match="unknown parameter gap"):
        primitives.check_parameters("RestoreStack", {"gap": 210})


def test_unknown_primitive():
    with pytest.raises(MeracError, match="unknown primitive 'Mirror'"):
        primitives.check_parameters("Mirror", {})


def test_unknown_function(layout):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    with pytest.raises(MeracError, match="function 'nand2'"):
        primitives.draw_eval_tree(canvas, "p", "nand2", 0.5, 0.13, primitives.ACTIV_SPACE)


def test_bad_polarity():
    with pytest.raises(MeracError, match="polarity 'x'"):
        primitives.device_leaf("x", 0.5, 0.13)
    with pytest.raises(MeracError, match="polarity 'x'"):
        primitives.opposite("x")


# ---- PCell variants ----------------------------------------------------------
@pytest.mark.parametrize("name", ["SensePair", "EvalTree", "CurrentSource", "SwitchPair",
                                  "RestoreStack"])
@pytest.mark.parametrize("polarity", ["p", "n"])
def test_create(layout, name, polarity):
    cell = primitives.create(layout, name, polarity=polarity)
    assert cell.is_proxy()
    assert cell.name.startswith(name)
    assert cell.bbox().width() > 0 and cell.bbox().height() > 0
    assert activ_area(layout, cell) > 0


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_guard_ring(layout, polarity):
    guarded = primitives.create(layout, "SensePair", polarity=polarity, guarded=True)
    bare = primitives.create(layout, "SensePair", polarity=polarity, guarded=False)
    assert activ_area(layout, guarded) > activ_area(layout, bare)


# ---- Restore stack -----------------------------------------------------------
@pytest.mark.parametrize("polarity", ["p", "n"])
def test_restore_stack_devices(layout, polarity):
    cell = primitives.create(layout, "RestoreStack", polarity=polarity, w=0.5, l=0.13)
    channels = sorted((p.bbox().width(), p.bbox().height()) for p in gates(layout, cell).each())
    assert channels == [(130, 500)] * 4


@pytest.mark.parametrize("polarity, well", [("p", True), ("n", False)])
def test_restore_stack_well(layout, polarity, well):
    cell = primitives.create(layout, "RestoreStack", polarity=polarity, w=0.5, l=0.13)
    activ = region(layout, cell, "Activ")
    assert (activ - region(layout, cell, "NWell")).is_empty() == well
    assert (activ - region(layout, cell, "pSD")).is_empty() == well


def test_restore_stack_terminals(layout):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    drawn = primitives.draw_restore_stack(canvas, "n", 0.5, 0.13)
    activ = region(layout, canvas.cell, "Activ")
    assert activ.count() == 1
    terminals = drawn.terminals
    for name in ("A.gate", "A_N.gate"):
        assert terminals[name].top < activ.bbox().bottom
    for name in ("Y.gate", "Y_N.gate"):
        assert terminals[name].bottom > activ.bbox().top
    names = ("Y", "A.gate", "Y_N.gate", "Y.gate", "A_N.gate", "Y_N")
    order = [terminals[name].center().x for name in names]
    assert order == sorted(order)

    # One shared source strap reaches the rail
    metal = region(layout, canvas.cell, "Metal1")
    assert metal.bbox().bottom == 0
    assert len([p for p in metal.each() if p.bbox().bottom == 0]) == 1


# KLayout catches an exception raised inside produce_impl and keeps an empty
# variant, so create() must raise before it gets there
@pytest.mark.parametrize("name", ["SensePair", "RestoreStack"])
def test_create_bad_value(layout, name):
    with pytest.raises(MeracError, match="polarity 'x'"):
        primitives.create(layout, name, polarity="x")
