# ------------------------------------------------------------------------------
# primitives.py : MERAC primitive PCells placed from Magic leaves
# ------------------------------------------------------------------------------
# Every primitive is drawn in the P frame: gate contacts on top, centred on the
# PC track, with the devices hanging below it. An N gate is the same drawing
# mirrored about the PC track, so the current source lands on VBN and the
# rail strap on VSS.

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
TAIL_LANE_Y = 2080
PIN_TOP_Y = 4300

# ---- Rules used in placement (SG13G2 Layout Rules) ---------------------------
M1_WIDTH = 260
M1_SPACE = 180
M2_WIDTH = 200
VIA1 = 190
VIA1_M1_ENCLOSURE = 10
VIA1_M1_END = 50
M1_AREA_SIDE = 350
VIA1_M2_END = 50
CONT = 160
CONT_SPACE = 180
CONT_ACTIV_ENCLOSURE = 70
CONT_M1_END = 50
ACTIV_SPACE = 210
POLY_WIDTH = 130
POLY_ACTIV_SPACE = 70
POLY_ENDCAP = 180
PSD_ENCLOSURE_X = 180
PSD_ENCLOSURE_Y = 300
PSD_NTAP_SPACE = 30
PSD_TIE_ENCLOSURE = 30
RING_WIDTH = 300
RING_INSET = 330


# ---- Leaf geometry -----------------------------------------------------------
class LeafShape:
    def __init__(self, path):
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
        self.pads = sorted((p.bbox() for p in metal.each() if not activ.interacting(db.Region(p)).count()),
                           key=lambda box: box.left)
        self.poly = poly.bbox()
        if len(self.bars) != 2 or len(self.pads) != 1:
            raise MeracError(f"{path}: expected two diffusion straps and one gate pad")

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
        _leaf_cache[leaf] = LeafShape(path)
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
    pad: db.Box
    poly: db.Box


def place_device(canvas, leaf, x):
    """Place a leaf with its Activ left edge at x and its gate pad on the PC track."""
    shape = leaf_shape(leaf)
    pad_centre = (shape.pads[0].bottom + shape.pads[0].top) // 2
    dx = x - shape.activ.left
    dy = PAD_Y - pad_centre
    canvas.leaf(shape, dx, dy)
    move = db.Trans(dx, dy)
    return Device(activ=shape.activ.transformed(move),
                  bars=[bar.transformed(move) for bar in shape.bars],
                  pad=shape.pads[0].transformed(move),
                  poly=shape.poly.transformed(move))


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
    if side == "left":
        right = device.pad.left - M1_SPACE
        box = db.Box(right - M1_WIDTH, bar.bottom, right, top)
    else:
        left = device.pad.right + M1_SPACE
        box = db.Box(left, bar.bottom, left + M1_WIDTH, top)
    canvas.box("Metal1", box.left, box.bottom, box.right, box.top)
    canvas.box("Metal1", min(box.left, bar.left), bar.bottom, max(box.right, bar.right), bar.top)
    return box


def bar_drop(canvas, bar, y):
    """Strap from a diffusion strap down to a lane via at y."""
    bottom = min(bar.bottom, y - VIA1 // 2 - VIA1_M1_END)
    canvas.box("Metal1", bar.left, bottom, bar.right, bar.top)
    canvas.via1((bar.left + bar.right) // 2, y)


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


def device_leaf(polarity, w, l):
    if polarity not in ("p", "n"):
        raise MeracError(f"polarity '{polarity}' is not p or n")
    device = "sg13_lv_pmos" if polarity == "p" else "sg13_lv_nmos"
    return Leaf(device, round(w, 3), round(l, 3))


# ---- Primitives --------------------------------------------------------------
@dataclass
class Drawn:
    """What a primitive leaves for the cell: its extent and named terminals."""
    left: int = 0
    right: int = 0
    terminals: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)


def draw_sense_pair(canvas, polarity, w, l, guarded=True):
    leaf = device_leaf(polarity, w, l)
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

    activ = first.activ + second.activ
    drawn = Drawn(left=out_riser.left, right=out_n_riser.right, devices=[first, second])
    if guarded:
        # Dummy poly
        for edge, sign in ((activ.left, -1), (activ.right, 1)):
            near = edge + sign * POLY_ACTIV_SPACE
            far = near + sign * POLY_WIDTH
            canvas.box("GatPoly", min(near, far), activ.bottom - POLY_ENDCAP,
                       max(near, far), activ.top + POLY_ENDCAP)

        # Tap ring
        inner = db.Box(activ.left - RING_INSET, activ.bottom - RING_INSET,
                       activ.right + RING_INSET,
                       max(activ.top + RING_INSET, first.poly.top + POLY_ACTIV_SPACE))
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        ring = db.Region(outer) - db.Region(inner)
        canvas.cell.shapes(canvas.layer("Activ")).insert(ring)
        if polarity == "n":
            implant = db.Region(outer.enlarged(PSD_TIE_ENCLOSURE, PSD_TIE_ENCLOSURE)) - \
                db.Region(inner.enlarged(-PSD_TIE_ENCLOSURE, -PSD_TIE_ENCLOSURE))
            canvas.cell.shapes(canvas.layer("pSD")).insert(implant)
        tap_contacts(canvas, outer.left, outer.right, outer.bottom + RING_WIDTH // 2)
        drawn.left, drawn.right = outer.left, outer.right
    if polarity == "p":
        psd_group(canvas, [first, second])

    drawn.terminals.update({
        "Y": first.bars[0], "Y_N": second.bars[1],
        "Y.pin": out_riser, "Y_N.pin": out_n_riser,
        "Y.lane": out_lane, "Y_N.lane": out_n_lane,
    })
    return drawn


def tap_contacts(canvas, left, right, y):
    """Row of contacts with its Metal1 strip along one side of a tap ring."""
    pitch = CONT + CONT_SPACE
    usable = right - left - 2 * CONT_ACTIV_ENCLOSURE
    count = max(1, (usable - CONT) // pitch + 1)
    span = CONT + (count - 1) * pitch
    start = left + (right - left - span) // 2
    for index in range(count):
        x = start + index * pitch
        canvas.box("Cont", x, y - CONT // 2, x + CONT, y + CONT // 2)
    half = M1_WIDTH // 2
    canvas.box("Metal1", start - CONT_M1_END, y - half, start + span + CONT_M1_END, y + half)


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
    leaf = device_leaf(polarity, w, l)
    width = leaf_shape(leaf).activ.width()
    left = place_device(canvas, leaf, 0)
    right = place_device(canvas, leaf, width + gap)
    pin_a = pad_riser(canvas, left, PIN_TOP_Y)
    pin_a_n = pad_riser(canvas, right, PIN_TOP_Y)
    return Drawn(left=0, right=right.activ.right, devices=[left, right],
                 terminals={"tail_left": left.bars[0], "n1": left.bars[1],
                            "n2": right.bars[0], "tail_right": right.bars[1],
                            "A.pin": pin_a, "A_N.pin": pin_a_n})


def draw_current_source(canvas, polarity, w, l):
    leaf = device_leaf(polarity, w, l)
    device = place_device(canvas, leaf, 0)
    reach = VIA1 // 2 + VIA1_M1_END
    bias = pad_riser(canvas, device, SOURCE_BIAS_Y + reach)
    canvas.via1(bias.center().x, SOURCE_BIAS_Y)
    rail = bar_riser(canvas, device, "right", RAIL_Y)
    return Drawn(left=0, right=rail.right, devices=[device],
                 terminals={"tail": device.bars[0], "rail": rail})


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


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "MERAC primitives"
        for name, declaration in (("SensePair", SensePair), ("EvalTree", EvalTree),
                                  ("CurrentSource", CurrentSource), ("SwitchPair", SwitchPair)):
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
