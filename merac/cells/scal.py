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

SIDE_MARGIN = 620               # NWell body inset plus NW.c or NW.d, kept by every device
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
        drawn.devices = [device.moved(move) for device in drawn.devices]
        return drawn


def scal_gate(name, polarity, sizes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    frame = db.Trans() if polarity == "p" else db.Trans(db.Trans.M0, 0, nm(template.HEIGHT))
    placer = Placer(layout, top, frame)
    canvas = placer.canvas

    # Sizes
    pair_w, pair_l = sizes["pair"]
    switch_w, switch_l = sizes["switch"]
    function_w, function_l = sizes["function"]
    source_w, source_l = sizes["source"]
    stack_w, stack_l = sizes["guard"]
    if sizes["restore"] != sizes["guard"]:
        raise MeracError(f"{name}: guard {sizes['guard']} and restore {sizes['restore']} differ, "
                         f"but a restore stack is one diffusion of one size")
    stack_polarity = primitives.opposite(polarity)

    # Widths of the nested primitives
    def activ_width(w, l, gate="top"):
        return primitives.leaf_shape(primitives.device_leaf(polarity, w, l, gate)).activ.width()

    pair = placer.extent("SensePair", polarity=polarity, w=pair_w, l=pair_l, guarded=True)
    switch_activ = activ_width(switch_w, switch_l)
    function_activ = activ_width(function_w, function_l, "both")
    switch_gap = (pair.right - pair.left) + 2 * RING_CLEAR
    function_gap = 2 * switch_activ + switch_gap + 2 * ACTIV_SPACE

    # Main row, left to right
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

    # Restore stacks under the pair, the Y drain straight below the pair's Y drop
    stack = placer.extent("RestoreStack", polarity=stack_polarity, w=stack_w, l=stack_l)
    x_stack = pair.terminals["Y.drop"].left - stack.terminals["Y"].left
    stack = placer.place("RestoreStack", x_stack, polarity=stack_polarity, w=stack_w, l=stack_l)

    # Diffusion jumpers
    primitives.jumper(canvas, function.terminals["n1"], switch.terminals["n1"])
    primitives.jumper(canvas, switch.terminals["Y"], pair.terminals["Y"])
    primitives.jumper(canvas, pair.terminals["Y_N"], switch.terminals["Y_N"])
    primitives.jumper(canvas, switch.terminals["n2"], function.terminals["n2"])
    primitives.jumper(canvas, function.terminals["tail_right"], source.terminals["tail"])

    # Tail node lane above the bias track
    # The right riser reaches back to the function strap, because the source
    # strap sits higher and the jumper alone would leave a neck under M1.a.
    reach = primitives.VIA1 // 2 + primitives.VIA1_M1_END
    lane_y = primitives.TAIL_LANE_Y
    tail_left = primitives.bar_riser(canvas, function.devices[0], "left", lane_y + reach)
    centre = (function.devices[1].pad.right + source.devices[0].pad.left) // 10 * 5
    half = primitives.M1_WIDTH // 2
    tail_right = function.terminals["tail_right"]
    bottom = min(tail_right.bottom, source.terminals["tail"].bottom)
    canvas.box("Metal1", min(centre - half, tail_right.right), bottom, centre + half, lane_y + reach)
    for x in (tail_left.center().x, centre):
        canvas.via1(x, lane_y)
    canvas.lane(lane_y, tail_left.center().x, centre)

    # Outputs down to the restore stacks
    jog_y = primitives.STACK_JOG_Y
    for upper, lower in ((pair.terminals["Y.drop"], stack.terminals["Y"]),
                         (pair.terminals["Y_N.low"], stack.terminals["Y_N.gate"]),
                         (pair.terminals["Y.low"], stack.terminals["Y.gate"]),
                         (pair.terminals["Y_N.drop"], stack.terminals["Y_N"])):
        primitives.dogleg(canvas, upper, lower, jog_y)

    # Inputs along the rail side to the guard gates
    for upper, lower in ((function.terminals["A.low"], stack.terminals["A.gate"]),
                         (function.terminals["A_N.low"], stack.terminals["A_N.gate"])):
        primitives.dogleg(canvas, upper, lower, lower.bottom, lower.height())

    # Implant groups outside the ring
    if polarity == "p":
        primitives.psd_group(canvas, function.devices[:1] + switch.devices[:1])
        primitives.psd_group(canvas, switch.devices[1:] + function.devices[1:] + source.devices)

    top.insert(db.CellInstArray(placer.wiring.cell_index(), frame))

    # Cell width
    right = max(source.right + primitives.M1_SPACE // 2,
                source.devices[0].activ.right + SIDE_MARGIN,
                stack.devices[-1].activ.right + SIDE_MARGIN)
    site = nm(template.SITE_WIDTH)
    width = -(-right // site) * site

    # NWell body: under the main row of a P gate and clear of its NMOS stacks,
    # or around the PMOS stacks of an N gate
    stack_activ = db.Box()
    for device in stack.devices:
        stack_activ += device.activ.transformed(frame)
    if polarity == "p":
        bodies = [(nm(template.BODY_INSET), stack_activ.top + primitives.NW_SPACE,
                   width - nm(template.BODY_INSET))]
    else:
        body = stack_activ.enlarged(primitives.NW_ENCLOSURE, primitives.NW_ENCLOSURE)
        bodies = [(body.left, body.bottom, body.right)]

    # Template
    for layer, left, bottom, right_edge, top_edge in template.shapes(
            width / 1000, [tuple(value / 1000 for value in body) for body in bodies]):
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
