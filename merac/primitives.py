# ------------------------------------------------------------------------------
# primitives.py : MERAC primitive PCells placed from Magic leaves
# ------------------------------------------------------------------------------
# Every primitive is drawn in the P frame: gate contacts on top, centred on the
# PC track, with the devices hanging below it. An N gate is the same drawing
# mirrored about the PC track, so the current source lands on VBN and the
# rail strap on VSS. The restore stacks sit next to the rail at y = 0 and tie
# to it, and the mirror turns that rail into VDD.

import re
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
GRID = 5                        # drawing grid, nm
PAD_Y = nm(template.M2_TRACKS["PC"][0])
SOURCE_BIAS_Y = nm(template.M2_TRACKS["VBP"][0])
RAIL_Y = nm(template.HEIGHT)
CROSS_LANE_Y = (3480, 4210)     # Y_N one M2.b under VBP, away from the Y lane
TAIL_LANE_Y = 5030
STACK_ACTIV_Y = 740             # guard pads one M1.e above the rail
STACK_JOG_Y = 1340              # one M1.b above the grown inner stack nodes
INPUT_LANE_Y = 1670             # Metal2 lanes between the VBN and PC tracks
OUTPUT_LANE_Y = 2080
PIN_BOTTOM_Y = 1570
PIN_TOP_Y = 4300

# ---- Rules used in placement (SG13G2 Layout Rules) ---------------------------
M1_WIDTH = 260
M1_MIN_WIDTH = 160
M1_SPACE = 180
M1_WIDE_SPACE = 220
M1_WIDE = 300
M2_WIDTH = 200
M2_SPACE = 210
VIA1 = 190
VIA1_M1_ENCLOSURE = 10
VIA1_M1_END = 50
M1_AREA_SIDE = 350
VIA1_M2_END = 50
VIA1_M2_ENCLOSURE = 5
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

    def leaf(self, shape, dx, dy, skip=()):
        trans = db.Trans(dx, dy)
        wiring = {LAYERS["Cont"], LAYERS["Metal1"]}
        for index in shape.layout.layer_indexes():
            info = shape.layout.get_info(index)
            target = self.layout.layer(info.layer, info.datatype)
            if not skip or (info.layer, info.datatype) not in wiring:
                self.cell.shapes(target).insert(shape.cell.shapes(index), trans)
                continue
            for item in shape.cell.shapes(index).each():
                box = item.bbox().transformed(trans)
                if not any(strap.contains(box.p1) and strap.contains(box.p2) for strap in skip):
                    self.cell.shapes(target).insert(item.polygon.transformed(trans))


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


def device_leaf(polarity, w, l, gate="top", fingers=1):
    if polarity not in ("p", "n"):
        raise MeracError(f"polarity '{polarity}' is not p or n")
    device = "sg13_lv_pmos" if polarity == "p" else "sg13_lv_nmos"
    return Leaf(device, round(w, 3), round(l, 3), nf=fingers, gate=gate)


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


PAIR_SOURCES = ("pc", "rail")


def draw_sense_pair(canvas, polarity, w, l, guarded=True, source="pc"):
    if source not in PAIR_SOURCES:
        raise MeracError(f"SensePair source '{source}' is not one of {', '.join(PAIR_SOURCES)}")

    # Gates contacted at both ends, the lower pads for the restore gates
    leaf = device_leaf(polarity, w, l, gate="both")
    width = leaf_shape(leaf).activ.width()
    first = place_device(canvas, leaf, 0)
    if source == "pc":
        # One diffusion, the shared source taken onto PC through a Via1 on its
        # strap and a Metal2 tab below the track. The landing spreads over both
        # gates for the area of M1.d.
        shape = leaf_shape(leaf)
        pitch = shape.bars[1].left - shape.bars[0].left
        second = place_device(canvas, leaf, pitch)
        bar = first.bars[1]
        x, y = bar.center().x, bar.center().y
        half = VIA1 // 2
        canvas.box("Via1", x - half, y - half, x + half, y + half)
        canvas.box("Metal1", first.bars[0].right + M1_SPACE, y - half - VIA1_M1_ENCLOSURE,
                   second.bars[1].left - M1_SPACE, y + half + VIA1_M1_ENCLOSURE)
        canvas.box("Metal2", x - half - VIA1_M2_END, y - half - VIA1_M2_ENCLOSURE,
                   x + half + VIA1_M2_END, PAD_Y)
    else:
        # Two diffusions, the source strap between the gate straps up to the rail
        second = place_device(canvas, leaf, width + ACTIV_SPACE)
        joint = jumper(canvas, first.bars[1], second.bars[0])
        centre = (first.pad.right + second.pad.left) // 2
        canvas.box("Metal1", centre - M1_WIDTH // 2, joint.bottom, centre + M1_WIDTH // 2, RAIL_Y)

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
        contacts = side_contacts(canvas, outer, first.bars[0].top)

        # Ring strap from its left contact to the top rail. The mirror of an N
        # gate takes it to VSS, the rail of its p-tap ring.
        strap = contacts[0]
        canvas.box("Metal1", strap.left, strap.bottom, strap.right, RAIL_Y)
        drawn.left, drawn.right = outer.left, outer.right
        drawn.terminals["ring.strap"] = db.Box(strap.left, strap.bottom, strap.right, RAIL_Y)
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
    pads = []
    for centre_x in (outer.left + RING_WIDTH // 2, outer.right - RING_WIDTH // 2):
        canvas.box("Cont", centre_x - CONT // 2, centre_y - CONT // 2,
                   centre_x + CONT // 2, centre_y + CONT // 2)
        pad = db.Box(centre_x - M1_WIDTH // 2, centre_y - M1_AREA_SIDE // 2,
                     centre_x + M1_WIDTH // 2, centre_y + M1_AREA_SIDE // 2)
        canvas.box("Metal1", pad.left, pad.bottom, pad.right, pad.top)
        pads.append(pad)
    return pads


SWITCH_GATES = ("pc", "output")


def draw_switch_pair(canvas, polarity, w, l, gap, gate="pc"):
    if gate not in SWITCH_GATES:
        raise MeracError(f"SwitchPair gate '{gate}' is not one of {', '.join(SWITCH_GATES)}")
    leaf = device_leaf(polarity, w, l)
    width = leaf_shape(leaf).activ.width()
    left = place_device(canvas, leaf, 0)
    right = place_device(canvas, leaf, width + gap)
    if gate == "pc":
        for device in (left, right):
            pad_via(canvas, device)
    else:
        # Each gate pad tied to the output strap beside it, Y on the left
        # switch and Y_N on the right one
        for bar, pad in ((left.bars[1], left.pad), (right.bars[0], right.pad)):
            canvas.box("Metal1", bar.left, bar.top, bar.right, pad.top)
            canvas.box("Metal1", min(bar.left, pad.left), pad.bottom, max(bar.right, pad.right),
                       pad.top)
    return Drawn(left=0, right=right.activ.right, devices=[left, right],
                 terminals={"n1": left.bars[0], "Y": left.bars[1],
                            "Y_N": right.bars[0], "n2": right.bars[1]})


# ---- Tree descriptions -------------------------------------------------------
# One string per output side, Y first. '.' puts devices in series from XP
# towards the output node and '+' puts branches in parallel. Leading devices
# that branches share are drawn once, as in a DCVS tree.
LITERAL = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
SIDE_NODES = ("n1", "n2")
OUTPUTS = ("Y", "Y_N")


def parse_sides(sides):
    """Terms of each side, every term a tuple of input names from XP outward."""
    sides = list(sides)
    if len(sides) != 2:
        raise MeracError(f"a tree description has two sides (Y, Y_N), got {len(sides)}")
    parsed = []
    for text in sides:
        if not isinstance(text, str) or not text.strip():
            raise MeracError(f"tree side {text!r} is empty")
        terms = []
        for term in text.replace(" ", "").split("+"):
            literals = tuple(term.split("."))
            if not all(LITERAL.match(literal) for literal in literals):
                raise MeracError(f"tree side '{text}': '{term}' is not input names joined by '.'")
            terms.append(literals)
        parsed.append(terms)
    return parsed


def tree_devices(sides):
    """Devices of the evaluation tree as (gate, source, drain), source towards XP."""
    nodes = {(): "XP"}
    devices = []
    for side, terms in enumerate(parse_sides(sides)):
        for term in terms:
            for depth, literal in enumerate(term):
                source = nodes[term[:depth]]
                if depth == len(term) - 1:
                    drain = SIDE_NODES[side]
                else:
                    prefix = term[:depth + 1]
                    if prefix not in nodes:
                        nodes[prefix] = f"m{len(nodes)}"
                    drain = nodes[prefix]
                if (literal, source, drain) not in devices:
                    devices.append((literal, source, drain))
    return devices


def stack_devices(sides):
    """Devices of both restore stacks as (gate, drain, source), drain towards the output.

    The guards of an output are the dual of its side (terms in series from the
    output, the inputs of a term in parallel), followed by the restore device
    that the other output drives."""
    devices = []
    for side, terms in enumerate(parse_sides(sides)):
        inner = [f"g{side + 1}" + (f"_{index}" if len(terms) > 2 else "")
                 for index in range(1, len(terms))]
        nodes = [OUTPUTS[side], *inner, f"r{side + 1}"]
        for index, term in enumerate(terms):
            for literal in dict.fromkeys(term):
                devices.append((literal, nodes[index], nodes[index + 1]))
        devices.append((OUTPUTS[1 - side], nodes[-1], "rail"))
    return devices


def series_path(devices):
    """Tree devices as (gate, left node, right node) along one path from n2 through XP to n1."""
    links = {}
    for gate, source, drain in devices:
        links.setdefault(source, []).append((gate, drain))
        links.setdefault(drain, []).append((gate, source))
    if any(len(ends) > 2 for ends in links.values()) or \
            len(links.get("n1", [])) != 1 or len(links.get("n2", [])) != 1:
        raise MeracError("the tree is not one series path from n2 through XP to n1")
    path, node, previous = [], "n2", None
    while node != "n1":
        gate, following = [link for link in links[node] if link[1] != previous][0]
        path.append((gate, node, following))
        previous, node = node, following
    if len(path) != len(devices) or "XP" not in [left for gate, left, right in path]:
        raise MeracError("the tree is not one series path from n2 through XP to n1")
    return path


def main_row_y(polarity, w, l):
    """Activ bottom of the main row, where a top-contacted leaf has its pad on the PC track."""
    shape = leaf_shape(device_leaf(polarity, w, l))
    return shape.activ.bottom + PAD_Y - (shape.pads[0].bottom + shape.pads[0].top) // 2


def place_chain(canvas, leaves, x, y, bare=()):
    """Leaves in one diffusion, each sharing its end strap with the next.

    Straps listed in bare, by index from the left, are left without contact,
    because an unwired strap between a top and a bottom gate pad has no room
    for the Metal1 area of M1.d."""
    devices = []
    for index, leaf in enumerate(leaves):
        shape = leaf_shape(leaf)
        if index:
            x = devices[-1].bars[-1].left - (shape.bars[0].left - shape.activ.left)
        move = db.Trans(x - shape.activ.left, y - shape.activ.bottom)
        devices.append(Device(activ=shape.activ, bars=shape.bars, pads=shape.pads,
                              low_pads=shape.low_pads, poly=shape.poly).moved(move))
    bars = [devices[0].bars[0]] + [device.bars[-1] for device in devices]
    skip = [bars[index] for index in bare]
    for leaf, device in zip(leaves, devices):
        shape = leaf_shape(leaf)
        canvas.leaf(shape, device.activ.left - shape.activ.left,
                    device.activ.bottom - shape.activ.bottom, skip)
    return devices, bars


SWITCH_GATES = ("pc", "output")


def draw_eval_tree(canvas, polarity, sides, w, l, switch_w, switch_l, gap, switch_gate="pc"):
    """The tree from n2 through XP to n1, with the switches sharing n1 and n2
    when switch_w is set, each gated by PC or by its own output.

    Without a gap the whole path is one diffusion. With a gap the path is split
    at XP: the XP-to-n1 half and the Y switch on the left, and the Y_N switch
    and the n2-to-XP half a gap further right, each half one diffusion. A tree
    with parallel branches goes to draw_parallel_tree, and its switches to
    SwitchPair."""
    if switch_gate not in SWITCH_GATES:
        raise MeracError(f"EvalTree switch_gate '{switch_gate}' is not one of "
                         f"{', '.join(SWITCH_GATES)}")
    if not is_series(sides):
        if switch_w > 0:
            raise MeracError("a tree with parallel branches is drawn without its switches; "
                             "place them with SwitchPair")
        return draw_parallel_tree(canvas, polarity, sides, w, l)
    path = series_path(tree_devices(sides))
    gate = device_leaf(polarity, w, l, gate="bottom")
    switch = device_leaf(polarity, switch_w, switch_l) if switch_w > 0 else None
    middle = [left for literal, left, right in path].index("XP")
    row_y = main_row_y(polarity, w, l)

    def chain(part, x, before=None, after=None):
        leaves = ([switch] if before else []) + [gate] * len(part) + ([switch] if after else [])
        nodes = ([before] if before else []) + [part[0][1]] + \
            [right for literal, left, right in part] + ([after] if after else [])
        bare = [index for index in range(1, len(nodes) - 1) if nodes[index] != "XP"]
        devices, bars = place_chain(canvas, leaves, x, row_y, bare)
        gates = devices[1:] if before else devices
        return devices, dict(zip(nodes, bars)), list(zip(part, gates))

    before, after = ("Y_N", "Y") if switch else (None, None)
    if gap > 0:
        left_devices, left_bars, left_gates = chain(path[middle:], 0, None, after)
        x = left_devices[-1].activ.right + gap
        right_devices, right_bars, right_gates = chain(path[:middle], x, before, None)
        devices = left_devices + right_devices
        gates = left_gates + right_gates
        terminals = {"XP.left": left_bars["XP"], "XP": right_bars["XP"]}
        bars = {**right_bars, **left_bars}
    else:
        devices, bars, gates = chain(path, 0, before, after)
        terminals = {"XP": bars["XP"]}
    for node in ("Y", "Y_N", "n1", "n2"):
        if node in bars:
            terminals[node] = bars[node]
    for (literal, left, right), device in gates:
        key = f"{literal}.low"
        while key in terminals:
            key += "'"
        terminals[key] = device.low_pads[0]

    # Switch gates onto the PC track, or across the channel onto their own output
    if switch:
        switches = [device for device in devices if device.pads]
        for device in switches:
            if switch_gate == "pc":
                pad_via(canvas, device)
                continue
            bar = [bar for bar in device.bars if bar in (bars["Y"], bars["Y_N"])][0]
            pad = device.pad
            canvas.box("Metal1", min(pad.left, bar.left), bar.bottom, max(pad.right, bar.right),
                       pad.top)
    if polarity == "p":
        for group in ((devices,) if gap <= 0 else (left_devices, right_devices)):
            psd_group(canvas, group)
    return Drawn(left=devices[0].activ.left, right=devices[-1].activ.right, devices=devices,
                 terminals=terminals)


def draw_current_source(canvas, polarity, w, l):
    """Source device above the bias track, its gate contacted below onto the track."""
    leaf = device_leaf(polarity, w, l, gate="bottom")
    shape = leaf_shape(leaf)
    pad_centre = (shape.low_pads[0].bottom + shape.low_pads[0].top) // 2
    device = place_leaf(canvas, leaf, 0, SOURCE_BIAS_Y + shape.activ.bottom - pad_centre)

    # Via1 with its Metal1 ends along x, so the landing keeps M1.b to the straps,
    # and grown downward for the area of M1.d
    x = device.low_pads[0].center().x
    half = VIA1 // 2
    canvas.box("Via1", x - half, SOURCE_BIAS_Y - half, x + half, SOURCE_BIAS_Y + half)
    landing = db.Box(x - half - VIA1_M1_END, SOURCE_BIAS_Y + half + VIA1_M1_ENCLOSURE - M1_AREA_SIDE,
                     x + half + VIA1_M1_END, SOURCE_BIAS_Y + half + VIA1_M1_ENCLOSURE)
    canvas.box("Metal1", landing.left, landing.bottom, landing.right, landing.top)

    bar = device.bars[1]
    rail = db.Box(bar.left, bar.bottom, bar.right, RAIL_Y)
    canvas.box("Metal1", rail.left, rail.bottom, rail.right, rail.top)
    if polarity == "p":
        psd_group(canvas, [device])
    return Drawn(left=device.activ.left, right=device.activ.right, devices=[device],
                 terminals={"tail": device.bars[0], "rail": rail, "bias": landing})


def draw_restore_stack(canvas, polarity, sides, w, l, node_growth=True):
    """Both restore stacks on one diffusion: guard, restore, shared rail tap, restore, guard.

    Without node_growth the inner nodes keep their bare straps, for a cell that
    grows them itself."""
    if not is_series(sides):
        return draw_parallel_stack(canvas, polarity, sides, w, l)
    devices = stack_devices(sides)
    guards = [(gate, drain) for gate, drain, source in devices if source != "rail"]
    if len(guards) != 2 or {drain for gate, drain in guards} != set(OUTPUTS):
        raise MeracError("a series tree with more than one guard device per output "
                         "has no restore-stack drawing")
    inputs = {drain: gate for gate, drain in guards}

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
    grown = ((restore_y_n.bars[0], guard_y.bars[0], restore_y_n.pad),
             (restore_y.bars[1], guard_y_n.bars[1], restore_y.pad)) if node_growth else ()
    for node, outer_bar, pad in grown:
        if node.left > outer_bar.left:
            left, right = outer_bar.right + M1_SPACE, pad.left - M1_SPACE
        else:
            left, right = pad.right + M1_SPACE, outer_bar.left - M1_SPACE
        canvas.box("Metal1", left, node.bottom, right, node.bottom + M1_AREA_SIDE)

    if polarity == "p":
        psd_group(canvas, devices)
    return Drawn(left=0, right=guard_y_n.activ.right, devices=devices,
                 terminals={"Y": guard_y.bars[0], "Y_N": guard_y_n.bars[1],
                            "Y.input": guard_y.low_pads[0], "Y_N.input": guard_y_n.low_pads[0],
                            inputs["Y"] + ".gate": guard_y.low_pads[0],
                            inputs["Y_N"] + ".gate": guard_y_n.low_pads[0],
                            "Y_N.gate": restore_y_n.pad, "Y.gate": restore_y.pad})


RELEASE_LANE_Y = 700            # Metal2 lane of the restore nodes, under the VBN track


def node_via(canvas, strap):
    """Via1 onto the release lane from a strap grown downward to it. The strap
    is a diffusion strap, or a box beside one that overlaps it; the Via1 sits
    at its centre, on the drawing grid. Returns the grown strap and the Via1 x."""
    bottom = RELEASE_LANE_Y - VIA1 // 2 - VIA1_M1_END
    if strap.width() < VIA1 + 2 * VIA1_M1_ENCLOSURE:
        raise MeracError(f"a {strap.width()} nm strap is too narrow for the release Via1")
    canvas.box("Metal1", strap.left, bottom, strap.right, strap.top)
    x = strap.center().x // GRID * GRID
    canvas.box("Via1", x - VIA1 // 2, RELEASE_LANE_Y - VIA1 // 2, x + VIA1 // 2,
               RELEASE_LANE_Y + VIA1 // 2)
    return db.Box(strap.left, bottom, strap.right, strap.top), x


def draw_release(canvas, polarity, w, l):
    """Release device beside the restore stack: rail, gate contacted above, node.

    The node strap carries a Via1 onto the release lane, and the rail strap
    drops onto the rail."""
    leaf = device_leaf(polarity, w, l, gate="top")
    device = place_leaf(canvas, leaf, 0, STACK_ACTIV_Y)
    rail_drop(canvas, device.bars[0])
    node, _ = node_via(canvas, device.bars[1])
    if polarity == "p":
        psd_group(canvas, [device])
    return Drawn(left=device.activ.left, right=device.activ.right, devices=[device],
                 terminals={"rail": db.Box(device.bars[0].left, 0, device.bars[0].right,
                                           device.bars[0].top),
                            "node": node, "gate": device.pad})


def draw_tail_reset(canvas, polarity, w, l):
    """Tail reset in the main row: tail, gate on the PC track, rail dropped to y = 0."""
    leaf = device_leaf(polarity, w, l, gate="top")
    device = place_device(canvas, leaf, 0)
    pad_via(canvas, device)
    rail_drop(canvas, device.bars[1])
    if polarity == "p":
        psd_group(canvas, [device])
    return Drawn(left=device.activ.left, right=device.activ.right, devices=[device],
                 terminals={"tail": device.bars[0],
                            "rail": db.Box(device.bars[1].left, 0, device.bars[1].right,
                                           device.bars[1].top)})


# ---- Parallel trees and stacks -----------------------------------------------
# A two-input tree (a.b+a_n.b_n, a.b_n+a_n.b) is drawn with every function and
# guard gate joined in GatPoly, so that no input needs a metal lane between the
# devices. The guards form one diffusion with the restore devices in the middle;
# each input of it is one poly net with one contact. The tree is two diffusions
# whose gate lines are joined in poly and contacted below the row, and its
# diffusion straps rise to the Metal2 lanes between the tracks.
LANE_H = 750                    # Metal2 lane under the guard row, between rail and VBN
LANE_Y_N = 1670                 # Y_N landing on its guard row strap, one M2.b over VBN
LANE_Y_N_HOP = 2080             # Y_N over the guard row, midway between VBN and PC
ROW_Y_N = (1800, 2060)          # Y_N on Metal1 to the pair, one M1.b under the switch straps
ROW_Y = (3770, 4030)            # Y on Metal1 over the guard row, one M1.b over the n1 risers
LANE_Y_HOP = 3900               # Y past the ring strap, midway between the n1 lane and VBP
LANE_N1 = 3480                  # tree lanes between the PC and VBP tracks
LANE_M1 = 4210
LANE_M2 = 5030                  # above VBP, shared with n2
ROW_LOW = (440, 600)            # Metal1 row one M1.e over the VSS rail
POLY_BRIDGE_LOW = 300           # poly bridge under the guard row
GUARD_BRIDGE_Y = (1590, 1990, 2390)     # a_n, a and b bridges over the guard row
GUARD_CONTACT_Y = (1660, 2055, 2455)
GUARD_LOW_CONTACT_Y = 480
TREE_BRIDGE_TOP = 3270
TREE_CONTACT_DEPTH = {"a_n": 270, "b": 610, "a": 950, "b_n": 1290}    # below the tree's Activ
TREE_GAP = 325                  # between the two tree diffusions, room for the n1 and m2 risers
EXIT_TOP_Y = 2800               # a_n leaves the guard row above the b contact
POLY_LINE = POLY_WIDTH
POLY_HEAD = 300
POLY_SPACE = 180                # Gat.b
QN_OFFSET = 460                 # b_n contact right of the last guard strap, clear of its via


def is_series(sides):
    try:
        series_path(tree_devices(sides))
    except MeracError:
        return False
    return True


def dcvs_literals(sides):
    """Literals (a, b, a_n, b_n) of a two-input tree, which the parallel drawing places."""
    terms = parse_sides(sides)
    shapes = [[len(term) for term in side] for side in terms]
    if shapes == [[2, 2], [2, 2]]:
        (a, b), (a_n, b_n) = terms[0]
        if terms[1] == [(a, b_n), (a_n, b)] and len({a, b, a_n, b_n}) == 4:
            return a, b, a_n, b_n
    raise MeracError(f"tree sides {list(sides)} cannot be placed: parallel branches are drawn "
                     f"only for two inputs as 'a.b+a_n.b_n', 'a.b_n+a_n.b'")


def via_landing(canvas, x, y):
    """Via1 with its Metal1 ends along x."""
    half = VIA1 // 2
    canvas.box("Via1", x - half, y - half, x + half, y + half)
    landing = db.Box(x - half - VIA1_M1_END, y - half - VIA1_M1_ENCLOSURE,
                     x + half + VIA1_M1_END, y + half + VIA1_M1_ENCLOSURE)
    canvas.box("Metal1", landing.left, landing.bottom, landing.right, landing.top)
    return landing


def poly_line(canvas, x, y_from, y_to):
    canvas.box("GatPoly", x - POLY_LINE // 2, min(y_from, y_to), x + POLY_LINE // 2,
               max(y_from, y_to))


def poly_bridge(canvas, x_from, x_to, y):
    canvas.box("GatPoly", min(x_from, x_to) - POLY_LINE // 2, y,
               max(x_from, x_to) + POLY_LINE // 2, y + POLY_LINE)


def poly_contact(canvas, x, y):
    """Contact on a poly head, with the Metal1 pad of the kit's gate contacts."""
    half = POLY_HEAD // 2
    canvas.box("GatPoly", x - half, y - half, x + half, y + half)
    canvas.box("Cont", x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)
    pad = db.Box(x - M1_WIDTH // 2, y - CONT // 2, x + M1_WIDTH // 2, y + CONT // 2)
    canvas.box("Metal1", pad.left, pad.bottom, pad.right, pad.top)
    return pad


def place_strip(canvas, leaf, count, x, y, keep=()):
    """Leaves in one diffusion; gate pads other than those in keep are left out."""
    shape = leaf_shape(leaf)
    pitch = shape.bars[1].left - shape.bars[0].left
    devices = []
    for index in range(count):
        move = db.Trans(x + index * pitch - shape.activ.left, y - shape.activ.bottom)
        device = Device(activ=shape.activ, bars=shape.bars, pads=shape.pads,
                        low_pads=shape.low_pads, poly=shape.poly).moved(move)
        skip = [] if index in keep else device.pads + device.low_pads
        canvas.leaf(shape, move.disp.x, move.disp.y, skip)
        devices.append(device)
    return devices


def gate_x(device):
    return (device.poly.left + device.poly.right) // 2


def bar_column(canvas, bar, y):
    canvas.box("Metal1", bar.left, min(bar.bottom, y), bar.right, max(bar.top, y))


def draw_parallel_stack(canvas, polarity, sides, w, l):
    """Guards and restore devices of a two-input tree on one diffusion.

    From the left: r1 -b_n- g1 -b- Y -a- g1 -a_n- r1 -Y_N- rail -Y- r2 -a_n- g2
    -a- Y_N -b_n- g2 -b- r2. Same inputs are joined in poly: a_n, a and b by
    nested bridges over the row, b_n by one bridge under it."""
    a, b, a_n, b_n = dcvs_literals(sides)
    leaf = device_leaf(polarity, w, l, gate="top")
    devices = place_strip(canvas, leaf, 10, 0, STACK_ACTIV_Y, keep=(4, 5))
    bars = [devices[0].bars[0]] + [device.bars[-1] for device in devices]
    gates = [gate_x(device) for device in devices]
    head_top = devices[0].poly.top
    poly_bottom = devices[0].poly.bottom

    # Ties under the row: r1 and r2 on Metal2, g1 and g2 on the low Metal1 row
    ties = {}
    for first, last in ((0, 4), (6, 10)):
        for index in (first, last):
            ties[index] = via_landing(canvas, bars[index].center().x, LANE_H)
        canvas.lane(LANE_H, bars[first].center().x, bars[last].center().x)
    for first, last in ((1, 3), (7, 9)):
        for index in (first, last):
            canvas.box("Metal1", bars[index].left, ROW_LOW[0], bars[index].right, bars[index].top)
        canvas.box("Metal1", bars[first].left, ROW_LOW[0], bars[last].right, ROW_LOW[1])
    rail_drop(canvas, bars[5])

    # Outputs and restore gates: Y up to its Metal1 row over the PC track, Y_N
    # onto Metal2 midway between VBN and PC. The a exit caps the Y_N strap, so
    # that one lands under the lane and rises to it on Metal2.
    landings = {}
    for name, box in (("Y", bars[2]), ("Y.gate", devices[5].pad)):
        landings[name] = db.Box(box.left, box.bottom, box.right, ROW_Y[1])
        canvas.box("Metal1", box.left, box.bottom, box.right, ROW_Y[1])
    for name, box, lane in (("Y_N", bars[8], LANE_Y_N), ("Y_N.gate", devices[4].pad, LANE_Y_N_HOP)):
        landings[name] = via_landing(canvas, box.center().x, lane)
        canvas.box("Metal1", box.left, box.bottom, box.right, landings[name].top)

    # Poly bridges of a_n, a and b over the row, b_n under it
    contacts = {}
    for (name, left, right, contact), y, contact_y in zip(
            (("a_n", 3, 6, 6), ("a", 2, 7, 7), ("b", 1, 9, 9)), GUARD_BRIDGE_Y, GUARD_CONTACT_Y):
        for index in (left, right):
            poly_line(canvas, gates[index], head_top, y + POLY_LINE)
        poly_bridge(canvas, gates[left], gates[right], y)
        contacts[name] = poly_contact(canvas, gates[contact], contact_y)

        # A contact head close over the leaf's own gate head is joined to it at
        # full width, because the notch between them would break Gat.b.
        if contact_y - POLY_HEAD // 2 - head_top < POLY_SPACE:
            canvas.box("GatPoly", gates[contact] - POLY_HEAD // 2, head_top,
                       gates[contact] + POLY_HEAD // 2, contact_y - POLY_HEAD // 2)
    x_low = bars[10].center().x + QN_OFFSET
    for index in (0, 8):
        poly_line(canvas, gates[index], poly_bottom, POLY_BRIDGE_LOW)
    poly_bridge(canvas, gates[0], x_low, POLY_BRIDGE_LOW)
    contacts["b_n"] = poly_contact(canvas, x_low, GUARD_LOW_CONTACT_Y)

    # Input exits to the right: a_n rises over the b contact first
    right = contacts["b_n"].right
    pad = contacts["a_n"]
    canvas.box("Metal1", pad.left, pad.bottom, pad.right, EXIT_TOP_Y + CONT // 2)
    exits = {"a_n": db.Box(pad.left, EXIT_TOP_Y - CONT // 2, right, EXIT_TOP_Y + CONT // 2)}
    for name in ("a", "b", "b_n"):
        pad = contacts[name]
        exits[name] = db.Box(pad.left, pad.bottom, right, pad.top)
    for box in exits.values():
        canvas.box("Metal1", box.left, box.bottom, box.right, box.top)

    if polarity == "p":
        psd_group(canvas, devices)
    terminals = {"Y.lane": landings["Y"], "Y_N.lane": landings["Y_N"],
                 "Y.gate": landings["Y.gate"], "Y_N.gate": landings["Y_N.gate"],
                 "r1.inner": ties[4], "r2.outer": ties[10]}
    for name, literal in zip(("a", "b", "a_n", "b_n"), (a, b, a_n, b_n)):
        terminals[f"{literal}.exit"] = exits[name]
        terminals[f"{literal}.contact"] = contacts[name]
    return Drawn(left=0, right=max(devices[-1].activ.right, right), devices=devices,
                 terminals=terminals)


def draw_parallel_tree(canvas, polarity, sides, w, l):
    """A two-input tree in two diffusions, n1 -b- m1 -a- XP -a_n- m2 -b_n- n1 and
    m2 -b- n2 -b_n- m1, its gate lines joined in poly and its straps rising to
    the lanes above the PC track."""
    a, b, a_n, b_n = dcvs_literals(sides)
    leaf = device_leaf(polarity, w, l, gate="top")
    row_y = main_row_y(polarity, w, l)
    first = place_strip(canvas, leaf, 4, 0, row_y)
    second = place_strip(canvas, leaf, 2, first[-1].activ.right + TREE_GAP, row_y)
    bars_first = [first[0].bars[0]] + [device.bars[-1] for device in first]
    bars_second = [second[0].bars[0]] + [device.bars[-1] for device in second]
    gates_first = [gate_x(device) for device in first]
    gates_second = [gate_x(device) for device in second]
    poly_top = first[0].poly.top
    poly_bottom = first[0].poly.bottom

    # The row hangs from its gate pads on the PC track, so a wider device
    # reaches further down. The contacts follow its Activ, because a poly head
    # under the diffusion would widen a gate and its pad would short the straps.
    row_bottom = first[0].activ.bottom
    contact_y = {name: row_bottom - depth for name, depth in TREE_CONTACT_DEPTH.items()}
    floor = nm(template.RAIL_WIDTH) // 2 + M1_WIDE_SPACE + CONT // 2
    if contact_y["b_n"] < floor:
        raise MeracError(f"parallel tree devices {w} um wide reach down to y {row_bottom} nm, "
                         f"which leaves no room for the input contacts above the VSS rail; "
                         f"the widest is {round(w - (floor - contact_y['b_n']) / 1000, 3)} um")

    # Poly: b joined over the row, b_n under it, every input contacted below
    for x in (gates_first[0], gates_second[0]):
        poly_line(canvas, x, poly_top, TREE_BRIDGE_TOP + POLY_LINE)
    poly_bridge(canvas, gates_first[0], gates_second[0], TREE_BRIDGE_TOP)
    contacts = {}
    for name, x in (("b", gates_first[0]), ("a", gates_first[1]), ("a_n", gates_first[2])):
        y = contact_y[name]
        poly_line(canvas, x, poly_bottom, y)
        contacts[name] = poly_contact(canvas, x, y)
    y = contact_y["b_n"]
    for x in (gates_first[3], gates_second[1]):
        poly_line(canvas, x, poly_bottom, y)
    poly_bridge(canvas, gates_first[3], gates_second[1], y - POLY_LINE // 2)
    contacts["b_n"] = poly_contact(canvas, gates_first[3], y)

    # Straps up to the lanes: n1 between its ends, m1 and m2 between the diffusions
    reach = VIA1 // 2 + VIA1_M1_ENCLOSURE
    ties = (("n1", (bars_first[0], bars_first[4]), LANE_N1),
            ("m1", (bars_first[1], bars_second[2]), LANE_M1),
            ("m2", (bars_first[3], bars_second[0]), LANE_M2))
    for name, (left, right), lane in ties:
        for bar in (left, right):
            bar_column(canvas, bar, lane + reach)
            via_landing(canvas, bar.center().x, lane)
        canvas.lane(lane, left.center().x, right.center().x)
    bar_column(canvas, bars_second[1], LANE_M2 + reach)
    n2 = via_landing(canvas, bars_second[1].center().x, LANE_M2)
    xp = bars_first[2]

    if polarity == "p":
        psd_group(canvas, first)
        psd_group(canvas, second)
    terminals = {"n1": bars_first[4], "n2": n2, "XP": xp, "m1": bars_first[1]}
    for name, literal in zip(("a", "b", "a_n", "b_n"), (a, b, a_n, b_n)):
        terminals[f"{literal}.contact"] = contacts[name]
    return Drawn(left=0, right=second[-1].activ.right, devices=first + second,
                 terminals=terminals)


# ---- Release and reset -------------------------------------------------------
# The released gate clears each restore node through a device gated by XP, in
# parallel with its restore device, and empties XP through a device gated by PC.
# The three sit in one row by the rail, as XP -PC- rail -XP- r1 and r2 -XP- rail.
RELEASE_ACTIV_Y = 410           # gates one pSD.j over the tap strip's pSD
LANE_LOW = 340                  # Metal2 under the r1 and r2 ties, one M2.b below them


def place_row(canvas, leaves, x, y, keep=()):
    """Leaves in one diffusion, each sharing its end strap with the next; gate
    pads other than those of the devices in keep are left out."""
    devices = []
    for index, leaf in enumerate(leaves):
        shape = leaf_shape(leaf)
        if index:
            x = devices[-1].bars[-1].left - (shape.bars[0].left - shape.activ.left)
        move = db.Trans(x - shape.activ.left, y - shape.activ.bottom)
        device = Device(activ=shape.activ, bars=shape.bars, pads=shape.pads,
                        low_pads=shape.low_pads, poly=shape.poly).moved(move)
        canvas.leaf(shape, move.disp.x, move.disp.y,
                    [] if index in keep else device.pads + device.low_pads)
        devices.append(device)
    return devices


def draw_release_reset(canvas, polarity, w, l, reset_w, reset_l, gap):
    """Reset of XP and releases of r1 and r2, in two diffusions at least gap apart.

    The release gates are joined in poly over the row and contacted beside r1,
    where a Metal1 tie from the XP strap meets them. The reset gate rises in
    poly to a contact and Via1 on the PC track. r1 and r2 land on Via1 at the
    height of the stack ties, r1 clear of the release contact."""
    release = device_leaf(polarity, w, l, gate="top")
    reset = device_leaf(polarity, reset_w, reset_l, gate="top")
    first = place_row(canvas, [reset, release], 0, RELEASE_ACTIV_Y, keep=(1,))
    xp, rail_first, r1 = first[0].bars[0], first[0].bars[1], first[1].bars[1]
    contact = first[1].pad

    # r1 landing and the second diffusion, its r2 landing one M2.b past the r1 riser
    half = VIA1 // 2 + VIA1_M1_END
    r1_x = max(r1.center().x, contact.right + M1_SPACE + half)
    shape = leaf_shape(release)
    offset = shape.bars[0].center().x - shape.activ.left
    second_x = max(first[-1].activ.right + max(gap, ACTIV_SPACE),
                   r1_x + 2 * (VIA1 // 2 + VIA1_M2_END) + M2_SPACE - offset)
    second = place_row(canvas, [release], second_x, RELEASE_ACTIV_Y)
    r2, rail_second = second[0].bars
    landings = {}
    for name, x, bar in (("r1", r1_x, r1), ("r2", r2.center().x, r2)):
        landing = landings[name] = via_landing(canvas, x, LANE_H)
        canvas.box("Metal1", max(bar.left, landing.left), bar.bottom,
                   max(bar.right, landing.right), landing.top)
    for bar in (rail_first, rail_second):
        rail_drop(canvas, bar)

    # Release gates, joined one Gat.d over the row
    activ_top = max(device.activ.top for device in first + second)
    poly_bridge(canvas, gate_x(first[1]), gate_x(second[0]), activ_top + POLY_ACTIV_SPACE)

    # XP tie from its strap over the rail strap to the release contact
    canvas.box("Metal1", xp.left, xp.bottom, xp.right, contact.top)
    canvas.box("Metal1", xp.left, contact.bottom, contact.right, contact.top)

    # Reset gate up to PC, its landing grown for M1.d
    x = gate_x(first[0])
    poly_line(canvas, x, first[0].poly.top, PAD_Y)
    poly_contact(canvas, x, PAD_Y)
    via_landing(canvas, x, PAD_Y)
    pc = db.Box(x - half, PAD_Y - M1_AREA_SIDE // 2, x + half, PAD_Y + M1_AREA_SIDE // 2)
    canvas.box("Metal1", pc.left, pc.bottom, pc.right, pc.top)

    devices = first + second
    if polarity == "p":
        psd_group(canvas, first)
        psd_group(canvas, second)
    return Drawn(left=first[0].activ.left, right=second[0].activ.right, devices=devices,
                 terminals={"XP": xp, "r1": landings["r1"], "r2": landings["r2"], "PC": pc,
                            "release.poly": second[0].poly})


# ---- PCell declarations ------------------------------------------------------
PRIMITIVES = {}


def primitive(name, parameters, draw):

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
    PRIMITIVES[name] = (parameters, draw, Declaration)
    return Declaration


SensePair = primitive("SensePair", {
    "polarity": (db.PCellDeclarationHelper.TypeString, "p"),
    "w": (db.PCellDeclarationHelper.TypeDouble, 0.5),
    "l": (db.PCellDeclarationHelper.TypeDouble, 0.13),
    "guarded": (db.PCellDeclarationHelper.TypeBoolean, True),
    "source": (db.PCellDeclarationHelper.TypeString, "pc"),
}, draw_sense_pair)

EvalTree = primitive("EvalTree", {
    "polarity": (db.PCellDeclarationHelper.TypeString, "p"),
    "sides": (db.PCellDeclarationHelper.TypeList, ["A", "A_N"]),
    "w": (db.PCellDeclarationHelper.TypeDouble, 0.15),
    "l": (db.PCellDeclarationHelper.TypeDouble, 0.13),
    "switch_w": (db.PCellDeclarationHelper.TypeDouble, 0.0),
    "switch_l": (db.PCellDeclarationHelper.TypeDouble, 0.13),
    "gap": (db.PCellDeclarationHelper.TypeInt, 0),
    "switch_gate": (db.PCellDeclarationHelper.TypeString, "pc"),
}, draw_eval_tree)

CurrentSource = primitive("CurrentSource", {
    "polarity": (db.PCellDeclarationHelper.TypeString, "p"),
    "w": (db.PCellDeclarationHelper.TypeDouble, 0.15),
    "l": (db.PCellDeclarationHelper.TypeDouble, 0.20),
}, draw_current_source)

SwitchPair = primitive("SwitchPair", {
    "polarity": (db.PCellDeclarationHelper.TypeString, "p"),
    "w": (db.PCellDeclarationHelper.TypeDouble, 0.5),
    "l": (db.PCellDeclarationHelper.TypeDouble, 0.13),
    "gap": (db.PCellDeclarationHelper.TypeInt, ACTIV_SPACE),
    "gate": (db.PCellDeclarationHelper.TypeString, "pc"),
}, draw_switch_pair)

ReleaseReset = primitive("ReleaseReset", {
    "polarity": (db.PCellDeclarationHelper.TypeString, "n"),
    "w": (db.PCellDeclarationHelper.TypeDouble, 0.15),
    "l": (db.PCellDeclarationHelper.TypeDouble, 0.13),
    "reset_w": (db.PCellDeclarationHelper.TypeDouble, 0.15),
    "reset_l": (db.PCellDeclarationHelper.TypeDouble, 0.13),
    "gap": (db.PCellDeclarationHelper.TypeInt, ACTIV_SPACE),
}, draw_release_reset)

RestoreStack = primitive("RestoreStack", {
    "polarity": (db.PCellDeclarationHelper.TypeString, "n"),
    "sides": (db.PCellDeclarationHelper.TypeList, ["A", "A_N"]),
    "w": (db.PCellDeclarationHelper.TypeDouble, 0.15),
    "l": (db.PCellDeclarationHelper.TypeDouble, 0.13),
    "node_growth": (db.PCellDeclarationHelper.TypeBoolean, True),
}, draw_restore_stack)

ReleaseSwitch = primitive("ReleaseSwitch", {
    "polarity": (db.PCellDeclarationHelper.TypeString, "n"),
    "w": (db.PCellDeclarationHelper.TypeDouble, 0.15),
    "l": (db.PCellDeclarationHelper.TypeDouble, 0.13),
}, draw_release)

TailReset = primitive("TailReset", {
    "polarity": (db.PCellDeclarationHelper.TypeString, "n"),
    "w": (db.PCellDeclarationHelper.TypeDouble, 0.15),
    "l": (db.PCellDeclarationHelper.TypeDouble, 0.13),
}, draw_tail_reset)


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "MERAC primitives"
        for name, (parameters, draw, declaration) in PRIMITIVES.items():
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY_NAME)


_library = None


def library():
    # Primitives of a module imported after the first call join the library here
    global _library
    if _library is None:
        _library = Library()
    for name, (parameters, draw, declaration) in PRIMITIVES.items():
        if _library.layout().pcell_declaration(name) is None:
            _library.layout().register_pcell(name, declaration())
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
