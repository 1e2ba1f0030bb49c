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


def activ_area(layout, cell):
    index = layout.find_layer(*LAYERS["Activ"])
    return db.Region(cell.begin_shapes_rec(index)).merged().area()


def nm(*values):
    return tuple(primitives.nm(value) for value in values)


def boxes(layer, body="band"):
    return [nm(*shape[1:]) for shape in template.shapes(WIDTH, body) if shape[0] == layer]


# ---- Template ----------------------------------------------------------------
@pytest.mark.parametrize("width, sites", [(0.48, 1), (9.6, 20)])
def test_site_count(width, sites):
    assert template.site_count(width) == sites


@pytest.mark.parametrize("width", [1.0, 0])
def test_site_count_refused(width):
    with pytest.raises(MeracError, match="not a whole number"):
        template.site_count(width)


def test_unknown_body():
    with pytest.raises(MeracError, match="not band or tall"):
        template.shapes(WIDTH, "split")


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
    band = [box for box in boxes("NWell", "band") if box[0] < 0]
    tall = [box for box in boxes("NWell", "tall") if box[0] < 0]
    assert len(band) == len(tall) == 1
    assert band[0][1] == tall[0][1] == primitives.nm(template.BAND_BOTTOM)
    assert len(boxes("NWell", "tall")) == 2


# ---- Parameter checks --------------------------------------------------------
def test_unknown_parameter():
    with pytest.raises(MeracError, match="unknown parameter bogus"):
        primitives.check_parameters("SensePair", {"bogus": 1})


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


# ---- PCell variants ----------------------------------------------------------
@pytest.mark.parametrize("name", ["SensePair", "EvalTree", "CurrentSource", "SwitchPair"])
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


# KLayout catches an exception raised inside produce_impl and keeps an empty
# variant, so create() must raise before it gets there
def test_create_bad_value(layout):
    with pytest.raises(MeracError):
        primitives.create(layout, "SensePair", polarity="x")
