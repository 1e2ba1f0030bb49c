# ------------------------------------------------------------------------------
# scal.py : SCAL P and N gates on the row template
# ------------------------------------------------------------------------------
import klayout.db as db

from merac import primitives, template
from merac.cells.sizes import SCAL
from merac.primitives import ACTIV_SPACE, Canvas, nm
from merac.tech import MeracError

PORTS = {
    "A":   "INPUT",
    "A_N": "INPUT",
    "Y":   "OUTPUT",
    "Y_N": "OUTPUT",
    "PC":  "INPUT",
    "VBP": "INPUT",
    "VBN": "INPUT",
    "VDD": "INOUT",
    "VSS": "INOUT",
}

SIDE_MARGIN = 620               # NWell body inset plus NW.c, kept in both polarities
RING_CLEAR = 250                # switch Activ to the outer edge of the pair's tap ring


class Placer:
    """Places primitive PCells in the P frame and keeps their terminals."""

    def __init__(self, layout, top, frame):
        self.layout = layout
        self.top = top
        self.frame = frame
        self.wiring = layout.create_cell(top.name + "_wiring")
        self.canvas = Canvas(layout, self.wiring)

    def extent(self, name, **values):
        scratch = db.Layout()
        scratch.dbu = self.layout.dbu
        return primitives.draw(name, Canvas(scratch, scratch.create_cell(name)), **values)

    def place(self, name, x, **values):
        drawn = self.extent(name, **values)
        cell = primitives.create(self.layout, name, **values)
        self.top.insert(db.CellInstArray(cell.cell_index(), self.frame * db.Trans(x, 0)))
        move = db.Trans(x, 0)
        drawn.left += x
        drawn.right += x
        drawn.terminals = {key: box.transformed(move) for key, box in drawn.terminals.items()}
        for device in drawn.devices:
            device.activ = device.activ.transformed(move)
            device.bars = [bar.transformed(move) for bar in device.bars]
            device.pad = device.pad.transformed(move)
            device.poly = device.poly.transformed(move)
        return drawn


def scal_gate(name, polarity, sizes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    frame = db.Trans() if polarity == "p" else db.Trans(db.Trans.M0, 0, nm(template.HEIGHT))
    placer = Placer(layout, top, frame)
    canvas = placer.canvas

    # Widths of the nested primitives
    pair_w, pair_l = sizes["pair"]
    switch_w, switch_l = sizes["switch"]
    function_w, function_l = sizes["function"]
    source_w, source_l = sizes["source"]
    pair = placer.extent("SensePair", polarity=polarity, w=pair_w, l=pair_l, guarded=True)
    switch_activ = primitives.leaf_shape(primitives.device_leaf(polarity, switch_w, switch_l)).activ.width()
    function_activ = primitives.leaf_shape(
        primitives.device_leaf(polarity, function_w, function_l)).activ.width()
    switch_gap = (pair.right - pair.left) + 2 * RING_CLEAR
    function_gap = 2 * switch_activ + switch_gap + 2 * ACTIV_SPACE

    # Placement, left to right
    x_function = SIDE_MARGIN
    x_switch = x_function + function_activ + ACTIV_SPACE
    x_pair = x_switch + switch_activ + RING_CLEAR - pair.left
    function = placer.place("EvalTree", x_function, polarity=polarity, function="inv",
                            w=function_w, l=function_l, gap=function_gap)
    switch = placer.place("SwitchPair", x_switch, polarity=polarity, w=switch_w, l=switch_l,
                          gap=switch_gap)
    pair = placer.place("SensePair", x_pair, polarity=polarity, w=pair_w, l=pair_l, guarded=True)
    x_source = function.right + ACTIV_SPACE
    source = placer.place("CurrentSource", x_source, polarity=polarity, w=source_w, l=source_l)

    # Diffusion jumpers
    primitives.jumper(canvas, function.terminals["n1"], switch.terminals["n1"])
    primitives.jumper(canvas, switch.terminals["Y"], pair.terminals["Y"])
    primitives.jumper(canvas, pair.terminals["Y_N"], switch.terminals["Y_N"])
    primitives.jumper(canvas, switch.terminals["n2"], function.terminals["n2"])
    tail = primitives.jumper(canvas, function.terminals["tail_right"], source.terminals["tail"])

    # Tail node lane
    lane_y = primitives.TAIL_LANE_Y
    primitives.bar_drop(canvas, function.terminals["tail_left"], lane_y)
    primitives.bar_drop(canvas, tail, lane_y)
    canvas.lane(lane_y, function.terminals["tail_left"].center().x, tail.center().x)

    # Implant groups outside the ring
    if polarity == "p":
        primitives.psd_group(canvas, function.devices[:1] + switch.devices[:1])
        primitives.psd_group(canvas, switch.devices[1:] + function.devices[1:] + source.devices)

    top.insert(db.CellInstArray(placer.wiring.cell_index(), frame))

    # Cell width
    right = max(source.right + primitives.M1_SPACE // 2,
                source.devices[0].activ.right + SIDE_MARGIN)
    site = nm(template.SITE_WIDTH)
    width = -(-right // site) * site

    # Template
    for layer, left, bottom, right_edge, top_edge in template.shapes(
            width / 1000, "tall" if polarity == "p" else "band"):
        top.shapes(layout.layer(*primitives.LAYERS[layer])).insert(
            db.Box(nm(left), nm(bottom), nm(right_edge), nm(top_edge)))

    # Pins
    ports = [(port, layer, db.Box(nm(left), nm(bottom), nm(right_edge), nm(top_edge)))
             for port, layer, left, bottom, right_edge, top_edge in template.pins(width / 1000)]
    for port, key, owner in (("A", "A.pin", function), ("A_N", "A_N.pin", function),
                             ("Y", "Y.pin", pair), ("Y_N", "Y_N.pin", pair)):
        ports.append((port, "Metal1", owner.terminals[key].transformed(frame)))

    # The cross-coupling lanes are pins too, because the PC track leaves no room
    # for a router's own Metal2 stub on the output straps below them.
    for port in ("Y", "Y_N"):
        ports.append((port, "Metal2", pair.terminals[port + ".lane"].transformed(frame)))
    for port, layer, box in ports:
        top.shapes(layout.layer(*primitives.LAYERS[layer + ".pin"])).insert(box)
        top.shapes(layout.layer(*primitives.LAYERS[layer + ".text"])).insert(
            db.Text(port, db.Trans(box.center().x, box.center().y)))

    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0:
            layout.delete_cell_rec(cell.cell_index())
    return layout


def scal_inv_p():
    return scal_gate("scal_inv_p", "p", SCAL["scal_inv_p"])


def scal_inv_n():
    return scal_gate("scal_inv_n", "n", SCAL["scal_inv_n"])
