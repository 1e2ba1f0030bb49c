# ------------------------------------------------------------------------------
# static.py : static CMOS stages placed from Magic leaves
# ------------------------------------------------------------------------------
# Static stages are drawn in the cell's own frame: NMOS along the VSS rail,
# PMOS along the VDD rail and a wiring channel between them, where the gate
# pads of both rows face each other. Sources drop straight onto their rails.

import klayout.db as db

from merac import template
from merac.primitives import (ACTIV_SPACE, CONT, CONT_ACTIV_ENCLOSURE, M1_SPACE, M1_WIDE,
                              M1_WIDE_SPACE, M1_WIDTH, PIN_TOP_Y, PSD_ENCLOSURE_Y, RAIL_Y,
                              TAIL_LANE_Y, VIA1, VIA1_M1_ENCLOSURE, VIA1_M1_END, Drawn, bar_riser,
                              device_leaf, leaf_shape, nm, pad_riser, pad_via, place_device,
                              place_leaf, primitive, psd_group)
from merac.tech import LAYERS, MeracError

# ---- Rows --------------------------------------------------------------------
TAP_EDGE = nm(template.TAP_HALF)
RAIL_EDGE = nm(template.RAIL_WIDTH) // 2
PSD_STRIP_EDGE = nm(template.PSD_STRIP_HALF)
PSD_NTAP_SPACE = 30             # pSD.d1, PMOS implant to the n-tap strip
PSD_GATE_SPACE = 300            # pSD.j, p-tap implant to an NMOS gate
POLY_ACTIV_SPACE = 70           # Gat.d

# ---- Tie lanes ---------------------------------------------------------------
# Metal2 lanes between the tracks carry a rail across a strap that Metal1 can't
# cross, for gates tied to the opposite rail.
TIE_VDD_Y = 1850                # between the VBN and PC tracks
TIE_VSS_Y = 3600                # between the PC and VBP tracks
VIA_REACH = VIA1 // 2 + VIA1_M1_END

# Vertical straps are one Via1 landing wide, enough for a router's via on a pin
STRAP_WIDTH = VIA1 + 2 * VIA1_M1_ENCLOSURE


def leaf_region(leaf, layer):
    shape = leaf_shape(leaf)
    index = shape.layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(shape.cell.begin_shapes_rec(index)).merged()


def implant_top(leaf):
    """Height of the leaf's pSD above its Activ, zero for NMOS."""
    psd = leaf_region(leaf, "pSD")
    if psd.is_empty():
        return 0
    return max(psd.bbox().top - leaf_shape(leaf).activ.top, 0)


def nmos_row(leaf):
    """Activ bottom of an NMOS leaf on the VSS row."""
    shape = leaf_shape(leaf)
    channel = (leaf_region(leaf, "Activ") & leaf_region(leaf, "GatPoly")).bbox()
    return max(TAP_EDGE + ACTIV_SPACE,
               RAIL_EDGE + M1_WIDE_SPACE - (shape.bars[0].bottom - shape.activ.bottom),
               TAP_EDGE + POLY_ACTIV_SPACE + (shape.activ.bottom - shape.poly.bottom),
               PSD_STRIP_EDGE + PSD_GATE_SPACE - (channel.bottom - shape.activ.bottom))


def pmos_row(leaf):
    """Activ top of a PMOS leaf on the VDD row, under the implant of its group."""
    shape = leaf_shape(leaf)
    tap = RAIL_Y - TAP_EDGE
    return min(tap - ACTIV_SPACE,
               RAIL_Y - RAIL_EDGE - M1_WIDE_SPACE + (shape.activ.top - shape.bars[0].top),
               tap - PSD_NTAP_SPACE - max(implant_top(leaf), PSD_ENCLOSURE_Y))


def place_centred(canvas, leaf, pad, y_activ, top=False):
    """Place a leaf with its gate pad centred on x = 0 and its Activ bottom (or top) at y."""
    shape = leaf_shape(leaf)
    centre = (pad.left + pad.right) // 2
    bottom = y_activ - shape.activ.height() if top else y_activ
    return place_leaf(canvas, leaf, shape.activ.left - centre, bottom)


def column(canvas, wn, ln, wp, lp, fingers=1):
    """NMOS and PMOS with their first gates on x = 0 and their pads in the channel."""
    n_leaf = device_leaf("n", wn, ln, gate="top", fingers=fingers)
    p_leaf = device_leaf("p", wp, lp, gate="bottom", fingers=fingers)
    nmos = place_centred(canvas, n_leaf, leaf_shape(n_leaf).pads[0], nmos_row(n_leaf))
    pmos = place_centred(canvas, p_leaf, leaf_shape(p_leaf).low_pads[0], pmos_row(p_leaf), top=True)
    return nmos, pmos


def outboard(nmos, pmos, side, least=0):
    """Strap clear of both gate pads on one side, spanning the channel."""
    n_pad, p_pad = nmos.pads[0], pmos.low_pads[0]
    index = 0 if side == "left" else -1
    n_bar, p_bar = nmos.bars[index], pmos.bars[index]
    space = M1_WIDE_SPACE if max(n_pad.width(), p_pad.width()) > M1_WIDE else M1_SPACE
    space = max(space, least)
    if side == "left":
        right = min(n_pad.left, p_pad.left) - space
        left = right - STRAP_WIDTH
    else:
        left = max(n_pad.right, p_pad.right) + space
        right = left + STRAP_WIDTH
    return db.Box(left, n_bar.bottom, right, p_bar.top)


def join(canvas, strap, bar):
    canvas.box("Metal1", min(strap.left, bar.left), bar.bottom, max(strap.right, bar.right), bar.top)


def extent(devices, *boxes):
    box = db.Box()
    for device in devices:
        box += device.activ
    for other in boxes:
        box += other
    return box


# ---- Inverter ----------------------------------------------------------------
SIDES = ("left", "right")
TIES = ("none", "vdd", "vss")


def draw_inverter(canvas, wn, ln, wp, lp, drain="right", tie="none", fingers=1, out_space=0.0):
    if drain not in SIDES:
        raise MeracError(f"Inverter drain side '{drain}' is not one of {', '.join(SIDES)}")
    if tie not in TIES:
        raise MeracError(f"Inverter tie '{tie}' is not one of {', '.join(TIES)}")
    if fingers != 1:
        if tie != "none":
            raise MeracError(f"Inverter tie '{tie}' needs one finger, not {fingers}")
        return draw_fingers(canvas, wn, ln, wp, lp, drain, fingers, nm(out_space))
    nmos, pmos = column(canvas, wn, ln, wp, lp)
    source = "left" if drain == "right" else "right"
    index = {"left": 0, "right": -1}

    # Gate strap between the two pads
    n_pad, p_pad = nmos.pads[0], pmos.low_pads[0]
    gate = db.Box(min(n_pad.left, p_pad.left), n_pad.bottom, max(n_pad.right, p_pad.right), p_pad.top)
    canvas.box("Metal1", gate.left, gate.bottom, gate.right, gate.top)

    # Output strap
    out = outboard(nmos, pmos, drain, nm(out_space))
    canvas.box("Metal1", out.left, out.bottom, out.right, out.top)
    join(canvas, out, nmos.bars[index[drain]])
    join(canvas, out, pmos.bars[index[drain]])

    # Sources to the rails
    n_source, p_source = nmos.bars[index[source]], pmos.bars[index[source]]
    canvas.box("Metal1", n_source.left, 0, n_source.right, n_source.top)
    canvas.box("Metal1", p_source.left, p_source.bottom, p_source.right, RAIL_Y)

    # Rail brought into the channel for a tie lane
    terminals = {"A": gate, "Y": out}
    boxes = [out]
    if tie != "none":
        strap = outboard(nmos, pmos, source)
        if tie == "vdd":
            strap = db.Box(strap.left, TIE_VDD_Y - VIA_REACH, strap.right, p_source.top)
            join(canvas, strap, p_source)
            y = TIE_VDD_Y
        else:
            strap = db.Box(strap.left, n_source.bottom, strap.right, TIE_VSS_Y + VIA_REACH)
            join(canvas, strap, n_source)
            y = TIE_VSS_Y
        canvas.box("Metal1", strap.left, strap.bottom, strap.right, strap.top)
        canvas.via1(strap.center().x, y)
        terminals["tie"] = db.Box(strap.center().x, y, strap.center().x, y)
        boxes.append(strap)

    box = extent([nmos, pmos], *boxes)
    return Drawn(left=box.left, right=box.right, devices=[nmos, pmos], terminals=terminals)


# Fingers alternate source and drain from a source at the left end. The drains
# can't pass between the gate pads, so Metal2 lanes under the VBN track and
# over the VBP track take them to one output strap beyond the last strap.
DRAIN_LANE_N_Y = 750
DRAIN_LANE_P_Y = 5130


def draw_fingers(canvas, wn, ln, wp, lp, drain, fingers, out_space):
    nmos, pmos = column(canvas, wn, ln, wp, lp, fingers)
    for device, lane in ((nmos, DRAIN_LANE_N_Y), (pmos, DRAIN_LANE_P_Y)):
        for bar in device.bars[1::2]:
            if not bar.bottom + VIA_REACH <= lane <= bar.top - VIA_REACH:
                raise MeracError(f"Inverter of {fingers} fingers: a drain strap from y {bar.bottom} "
                                 f"to {bar.top} nm can't hold a Via1 at the lane y {lane} nm")

    # Gate strap over every pad
    pads = nmos.pads + pmos.low_pads
    gate = db.Box(min(pad.left for pad in pads), nmos.pads[0].bottom,
                  max(pad.right for pad in pads), pmos.low_pads[0].top)
    canvas.box("Metal1", gate.left, gate.bottom, gate.right, gate.top)

    # Sources to the rails
    for bar in nmos.bars[0::2]:
        canvas.box("Metal1", bar.left, 0, bar.right, bar.top)
    for bar in pmos.bars[0::2]:
        canvas.box("Metal1", bar.left, bar.bottom, bar.right, RAIL_Y)

    # Output strap clear of the gate strap and of the end source straps, which
    # join a rail and run beside it for more than 1 um (M1.e)
    ends = [nmos.bars[0], pmos.bars[0]] if drain == "left" else [nmos.bars[-1], pmos.bars[-1]]
    space = max(M1_SPACE, out_space)
    if drain == "left":
        right = min(gate.left - space, min(bar.left for bar in ends) - M1_WIDE_SPACE)
        left = right - STRAP_WIDTH
    else:
        left = max(gate.right + space, max(bar.right for bar in ends) + M1_WIDE_SPACE)
        right = left + STRAP_WIDTH
    out = db.Box(left, DRAIN_LANE_N_Y - VIA_REACH, right, DRAIN_LANE_P_Y + VIA_REACH)
    canvas.box("Metal1", out.left, out.bottom, out.right, out.top)

    # Drains onto the lanes
    x_out = out.center().x
    for device, lane in ((nmos, DRAIN_LANE_N_Y), (pmos, DRAIN_LANE_P_Y)):
        xs = [bar.center().x for bar in device.bars[1::2]]
        for x in xs + [x_out]:
            canvas.via1(x, lane)
        canvas.lane(lane, min(xs + [x_out]), max(xs + [x_out]))

    box = extent([nmos, pmos], out)
    return Drawn(left=box.left, right=box.right, devices=[nmos, pmos],
                 terminals={"A": gate, "Y": out})


# ---- Tie stage ---------------------------------------------------------------
DIODES = ("n", "p")


def draw_tie_stage(canvas, wn, ln, wp, lp, diode="n"):
    """Diode-connected device holding the gates, the other device driving the output."""
    if diode not in DIODES:
        raise MeracError(f"TieStage diode '{diode}' is not one of {', '.join(DIODES)}")
    nmos, pmos = column(canvas, wn, ln, wp, lp)

    # Gate strap between the two pads
    n_pad, p_pad = nmos.pads[0], pmos.low_pads[0]
    gate = db.Box(min(n_pad.left, p_pad.left), n_pad.bottom, max(n_pad.right, p_pad.right), p_pad.top)
    canvas.box("Metal1", gate.left, gate.bottom, gate.right, gate.top)

    # Sources to the rails
    canvas.box("Metal1", nmos.bars[0].left, 0, nmos.bars[0].right, nmos.bars[0].top)
    canvas.box("Metal1", pmos.bars[0].left, pmos.bars[0].bottom, pmos.bars[0].right, RAIL_Y)

    # Drain straps on the right, split in the channel: the diode's strap turns
    # into the gate strap beside its own pad, the other one is the output
    strap = outboard(nmos, pmos, "right")
    if diode == "n":
        link = db.Box(gate.right, n_pad.bottom, strap.left, n_pad.bottom + M1_WIDTH)
        held = db.Box(strap.left, strap.bottom, strap.right, link.top)
        out = db.Box(strap.left, link.top + M1_SPACE, strap.right, strap.top)
        join(canvas, held, nmos.bars[-1])
        join(canvas, out, pmos.bars[-1])
    else:
        link = db.Box(gate.right, p_pad.top - M1_WIDTH, strap.left, p_pad.top)
        held = db.Box(strap.left, link.bottom, strap.right, strap.top)
        out = db.Box(strap.left, strap.bottom, strap.right, link.bottom - M1_SPACE)
        join(canvas, held, pmos.bars[-1])
        join(canvas, out, nmos.bars[-1])
    for box in (link, held, out):
        canvas.box("Metal1", box.left, box.bottom, box.right, box.top)

    box = extent([nmos, pmos], strap)
    return Drawn(left=box.left, right=box.right, devices=[nmos, pmos],
                 terminals={"gate": gate, "Y": out})


# ---- Well tie ----------------------------------------------------------------
# A p-tap column rises from the VSS strip and an n-tap column hangs from the
# n-tap strip in an NWell body, each with a Metal1 strap on its own rail.
TIE_COLUMN = 340                # Activ, two Cnt.c enclosures round one contact
CONTACT_PITCH = 340             # Cnt.a plus Cnt.b
PTAP_TOP = 2400
BODY_BOTTOM = 3300
NTAP_ENCLOSURE = 240            # NW.e
TAP_PSD_ENCLOSURE = 30          # pSD.c1


def draw_well_tie(canvas, width):
    template.site_count(width / 1000)
    inset = nm(template.BODY_INSET)
    if width - 2 * inset < TIE_COLUMN + 2 * NTAP_ENCLOSURE:
        raise MeracError(f"WellTie of {width} nm has no room for an n-tap column in its NWell body")
    centre = width // 2
    left, right = centre - TIE_COLUMN // 2, centre + TIE_COLUMN // 2
    band = nm(template.BAND_BOTTOM)
    columns = ((0, PTAP_TOP), (BODY_BOTTOM + NTAP_ENCLOSURE, RAIL_Y))

    # Diffusion, implant and well
    for bottom, top in columns:
        canvas.box("Activ", left, bottom, right, top)
    canvas.box("pSD", left - TAP_PSD_ENCLOSURE, 0, right + TAP_PSD_ENCLOSURE,
               PTAP_TOP + TAP_PSD_ENCLOSURE)

    # Contacts on the pitch of the strip contact at each rail, which the
    # column's centre shares in a cell of an odd number of sites
    if width // nm(template.SITE_WIDTH) % 2 == 0:
        raise MeracError(f"WellTie of {width} nm is an even number of sites, so its column "
                         f"misses the strip contacts")
    half = CONT // 2
    reach = half + CONT_ACTIV_ENCLOSURE
    y = CONTACT_PITCH
    while y + reach <= PTAP_TOP:
        canvas.box("Cont", centre - half, y - half, centre + half, y + half)
        y += CONTACT_PITCH
    y = RAIL_Y - CONTACT_PITCH
    while y - reach >= columns[1][0]:
        canvas.box("Cont", centre - half, y - half, centre + half, y + half)
        y -= CONTACT_PITCH
    strap = (M1_WIDTH + 1) // 2
    canvas.box("Metal1", centre - strap, 0, centre + strap, PTAP_TOP)
    canvas.box("Metal1", centre - strap, BODY_BOTTOM + NTAP_ENCLOSURE, centre + strap, RAIL_Y)

    # The cell draws the NWell body with the template, which checks its edges
    body = db.Box(inset, BODY_BOTTOM, width - inset, band)
    return Drawn(left=0, right=width, terminals={"body": body})


# ---- Pass gate ---------------------------------------------------------------
def draw_pass_gate(canvas, wn, ln, wp, lp):
    """Always-on transmission gate: NMOS gate to VDD and PMOS gate to VSS by tie lanes."""
    nmos, pmos = column(canvas, wn, ln, wp, lp)

    # Both terminals strapped outside the gate pads
    terminals = {}
    for name, side, index in (("left", "left", 0), ("right", "right", -1)):
        strap = outboard(nmos, pmos, side)
        canvas.box("Metal1", strap.left, strap.bottom, strap.right, strap.top)
        join(canvas, strap, nmos.bars[index])
        join(canvas, strap, pmos.bars[index])
        terminals[name] = strap

    # Gate ties up and down to the lane vias
    n_pad, p_pad = nmos.pads[0], pmos.low_pads[0]
    canvas.box("Metal1", n_pad.left, n_pad.bottom, n_pad.right, TIE_VDD_Y + VIA_REACH)
    canvas.box("Metal1", p_pad.left, TIE_VSS_Y - VIA_REACH, p_pad.right, p_pad.top)
    for pad, y, name in ((n_pad, TIE_VDD_Y, "vdd"), (p_pad, TIE_VSS_Y, "vss")):
        x = pad.center().x
        canvas.via1(x, y)
        terminals[name] = db.Box(x, y, x, y)

    box = extent([nmos, pmos], terminals["left"], terminals["right"])
    return Drawn(left=box.left, right=box.right, devices=[nmos, pmos], terminals=terminals)


# ---- Declarations ------------------------------------------------------------
STRING = db.PCellDeclarationHelper.TypeString
DOUBLE = db.PCellDeclarationHelper.TypeDouble
INT = db.PCellDeclarationHelper.TypeInt

Inverter = primitive("Inverter", {
    "wn":        (DOUBLE, 0.30),
    "ln":        (DOUBLE, 0.13),
    "wp":        (DOUBLE, 0.45),
    "lp":        (DOUBLE, 0.13),
    "drain":     (STRING, "right"),
    "tie":       (STRING, "none"),
    "fingers":   (INT, 1),
    "out_space": (DOUBLE, 0.0),
}, draw_inverter)

TieStage = primitive("TieStage", {
    "wn":    (DOUBLE, 0.30),
    "ln":    (DOUBLE, 0.13),
    "wp":    (DOUBLE, 0.45),
    "lp":    (DOUBLE, 0.13),
    "diode": (STRING, "n"),
}, draw_tie_stage)

WellTie = primitive("WellTie", {
    "width": (INT, 1440),
}, draw_well_tie)

PassGate = primitive("PassGate", {
    "wn": (DOUBLE, 0.30),
    "ln": (DOUBLE, 0.13),
    "wp": (DOUBLE, 0.45),
    "lp": (DOUBLE, 0.13),
}, draw_pass_gate)


# ---- Latch -------------------------------------------------------------------
# The latch parts are drawn in the P frame of the SCAL gates and placed
# mirrored, as in an N gate: the NMOS row hangs from the PC track and the loads
# sit on the rail at y = 0, which the mirror turns into VDD.
def draw_load_pair(canvas, polarity, w, l):
    """Cross-coupled loads on one diffusion: drain, load, shared rail tap, load, drain."""
    # As close to the rail as its drains and implant allow, to keep the well
    # body clear of the pair's tap ring
    leaf = device_leaf(polarity, w, l, gate="top")
    shape = leaf_shape(leaf)
    psd = leaf_region(leaf, "pSD")
    below = shape.activ.bottom - psd.bbox().bottom if not psd.is_empty() else 0
    if polarity == "p":
        below = max(below, PSD_ENCLOSURE_Y)
    y = max(TAP_EDGE + ACTIV_SPACE, TAP_EDGE + PSD_NTAP_SPACE + below,
            RAIL_EDGE + M1_WIDE_SPACE - (shape.bars[0].bottom - shape.activ.bottom))
    pitch = shape.bars[1].left - shape.bars[0].left
    first = place_leaf(canvas, leaf, 0, y)
    second = place_leaf(canvas, leaf, pitch, y)
    rail = first.bars[1]
    canvas.box("Metal1", rail.left, 0, rail.right, rail.top)
    if polarity == "p":
        psd_group(canvas, [first, second])
    return Drawn(left=first.activ.left, right=second.activ.right, devices=[first, second],
                 terminals={"Y": first.bars[0], "Y_N": second.bars[1],
                            "Y_N.gate": first.pad, "Y.gate": second.pad})


def draw_latch_input(canvas, polarity, w, l, tail_w, tail_l, gap):
    """Input pair around a gap for the sense pair, and the PC-gated tail beside it."""
    leaf = device_leaf(polarity, w, l)
    width = leaf_shape(leaf).activ.width()
    left = place_device(canvas, leaf, 0)
    right = place_device(canvas, leaf, width + gap)
    tail = place_device(canvas, device_leaf(polarity, tail_w, tail_l), right.activ.right + ACTIV_SPACE)

    # Inputs up to the pin row, tail gate onto PC, tail source to the top rail
    pin_a_n = pad_riser(canvas, left, PIN_TOP_Y)
    pin_a = pad_riser(canvas, right, PIN_TOP_Y)
    pad_via(canvas, tail)
    rail = bar_riser(canvas, tail, "right", RAIL_Y)

    # Tail node across the gap on a lane above the bias track. The straps sit
    # at different heights when the widths differ, so the jumper reaches down to
    # the lower one and stays clear of the gate pads above.
    near, far = right.bars[1], tail.bars[0]
    bottom = min(near.bottom, far.bottom)
    canvas.box("Metal1", near.left, bottom, far.right, min(near.top, far.top))
    y = TAIL_LANE_Y
    outer = bar_riser(canvas, left, "left", y + VIA_REACH)
    centre = (right.pad.right + tail.pad.left) // 10 * 5
    canvas.box("Metal1", centre - M1_WIDTH // 2, bottom, centre + M1_WIDTH // 2, y + VIA_REACH)
    for x in (outer.center().x, centre):
        canvas.via1(x, y)
    canvas.lane(y, outer.center().x, centre)

    return Drawn(left=outer.left, right=rail.right, devices=[left, right, tail],
                 terminals={"S": left.bars[1], "S_N": right.bars[0],
                            "A_N.pin": pin_a_n, "A.pin": pin_a, "rail": rail})


LoadPair = primitive("LoadPair", {
    "polarity": (STRING, "p"),
    "w":        (DOUBLE, 0.15),
    "l":        (DOUBLE, 0.50),
}, draw_load_pair)

LatchInput = primitive("LatchInput", {
    "polarity": (STRING, "n"),
    "w":        (DOUBLE, 0.15),
    "l":        (DOUBLE, 0.13),
    "tail_w":   (DOUBLE, 0.15),
    "tail_l":   (DOUBLE, 0.13),
    "gap":      (db.PCellDeclarationHelper.TypeInt, 3000),
}, draw_latch_input)
