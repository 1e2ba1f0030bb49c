# ------------------------------------------------------------------------------
# placement.py : primitive placement on the row template
# ------------------------------------------------------------------------------
import klayout.db as db

from merac import primitives, template
from merac.primitives import M1_SPACE, M1_WIDTH, Canvas, nm
from merac.tech import LAYERS, MeracError

# Ports of the template, which every cell carries
TEMPLATE_PORTS = {
    "PC":  "INPUT",
    "VBP": "INPUT",
    "VBN": "INPUT",
    "VDD": "INOUT",
    "VSS": "INOUT",
}

SIDE_MARGIN = 620               # NWell body inset plus NW.c or NW.d, kept by every device
RING_CLEAR = 250                # input Activ to the outer edge of the pair's tap ring
EDGE_METAL = 90                 # half of M1.b and Gat.b, so neighbours may come as close

# Least spaces between two neighbouring primitives, per layer
SPACES = {
    "Activ":   210,
    "GatPoly": 180,
    "Cont":    180,
    "Metal1":  M1_SPACE,
    "Via1":    220,
    "Metal2":  210,
}


def finish(layout, top, ports):
    """Pin shapes and labels of (port, layer, box), then one flat cell."""
    for port, layer, box in ports:
        top.shapes(layout.layer(*LAYERS[layer + ".pin"])).insert(box)
        top.shapes(layout.layer(*LAYERS[layer + ".text"])).insert(
            db.Text(port, db.Trans(box.center().x, box.center().y)))

    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0:
            layout.delete_cell_rec(cell.cell_index())
    return layout


# ---- Placement ---------------------------------------------------------------
class Cell:
    """One cell placed from primitives: variants, free wiring and the template."""

    def __init__(self, name, spaces=None):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.wiring = self.layout.create_cell(name + "_wiring")
        self.canvas = Canvas(self.layout, self.wiring)
        self.shapes = []
        self.spaces = dict(SPACES, **(spaces or {}))

    def sketch(self, name, frame=db.Trans(), **values):
        """Drawn terminals and shapes of a primitive at x = 0, without placing it."""
        scratch = db.Layout()
        scratch.dbu = self.layout.dbu
        cell = scratch.create_cell(name)
        drawn = primitives.draw(name, Canvas(scratch, cell), **values)
        regions = {}
        for layer in self.spaces:
            index = scratch.find_layer(*LAYERS[layer])
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            regions[layer] = region.merged().transformed(frame)
        return drawn, regions

    def offset(self, regions, start):
        """Least x offset from start at which a sketch keeps every space to the placed shapes."""
        x = start
        while x < start + 20000:
            move = db.Trans(x, 0)
            if all((placed[layer].sized(space - 1) & regions[layer].transformed(move)).is_empty()
                   for placed in self.shapes for layer, space in self.spaces.items()):
                return x
            x += 5
        raise MeracError(f"{self.top.name}: no legal place found for a primitive")

    def place(self, name, x=None, frame=db.Trans(), **values):
        """Place a primitive at x, or packed to the right of the last one placed."""
        drawn, regions = self.sketch(name, frame, **values)
        if x is None:
            left = min(region.bbox().left for region in regions.values() if not region.is_empty())
            x = self.offset(regions, self.shapes[-1]["Activ"].bbox().left - left)
        cell = primitives.create(self.layout, name, **values)
        move = db.Trans(x, 0) * frame
        self.top.insert(db.CellInstArray(cell.cell_index(), move))
        self.shapes.append({layer: region.transformed(db.Trans(x, 0))
                            for layer, region in regions.items()})
        box = db.Box(drawn.left, 0, drawn.right, 0).transformed(move)
        drawn.left, drawn.right = box.left, box.right
        drawn.terminals = {key: value.transformed(move) for key, value in drawn.terminals.items()}
        drawn.devices = [device.moved(move) for device in drawn.devices]
        return drawn

    def box(self, layer, box):
        self.canvas.box(layer, box.left, box.bottom, box.right, box.top)

    def link(self, y, left, right):
        """Metal1 line at centre y from one vertical strap across to another."""
        box = db.Box(min(left.left, right.left), y - M1_WIDTH // 2,
                     max(left.right, right.right), y + M1_WIDTH // 2)
        self.box("Metal1", box)
        return box

    def finish(self, right, bodies, ports):
        """Template, pins and labels on a width of whole sites; flattens the cell."""
        self.top.insert(db.CellInstArray(self.wiring.cell_index(), db.Trans()))
        site = nm(template.SITE_WIDTH)
        width = -(-right // site) * site

        for layer, left, bottom, right_edge, top_edge in template.shapes(
                width / 1000, [tuple(value / 1000 for value in body) for body in bodies]):
            self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
                db.Box(nm(left), nm(bottom), nm(right_edge), nm(top_edge)))

        pins = [(port, layer, db.Box(nm(left), nm(bottom), nm(right_edge), nm(top_edge)))
                for port, layer, left, bottom, right_edge, top_edge in template.pins(width / 1000)]
        pins += [(port, "Metal1", box) for port, box in ports]
        return finish(self.layout, self.top, pins)


def well_bodies(*groups):
    """One NWell body per PMOS group, each bridged to the next so the well stays whole."""
    bodies = []
    for devices in groups:
        box = db.Box()
        for device in devices:
            box += device.activ
        bodies.append([box.left - primitives.NW_ENCLOSURE, box.bottom - primitives.NW_ENCLOSURE,
                       box.right + primitives.NW_ENCLOSURE])
    bodies.sort()
    for body, following in zip(bodies, bodies[1:]):
        body[2] = max(body[2], following[0])
    return [tuple(body) for body in bodies]


def cell_right(drawn, devices):
    return max(max(part.right for part in drawn) + EDGE_METAL,
               max(device.activ.right for device in devices) + SIDE_MARGIN)
