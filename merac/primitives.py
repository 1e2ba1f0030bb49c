# ------------------------------------------------------------------------------
# primitives.py : MERAC primitive PCells placed from Magic leaves
# ------------------------------------------------------------------------------
# Every primitive is drawn in the P frame: gate contacts on top, centred on the
# PC track, with the devices hanging below it. An N gate is the same drawing
# mirrored about the PC track, so the current source lands on VBN and the
# rail strap on VSS. The restore stacks sit next to the rail at y = 0 and tie
# to it, and the mirror turns that rail into VDD.

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from merac import template
from merac.leaves import Leaf, build_leaves
from merac.tech import LAYERS, MeracError

LIBRARY_NAME = "MERAC"


def nm(value):
    return int(round(value * 1000))


# ---- Frame -------------------------------------------------------------------
PAD_Y = nm(template.M2_TRACKS["PC"][0])
SOURCE_BIAS_Y = nm(template.M2_TRACKS["VBP"][0])
RAIL_Y = nm(template.HEIGHT)
CROSS_LANE_Y = (3480, 3890)
TAIL_LANE_Y = 5030
STACK_ACTIV_Y = 740             # guard pads one M1.e above the rail
STACK_JOG_Y = 1340              # one M1.b above the grown inner stack nodes
PIN_TOP_Y = 4300

# ---- Rules used in placement (SG13G2 Layout Rules) ---------------------------
M1_WIDTH = 260
M1_SPACE = 180
M1_WIDE_SPACE = 220
M1_WIDE = 300
M2_WIDTH = 200
VIA1 = 190
VIA1_M1_ENCLOSURE = 10
VIA1_M1_END = 50
M1_AREA_SIDE = 350
VIA1_M2_END = 50
CONT = 160
CONT_ACTIV_ENCLOSURE = 70
ACTIV_SPACE = 210
POLY_WIDTH = 130
POLY_ACTIV_SPACE = 70
POLY_ENDCAP = 180
DUMMY_ENDCAP = 200              # Gat.e area on a 0.15 um pair
PSD_ENCLOSURE_X = 180
PSD_ENCLOSURE_Y = 300
PSD_NTAP_SPACE = 30
PSD_TIE_ENCLOSURE = 30
RING_WIDTH = 300
RING_INSET = 330
NW_ENCLOSURE = 310
NW_SPACE = 310


# ---- Leaf geometry -----------------------------------------------------------
class LeafShape:
    def __init__(self, leaf, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cell()
        activ = self._region("Activ")
        metal = self._region("Metal1")
        poly = self._region("GatPoly")
        if activ.count() != 1:
            raise MeracError(f"{path}: expected one Activ shape, found {activ.count()}")
        self.activ = activ.bbox()
        self.bars = sorted((p.bbox() for p in metal.each() if activ.interacting(db.Region(p)).count()),
                           key=lambda box: box.left)
        pads = [p.bbox() for p in metal.each() if not activ.interacting(db.Region(p)).count()]
        self.pads = sorted((box for box in pads if box.bottom > self.activ.top),
                           key=lambda box: box.left)
        self.low_pads = sorted((box for box in pads if box.top < self.activ.bottom),
                               key=lambda box: box.left)
        self.poly = poly.bbox()
        sides = {"top": 1, "bottom": 1, "both": 2}[leaf.gate]
        if len(self.bars) != leaf.nf + 1 or len(pads) != leaf.nf * sides:
            raise MeracError(f"{path}: expected {leaf.nf + 1} diffusion straps and "
                             f"{leaf.nf * sides} gate pads")

    def _region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()


_leaf_dir = None
_leaf_cache = {}


def set_leaf_dir(path):
    global _leaf_dir
    _leaf_dir = Path(path)
    _leaf_cache.clear()


def leaf_shape(leaf):
    if leaf not in _leaf_cache:
        if _leaf_dir is None:
            raise MeracError("leaf folder not set (call primitives.set_leaf_dir first)")
        path = _leaf_dir / (leaf.name + ".gds")
        if not path.is_file():
            build_leaves([leaf], _leaf_dir)
        _leaf_cache[leaf] = LeafShape(leaf, path)
    return _leaf_cache[leaf]


# ---- Drawing helpers ---------------------------------------------------------
class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, left, bottom, right, top):
        self.cell.shapes(self.layer(name)).insert(db.Box(left, bottom, right, top))

    def via1(self, x, y):
        half = VIA1 // 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        side = half + VIA1_M1_ENCLOSURE
        end = half + VIA1_M1_END
        self.box("Metal1", x - side, y - end, x + side, y + end)

    def lane(self, y, x_from, x_to):
        half = VIA1 // 2 + VIA1_M2_END
        box = db.Box(min(x_from, x_to) - half, y - M2_WIDTH // 2,
                     max(x_from, x_to) + half, y + M2_WIDTH // 2)
        self.cell.shapes(self.layer("Metal2")).insert(box)
        return box

    def leaf(self, shape, dx, dy):
        trans = db.Trans(dx, dy)
        for index in shape.layout.layer_indexes():
            info = shape.layout.get_info(index)
            target = self.layout.layer(info.layer, info.datatype)
            self.cell.shapes(target).insert(shape.cell.shapes(index), trans)


@dataclass
class Device:
    activ: db.Box
    bars: list
    pads: list
    low_pads: list
    poly: db.Box

    @property
    def pad(self):
        return self.pads[0]

    def moved(self, trans):
        return Device(activ=self.activ.transformed(trans),
                      bars=[box.transformed(trans) for box in self.bars],
                      pads=[box.transformed(trans) for box in self.pads],
                      low_pads=[box.transformed(trans) for box in self.low_pads],
                      poly=self.poly.transformed(trans))


def place_leaf(canvas, leaf, x, y):
    """Place a leaf with the lower left corner of its Activ at (x, y)."""
    shape = leaf_shape(leaf)
    move = db.Trans(x - shape.activ.left, y - shape.activ.bottom)
    canvas.leaf(shape, move.disp.x, move.disp.y)
    return Device(activ=shape.activ, bars=shape.bars, pads=shape.pads, low_pads=shape.low_pads,
                  poly=shape.poly).moved(move)


def place_device(canvas, leaf, x):
    """Place a leaf with its Activ left edge at x and its top gate pad on the PC track."""
    shape = leaf_shape(leaf)
    pad_centre = (shape.pads[0].bottom + shape.pads[0].top) // 2
    return place_leaf(canvas, leaf, x, shape.activ.bottom + PAD_Y - pad_centre)


def pad_riser(canvas, device, top):
    pad = device.pad
    canvas.box("Metal1", pad.left, pad.bottom, pad.right, max(top, pad.top))
    return db.Box(pad.left, pad.bottom, pad.right, max(top, pad.top))


def pad_via(canvas, device):
    """Via1 on a gate pad, grown upward only so its landing clears the straps below."""
    pad = device.pad
    y = pad.bottom + VIA1_M1_END + VIA1 // 2
    canvas.box("Metal1", pad.left, pad.bottom, pad.right, pad.bottom + M1_AREA_SIDE)
    canvas.box("Via1", (pad.left + pad.right) // 2 - VIA1 // 2, y - VIA1 // 2,
               (pad.left + pad.right) // 2 + VIA1 // 2, y + VIA1 // 2)


def bar_riser(canvas, device, side, top):
    """Strap from an end diffusion strap up past its own gate pad, offset outward."""
    bar = device.bars[0 if side == "left" else -1]
    pad = device.pads[0 if side == "left" else -1]
    space = M1_WIDE_SPACE if pad.width() > M1_WIDE else M1_SPACE
    if side == "left":
        right = pad.left - space
        box = db.Box(right - M1_WIDTH, bar.bottom, right, top)
    else:
        left = pad.right + space
        box = db.Box(left, bar.bottom, left + M1_WIDTH, top)
    canvas.box("Metal1", box.left, box.bottom, box.right, box.top)
    canvas.box("Metal1", min(box.left, bar.left), bar.bottom, max(box.right, bar.right), bar.top)
    return box


def rail_drop(canvas, bar):
    """Strap from a diffusion strap down onto the rail at y = 0."""
    canvas.box("Metal1", bar.left, 0, bar.right, bar.top)


def dogleg(canvas, upper, lower, y, width=M1_WIDTH):
    """Metal1 from an upper strap down to y, across, and up onto a lower strap."""
    top = y + width
    for box in (db.Box(upper.left, y, upper.right, upper.bottom),
                db.Box(min(upper.left, lower.left), y, max(upper.right, lower.right), top),
                db.Box(lower.left, lower.top, lower.right, top)):
        if box.height() > 0:
            canvas.box("Metal1", box.left, box.bottom, box.right, box.top)


def jumper(canvas, left_bar, right_bar):
    bottom = max(left_bar.bottom, right_bar.bottom)
    top = min(left_bar.top, right_bar.top)
    canvas.box("Metal1", left_bar.left, bottom, right_bar.right, top)
    return db.Box(left_bar.left, bottom, right_bar.right, top)


def psd_group(canvas, devices):
    box = db.Box()
    for device in devices:
        box += device.activ
    canvas.box("pSD", box.left - PSD_ENCLOSURE_X, box.bottom - PSD_ENCLOSURE_Y,
               box.right + PSD_ENCLOSURE_X, box.top + PSD_ENCLOSURE_Y)


def device_leaf(polarity, w, l, gate="top"):
    if polarity not in ("p", "n"):
        raise MeracError(f"polarity '{polarity}' is not p or n")
    device = "sg13_lv_pmos" if polarity == "p" else "sg13_lv_nmos"
    return Leaf(device, round(w, 3), round(l, 3), gate=gate)


def opposite(polarity):
    if polarity not in ("p", "n"):
        raise MeracError(f"polarity '{polarity}' is not p or n")
    return "n" if polarity == "p" else "p"


# ---- Primitives --------------------------------------------------------------
@dataclass
class Drawn:
    """What a primitive leaves for the cell: its extent and named terminals."""
    left: int = 0
    right: int = 0
    terminals: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)


def draw_sense_pair(canvas, polarity, w, l, guarded=True):
    # Gates contacted at both ends, the lower pads for the restore gates
    leaf = device_leaf(polarity, w, l, gate="both")
    width = leaf_shape(leaf).activ.width()
    first = place_device(canvas, leaf, 0)
    second = place_device(canvas, leaf, width + ACTIV_SPACE)

    # Shared source to PC
    joint = jumper(canvas, first.bars[1], second.bars[0])
    centre = (first.pad.right + second.pad.left) // 2
    via_y = PAD_Y
    canvas.box("Metal1", centre - M1_WIDTH // 2, joint.bottom, centre + M1_WIDTH // 2,
               via_y + VIA1 // 2 + VIA1_M1_END)
    canvas.box("Via1", centre - VIA1 // 2, via_y - VIA1 // 2, centre + VIA1 // 2, via_y + VIA1 // 2)

    # Cross-coupling
    low, high = CROSS_LANE_Y
    reach = VIA1 // 2 + VIA1_M1_END
    out_riser = bar_riser(canvas, first, "left", low + reach)
    out_n_riser = bar_riser(canvas, second, "right", high + reach)
    gate_y = pad_riser(canvas, second, low + reach)
    gate_y_n = pad_riser(canvas, first, high + reach)
    for riser, y in ((out_riser, low), (gate_y, low), (gate_y_n, high), (out_n_riser, high)):
        canvas.via1(riser.center().x, y)
    out_lane = canvas.lane(low, out_riser.center().x, gate_y.center().x)
    out_n_lane = canvas.lane(high, gate_y_n.center().x, out_n_riser.center().x)

    # Output drops to the restore stacks, held two Metal1 spaces from the lower
    # gate strap of the other output to cut the coupling between the outputs
    bar, edge = first.bars[0], first.low_pads[0].left - 2 * M1_SPACE
    drop = db.Box(edge - M1_WIDTH, bar.bottom, edge, bar.top)
    canvas.box("Metal1", drop.left, bar.bottom, bar.right, bar.top)
    bar, edge = second.bars[1], second.low_pads[0].right + 2 * M1_SPACE
    drop_n = db.Box(edge, bar.bottom, edge + M1_WIDTH, bar.top)
    canvas.box("Metal1", bar.left, bar.bottom, drop_n.right, bar.top)

    activ = first.activ + second.activ
    drawn = Drawn(left=out_riser.left, right=out_n_riser.right, devices=[first, second])
    if guarded:
        # Dummy poly
        for edge, sign in ((activ.left, -1), (activ.right, 1)):
            near = edge + sign * POLY_ACTIV_SPACE
            far = near + sign * POLY_WIDTH
            canvas.box("GatPoly", min(near, far), activ.bottom - DUMMY_ENDCAP,
                       max(near, far), activ.top + DUMMY_ENDCAP)

        # Tap ring
        inner = db.Box(activ.left - RING_INSET,
                       min(activ.bottom - RING_INSET, first.poly.bottom - POLY_ACTIV_SPACE),
                       activ.right + RING_INSET,
                       max(activ.top + RING_INSET, first.poly.top + POLY_ACTIV_SPACE))
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        ring = db.Region(outer) - db.Region(inner)
        canvas.cell.shapes(canvas.layer("Activ")).insert(ring)
        if polarity == "n":
            implant = db.Region(outer.enlarged(PSD_TIE_ENCLOSURE, PSD_TIE_ENCLOSURE)) - \
                db.Region(inner.enlarged(-PSD_TIE_ENCLOSURE, -PSD_TIE_ENCLOSURE))
            canvas.cell.shapes(canvas.layer("pSD")).insert(implant)
        side_contacts(canvas, outer, first.bars[0].top)
        drawn.left, drawn.right = outer.left, outer.right
    if polarity == "p":
        psd_group(canvas, [first, second])

    drawn.terminals.update({
        "Y": first.bars[0], "Y_N": second.bars[1],
        "Y.pin": out_riser, "Y_N.pin": out_n_riser,
        "Y.lane": out_lane, "Y_N.lane": out_n_lane,
        "Y_N.low": first.low_pads[0], "Y.low": second.low_pads[0],
        "Y.drop": drop, "Y_N.drop": drop_n,
    })
    return drawn


def side_contacts(canvas, outer, jumper_top):
    """One contact on each side of a tap ring, above the output jumpers that cross it."""
    centre_y = jumper_top + M1_SPACE + M1_AREA_SIDE // 2
    if centre_y + CONT // 2 > outer.top - CONT_ACTIV_ENCLOSURE:
        raise MeracError(f"tap ring top at {outer.top} nm leaves no room for its side contacts")
    for centre_x in (outer.left + RING_WIDTH // 2, outer.right - RING_WIDTH // 2):
        canvas.box("Cont", centre_x - CONT // 2, centre_y - CONT // 2,
                   centre_x + CONT // 2, centre_y + CONT // 2)
        canvas.box("Metal1", centre_x - M1_WIDTH // 2, centre_y - M1_AREA_SIDE // 2,
                   centre_x + M1_WIDTH // 2, centre_y + M1_AREA_SIDE // 2)


def draw_switch_pair(canvas, polarity, w, l, gap):
    leaf = device_leaf(polarity, w, l)
    width = leaf_shape(leaf).activ.width()
    left = place_device(canvas, leaf, 0)
    right = place_device(canvas, leaf, width + gap)
    for device in (left, right):
        pad_via(canvas, device)
    return Drawn(left=0, right=right.activ.right, devices=[left, right],
                 terminals={"n1": left.bars[0], "Y": left.bars[1],
                            "Y_N": right.bars[0], "n2": right.bars[1]})


FUNCTIONS = ("inv",)


def draw_eval_tree(canvas, polarity, function, w, l, gap):
    if function not in FUNCTIONS:
        raise MeracError(f"EvalTree function '{function}' is not one of {', '.join(FUNCTIONS)}")

    # Gates contacted at both ends, the lower pads for the restore stacks
    leaf = device_leaf(polarity, w, l, gate="both")
    width = leaf_shape(leaf).activ.width()
    left = place_device(canvas, leaf, 0)
    right = place_device(canvas, leaf, width + gap)
    pin_a = pad_riser(canvas, left, PIN_TOP_Y)
    pin_a_n = pad_riser(canvas, right, PIN_TOP_Y)
    return Drawn(left=0, right=right.activ.right, devices=[left, right],
                 terminals={"tail_left": left.bars[0], "n1": left.bars[1],
                            "n2": right.bars[0], "tail_right": right.bars[1],
                            "A.pin": pin_a, "A_N.pin": pin_a_n,
                            "A.low": left.low_pads[0], "A_N.low": right.low_pads[0]})


def draw_current_source(canvas, polarity, w, l):
    leaf = device_leaf(polarity, w, l)
    device = place_device(canvas, leaf, 0)
    reach = VIA1 // 2 + VIA1_M1_END
    bias = pad_riser(canvas, device, SOURCE_BIAS_Y + reach)
    canvas.via1(bias.center().x, SOURCE_BIAS_Y)
    rail = bar_riser(canvas, device, "right", RAIL_Y)
    return Drawn(left=0, right=rail.right, devices=[device],
                 terminals={"tail": device.bars[0], "rail": rail})


def draw_restore_stack(canvas, polarity, w, l):
    """Both restore stacks on one diffusion: guard, restore, shared rail tap, restore, guard."""
    # Guards are contacted below, where their inputs arrive along the rail, and
    # the restore devices above, under the pair that drives their gates.
    guard = device_leaf(polarity, w, l, gate="bottom")
    restore = device_leaf(polarity, w, l, gate="top")
    shape = leaf_shape(restore)
    pitch = shape.bars[1].left - shape.bars[0].left
    devices = [place_leaf(canvas, leaf, index * pitch, STACK_ACTIV_Y)
               for index, leaf in enumerate((guard, restore, restore, guard))]
    guard_y, restore_y_n, restore_y, guard_y_n = devices

    # Restore sources to the rail
    rail_drop(canvas, restore_y_n.bars[1])

    # Inner nodes, grown over the guard gate for Metal1 area (M1.d)
    for node, outer_bar, pad in ((restore_y_n.bars[0], guard_y.bars[0], restore_y_n.pad),
                                 (restore_y.bars[1], guard_y_n.bars[1], restore_y.pad)):
        if node.left > outer_bar.left:
            left, right = outer_bar.right + M1_SPACE, pad.left - M1_SPACE
        else:
            left, right = pad.right + M1_SPACE, outer_bar.left - M1_SPACE
        canvas.box("Metal1", left, node.bottom, right, node.bottom + M1_AREA_SIDE)

    if polarity == "p":
        psd_group(canvas, devices)
    return Drawn(left=0, right=guard_y_n.activ.right, devices=devices,
                 terminals={"Y": guard_y.bars[0], "Y_N": guard_y_n.bars[1],
                            "A.gate": guard_y.low_pads[0], "A_N.gate": guard_y_n.low_pads[0],
                            "Y_N.gate": restore_y_n.pad, "Y.gate": restore_y.pad})


# ---- PCell declarations ------------------------------------------------------
PRIMITIVES = {}


def primitive(name, parameters, draw):
    PRIMITIVES[name] = (parameters, draw)

    class Declaration(db.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            for key, (kind, default) in parameters.items():
                self.param(key, kind, key, default=default)

        def display_text_impl(self):
            return name

        def produce_impl(self):
            values = {key: getattr(self, key) for key in parameters}
            draw(Canvas(self.layout, self.cell), **values)

    Declaration.__name__ = name
    return Declaration


SensePair = primitive("SensePair", {
    "polarity": (db.PCellDeclarationHelper.TypeString, "p"),
    "w": (db.PCellDeclarationHelper.TypeDouble, 0.5),
    "l": (db.PCellDeclarationHelper.TypeDouble, 0.13),
    "guarded": (db.PCellDeclarationHelper.TypeBoolean, True),
}, draw_sense_pair)

EvalTree = primitive("EvalTree", {
    "polarity": (db.PCellDeclarationHelper.TypeString, "p"),
    "function": (db.PCellDeclarationHelper.TypeString, "inv"),
    "w": (db.PCellDeclarationHelper.TypeDouble, 0.5),
    "l": (db.PCellDeclarationHelper.TypeDouble, 0.13),
    "gap": (db.PCellDeclarationHelper.TypeInt, ACTIV_SPACE),
}, draw_eval_tree)

CurrentSource = primitive("CurrentSource", {
    "polarity": (db.PCellDeclarationHelper.TypeString, "p"),
    "w": (db.PCellDeclarationHelper.TypeDouble, 0.3),
    "l": (db.PCellDeclarationHelper.TypeDouble, 0.13),
}, draw_current_source)

SwitchPair = primitive("SwitchPair", {
    "polarity": (db.PCellDeclarationHelper.TypeString, "p"),
    "w": (db.PCellDeclarationHelper.TypeDouble, 0.5),
    "l": (db.PCellDeclarationHelper.TypeDouble, 0.13),
    "gap": (db.PCellDeclarationHelper.TypeInt, ACTIV_SPACE),
}, draw_switch_pair)

RestoreStack = primitive("RestoreStack", {
    "polarity": (db.PCellDeclarationHelper.TypeString, "n"),
    "w": (db.PCellDeclarationHelper.TypeDouble, 0.15),
    "l": (db.PCellDeclarationHelper.TypeDouble, 0.13),
}, draw_restore_stack)


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "MERAC primitives"
        for name, declaration in (("SensePair", SensePair), ("EvalTree", EvalTree),
                                  ("CurrentSource", CurrentSource), ("SwitchPair", SwitchPair),
                                  ("RestoreStack", RestoreStack)):
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY_NAME)


_library = None


def library():
    global _library
    if _library is None:
        _library = Library()
    return _library


def check_parameters(name, values):
    if name not in PRIMITIVES:
        raise MeracError(f"unknown primitive '{name}'")
    known = PRIMITIVES[name][0]
    unknown = sorted(set(values) - set(known))
    if unknown:
        raise MeracError(f"{name}: unknown parameter {', '.join(unknown)} "
                         f"(known: {', '.join(known)})")


def draw(name, canvas, **values):
    """Draw a primitive straight into a canvas and return its terminals."""
    check_parameters(name, values)
    return PRIMITIVES[name][1](canvas, **values)


def create(layout, name, **values):
    """A PCell variant of the MERAC library in layout."""
    # KLayout reports an exception inside produce_impl and goes on with an empty
    # variant, so the drawing is tried on a scratch layout first to raise here.
    check_parameters(name, values)
    full = {key: default for key, (kind, default) in PRIMITIVES[name][0].items()}
    full.update(values)
    scratch = db.Layout()
    scratch.dbu = layout.dbu
    draw(name, Canvas(scratch, scratch.create_cell(name)), **full)
    library()
    cell = layout.create_cell(name, LIBRARY_NAME, values)
    if cell is None:
        raise MeracError(f"KLayout could not create {name} from library {LIBRARY_NAME}")
    return cell
