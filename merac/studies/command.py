# ------------------------------------------------------------------------------
# command.py : write and post command of a sign-off bench
# ------------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

from merac.tech import MeracError


def bench_main(prog, path, deck, post, argv=None):
    """`write [PATH]` writes the deck, `post` prints the figures of the run in $SIGNOFF_DIR."""
    parser = argparse.ArgumentParser(prog=prog)
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write the sign-off deck")
    write.add_argument("path", nargs="?", default=str(path))
    commands.add_parser("post", help="print the figures of a run in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        if args.command == "write":
            Path(args.path).parent.mkdir(parents=True, exist_ok=True)
            Path(args.path).write_text(deck())
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeracError("SIGNOFF_DIR is not set")
            post(folder)
    except MeracError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 2
    return 0
