# ------------------------------------------------------------------------------
# lef.py : LEF abstracts from cell layouts
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from merac.tech import DBU, LAYERS, MeracError
from merac.template import HEIGHT, SITE_NAME, SITE_WIDTH

METALS = ("Metal1", "Metal2")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
CLASSES = ("CORE", "CORE SPACER", "CORE WELLTAP")

USES = {
    "VDD": ("POWER",  True),
    "VSS": ("GROUND", True),
    "PC":  ("CLOCK",  False),
}


def _dbu(value_um):
    return round(value_um / DBU)


def _um(value_dbu):
    text = f"{value_dbu * DBU:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


# ---- Layout reading ----------------------------------------------------------
def _load(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise MeracError(f"GDS file not found: {path}")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeracError(f"cannot read GDS {path}: {error}") from None

    if abs(layout.dbu - DBU) > 1e-9:
        raise MeracError(f"{path}: database unit is {layout.dbu} um, expected {DBU} um")

    cell = layout.cell(cell_name)
    if cell is None:
        raise MeracError(f"{path}: no cell named '{cell_name}'")
    return layout, cell


def _layer(layout, name):
    layer, datatype = LAYERS[name]
    return layout.layer(layer, datatype)


def _region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(_layer(layout, name)))


def _texts(layout, cell, name):
    return list(kdb.Texts(cell.begin_shapes_rec(_layer(layout, name))).each())


def _boundary(layout, cell):
    shapes = list(_region(layout, cell, "prBoundary").each())
    if len(shapes) != 1:
        raise MeracError(f"cell '{cell.name}' has {len(shapes)} prBoundary shapes, expected exactly one")

    shape = shapes[0]
    if not shape.is_box():
        raise MeracError(f"cell '{cell.name}': prBoundary is not a rectangle")

    box = shape.bbox()
    if box.left != 0 or box.bottom != 0:
        raise MeracError(f"cell '{cell.name}': prBoundary must start at the origin, "
                         f"found ({_um(box.left)}, {_um(box.bottom)})")

    site = _dbu(SITE_WIDTH)
    if box.width() % site != 0:
        raise MeracError(f"cell '{cell.name}': width {_um(box.width())} um is not a "
                         f"multiple of the site width {SITE_WIDTH} um")
    if box.height() != _dbu(HEIGHT):
        raise MeracError(f"cell '{cell.name}': height {_um(box.height())} um, expected {HEIGHT} um")
    return box


# ---- Pins --------------------------------------------------------------------
def _pins(layout, cell, metal):
    """Return {port name: Region} of the pin shapes on one metal layer."""
    drawn = _region(layout, cell, metal)
    groups = list(_region(layout, cell, f"{metal}.pin").merged().each())
    labels = _texts(layout, cell, f"{metal}.text")

    names = [set() for _ in groups]
    for text in labels:
        point = text.position()
        hits = [index for index, group in enumerate(groups) if group.inside(point)]
        if not hits:
            raise MeracError(f"cell '{cell.name}': label '{text.string}' at "
                             f"({_um(point.x)}, {_um(point.y)}) lies outside every {metal} pin shape")
        for index in hits:
            names[index].add(text.string)

    ports = {}
    for group, found in zip(groups, names):
        where = f"{metal} pin shape at {_box_text(group.bbox())}"
        if not found:
            raise MeracError(f"cell '{cell.name}': {where} has no label and touches no labelled pin shape")
        if len(found) > 1:
            raise MeracError(f"cell '{cell.name}': {where} joins ports {', '.join(sorted(found))}")

        shape = kdb.Region(group)
        if not (shape - drawn).is_empty():
            raise MeracError(f"cell '{cell.name}': {where} is not covered by drawn {metal}")

        name = found.pop()
        ports.setdefault(name, kdb.Region()).insert(group)
    return ports


def _box_text(box):
    return f"({_um(box.left)}, {_um(box.bottom)}) - ({_um(box.right)}, {_um(box.top)})"


# ---- Geometry ----------------------------------------------------------------
def _pieces(region):
    """Split a region into LEF rectangles, with polygons kept for any angled edges."""
    rects = []
    polygons = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if piece.is_box():
                box = piece.bbox()
                rects.append((box.bottom, box.left, box.top, box.right))
            else:
                polygons.append(tuple((point.x, point.y) for point in piece.each_point()))

    lines = []
    for bottom, left, top, right in sorted(rects):
        lines.append(f"RECT {_um(left)} {_um(bottom)} {_um(right)} {_um(top)} ;")
    for points in sorted(polygons):
        coordinates = " ".join(f"{_um(x)} {_um(y)}" for x, y in points)
        lines.append(f"POLYGON {coordinates} ;")
    return lines


# ---- Writer ------------------------------------------------------------------
def _check_directions(directions, found, cell_name):
    for name, direction in directions.items():
        if direction not in DIRECTIONS:
            raise MeracError(f"port '{name}': direction '{direction}' is not one of {', '.join(DIRECTIONS)}")

    missing = sorted(set(directions) - set(found))
    if missing:
        raise MeracError(f"cell '{cell_name}': ports missing from the layout: {', '.join(missing)}")

    unknown = sorted(set(found) - set(directions))
    if unknown:
        raise MeracError(f"cell '{cell_name}': labelled ports without a direction: {', '.join(unknown)}")


def write_lef(gds_path, cell, out_path, directions, macro_class="CORE"):
    if macro_class not in CLASSES:
        raise MeracError(f"cell '{cell}': class '{macro_class}' is not one of {', '.join(CLASSES)}")
    layout, top = _load(gds_path, cell)
    box = _boundary(layout, top)

    pins = {metal: _pins(layout, top, metal) for metal in METALS}
    found = set()
    for ports in pins.values():
        found.update(ports)
    _check_directions(directions, found, cell)

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        f"  CLASS {macro_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {_um(box.width())} BY {_um(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]

    for name in sorted(found):
        use, abutment = USES.get(name, ("SIGNAL", False))
        lines += [
            f"  PIN {name}",
            f"    DIRECTION {directions[name]} ;",
            f"    USE {use} ;",
        ]
        if abutment:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in METALS:
            if name in pins[metal]:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        {line}" for line in _pieces(pins[metal][name])]
        lines += ["    END", f"  END {name}"]

    obstruction = []
    for metal in METALS:
        covered = kdb.Region()
        for region in pins[metal].values():
            covered += region
        blocked = _pieces(_region(layout, top, metal).merged() - covered)
        if blocked:
            obstruction.append(f"    LAYER {metal} ;")
            obstruction += [f"      {line}" for line in blocked]
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]
    lines += [f"END {cell}", "", "END LIBRARY", ""]

    # Build the whole text before opening the file, so a failed check leaves no partial LEF.
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


# ---- Command line ------------------------------------------------------------
def _direction(text):
    name, separator, direction = text.partition("=")
    if not separator or not name or not direction:
        raise argparse.ArgumentTypeError(f"expected PORT=DIRECTION, got '{text}'")
    return name, direction.upper()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m merac.views.lef",
                                     description="Write the LEF abstract of a MERAC cell.")
    parser.add_argument("gds", help="cell layout (GDS)")
    parser.add_argument("cell", help="top cell name")
    parser.add_argument("out", help="LEF file to write")
    parser.add_argument("--class", dest="macro_class", default="CORE", choices=CLASSES)
    parser.add_argument("--dir", dest="directions", action="append", type=_direction, default=[],
                        metavar="PORT=DIRECTION", help="INPUT, OUTPUT or INOUT; once per port")
    args = parser.parse_args(argv)

    directions = {}
    for name, direction in args.directions:
        if name in directions:
            parser.error(f"port '{name}' given twice")
        directions[name] = direction

    try:
        write_lef(args.gds, args.cell, args.out, directions, args.macro_class)
    except MeracError as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
