# ------------------------------------------------------------------------------
# interface.py : static-to-dual-rail and sampling interface cells
# ------------------------------------------------------------------------------
import klayout.db as db

from merac import primitives, static, template
from merac.cells.placement import (RING_CLEAR, SIDE_MARGIN, TEMPLATE_PORTS, Cell, cell_right,
                                   well_bodies)
from merac.cells.sizes import INTERFACE
from merac.primitives import M1_SPACE, M1_WIDTH, Canvas, nm
from merac.tech import MeracError

IN_PORTS = {"A": "INPUT", "Y": "OUTPUT", "Y_N": "OUTPUT", **TEMPLATE_PORTS}
OUT_PORTS = {"A": "INPUT", "A_N": "INPUT", "Q": "OUTPUT", **TEMPLATE_PORTS}


# ---- Sizes -------------------------------------------------------------------
def sizes_of(name, roles):
    sizes = INTERFACE[name]
    missing = [role for role in roles if role not in sizes]
    if missing:
        raise MeracError(f"{name}: no size for {', '.join(missing)} in the INTERFACE table")
    return {role: sizes[role] for role in roles}


# ---- in_cmos2dr --------------------------------------------------------------
def in_cmos2dr():
    name = "in_cmos2dr"
    sizes = sizes_of(name, ("first_n", "first_p", "pass_n", "pass_p", "out_n", "out_p"))
    first = dict(wn=sizes["first_n"][0], ln=sizes["first_n"][1],
                 wp=sizes["first_p"][0], lp=sizes["first_p"][1])
    passing = dict(wn=sizes["pass_n"][0], ln=sizes["pass_n"][1],
                   wp=sizes["pass_p"][0], lp=sizes["pass_p"][1])
    out = dict(wn=sizes["out_n"][0], ln=sizes["out_n"][1],
               wp=sizes["out_p"][0], lp=sizes["out_p"][1])
    cell = Cell(name)

    # Y_N inverter, pass gate, then the two inverters of Y, left to right
    drawn, _ = cell.sketch("Inverter", drain="left", tie="vdd", **out)
    activ_left = min(device.activ.left for device in drawn.devices)
    complement = cell.place("Inverter", x=SIDE_MARGIN - activ_left, drain="left", tie="vdd", **out)
    gate = cell.place("PassGate", **passing)
    buffer_in = cell.place("Inverter", drain="right", tie="vss", **first)
    buffer_out = cell.place("Inverter", drain="right", **out)

    # Gate ties across the pass gate's straps on Metal2
    canvas = cell.canvas
    for y, ends in ((static.TIE_VDD_Y, (gate.terminals["vdd"], complement.terminals["tie"])),
                    (static.TIE_VSS_Y, (gate.terminals["vss"], buffer_in.terminals["tie"]))):
        canvas.lane(y, ends[0].center().x, ends[1].center().x)

    # Channel links, each clear of the rail brought in beside it
    low = static.TIE_VDD_Y - static.VIA_REACH - M1_SPACE - M1_WIDTH // 2
    high = static.TIE_VSS_Y + static.VIA_REACH + M1_SPACE + M1_WIDTH // 2
    cell.link(low, complement.terminals["A"], gate.terminals["left"])
    link_a = cell.link(high, gate.terminals["right"], buffer_in.terminals["A"])
    cell.link(nm(template.M2_TRACKS["PC"][0]), buffer_in.terminals["Y"], buffer_out.terminals["A"])

    # Implant and well of the PMOS row
    parts = (complement, gate, buffer_in, buffer_out)
    pmos = [part.devices[1] for part in parts]
    devices = [device for part in parts for device in part.devices]
    primitives.psd_group(canvas, pmos)
    ports = [("Y_N", complement.terminals["Y"]), ("Y", buffer_out.terminals["Y"]),
             ("A", gate.terminals["right"]), ("A", link_a), ("A", buffer_in.terminals["A"])]
    return cell.finish(cell_right(parts, devices), well_bodies(pmos), ports)


# ---- out_dr2cmos -------------------------------------------------------------
def out_dr2cmos():
    name = "out_dr2cmos"
    sizes = sizes_of(name, ("input", "tail", "pair", "load", "out_n", "out_p"))
    cell = Cell(name)
    mirror = db.Trans(db.Trans.M0, 0, nm(template.HEIGHT))

    # Sense pair beside the A_N input device, as in an N gate
    pair_values = dict(polarity="n", w=sizes["pair"][0], l=sizes["pair"][1], guarded=True,
                       source="rail")
    pair, _ = cell.sketch("SensePair", **pair_values)
    input_leaf = primitives.device_leaf("n", *sizes["input"])
    input_shape = primitives.leaf_shape(input_leaf)
    input_width = input_shape.activ.width()
    x_pair = SIDE_MARGIN + input_width + RING_CLEAR - pair.left

    # Loads on the VDD side, their first gate one space past the pair's first drop
    load_values = dict(polarity="p", w=sizes["load"][0], l=sizes["load"][1])
    loads, _ = cell.sketch("LoadPair", **load_values)
    x_loads = x_pair + pair.terminals["Y.drop"].right + M1_SPACE - loads.terminals["Y_N.gate"].left

    # Each load gate is reached from the pair's lower gate pad above it, so the
    # two jogs must not meet under the pair
    def jog(upper, lower, x):
        return db.Box(upper.left + x_pair, 0, upper.right + x_pair, 0) + \
            db.Box(lower.left + x, 0, lower.right + x, 0)

    first = jog(pair.terminals["Y_N.low"], loads.terminals["Y_N.gate"], x_loads)
    second = jog(pair.terminals["Y.low"], loads.terminals["Y.gate"], x_loads)
    wide = loads.terminals["Y.gate"].width() > primitives.M1_WIDE
    if first.right + (primitives.M1_WIDE_SPACE if wide else M1_SPACE) > second.left:
        raise MeracError(f"{name}: load gates of L = {sizes['load'][1]} um are too long to "
                         f"reach from under the sense pair")

    # The A input device leaves the ring clear and lets S_N drop past the
    # second load gate, which reaches beyond the pair when the loads are long
    drop_right = x_loads + loads.terminals["Y.gate"].right + M1_SPACE + M1_WIDTH
    bar_right = input_shape.bars[0].right - input_shape.activ.left
    gap = max(pair.right - pair.left + 2 * RING_CLEAR,
              drop_right - SIDE_MARGIN - input_width - bar_right)
    inputs = cell.place("LatchInput", x=SIDE_MARGIN, frame=mirror, polarity="n",
                        w=sizes["input"][0], l=sizes["input"][1], tail_w=sizes["tail"][0],
                        tail_l=sizes["tail"][1], gap=gap)
    pair = cell.place("SensePair", x=x_pair, frame=mirror, **pair_values)
    loads = cell.place("LoadPair", x=x_loads, frame=mirror, **load_values)

    # Output inverter against the tail, its NMOS source on the tail's VSS strap
    out_values = dict(drain="right", wn=sizes["out_n"][0], ln=sizes["out_n"][1],
                      wp=sizes["out_p"][0], lp=sizes["out_p"][1])
    inverter, _ = cell.sketch("Inverter", **out_values)
    x_inverter = inputs.terminals["rail"].right + M1_SPACE - inverter.terminals["A"].left
    inverter = cell.place("Inverter", x=x_inverter, **out_values)

    # Latch wiring in the P frame
    frame_cell = cell.layout.create_cell(name + "_frame")
    canvas = Canvas(cell.layout, frame_cell)
    cell.top.insert(db.CellInstArray(frame_cell.cell_index(), mirror))

    def framed(part, key):
        return part.terminals[key].transformed(mirror)

    primitives.jumper(canvas, framed(inputs, "S"), framed(pair, "Y"))
    primitives.jumper(canvas, framed(pair, "Y_N"), framed(inputs, "S_N"))
    jog_y = primitives.STACK_JOG_Y
    for upper, lower in (("Y_N.low", "Y_N.gate"), ("Y.low", "Y.gate")):
        primitives.dogleg(canvas, framed(pair, upper), framed(loads, lower), jog_y)
    drop, bar = framed(pair, "Y.drop"), framed(loads, "Y")
    primitives.dogleg(canvas, drop, bar, bar.bottom, bar.height())

    # S_N drops from the jumper to the input device, clear of the second load gate
    drop, bar = framed(pair, "Y_N.drop"), framed(loads, "Y_N")
    left = max(drop.left, framed(loads, "Y.gate").right + M1_SPACE)
    drop = db.Box(left, drop.bottom, left + M1_WIDTH, framed(inputs, "S_N").top)
    primitives.dogleg(canvas, drop, bar, bar.bottom, bar.height())

    # S_N across the tail to the inverter gate, below the inverter's PMOS pad
    riser = db.Box(drop.left, bar.bottom, drop.right, drop.top).transformed(mirror)
    pad = inverter.devices[1].low_pads[0]
    cell.link(pad.bottom - M1_SPACE - M1_WIDTH // 2, riser, inverter.terminals["A"])

    # Implant and well of the PMOS parts
    primitives.psd_group(cell.canvas, inverter.devices[1:])
    devices = inputs.devices + pair.devices + loads.devices + inverter.devices
    ports = [("A", inputs.terminals["A.pin"]), ("A_N", inputs.terminals["A_N.pin"]),
             ("Q", inverter.terminals["Y"])]
    parts = (inputs, pair, loads, inverter)
    return cell.finish(cell_right(parts, devices),
                       well_bodies(loads.devices, inverter.devices[1:]), ports)
