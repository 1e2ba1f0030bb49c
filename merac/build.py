# ------------------------------------------------------------------------------
# build.py : build MERAC cells and their views
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as db

from merac import primitives
from merac.cells import CELLS, CLASSES, PORTS
from merac.tech import MeracError, check_kit
from merac.views.lef import write_lef


def build(cells, out, kit):
    check_kit(kit)
    out = Path(out)
    primitives.set_leaf_dir(out / "leaves")
    for name in cells:
        if name not in CELLS:
            raise MeracError(f"unknown cell '{name}'")
        layout = CELLS[name]()
        gds = out / "gds" / f"{name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.gds2_write_timestamps = False
        layout.write(str(gds), options)
        lef = out / "views" / "lef" / f"{name}.lef"
        lef.parent.mkdir(parents=True, exist_ok=True)
        write_lef(gds, name, lef, PORTS[name], CLASSES.get(name, "CORE"))
        print(f"built {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="merac.build")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    parser.add_argument("--out", default="build")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    try:
        build(args.cells or sorted(CELLS), args.out, args.kit)
    except MeracError as error:
        print(f"merac.build: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
