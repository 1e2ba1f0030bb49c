# ------------------------------------------------------------------------------
# layouts.py : built cell layouts shared by the cell tests
# ------------------------------------------------------------------------------
import klayout.db as db

from merac import build
from merac.tech import LAYERS


def build_cells(folder, cells):
    """Build cells into folder and read back their layouts."""
    assert build.main([*cells, "--out", str(folder)]) == 0
    layouts = {}
    for name in cells:
        layout = db.Layout()
        layout.read(str(folder / "gds" / f"{name}.gds"))
        layouts[name] = layout
    return folder, layouts


def region(layout, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def drawn_devices(layout):
    """(type, W nm, L nm) of every drawn gate, p where it lies in NWell and pSD."""
    gates = (region(layout, "Activ") & region(layout, "GatPoly")).merged()
    well = region(layout, "NWell") & region(layout, "pSD")
    return sorted(("p" if gate.inside(well) else "n", gate.bbox().height(), gate.bbox().width())
                  for gate in (db.Region(polygon) for polygon in gates.each()))
