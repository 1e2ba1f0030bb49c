# ------------------------------------------------------------------------------
# test_primitives.py : row template and primitive PCell tests
# ------------------------------------------------------------------------------
import klayout.db as db
import pytest

from merac import primitives, template
from merac.tech import LAYERS, MeracError

WIDTH = 0.96


@pytest.fixture
def layout(leaf_dir):
    primitives.set_leaf_dir(leaf_dir)
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def activ_area(layout, cell):
    return region(layout, cell, "Activ").area()


def gates(layout, cell):
    return (region(layout, cell, "Activ") & region(layout, cell, "GatPoly")).merged()


def nm(*values):
    return tuple(primitives.nm(value) for value in values)


def boxes(layer, bodies=()):
    return [nm(*shape[1:]) for shape in template.shapes(WIDTH, bodies) if shape[0] == layer]


# ---- Template ----------------------------------------------------------------
@pytest.mark.parametrize("width, sites", [(0.48, 1), (9.6, 20)])
def test_site_count(width, sites):
    assert template.site_count(width) == sites


@pytest.mark.parametrize("width", [1.0, 0])
def test_site_count_refused(width):
    with pytest.raises(MeracError, match="not a whole number"):
        template.site_count(width)


@pytest.mark.parametrize("body, message", [
    ((0.30, 1.0, 0.65), "closer than 0.31 um to a side edge"),
    ((0.31, 1.0, 0.66), "closer than 0.31 um to a side edge"),
    ((0.31, 0.6, 0.65), "bottom y 0.6 um is not between"),
    ((0.31, 5.04, 0.65), "bottom y 5.04 um is not between"),
])
def test_body_refused(body, message):
    with pytest.raises(MeracError, match=message):
        template.shapes(WIDTH, [body])


def test_template_shapes():
    half = template.RAIL_WIDTH / 2
    rails = [nm(0, y - half, WIDTH, y + half) for y in (template.VSS_Y, template.VDD_Y)]
    tracks = [nm(0, centre - width / 2, WIDTH, centre + width / 2)
              for centre, width in template.M2_TRACKS.values()]

    assert template.HEIGHT == pytest.approx(5.88)
    assert boxes("Metal1") == rails
    assert len(tracks) == 3
    assert boxes("Metal2") == tracks
    assert boxes("prBoundary") == [nm(0, 0, WIDTH, template.HEIGHT)]


def test_band_bottom():
    body = (template.BODY_INSET, 1.21, WIDTH - template.BODY_INSET)
    band = [box for box in boxes("NWell") if box[0] < 0]
    with_body = [box for box in boxes("NWell", [body]) if box[0] < 0]
    assert len(band) == len(with_body) == 1
    assert band[0][1] == with_body[0][1] == primitives.nm(template.BAND_BOTTOM)
    assert boxes("NWell", [body])[1] == nm(*body[:3], template.BAND_BOTTOM)


# ---- Parameter checks --------------------------------------------------------
@pytest.mark.parametrize("name", ["SensePair", "RestoreStack"])
def test_unknown_parameter(name):
    with pytest.raises(MeracError, match="unknown parameter bogus"):
        primitives.check_parameters(name, {"bogus": 1})


def test_restore_stack_parameters():
    assert list(primitives.PRIMITIVES["RestoreStack"][0]) == ["polarity", "sides", "w", "l",
                                                              "node_growth"]
    primitives.check_parameters("RestoreStack", {"polarity": "p", "w": 0.15, "l": 0.13})
    with pytest.raises(MeracError, match="unknown parameter gap"):
        primitives.check_parameters("RestoreStack", {"gap": 210})


def test_unknown_primitive():
    with pytest.raises(MeracError, match="unknown primitive 'Mirror'"):
        primitives.check_parameters("Mirror", {})


# ---- Tree descriptions -------------------------------------------------------
INVERTER = ["A", "A_N"]
XNOR2 = ["A.B+A_N.B_N", "A.B_N+A_N.B"]


@pytest.mark.parametrize("sides, message", [
    (["A"], "two sides"),
    (["A", "B", "C"], "two sides"),
    (["A", ""], "empty"),
    (["A..B", "A_N"], "'A..B' is not input names"),
    (["A+", "A_N"], "'' is not input names"),
    (["1A", "A_N"], "'1A' is not input names"),
])
def test_description_refused(sides, message):
    with pytest.raises(MeracError, match=message):
        primitives.parse_sides(sides)


def test_tree_inverter():
    assert primitives.tree_devices(INVERTER) == [("A", "XP", "n1"), ("A_N", "XP", "n2")]
    assert primitives.series_path(primitives.tree_devices(INVERTER)) == [
        ("A_N", "n2", "XP"), ("A", "XP", "n1")]


def test_tree_xnor2():
    # Devices MP5 to MP10 of cells/scal_xnor2_p.cdl, the leading A and A_N shared
    assert sorted(primitives.tree_devices(XNOR2)) == sorted([
        ("A", "XP", "m1"), ("A_N", "XP", "m2"), ("B", "m1", "n1"),
        ("B_N", "m1", "n2"), ("B_N", "m2", "n1"), ("B", "m2", "n2")])


def test_tree_series_sides():
    devices = primitives.tree_devices(["A.B", "A_N"])
    assert devices == [("A", "XP", "m1"), ("B", "m1", "n1"), ("A_N", "XP", "n2")]
    assert [gate for gate, left, right in primitives.series_path(devices)] == ["A_N", "A", "B"]


def test_tree_prefix_not_merged_into_output():
    assert primitives.tree_devices(["A", "A.B"]) == [
        ("A", "XP", "n1"), ("A", "XP", "m1"), ("B", "m1", "n2")]


def test_stack_inverter():
    assert primitives.stack_devices(INVERTER) == [
        ("A", "Y", "r1"), ("Y_N", "r1", "rail"), ("A_N", "Y_N", "r2"), ("Y", "r2", "rail")]


def test_stack_xnor2():
    # Devices MN12 to MN21 of cells/scal_xnor2_p.cdl: the dual of each side
    assert primitives.stack_devices(XNOR2) == [
        ("A", "Y", "g1"), ("B", "Y", "g1"), ("A_N", "g1", "r1"), ("B_N", "g1", "r1"),
        ("Y_N", "r1", "rail"),
        ("A", "Y_N", "g2"), ("B_N", "Y_N", "g2"), ("A_N", "g2", "r2"), ("B", "g2", "r2"),
        ("Y", "r2", "rail")]


def test_stack_three_terms():
    gates = [(drain, source) for gate, drain, source in primitives.stack_devices(["A+B+C", "D"])]
    assert gates[:4] == [("Y", "g1_1"), ("g1_1", "g1_2"), ("g1_2", "r1"), ("r1", "rail")]


@pytest.mark.parametrize("sides", [
    ["A+B", "A_N"],
    ["A.B+A_N.B_N", "A.B+A_N.B_N"],
    ["A.B+A_N.B_N+C.D", "A.B_N+A_N.B"],
    ["A.B+A.B_N", "A.B_N+A.B"],
])
def test_parallel_description_refused(layout, sides):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    with pytest.raises(MeracError, match="cannot be placed: parallel branches are drawn only"):
        primitives.draw_eval_tree(canvas, "p", sides, 0.45, 0.13, 0, 0.13, 0)
    with pytest.raises(MeracError, match="cannot be placed"):
        primitives.draw_restore_stack(canvas, "n", sides, 0.15, 0.13)


def test_parallel_tree_without_switches(layout):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    with pytest.raises(MeracError, match="drawn without its switches"):
        primitives.draw_eval_tree(canvas, "p", XNOR2, 0.45, 0.13, 0.45, 0.13, 0)


def test_dcvs_literals_any_names():
    assert primitives.dcvs_literals(["P.Q+R.S", "P.S+R.Q"]) == ("P", "Q", "R", "S")
    assert primitives.is_series(INVERTER) and not primitives.is_series(XNOR2)


def gate_inputs(layout, cell, drawn, names):
    """Input name of every gate from left to right, found through its poly net."""
    poly = region(layout, cell, "GatPoly")
    named = {name: poly.interacting(db.Region(drawn.terminals[f"{name}.contact"]))
             for name in names}
    found = []
    for gate in sorted(gates(layout, cell).each(), key=lambda p: p.bbox().left):
        hits = [name for name, net in named.items()
                if not net.interacting(db.Region(gate)).is_empty()]
        found.append(hits[0] if len(hits) == 1 else "-".join(hits) or "own")
    return found


def test_parallel_tree(layout):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    drawn = primitives.draw_eval_tree(canvas, "p", XNOR2, 0.45, 0.13, 0, 0.13, 0)
    cell = canvas.cell
    assert region(layout, cell, "Activ").count() == 2
    assert len(drawn.devices) == 6
    channels = sorted((p.bbox().width(), p.bbox().height()) for p in gates(layout, cell).each())
    assert channels == [(130, 450)] * 6

    # MP7, MP5, MP6, MP9 in the first diffusion, MP10 and MP8 in the second
    assert gate_inputs(layout, cell, drawn, ("A", "A_N", "B", "B_N")) == [
        "B", "A", "A_N", "B_N", "B", "B_N"]

    # No gate contact on the row, one contact per input below it
    activ = region(layout, cell, "Activ").bbox()
    for name in ("A", "A_N", "B", "B_N"):
        assert drawn.terminals[f"{name}.contact"].top < activ.bottom
    assert (region(layout, cell, "Cont") & region(layout, cell, "GatPoly")).count() == 4


@pytest.mark.parametrize("w", [0.45, 0.60, 0.70, 0.80, 0.91])
def test_parallel_tree_width(layout, w):
    # A wider row hangs further down from its pads on the PC track. Every gate
    # keeps exactly the asked width, and no input contact reaches the diffusion.
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    drawn = primitives.draw_eval_tree(canvas, "p", XNOR2, w, 0.13, 0, 0.13, 0)
    cell = canvas.cell
    channels = sorted((p.bbox().width(), p.bbox().height()) for p in gates(layout, cell).each())
    assert channels == [(130, primitives.nm(w))] * 6
    activ = region(layout, cell, "Activ")
    metal = region(layout, cell, "Metal1")
    for name in ("A", "A_N", "B", "B_N"):
        contact = drawn.terminals[f"{name}.contact"]
        head_top = contact.center().y + primitives.POLY_HEAD // 2
        assert head_top <= activ.bbox().bottom - primitives.POLY_ACTIV_SPACE
        assert metal.interacting(db.Region(contact)).interacting(activ).is_empty()


def test_parallel_tree_too_wide(layout):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    with pytest.raises(MeracError, match="no room for the input contacts .* widest is 0.91 um"):
        primitives.draw_eval_tree(canvas, "p", XNOR2, 0.92, 0.13, 0, 0.13, 0)


def test_parallel_stack(layout):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    drawn = primitives.draw_restore_stack(canvas, "n", XNOR2, 0.15, 0.13)
    cell = canvas.cell
    assert region(layout, cell, "Activ").count() == 1
    assert len(drawn.devices) == 10

    # The Y guards left of the shared rail tap, the Y_N guards right of it,
    # each input one poly net, and the restore gates on their own contacts
    found = gate_inputs(layout, cell, drawn, ("A", "A_N", "B", "B_N"))
    assert found == ["B_N", "B", "A", "A_N", "own", "own", "A_N", "A", "B_N", "B"]
    stated = primitives.stack_devices(XNOR2)
    for side, guards in ((0, found[:4]), (1, found[6:])):
        output = primitives.OUTPUTS[side]
        nodes = {output, f"g{side + 1}", f"r{side + 1}"}
        assert sorted(guards) == sorted(gate for gate, drain, source in stated
                                        if drain in nodes and source != "rail")

    # The rail tap is the only strap on the VSS rail, and it lies between the restore gates
    metal = region(layout, cell, "Metal1")
    tap = [p.bbox() for p in metal.each() if p.bbox().bottom == 0]
    assert len(tap) == 1
    restore = sorted(gate_x for gate_x in (primitives.gate_x(d) for d in drawn.devices[4:6]))
    assert restore[0] < tap[0].center().x < restore[1]


def test_bad_polarity():
    with pytest.raises(MeracError, match="polarity 'x'"):
        primitives.device_leaf("x", 0.5, 0.13)
    with pytest.raises(MeracError, match="polarity 'x'"):
        primitives.opposite("x")


# ---- PCell variants ----------------------------------------------------------
@pytest.mark.parametrize("name", ["SensePair", "EvalTree", "CurrentSource", "SwitchPair",
                                  "RestoreStack"])
@pytest.mark.parametrize("polarity", ["p", "n"])
def test_create(layout, name, polarity):
    cell = primitives.create(layout, name, polarity=polarity)
    assert cell.is_proxy()
    assert cell.name.startswith(name)
    assert cell.bbox().width() > 0 and cell.bbox().height() > 0
    assert activ_area(layout, cell) > 0


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_guard_ring(layout, polarity):
    guarded = primitives.create(layout, "SensePair", polarity=polarity, guarded=True)
    bare = primitives.create(layout, "SensePair", polarity=polarity, guarded=False)
    assert activ_area(layout, guarded) > activ_area(layout, bare)


# ---- Sense pair --------------------------------------------------------------
def pair_metal(layout, polarity, **values):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    drawn = primitives.draw_sense_pair(canvas, polarity, 0.15, 0.13, **values)
    return drawn, region(layout, canvas.cell, "Metal1"), region(layout, canvas.cell, "Via1")


def reaching_rail(metal):
    return [p.bbox() for p in metal.each() if p.bbox().top == primitives.RAIL_Y]


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_ring_strap(layout, polarity):
    drawn, metal, _ = pair_metal(layout, polarity)
    contacts = region(layout, layout.top_cell(), "Cont")
    strap = drawn.terminals["ring.strap"]
    assert len(reaching_rail(metal)) == 1
    assert reaching_rail(metal)[0] == strap
    assert contacts.interacting(db.Region(strap)).count() == 1


def test_bare_pair_has_no_strap(layout):
    drawn, metal, _ = pair_metal(layout, "p", guarded=False)
    assert "ring.strap" not in drawn.terminals
    assert reaching_rail(metal) == []


def test_pair_source_on_pc(layout):
    drawn, metal, vias = pair_metal(layout, "p", source="pc")
    first, second = drawn.devices
    source = first.bars[1]
    assert first.activ.right > second.activ.left and source == second.bars[0]
    assert [p.bbox().center() for p in vias.each() if source.contains(p.bbox().center())] == \
        [source.center()]
    tab = region(layout, layout.top_cell(), "Metal2").interacting(db.Region(source))
    assert tab.count() == 1 and tab.bbox().top == primitives.PAD_Y
    assert len(reaching_rail(metal)) == 1


def test_pair_source_on_rail(layout):
    drawn, metal, vias = pair_metal(layout, "p", source="rail")
    first, second = drawn.devices
    assert first.activ.right < second.activ.left
    assert not any(first.bars[1].contains(p.bbox().center()) for p in vias.each())
    rail = reaching_rail(metal)
    assert len(rail) == 2
    source = [box for box in rail if box != drawn.terminals["ring.strap"]][0]
    assert first.activ.right < source.center().x < second.activ.left


@pytest.mark.parametrize("source", ["PC", "vdd", ""])
def test_pair_source_refused(layout, source):
    with pytest.raises(MeracError, match=f"source '{source}'"):
        pair_metal(layout, "p", source=source)


# ---- Evaluation tree and source ----------------------------------------------
def contacted(layout, cell, bar):
    return not (region(layout, cell, "Cont") & db.Region(bar)).is_empty()


@pytest.mark.parametrize("gap", [0, 3000])
def test_tree_chain(layout, gap):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    drawn = primitives.draw_eval_tree(canvas, "p", INVERTER, 0.5, 0.13, 0.5, 0.13, gap)
    terminals = drawn.terminals
    activ = region(layout, canvas.cell, "Activ")
    assert activ.count() == (1 if gap == 0 else 2)
    assert gates(layout, canvas.cell).count() == 4

    # Shared switch and tree straps carry no contact, the ends and XP do
    for node in ("n1", "n2"):
        assert not contacted(layout, canvas.cell, terminals[node])
    for node in ("Y", "Y_N", "XP") + (("XP.left",) if gap else ()):
        assert contacted(layout, canvas.cell, terminals[node])

    # Switches on PC through Via1, tree gates contacted below the row
    vias = [p.bbox() for p in region(layout, canvas.cell, "Via1").each()]
    assert len(vias) == 2
    for key in ("A.low", "A_N.low"):
        assert terminals[key].top < activ.bbox().bottom
    if gap:
        assert terminals["XP.left"].right < terminals["Y"].left < terminals["Y_N"].left \
            < terminals["XP"].left


def test_tree_without_switches(layout):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    drawn = primitives.draw_eval_tree(canvas, "p", INVERTER, 0.5, 0.13, 0, 0.13, 0)
    assert gates(layout, canvas.cell).count() == 2
    assert region(layout, canvas.cell, "Via1").is_empty()
    assert contacted(layout, canvas.cell, drawn.terminals["n1"])


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_current_source(layout, polarity):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    drawn = primitives.draw_current_source(canvas, polarity, 0.15, 0.20)
    vias = [p.bbox() for p in region(layout, canvas.cell, "Via1").each()]
    assert [via.center().y for via in vias] == [primitives.SOURCE_BIAS_Y]
    assert drawn.terminals["rail"].top == primitives.RAIL_Y
    assert drawn.devices[0].activ.bottom > primitives.SOURCE_BIAS_Y
    assert region(layout, canvas.cell, "Metal1").area() > 0


# ---- Restore stack -----------------------------------------------------------
@pytest.mark.parametrize("polarity", ["p", "n"])
def test_restore_stack_devices(layout, polarity):
    cell = primitives.create(layout, "RestoreStack", polarity=polarity, w=0.5, l=0.13)
    channels = sorted((p.bbox().width(), p.bbox().height()) for p in gates(layout, cell).each())
    assert channels == [(130, 500)] * 4


@pytest.mark.parametrize("polarity, well", [("p", True), ("n", False)])
def test_restore_stack_well(layout, polarity, well):
    cell = primitives.create(layout, "RestoreStack", polarity=polarity, w=0.5, l=0.13)
    activ = region(layout, cell, "Activ")
    assert (activ - region(layout, cell, "NWell")).is_empty() == well
    assert (activ - region(layout, cell, "pSD")).is_empty() == well


def test_restore_stack_terminals(layout):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    drawn = primitives.draw_restore_stack(canvas, "n", INVERTER, 0.5, 0.13)
    activ = region(layout, canvas.cell, "Activ")
    assert activ.count() == 1
    terminals = drawn.terminals
    for name in ("A.gate", "A_N.gate"):
        assert terminals[name].top < activ.bbox().bottom
    for name in ("Y.gate", "Y_N.gate"):
        assert terminals[name].bottom > activ.bbox().top
    names = ("Y", "A.gate", "Y_N.gate", "Y.gate", "A_N.gate", "Y_N")
    order = [terminals[name].center().x for name in names]
    assert order == sorted(order)

    # One shared source strap reaches the rail
    metal = region(layout, canvas.cell, "Metal1")
    assert metal.bbox().bottom == 0
    assert len([p for p in metal.each() if p.bbox().bottom == 0]) == 1


# KLayout catches an exception raised inside produce_impl and keeps an empty
# variant, so create() must raise before it gets there
@pytest.mark.parametrize("name", ["SensePair", "RestoreStack"])
def test_create_bad_value(layout, name):
    with pytest.raises(MeracError, match="polarity 'x'"):
        primitives.create(layout, name, polarity="x")


# ---- Switch pair -------------------------------------------------------------
def switch_pair(layout, **values):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    drawn = primitives.draw_switch_pair(canvas, "p", 0.45, 0.13, 1000, **values)
    return drawn, region(layout, canvas.cell, "Metal1"), region(layout, canvas.cell, "Via1")


def test_switches_on_pc(layout):
    drawn, _, vias = switch_pair(layout)
    assert sorted(p.bbox().center().x for p in vias.each()) == \
        [device.pad.center().x for device in drawn.devices]


def test_switches_gated_by_outputs(layout):
    drawn, metal, vias = switch_pair(layout, gate="output")
    assert vias.is_empty()
    for device, output, other in ((drawn.devices[0], "Y", "n1"), (drawn.devices[1], "Y_N", "n2")):
        net = metal.interacting(db.Region(device.pad))
        assert net.interacting(db.Region(drawn.terminals[output])).count() == 1
        assert net.interacting(db.Region(drawn.terminals[other])).is_empty()


def test_switch_gate_refused(layout):
    with pytest.raises(MeracError, match="SwitchPair gate 'Y'"):
        switch_pair(layout, gate="Y")


# ---- Release and reset -------------------------------------------------------
def release_row(layout, gap=0):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    drawn = primitives.draw_release_reset(canvas, "n", 0.15, 0.13, 0.15, 0.13, gap)
    return drawn, canvas.cell


def test_release_row(layout):
    drawn, cell = release_row(layout)
    activ, poly, metal = (region(layout, cell, name) for name in ("Activ", "GatPoly", "Metal1"))
    assert activ.count() == 2
    channels = sorted((p.bbox().width(), p.bbox().height()) for p in gates(layout, cell).each())
    assert channels == [(130, 150)] * 3

    # The release gates are one poly net, contacted on the XP strap's metal;
    # the reset gate rises to a contact and Via1 on the PC track
    reset, release = sorted(poly.each(), key=lambda p: p.bbox().height(), reverse=True)
    assert release.bbox().contains(drawn.devices[1].poly.center())
    assert release.bbox().contains(drawn.devices[2].poly.center())
    xp = metal.interacting(db.Region(drawn.terminals["XP"]))
    contacts = region(layout, cell, "Cont") & db.Region(release)
    assert contacts.count() == 1 and not xp.interacting(contacts).is_empty()
    assert reset.bbox().top == primitives.PAD_Y + primitives.POLY_HEAD // 2
    vias = [p.bbox().center() for p in region(layout, cell, "Via1").each()]
    assert sorted(via.y for via in vias) == [primitives.LANE_H] * 2 + [primitives.PAD_Y]

    # Two rail straps, and the r1 and r2 landings clear of the contact and each other
    assert len([p for p in metal.each() if p.bbox().bottom == 0]) == 2
    r1, r2 = drawn.terminals["r1"], drawn.terminals["r2"]
    assert r1.left - drawn.devices[1].pad.right >= primitives.M1_SPACE
    assert r2.left - r1.right >= primitives.M2_SPACE


def test_release_row_gap(layout):
    # A gap under the landings' own spacing is widened, a larger one is kept
    near, _ = release_row(layout)
    far, _ = release_row(layout, gap=2000)
    assert near.devices[2].activ.left - near.devices[1].activ.right > primitives.ACTIV_SPACE
    assert far.devices[2].activ.left - far.devices[1].activ.right == 2000


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_create_release_row(layout, polarity):
    cell = primitives.create(layout, "ReleaseReset", polarity=polarity)
    assert cell.is_proxy() and gates(layout, cell).count() == 3


# ---- Inverter switches, release devices and tail reset -----------------------
def test_tree_switches_gated_by_outputs(layout):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    drawn = primitives.draw_eval_tree(canvas, "p", INVERTER, 0.15, 0.13, 0.15, 0.13, 3000,
                                      switch_gate="output")
    metal = region(layout, canvas.cell, "Metal1")
    assert region(layout, canvas.cell, "Via1").is_empty()
    switches = [device for device in drawn.devices if device.pads]
    for device, output in zip(switches, ("Y", "Y_N")):
        net = metal.interacting(db.Region(device.pad))
        assert net.interacting(db.Region(drawn.terminals[output])).count() == 1
        assert net.interacting(db.Region(drawn.terminals["XP"])).is_empty()


def test_tree_switch_gate_refused(layout):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    with pytest.raises(MeracError, match="switch_gate 'Y'"):
        primitives.draw_eval_tree(canvas, "p", INVERTER, 0.15, 0.13, 0.15, 0.13, 3000,
                                  switch_gate="Y")


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_release_switch(layout, polarity):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    drawn = primitives.draw_release(canvas, polarity, 0.15, 0.13)
    assert gates(layout, canvas.cell).count() == 1
    assert drawn.terminals["rail"].bottom == 0
    vias = [p.bbox() for p in region(layout, canvas.cell, "Via1").each()]
    assert len(vias) == 1 and vias[0].center().y == primitives.RELEASE_LANE_Y
    assert drawn.terminals["node"].contains(vias[0].center())
    assert drawn.terminals["gate"].bottom > drawn.devices[0].activ.top
    psd = region(layout, canvas.cell, "pSD")
    assert psd.is_empty() == (polarity == "n")


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_tail_reset(layout, polarity):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    drawn = primitives.draw_tail_reset(canvas, polarity, 0.15, 0.13)
    assert gates(layout, canvas.cell).count() == 1
    vias = [p.bbox().center() for p in region(layout, canvas.cell, "Via1").each()]
    assert len(vias) == 1 and abs(vias[0].y - primitives.PAD_Y) < primitives.M1_AREA_SIDE
    assert drawn.terminals["rail"].bottom == 0
    assert drawn.terminals["tail"].right < drawn.terminals["rail"].left


@pytest.mark.parametrize("name", ["ReleaseSwitch", "TailReset"])
@pytest.mark.parametrize("polarity", ["p", "n"])
def test_create_release_and_reset(layout, name, polarity):
    cell = primitives.create(layout, name, polarity=polarity)
    assert cell.is_proxy() and gates(layout, cell).count() == 1


@pytest.mark.parametrize("width, refused", [(210, False), (209, True)])
def test_node_via_strap_width(layout, width, refused):
    canvas = primitives.Canvas(layout, layout.create_cell("TOP"))
    strap = db.Box(1000, 810, 1000 + width, 970)
    if refused:
        with pytest.raises(MeracError, match="209 nm strap is too narrow"):
            primitives.node_via(canvas, strap)
    else:
        grown, x = primitives.node_via(canvas, strap)
        assert grown.bottom < primitives.RELEASE_LANE_Y < grown.top and x % 5 == 0
