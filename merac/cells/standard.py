# ------------------------------------------------------------------------------
# standard.py : static, tie, tap and filler cells
# ------------------------------------------------------------------------------
from merac import primitives, template
from merac.cells.placement import SIDE_MARGIN, TEMPLATE_PORTS, Cell, cell_right, well_bodies
from merac.cells.sizes import STATIC
from merac.primitives import M1_WIDE_SPACE, nm
from merac.tech import MeracError

INV_PORTS = {"A": "INPUT", "Y": "OUTPUT", **TEMPLATE_PORTS}
BUF_PORTS = {"A": "INPUT", "X": "OUTPUT", **TEMPLATE_PORTS}
TIEHI_PORTS = {"HI": "OUTPUT", **TEMPLATE_PORTS}
TIELO_PORTS = {"LO": "OUTPUT", **TEMPLATE_PORTS}

TAP_SITES = 3

# Source straps of the tall devices join a rail and run beside a neighbour's
# strap for more than 1 um, so primitives keep the wide-line space (M1.e)
SPACES = {"Metal1": M1_WIDE_SPACE}

# The gate and output straps run beside each other across the whole channel.
# At the least space their coupling, doubled by the Miller effect, was most of
# the input capacitance that merac_inv_1 had beyond the kit's inverter. The
# first stage of a buffer keeps a smaller space, which holds merac_buf_1 to
# seven sites and merac_buf_4 to eight.
OUT_SPACE = 0.50
DRIVER_SPACE = 0.30


# ---- Sizes -------------------------------------------------------------------
def stage(name, prefix=""):
    sizes = STATIC[name]
    roles = (prefix + "n", prefix + "p")
    missing = [role for role in roles if role not in sizes]
    if missing:
        raise MeracError(f"{name}: no size for {', '.join(missing)} in the STATIC table")
    (wn, ln), (wp, lp) = (sizes[role] for role in roles)
    return dict(wn=wn, ln=ln, wp=wp, lp=lp)


def first_place(cell, name, **values):
    """x at which a primitive's leftmost Activ keeps the side margin."""
    drawn, _ = cell.sketch(name, **values)
    return SIDE_MARGIN - min(device.activ.left for device in drawn.devices)


def close(cell, parts, ports):
    devices = [device for part in parts for device in part.devices]
    pmos = [part.devices[1] for part in parts]
    primitives.psd_group(cell.canvas, pmos)
    return cell.finish(cell_right(parts, devices), well_bodies(pmos), ports)


# ---- Inverters and buffers ---------------------------------------------------
def inverter(name):
    values = stage(name)
    cell = Cell(name, SPACES)
    values["out_space"] = OUT_SPACE
    part = cell.place("Inverter", x=first_place(cell, "Inverter", **values), **values)
    return close(cell, [part], [("A", part.terminals["A"]), ("Y", part.terminals["Y"])])


def buffer(name):
    first = dict(stage(name, "first_"), out_space=DRIVER_SPACE)
    out = dict(stage(name, "out_"), out_space=OUT_SPACE)
    fingers = STATIC[name].get("out_fingers", 1)
    cell = Cell(name, SPACES)
    driver = cell.place("Inverter", x=first_place(cell, "Inverter", **first), **first)
    output = cell.place("Inverter", fingers=fingers, **out)

    # Link at mid-height of the second gate strap, clear of its straps above and below
    gate = output.terminals["A"]
    cell.link((gate.bottom + gate.top) // 2, driver.terminals["Y"], gate)
    return close(cell, [driver, output],
                 [("A", driver.terminals["A"]), ("X", output.terminals["Y"])])


def merac_inv_1():
    return inverter("merac_inv_1")


def merac_inv_2():
    return inverter("merac_inv_2")


def merac_buf_1():
    return buffer("merac_buf_1")


def merac_buf_4():
    return buffer("merac_buf_4")


# ---- Ties --------------------------------------------------------------------
def tie(name, diode, port):
    values = stage(name)
    cell = Cell(name, SPACES)
    part = cell.place("TieStage", x=first_place(cell, "TieStage", diode=diode, **values),
                      diode=diode, **values)
    return close(cell, [part], [(port, part.terminals["Y"])])


def merac_tiehi():
    return tie("merac_tiehi", "n", "HI")


def merac_tielo():
    return tie("merac_tielo", "p", "LO")


# ---- Tap and fillers ---------------------------------------------------------
def merac_tap():
    cell = Cell("merac_tap")
    width = TAP_SITES * nm(template.SITE_WIDTH)
    drawn = cell.place("WellTie", x=0, width=width)
    body = drawn.terminals["body"]
    return cell.finish(width, [(body.left, body.bottom, body.right)], [])


def filler(sites):
    cell = Cell(f"merac_fill_{sites}")
    return cell.finish(sites * nm(template.SITE_WIDTH), [], [])


def merac_fill_1():
    return filler(1)


def merac_fill_2():
    return filler(2)


def merac_fill_4():
    return filler(4)


def merac_fill_8():
    return filler(8)
