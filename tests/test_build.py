# ------------------------------------------------------------------------------
# test_build.py : cell build command, outputs and repeatability
# ------------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import pytest

from merac import build, primitives, template
from merac.cells import scal
from merac.cells.sizes import SCAL
from merac.tech import LAYERS, MeracError

ROOT = Path(__file__).resolve().parents[1]

CELLS = ("scal_inv_p", "scal_inv_n", "scal_xnor2_p")
LABELS = {"A", "A_N", "Y", "Y_N", "PC", "VBP", "VBN", "VDD", "VSS"}
CELL_LABELS = {"scal_xnor2_p": LABELS | {"B", "B_N"}}

# Devices of each role in one gate, and (PMOS, NMOS) of each cell
ROLES = {"pair": 2, "switch": 2, "function": 2, "source": 1, "guard": 2, "restore": 2,
         "release": 2, "reset": 1}
CELL_ROLES = {"scal_xnor2_p": dict(ROLES, function=6, guard=8)}
TYPES = {"scal_inv_p": (7, 7), "scal_inv_n": (7, 7), "scal_xnor2_p": (11, 13)}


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
    assert labels == CELL_LABELS.get(name, LABELS)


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
                    for role, count in CELL_ROLES.get(name, ROLES).items()
                    for w, l in [SCAL[name][role]] * count)
    assert drawn == stated


# ---- Refused runs ------------------------------------------------------------
def test_unknown_cell(tmp_path, capsys):
    assert build.main(["scal_nand_p", "--out", str(tmp_path)]) == 1
    assert "unknown cell 'scal_nand_p'" in capsys.readouterr().err


def test_stack_sizes_differ():
    sizes = dict(SCAL["scal_inv_p"], restore=(0.30, 0.13))
    with pytest.raises(MeracError, match="guard .* and restore .* differ"):
        scal.scal_gate("scal_inv_p", "p", sizes)


def test_shared_diffusion_widths_differ():
    sizes = dict(SCAL["scal_inv_p"], function=(0.30, 0.13))
    with pytest.raises(MeracError, match="switch width 0.15 um and function width 0.3 um differ"):
        scal.scal_gate("scal_inv_p", "p", sizes)


def test_parallel_tree_too_wide(tmp_path, capsys, monkeypatch):
    sizes = dict(SCAL["scal_xnor2_p"], function=(0.92, 0.13), switch=(0.92, 0.13))
    monkeypatch.setitem(scal.SCAL, "scal_xnor2_p", sizes)
    assert build.main(["scal_xnor2_p", "--out", str(tmp_path)]) == 1
    assert "widest is 0.91 um" in capsys.readouterr().err


@pytest.mark.parametrize("width, refused", [(1.01, False), (1.02, True)])
def test_parallel_switch_below_body(leaf_dir, width, refused):
    primitives.set_leaf_dir(leaf_dir)
    sizes = dict(SCAL["scal_xnor2_p"], switch=(width, 0.13))
    if refused:
        with pytest.raises(MeracError, match="below the NWell body"):
            scal.parallel_gate("scal_xnor2_p", "p", sizes, scal.XNOR2)
    else:
        assert scal.parallel_gate("scal_xnor2_p", "p", sizes, scal.XNOR2).top_cell() is not None


@pytest.mark.parametrize("width, refused", [(0.68, False), (0.69, True)])
def test_release_row_below_body(leaf_dir, width, refused):
    primitives.set_leaf_dir(leaf_dir)
    sizes = dict(SCAL["scal_xnor2_p"], release=(width, 0.13))
    if refused:
        with pytest.raises(MeracError, match="release row comes closer than 310 nm"):
            scal.parallel_gate("scal_xnor2_p", "p", sizes, scal.XNOR2)
    else:
        assert scal.parallel_gate("scal_xnor2_p", "p", sizes, scal.XNOR2).top_cell() is not None


@pytest.mark.parametrize("least, refused", [(395, False), (400, True)])
def test_xp_drop_width(leaf_dir, monkeypatch, least, refused):
    # The drop between the bias pad and the m1 landing is 395 nm wide, because
    # the tree stands clear of the reset's PC pad and of the release gate
    primitives.set_leaf_dir(leaf_dir)
    monkeypatch.setattr(primitives, "M1_MIN_WIDTH", least)
    if refused:
        with pytest.raises(MeracError, match="XP drop from the source tail is 395 nm wide"):
            scal.scal_xnor2_p()
    else:
        assert scal.scal_xnor2_p().top_cell() is not None


def test_wrong_kit(tmp_path, capsys):
    assert build.main(["--kit", "nokit", "--out", str(tmp_path)]) == 1
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


# ---- Tap ring ----------------------------------------------------------------
@pytest.mark.parametrize("name, rail_y", [("scal_inv_p", 5880), ("scal_inv_n", 0)])
def test_ring_strapped_to_rail(builds, name, rail_y):
    _, folders = builds
    layout = db.Layout()
    layout.read(str(outputs(folders[0], name)[0]))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS[layer]))).merged()

    rings = [p for p in region("Activ").each() if p.holes() > 0]
    assert len(rings) == 1
    ring_contacts = region("Cont").interacting(db.Region(rings[0]))
    rail = [p for p in region("Metal1").each() if p.bbox().contains(db.Point(10, rail_y))]
    assert len(rail) == 1
    assert ring_contacts.interacting(db.Region(rail[0])).count() >= 1


# ---- Gate nets against the schematic -----------------------------------------
def cdl_gates(name):
    """(device type, gate net) of every transistor in the cell's CDL, inner nets unnamed."""
    found, ports = [], set()
    for line in (ROOT / "cells" / f"{name}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            ports = set(words[2:])
        elif words and words[0][0] == "M":
            found.append((words[5], words[2] if words[2] in ports else ""))
    return sorted(found)


def connectivity(path):
    """Nets of a flat layout through GatPoly up to Metal2, named by the pin labels."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    conductors = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name)
                  for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
    labels = {name: l2n.make_text_layer(layout.layer(*LAYERS[name + ".text"]), name + ".text")
              for name in ("Metal1", "Metal2")}
    for layer in conductors.values():
        l2n.connect(layer)
    chain = list(conductors.values())
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    for name, layer in labels.items():
        l2n.connect(conductors[name], layer)
    l2n.extract_netlist()
    return layout, top, l2n, conductors


def layout_gates(path):
    """(device type, gate net) of every gate in a flat layout, nets named by the pin labels."""
    layout, top, l2n, conductors = connectivity(path)

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS[name]))).merged()

    gate_regions = (region("Activ") & region("GatPoly")).merged()
    pmos = region("pSD") & region("NWell")
    found = []
    for gate in gate_regions.each():
        point = gate.bbox().center()
        net = l2n.probe_net(conductors["GatPoly"], db.DPoint(point.x / 1000, point.y / 1000))
        kind = "sg13_lv_pmos" if pmos.interacting(db.Region(gate)).count() else "sg13_lv_nmos"
        found.append((kind, net.name if net is not None else None))
    return sorted(found, key=lambda item: (item[0], item[1] or ""))


def test_xnor_gate_nets(builds):
    # Every input, output and control net drives the devices the schematic gives it
    _, folders = builds
    assert layout_gates(outputs(folders[0], "scal_xnor2_p")[0]) == cdl_gates("scal_xnor2_p")


@pytest.mark.parametrize("name", ["scal_inv_p", "scal_inv_n"])
def test_inverter_gate_nets(builds, name):
    _, folders = builds
    assert layout_gates(outputs(folders[0], name)[0]) == cdl_gates(name)



# ---- Outputs beside the bias tracks ------------------------------------------
def beside_tracks(path, reach=250):
    """Length in nm of each output's Metal2 within reach of the VBN and VBP tracks."""
    layout, top, l2n, conductors = connectivity(path)
    width = top.bbox().width()
    labels = {}
    for shape in top.shapes(layout.find_layer(*LAYERS["Metal2.text"])).each():
        labels[shape.text.string] = shape.text.trans.disp
    found = {}
    for port in ("Y", "Y_N"):
        point = labels[port]
        net = l2n.probe_net(conductors["Metal2"], db.DPoint(point.x / 1000, point.y / 1000))
        metal = l2n.shapes_of_net(net, conductors["Metal2"], True).merged()
        for track in ("VBN", "VBP"):
            centre, track_width = (round(value * 1000) for value in template.M2_TRACKS[track])
            band = db.Region(db.Box(-width, centre - track_width // 2 - reach,
                                    2 * width, centre + track_width // 2 + reach))
            found[port, track] = sum(piece.bbox().width() for piece in (metal & band).each())
    return found


def test_outputs_beside_tracks(builds):
    # The xnor outputs run beside VBN or VBP no further than the inverter's,
    # save one via landing where the Y_N strap is capped by an input exit.
    _, folders = builds
    xnor = beside_tracks(outputs(folders[0], "scal_xnor2_p")[0])
    inverter = beside_tracks(outputs(folders[0], "scal_inv_p")[0])
    landing = primitives.VIA1 + 2 * primitives.VIA1_M2_END
    for key, length in xnor.items():
        assert length <= inverter[key] + landing, key
