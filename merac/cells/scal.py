# ------------------------------------------------------------------------------
# scal.py : SCAL P and N gates on the row template
# ------------------------------------------------------------------------------
import klayout.db as db

from merac import primitives, template
from merac.cells.placement import SIDE_MARGIN, TEMPLATE_PORTS, finish
from merac.cells.sizes import SCAL
from merac.primitives import GRID, Canvas, nm
from merac.tech import MeracError

PORTS = {"A": "INPUT", "A_N": "INPUT", "Y": "OUTPUT", "Y_N": "OUTPUT", **TEMPLATE_PORTS}
XNOR_PORTS = {"A": "INPUT", "A_N": "INPUT", "B": "INPUT", "B_N": "INPUT", "Y": "OUTPUT",
              "Y_N": "OUTPUT", **TEMPLATE_PORTS}

INVERTER = ("A", "A_N")
XNOR2 = ("A.B+A_N.B_N", "A.B_N+A_N.B")

XP_LANE_Y = 2080                # tail lane between the VBN and PC tracks
RING_MARGIN = 550               # NWell body inset plus NW.e, kept by the n-tap ring
RING_CLEAR = 240                # tree Activ to the outer edge of the pair's tap ring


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

    def place(self, name, x, mirror=False, **values):
        """Place a primitive at x, or mirrored in x about x when mirror is set."""
        drawn = self.extent(name, **values)
        cell = primitives.create(self.layout, name, **values)
        move = db.Trans(db.Trans.M90, x, 0) if mirror else db.Trans(x, 0)
        self.top.insert(db.CellInstArray(cell.cell_index(), self.frame * move))
        if mirror:
            drawn.left, drawn.right = -drawn.right, -drawn.left
        drawn.left += x
        drawn.right += x
        drawn.terminals = {key: box.transformed(move) for key, box in drawn.terminals.items()}
        drawn.devices = [device.moved(move) for device in drawn.devices]
        return drawn


def gate_sizes(name, sizes):
    """(W, L) of pair, switch, function, source and restore stack."""
    if sizes["restore"] != sizes["guard"]:
        raise MeracError(f"{name}: guard {sizes['guard']} and restore {sizes['restore']} differ, "
                         f"but a restore stack is one diffusion of one size")
    return [sizes[role] for role in ("pair", "switch", "function", "source", "guard")]


def scal_gate(name, polarity, sizes, sides=INVERTER):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    frame = db.Trans() if polarity == "p" else db.Trans(db.Trans.M0, 0, nm(template.HEIGHT))
    placer = Placer(layout, top, frame)
    canvas = placer.canvas

    # Tree shape and sizes
    sides = list(sides)
    primitives.series_path(primitives.tree_devices(sides))
    ((pair_w, pair_l), (switch_w, switch_l), (function_w, function_l),
     (source_w, source_l), (stack_w, stack_l)) = gate_sizes(name, sizes)
    release_w, release_l = sizes["release"]
    reset_w, reset_l = sizes["reset"]
    if switch_w != function_w:
        raise MeracError(f"{name}: switch width {switch_w} um and function width {function_w} um "
                         f"differ, but they share one diffusion")
    stack_polarity = primitives.opposite(polarity)
    space, width_m1 = primitives.M1_SPACE, primitives.M1_WIDTH

    # Main row: the XP-to-n1 half of the tree and the Y switch, the guarded
    # pair, the Y_N switch and the n2-to-XP half, each half one diffusion. The
    # switches are gated by their own outputs.
    pair = placer.extent("SensePair", polarity=polarity, w=pair_w, l=pair_l, guarded=True)
    gap = 2 * RING_CLEAR + pair.right - pair.left
    tree = placer.place("EvalTree", SIDE_MARGIN, polarity=polarity, sides=sides, w=function_w,
                        l=function_l, switch_w=switch_w, switch_l=switch_l, gap=gap,
                        switch_gate="output")
    left_end = max(device.activ.right for device in tree.devices
                   if device.activ.right <= tree.terminals["Y"].right + gap // 2)
    x_pair = left_end + RING_CLEAR - pair.left
    pair = placer.place("SensePair", x_pair, polarity=polarity, w=pair_w, l=pair_l, guarded=True)

    # Restore stacks under the pair, the restore gates straight below the pair's
    # lower gate contacts, which carry the other output
    stack = placer.extent("RestoreStack", polarity=stack_polarity, sides=sides, w=stack_w,
                          l=stack_l, node_growth=False)
    x_stack = pair.terminals["Y_N.low"].left - stack.terminals["Y_N.gate"].left
    stack = placer.place("RestoreStack", x_stack, polarity=stack_polarity, sides=sides,
                         w=stack_w, l=stack_l, node_growth=False)

    # Source above the left end of the tree, clear of its XP riser
    source = placer.extent("CurrentSource", polarity=polarity, w=source_w, l=source_l)
    xp_left, xp_right = tree.terminals["XP.left"], tree.terminals["XP"]
    bias_left = min(source.terminals["bias"].left, source.devices[0].low_pads[0].left)
    x_source = xp_left.right + primitives.M1_SPACE - bias_left
    source = placer.place("CurrentSource", x_source, polarity=polarity, w=source_w, l=source_l)

    # Tail reset right of the main row, outside its well body, and the release
    # devices at both ends of the stack row, the right one under the reset's tail
    tree_right = max(device.activ.right for device in tree.devices)
    x_reset = tree_right + primitives.NW_ENCLOSURE + primitives.NW_SPACE
    reset = placer.place("TailReset", x_reset, polarity=stack_polarity, w=reset_w, l=reset_l)
    release_y = placer.place("ReleaseSwitch", SIDE_MARGIN, polarity=stack_polarity,
                             w=release_w, l=release_l)
    sketch = placer.extent("ReleaseSwitch", polarity=stack_polarity, w=release_w, l=release_l)
    x_release = reset.terminals["tail"].center().x + sketch.terminals["gate"].center().x
    release_y_n = placer.place("ReleaseSwitch", x_release, mirror=True, polarity=stack_polarity,
                               w=release_w, l=release_l)

    # Outputs across the ring
    primitives.jumper(canvas, tree.terminals["Y"], pair.terminals["Y"])
    primitives.jumper(canvas, pair.terminals["Y_N"], tree.terminals["Y_N"])

    # XP: the left end straight up to the source
    tail = source.terminals["tail"]
    canvas.box("Metal1", xp_left.left, xp_left.bottom, xp_left.right, tail.top)
    canvas.box("Metal1", xp_left.left, tail.bottom, tail.right, tail.top)

    # XP down to the release gates: on the left in a column clear of the A
    # contact, on the right from the reset's tail strap straight down
    input_pad = tree.terminals[_input(stack, stack.terminals["Y.input"]) + ".low"]
    column = db.Box(input_pad.left - space - width_m1, release_y.terminals["gate"].bottom,
                    input_pad.left - space, xp_left.top)
    canvas.box("Metal1", column.left, column.bottom, column.right, column.top)
    canvas.box("Metal1", column.left, xp_left.bottom, xp_left.right, xp_left.top)
    gate = release_y.terminals["gate"]
    canvas.box("Metal1", column.left, gate.bottom, gate.right, gate.top)
    reset_tail = reset.terminals["tail"]
    canvas.box("Metal1", xp_right.left, reset_tail.bottom, reset_tail.right, reset_tail.top)
    gate = release_y_n.terminals["gate"]
    canvas.box("Metal1", reset_tail.left, gate.bottom, reset_tail.right, reset_tail.top)

    # Both XP columns joined over a lane midway between the VBN and PC tracks,
    # away from the bias tracks that the shifter pair drives
    for x in (column.center().x, reset_tail.center().x):
        canvas.via1(x, XP_LANE_Y)
    canvas.lane(XP_LANE_Y, column.center().x, reset_tail.center().x)

    # Rail straps of the reset and the right release joined
    rail, other = reset.terminals["rail"], release_y_n.terminals["rail"]
    canvas.box("Metal1", min(rail.left, other.left), 0, max(rail.right, other.right), other.top)

    # Restore nodes onto the release lane, each from a strap grown under its
    # restore device, clear of the guard contact and of the rail strap
    guard_y, restore_y_n, restore_y, guard_y_n = stack.devices
    ground = restore_y_n.bars[1]
    nodes = []
    for bar, left, right in ((restore_y_n.bars[0], guard_y.low_pads[0].right + space,
                              ground.left - space),
                             (restore_y.bars[1], ground.right + space,
                              guard_y_n.low_pads[0].left - space)):
        try:
            _, x = primitives.node_via(canvas, db.Box(left, bar.bottom, right, bar.top))
        except MeracError as error:
            raise MeracError(f"{name}: under a restore device, {error}") from None
        nodes.append(x)
    canvas.lane(primitives.RELEASE_LANE_Y, release_y.terminals["node"].center().x, nodes[0])
    canvas.lane(primitives.RELEASE_LANE_Y, nodes[1], release_y_n.terminals["node"].center().x)

    # Outputs down to the restore stacks
    jog_y = primitives.STACK_JOG_Y
    for upper, lower in ((pair.terminals["Y.drop"], stack.terminals["Y"]),
                         (pair.terminals["Y_N.low"], stack.terminals["Y_N.gate"]),
                         (pair.terminals["Y.low"], stack.terminals["Y.gate"]),
                         (pair.terminals["Y_N.drop"], stack.terminals["Y_N"])):
        primitives.dogleg(canvas, upper, lower, jog_y)

    # Inputs down from the tree, across over the release gates and down beside
    # the stack to the guards, all on Metal1 and clear of the bias tracks
    row_bottom = release_y.terminals["gate"].top + space
    inputs = []
    for guard, output, outward in ((stack.terminals["Y.input"], stack.terminals["Y"], -1),
                                   (stack.terminals["Y_N.input"], stack.terminals["Y_N"], 1)):
        name_in = _input(stack, guard)
        pad = tree.terminals.get(name_in + ".low")
        if pad is None:
            raise MeracError(f"{name}: guard input {name_in} is not a gate of the tree")
        drop = pair.terminals["Y.drop" if outward < 0 else "Y_N.drop"]
        if outward < 0:
            edge = min(output.left, drop.left) - space
            leg = db.Box(edge - width_m1, guard.bottom, edge, row_bottom + width_m1)
        else:
            edge = max(output.right, drop.right) + space
            leg = db.Box(edge, guard.bottom, edge + width_m1, row_bottom + width_m1)
        riser = db.Box(pad.left, row_bottom, pad.right, pad.top)
        canvas.box("Metal1", riser.left, riser.bottom, riser.right, riser.top)
        canvas.box("Metal1", min(riser.left, leg.left), row_bottom, max(riser.right, leg.right),
                   row_bottom + width_m1)
        canvas.box("Metal1", leg.left, leg.bottom, leg.right, leg.top)
        canvas.box("Metal1", min(leg.left, guard.left), guard.bottom, max(leg.right, guard.right),
                   guard.top)
        inputs.append((name_in, riser))

    top.insert(db.CellInstArray(placer.wiring.cell_index(), frame))

    # Cell width
    right = max(tree.right + SIDE_MARGIN, stack.devices[-1].activ.right + SIDE_MARGIN,
                reset.right + SIDE_MARGIN, release_y_n.right + SIDE_MARGIN)
    site = nm(template.SITE_WIDTH)
    width = -(-right // site) * site

    # NWell body: under the main row of a P gate, clear of its NMOS stack row
    # and reset, or around the PMOS stack row and reset of an N gate
    row_devices = stack.devices + release_y.devices + release_y_n.devices
    row_activ, reset_activ = db.Box(), db.Box()
    for device in row_devices:
        row_activ += device.activ.transformed(frame)
    for device in reset.devices:
        reset_activ += device.activ.transformed(frame)
    if polarity == "p":
        bodies = [(nm(template.BODY_INSET), row_activ.top + primitives.NW_SPACE,
                   reset_activ.left - primitives.NW_SPACE)]
    else:
        bodies = []
        for box in (row_activ, reset_activ):
            body = box.enlarged(primitives.NW_ENCLOSURE, primitives.NW_ENCLOSURE)
            bodies.append((body.left, body.bottom, body.right))

    # Template
    for layer, left, bottom, right_edge, top_edge in template.shapes(
            width / 1000, [tuple(value / 1000 for value in body) for body in bodies]):
        top.shapes(layout.layer(*primitives.LAYERS[layer])).insert(
            db.Box(nm(left), nm(bottom), nm(right_edge), nm(top_edge)))

    # Pins
    ports = [(port, layer, db.Box(nm(left), nm(bottom), nm(right_edge), nm(top_edge)))
             for port, layer, left, bottom, right_edge, top_edge in template.pins(width / 1000)]
    for port, riser in inputs:
        ports.append((port, "Metal1", riser.transformed(frame)))
    for port, key in (("Y", "Y.pin"), ("Y_N", "Y_N.pin")):
        ports.append((port, "Metal1", pair.terminals[key].transformed(frame)))

    # The cross-coupling lanes are pins too, because the PC track leaves no room
    # for a router's own Metal2 stub on the output straps below them.
    for port in ("Y", "Y_N"):
        ports.append((port, "Metal2", pair.terminals[port + ".lane"].transformed(frame)))
    return finish(layout, top, ports)


def _input(stack, pad):
    """Input name of a guard gate pad of the restore stack."""
    for key, box in stack.terminals.items():
        if box == pad and key.endswith(".gate") and key not in ("Y.gate", "Y_N.gate"):
            return key[:-len(".gate")]
    raise MeracError("guard gate without an input name")


def scal_inv_p():
    return scal_gate("scal_inv_p", "p", SCAL["scal_inv_p"])


def scal_inv_n():
    return scal_gate("scal_inv_n", "n", SCAL["scal_inv_n"])


# ---- Gates with parallel branches --------------------------------------------
INPUT_WIDTH = 200               # input columns, which are also the pins
INPUT_PITCH = INPUT_WIDTH + primitives.M1_SPACE
BODY_BOTTOM = 1400              # NWell body under the tree, 0.24 um below the pair's ring


def parallel_gate(name, polarity, sizes, sides):
    """A SCAL gate whose tree has parallel branches, drawn in the P frame.

    From the left: the tree with the current source above it and the release
    row under it by the rail, the input columns, the guard row, and the pair
    in its ring between the two switches."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    frame = db.Trans() if polarity == "p" else db.Trans(db.Trans.M0, 0, nm(template.HEIGHT))
    placer = Placer(layout, top, frame)
    canvas = placer.canvas
    literals = primitives.dcvs_literals(sides)
    sides = list(sides)
    ((pair_w, pair_l), (switch_w, switch_l), (function_w, function_l),
     (source_w, source_l), (stack_w, stack_l)) = gate_sizes(name, sizes)
    release_w, release_l = sizes["release"]
    reset_w, reset_l = sizes["reset"]
    stack_polarity = primitives.opposite(polarity)
    half = primitives.M1_WIDTH // 2
    space = primitives.M1_SPACE

    # Tree at the left, the mirrored source over its left end. The source is
    # turned so that its bias landing stays clear of the m1 lane landings.
    tree = placer.extent("EvalTree", polarity=polarity, sides=sides, w=function_w,
                         l=function_l, switch_w=0.0, switch_l=function_l, gap=0)
    source = placer.extent("CurrentSource", polarity=polarity, w=source_w, l=source_l)
    tail = source.terminals["tail"].center().x
    left_strap = 2 * tree.terminals["m1"].center().x - tree.terminals["XP"].center().x
    tree_x = SIDE_MARGIN + source.right - tail - left_strap
    x_source = tree_x + left_strap + tail

    # A short source brings its bias pad close to the m1 landing, so the tree
    # moves right until the XP drop between them takes a full line.
    bias_left = min(source.terminals["bias"].left, source.devices[0].low_pads[0].left)
    landing = tree.terminals["m1"].center().x - primitives.VIA1 // 2 - primitives.VIA1_M1_END
    window = (tree_x + landing - space) - (x_source - bias_left + space)
    shift = max(0, primitives.M1_WIDTH - window)

    # The tree also keeps its left n1 strap one M1.b clear of the reset's PC
    # pad, and every contact head right of the release gate one Gat.b clear of it.
    values = dict(polarity=stack_polarity, w=release_w, l=release_l, reset_w=reset_w,
                  reset_l=reset_l)
    release = placer.extent("ReleaseReset", gap=0, **values)
    pc_pad = release.terminals["PC"].moved(db.Vector(SIDE_MARGIN, 0))
    release_poly = release.terminals["release.poly"].moved(db.Vector(SIDE_MARGIN, 0))
    shift = max(shift, pc_pad.right + space - (tree_x + left_strap - half))
    for head in _poly_heads(tree):
        if head.bottom < release_poly.top + primitives.POLY_SPACE and \
                tree_x + head.center().x > release_poly.center().x:
            shift = max(shift, release_poly.right + primitives.POLY_SPACE - (tree_x + head.left))
    tree_x += -(-shift // GRID) * GRID
    tree = placer.place("EvalTree", tree_x, polarity=polarity, sides=sides, w=function_w,
                        l=function_l, switch_w=0.0, switch_l=function_l, gap=0)
    left_strap += tree_x
    source = placer.place("CurrentSource", x_source, mirror=True, polarity=polarity,
                          w=source_w, l=source_l)
    tree_activ = max(device.activ.right for device in tree.devices)
    last_strap = max(device.bars[-1].center().x for device in tree.devices)

    # Input columns right of the tree, each a Metal1 jog from its row under the
    # tree to its exit from the guard row. Higher nets turn first, so no row or
    # exit crosses another column.
    a, b, a_n, b_n = literals
    order = (a_n, b, a, b_n)
    column = INPUT_WIDTH // 2
    first_x = last_strap + half + space + column
    columns = {literal: first_x + index * INPUT_PITCH for index, literal in enumerate(order)}

    # Guard row mirrored, its exits facing the columns and its outputs the pair.
    # The last column stands on the b_n contact of the guard row.
    stack = placer.extent("RestoreStack", polarity=stack_polarity, sides=sides, w=stack_w,
                          l=stack_l)
    stack_activ_right = max(device.activ.right for device in stack.devices)
    x_stack = max(columns[b_n] + stack.terminals[f"{b_n}.contact"].center().x,
                  tree_activ + 2 * primitives.NW_ENCLOSURE + stack_activ_right)
    columns[b_n] = x_stack - stack.terminals[f"{b_n}.contact"].center().x
    stack = placer.place("RestoreStack", x_stack, mirror=True, polarity=stack_polarity,
                         sides=sides, w=stack_w, l=stack_l)

    # Switches and the guarded pair between them, in their own NWell body
    pair = placer.extent("SensePair", polarity=polarity, w=pair_w, l=pair_l, guarded=True)
    gap = 2 * RING_CLEAR + pair.right - pair.left
    x_switch = x_stack + 2 * primitives.NW_ENCLOSURE
    switches = placer.place("SwitchPair", x_switch, polarity=polarity, w=switch_w, l=switch_l,
                            gap=gap, gate="output")
    left_switch, right_switch = switches.devices
    x_pair = left_switch.activ.right + RING_CLEAR - pair.left
    pair = placer.place("SensePair", x_pair, polarity=polarity, w=pair_w, l=pair_l, guarded=True)

    # Input jogs and rows
    tops = {}
    for literal in order:
        x = columns[literal]
        exit_box = stack.terminals[f"{literal}.exit"]
        contact = tree.terminals[f"{literal}.contact"]
        canvas.box("Metal1", x - column, exit_box.bottom, exit_box.right, exit_box.top)
        canvas.box("Metal1", contact.left, contact.bottom, x + column, contact.top)
        bottom = min(exit_box.bottom, contact.bottom)
        top_y = max(exit_box.top, contact.top)
        if literal == b_n:
            top_y = stack.terminals[f"{a}.exit"].bottom - space
        canvas.box("Metal1", x - column, bottom, x + column, top_y)
        tops[literal] = db.Box(x - column, bottom, x + column, top_y)

        # A row that comes down just above its own exit is joined to it, because
        # the guard row's contact pad stands out past the column and would leave a notch.
        if 0 < contact.bottom - exit_box.top < space:
            canvas.box("Metal1", min(exit_box.left, x - column), exit_box.top, x + column,
                       contact.bottom)

    # Outputs to the pair, clear of the bias tracks and with PC between them.
    # Y runs on Metal1 between PC and VBP up to the ring strap, and Y_N on
    # Metal2 midway between VBN and PC over the guard row, then on Metal1.
    ring_strap = pair.terminals["ring.strap"]
    pair_lane = pair.terminals["Y.lane"]
    reach = primitives.VIA1 // 2 + primitives.VIA1_M1_END
    hop = ring_strap.left - space - reach
    straps = [stack.terminals[key] for key in ("Y.lane", "Y.gate")]
    canvas.box("Metal1", min(strap.left for strap in straps), primitives.ROW_Y[0],
               hop + reach, primitives.ROW_Y[1])
    primitives.via_landing(canvas, hop, primitives.LANE_Y_HOP)
    corner = pair.terminals["Y_N.lane"].left - primitives.M2_SPACE
    lane = canvas.lane(primitives.LANE_Y_HOP, hop, hop)
    canvas.box("Metal2", lane.left, lane.bottom, corner, lane.top)
    canvas.box("Metal2", pair_lane.left, pair_lane.bottom, corner, lane.top)

    # Y_N
    pad = pair.terminals["Y_N.low"]
    landing = stack.terminals["Y_N.lane"].center().x
    rise = canvas.lane(primitives.LANE_Y_N, landing, landing)
    turn = max(strap.right for strap in straps) + 2 * space + reach
    primitives.via_landing(canvas, turn, primitives.LANE_Y_N_HOP)
    lane = canvas.lane(primitives.LANE_Y_N_HOP, landing, turn)
    canvas.box("Metal2", rise.left, rise.bottom, rise.right, lane.top)
    high = min(primitives.ROW_Y_N[1], left_switch.bars[0].bottom - space)
    low = high - primitives.M1_WIDTH
    canvas.box("Metal1", turn - reach, low, pad.right, high)
    canvas.box("Metal1", turn - reach, low, turn + reach, primitives.LANE_Y_N_HOP)
    canvas.box("Metal1", pad.left, low, pad.right, pad.top)

    # The lower Y contact of the pair is left unwired, grown for M1.d
    pad = pair.terminals["Y.low"]
    canvas.box("Metal1", pad.left, pad.top - primitives.M1_AREA_SIDE, pad.right, pad.top)

    # Outputs across the ring
    primitives.jumper(canvas, switches.terminals["Y"], pair.terminals["Y"])
    primitives.jumper(canvas, pair.terminals["Y_N"], switches.terminals["Y_N"])

    # n1 and n2 from the tree to the switch straps
    reach = primitives.VIA1 // 2 + primitives.VIA1_M1_ENCLOSURE
    for device, side, lane, start in ((left_switch, "left", primitives.LANE_N1,
                                       tree.terminals["n1"].center().x),
                                      (right_switch, "right", primitives.LANE_M2,
                                       tree.terminals["n2"].center().x)):
        riser = primitives.bar_riser(canvas, device, side, lane + reach)
        primitives.via_landing(canvas, riser.center().x, lane)
        canvas.lane(lane, start, riser.center().x)

    # XP up to the source tail, across over the m1 strap
    xp = tree.terminals["XP"]
    tail_box = source.terminals["tail"]
    canvas.box("Metal1", xp.left, xp.bottom, xp.right, tail_box.top)
    canvas.box("Metal1", tail_box.left, tail_box.bottom, xp.right, tail_box.top)

    # Release and reset row by the rail under the source. Its second release
    # gate stands one Gat.b clear of the tree's A contact head.
    head = tree.terminals[f"{a}.contact"].center().x + primitives.POLY_HEAD // 2
    first_right = release.devices[1].activ.right
    second_left = release.devices[2].activ.left
    shift = max(0, head + primitives.POLY_SPACE - SIDE_MARGIN -
                release.terminals["release.poly"].left)
    release = placer.place("ReleaseReset", SIDE_MARGIN, gap=second_left - first_right + shift,
                           **values)
    if release.devices[-1].activ.top + primitives.NW_SPACE > BODY_BOTTOM:
        raise MeracError(f"{name}: the release row comes closer than {primitives.NW_SPACE} nm "
                         f"to the NWell body over the tree")

    # XP from the tail, down between the bias pad and the m1 strap, under the
    # bias landing and over the n1 strap, then down the left side to the XP
    # strap of the release row.
    bias = source.terminals["bias"] + source.devices[0].low_pads[0]
    m1_landing = tree.terminals["m1"].center().x - primitives.VIA1 // 2 - primitives.VIA1_M1_END
    drop = (bias.right + space, m1_landing - space)
    if drop[1] - drop[0] < primitives.M1_MIN_WIDTH:
        raise MeracError(f"{name}: the XP drop from the source tail is {drop[1] - drop[0]} nm "
                         f"wide, under M1.a")
    turn = primitives.LANE_N1 + primitives.VIA1 // 2 + primitives.VIA1_M1_ENCLOSURE + space
    side = release.terminals["PC"].left - space - primitives.M1_WIDTH
    strap = release.terminals["XP"]
    canvas.box("Metal1", drop[0], turn, drop[1], tail_box.top)
    canvas.box("Metal1", side, turn, drop[1], turn + primitives.M1_WIDTH)
    canvas.box("Metal1", side, strap.bottom, side + primitives.M1_WIDTH,
               turn + primitives.M1_WIDTH)

    # r2 along its tie lane, r1 under it to the inner end of its own
    ties = primitives.VIA1 // 2 + primitives.VIA1_M2_END
    canvas.lane(primitives.LANE_H, release.terminals["r2"].center().x,
                stack.terminals["r2.outer"].center().x)
    canvas.lane(primitives.LANE_LOW, release.terminals["r1"].center().x,
                stack.terminals["r1.inner"].center().x)
    for landing in (release.terminals["r1"], stack.terminals["r1.inner"]):
        x = landing.center().x
        canvas.box("Metal2", x - ties, primitives.LANE_LOW - primitives.M2_WIDTH // 2,
                   x + ties, primitives.LANE_H + primitives.M2_WIDTH // 2)

    top.insert(db.CellInstArray(placer.wiring.cell_index(), frame))

    # Cell width
    site = nm(template.SITE_WIDTH)
    right_riser = right_switch.pad.right + space + primitives.M1_WIDTH
    right = max(right_switch.activ.right + SIDE_MARGIN, right_riser + space)
    width = -(-right // site) * site

    # NWell bodies over the tree and over the pair, both clear of the guard row
    if polarity != "p":
        raise MeracError(f"{name}: a gate with parallel branches is drawn as a P gate only")
    tree_left = min(source.left, min(device.activ.left for device in tree.devices))
    guard_left = min(device.activ.left for device in stack.devices)
    guard_right = max(device.activ.right for device in stack.devices)
    bodies = [(tree_left - primitives.NW_ENCLOSURE, BODY_BOTTOM,
               tree_activ + primitives.NW_ENCLOSURE),
              (left_switch.activ.left - primitives.NW_ENCLOSURE, BODY_BOTTOM,
               width - nm(template.BODY_INSET))]
    if bodies[0][2] > guard_left - primitives.NW_SPACE or \
            bodies[1][0] < guard_right + primitives.NW_SPACE:
        raise MeracError(f"{name}: an NWell body comes closer than {primitives.NW_SPACE} nm "
                         f"to the guard row")
    lowest = min(device.activ.bottom for device in tree.devices + switches.devices)
    if lowest - primitives.NW_ENCLOSURE < BODY_BOTTOM:
        raise MeracError(f"{name}: the tree and switch Activ reaches down to y {lowest} nm, "
                         f"below the NWell body at {BODY_BOTTOM} nm plus its enclosure")

    # Template
    for layer, left, bottom, right_edge, top_edge in template.shapes(
            width / 1000, [tuple(value / 1000 for value in body) for body in bodies]):
        top.shapes(layout.layer(*primitives.LAYERS[layer])).insert(
            db.Box(nm(left), nm(bottom), nm(right_edge), nm(top_edge)))

    # Pins
    ports = [(port, layer, db.Box(nm(left), nm(bottom), nm(right_edge), nm(top_edge)))
             for port, layer, left, bottom, right_edge, top_edge in template.pins(width / 1000)]
    for literal in order:
        ports.append((literal, "Metal1", tops[literal].transformed(frame)))
    for port, key in (("Y", "Y.pin"), ("Y_N", "Y_N.pin")):
        ports.append((port, "Metal1", pair.terminals[key].transformed(frame)))
    for port in ("Y", "Y_N"):
        ports.append((port, "Metal2", pair.terminals[port + ".lane"].transformed(frame)))
    return finish(layout, top, ports)


def _poly_heads(tree):
    """Poly heads under the input contacts of a placed or sketched tree."""
    half = primitives.POLY_HEAD // 2
    heads = []
    for key, contact in tree.terminals.items():
        if key.endswith(".contact"):
            centre = contact.center()
            heads.append(db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half))
    return heads


def scal_xnor2_p():
    return parallel_gate("scal_xnor2_p", "p", SCAL["scal_xnor2_p"], XNOR2)
