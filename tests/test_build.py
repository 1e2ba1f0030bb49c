# ------------------------------------------------------------------------------
# test_build.py : cell build command, outputs and repeatability
# ------------------------------------------------------------------------------
import klayout.db as db
import pytest

from merac import build
from merac.cells import scal
from merac.cells.sizes import SCAL
from merac.tech import LAYERS, MeracError

CELLS = ("scal_inv_p", "scal_inv_n")
LABELS = {"A", "A_N", "Y", "Y_N", "PC", "VBP", "VBN", "VDD", "VSS"}

# Devices of each role in one gate, and (PMOS, NMOS) of each cell
ROLES = {"pair": 2, "switch": 2, "function": 2, "source": 1, "guard": 2, "restore": 2}
TYPES = {"scal_inv_p": (7, 4), "scal_inv_n": (4, 7)}


def outputs(folder, name):
    return folder / "gds" / f"{name}.gds", folder / "views" / "lef" / f"{name}.lef"


# ---- Two builds --------------------------------------------------------------
@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    folders = [tmp_path_factory.mktemp(f"build{index}") for index in (1, 2)]
    codes = [build.main([*CELLS, "--out", str(folder)]) for folder in folders]
    return codes, folders


def test_return_code(builds):
    codes, _ = builds
    assert codes == [0, 0]


@pytest.mark.parametrize("name", CELLS)
def test_outputs(builds, name):
    _, folders = builds
    for folder in folders:
        for path in outputs(folder, name):
            assert path.is_file() and path.stat().st_size > 0, path


@pytest.mark.parametrize("name", CELLS)
def test_repeatable(builds, name):
    _, (first, second) = builds
    for one, other in zip(outputs(first, name), outputs(second, name)):
        assert one.read_bytes() == other.read_bytes(), one.name


@pytest.mark.parametrize("name", CELLS)
def test_flat_with_labels(builds, name):
    _, folders = builds
    layout = db.Layout()
    layout.read(str(outputs(folders[0], name)[0]))
    top = layout.top_cell()
    assert top.name == name
    assert layout.cells() == 1 and top.child_cells() == 0

    labels = set()
    for index in layout.layer_indexes():
        labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == LABELS


@pytest.mark.parametrize("name", CELLS)
def test_devices(builds, name):
    _, folders = builds
    layout = db.Layout()
    layout.read(str(outputs(folders[0], name)[0]))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS[layer]))).merged()

    gates = (region("Activ") & region("GatPoly")).merged()
    pmos = gates.inside(region("pSD") & region("NWell"))
    nmos = gates.outside(region("pSD")).outside(region("NWell"))
    assert (pmos.count(), nmos.count()) == TYPES[name]
    assert pmos.count() + nmos.count() == gates.count()

    drawn = sorted((p.bbox().height(), p.bbox().width()) for p in gates.each())
    stated = sorted((round(w * 1000), round(l * 1000))
                    for role, count in ROLES.items() for w, l in [SCAL[name][role]] * count)
    assert drawn == stated


# ---- Refused runs ------------------------------------------------------------
def test_unknown_cell(tmp_path, capsys):
    assert build.main(["scal_nand_p", "--out", str(tmp_path)]) == 1
    assert "unknown cell 'scal_nand_p'" in capsys.readouterr().err


def test_stack_sizes_differ():
    sizes = dict(SCAL["scal_inv_p"], restore=(0.30, 0.13))
    with pytest.raises(MeracError, match="guard .* and restore .* differ"):
        scal.scal_gate("scal_inv_p", "p", sizes)


def test_wrong_kit(tmp_path, capsys):
    assert build.main(["--kit", "nokit", "--out", str(tmp_path)]) == 1
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()
