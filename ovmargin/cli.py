import argparse
import sys
from pathlib import Path

from . import kits, liberty


def command_extract(args):
    from .timing.flow import extract
    extract(kits.load(args.kit), args.out)


def command_fo4(args):
    from .spice.run import Runner
    from .timing.flow import measure_fo4
    kit = kits.load(args.kit)
    build = Path(args.build)
    build.mkdir(parents=True, exist_ok=True)
    record = measure_fo4(kit, kits.parse_corner(args.corner), build, Runner(build.parent, kit, args.workers))
    print(f"{args.kit} {args.corner}: FO4 {record['corner_fo4']['delay']:.4g} s, "
          f"{record['ratio']:.4g} times the nominal corner's")


def command_cell(args):
    from .timing.flow import characterise_cell
    kit = kits.load(args.kit)
    characterise_cell(kit, kits.parse_corner(args.corner), args.cell, args.kit_lib, args.build, args.workers)


def command_merge(args):
    libraries = [liberty.read(path) for path in args.inputs]
    merged = liberty.merge(libraries)
    Path(args.out).write_text(liberty.write(merged))


def command_view(args):
    """Merge the cells that were built, in the order given, and list those left out."""
    build = Path(args.build)
    inputs, left_out = [], []
    for cell in args.cells:
        built = build / "cells" / f"{cell}.lib"
        missing = build / "cells" / f"{cell}.missing"
        if built.exists():
            inputs.append(built)
        elif missing.exists():
            left_out.append(f"{cell}: {missing.read_text().strip()}")
        else:
            left_out.append(f"{cell}: not characterised")
    for line in left_out:
        print(f"left out of {args.out}: {line}")
    if not inputs:
        sys.exit(f"ovmargin: no cell of {build} was built")
    merged = liberty.merge([liberty.read(path) for path in inputs])
    Path(args.out).write_text(liberty.write(merged))


def command_roundtrip(args):
    library = liberty.read(args.input)
    text = liberty.write(library)
    if liberty.parse(text, args.input) != library:
        sys.exit(f"{args.input}: the written tree differs from the read one")
    if args.out:
        Path(args.out).write_text(text)


def corner_arguments(step):
    step.add_argument("--kit", required=True)
    step.add_argument("--corner", required=True)
    step.add_argument("--build", required=True)
    step.add_argument("--workers", type=int)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ovmargin")
    sub = parser.add_subparsers(dest="command", required=True)

    step = sub.add_parser("extract", help="kit header and cell interfaces from the shipped Liberty")
    step.add_argument("--kit", required=True)
    step.add_argument("--out", required=True)
    step.set_defaults(run=command_extract)

    step = sub.add_parser("fo4", help="fanout-of-four delay at a corner and its ratio to nominal")
    corner_arguments(step)
    step.set_defaults(run=command_fo4)

    step = sub.add_parser("cell", help="timing view of one cell at one corner")
    corner_arguments(step)
    step.add_argument("--cell", required=True)
    step.add_argument("--kit-lib", required=True)
    step.set_defaults(run=command_cell)

    step = sub.add_parser("merge", help="join per-cell libraries, in the order given")
    step.add_argument("--out", required=True)
    step.add_argument("inputs", nargs="+")
    step.set_defaults(run=command_merge)

    step = sub.add_parser("view", help="merge the built cells of a corner and list those left out")
    step.add_argument("--build", required=True)
    step.add_argument("--out", required=True)
    step.add_argument("cells", nargs="+")
    step.set_defaults(run=command_view)

    step = sub.add_parser("roundtrip", help="read and write a library, failing if the tree changes")
    step.add_argument("input")
    step.add_argument("--out")
    step.set_defaults(run=command_roundtrip)

    args = parser.parse_args(argv)
    from .spice.deck import DeckError
    from .spice.run import SpiceError
    from .timing.flow import FlowError
    from .timing.fo4 import Fo4Error
    try:
        args.run(args)
    except (kits.KitError, liberty.LibertyError, DeckError, SpiceError, FlowError, Fo4Error) as error:
        sys.exit(f"ovmargin: {error}")


if __name__ == "__main__":
    main()
