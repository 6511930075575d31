import argparse
import re
import sys
from pathlib import Path

from . import kits, liberty
from .liberty.scale import HEADER_UNITS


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


def command_transfer(args):
    from .noise.transfer import measure_cell
    kit = kits.load(args.kit)
    summary = measure_cell(kit, kits.parse_corner(args.corner), args.cell, args.kit_lib, args.build, args.workers)
    if summary is not None:
        refused = [record for record in summary["curves"] if "refused" in record]
        print(f"{args.cell} at {args.corner}: {len(summary['curves']) - len(refused)} curves measured, "
              f"{len(refused)} refused")


def command_glitch(args):
    from .noise.glitch import GlitchError, measure_cell
    kit = kits.load(args.kit)
    try:
        result = measure_cell(kit, kits.parse_corner(args.corner), args.cell, args.kit_lib, args.build, args.arc,
                              args.workers, args.out)
    except GlitchError as error:
        sys.exit(f"ovmargin glitch: {args.cell}: {' '.join(str(error).split())}")
    for group in result["groups"]:
        for state in group["states"]:
            print(f"{args.cell} {group['pin']} to {group['output']} when {state['when'] or '1'} {group['table']}: "
                  f"{len(group['widths'])} x {len(group['loads'])}, {state['transients']} transients")
    print(f"{args.cell} at {args.corner}: {len(result['groups'])} glitch tables, {len(result['left_out'])} left out, "
          f"{sum(state['transients'] for group in result['groups'] for state in group['states'])} transients in "
          f"the tables written")


def command_benchmark(args):
    from .noise.margins import benchmark
    record = benchmark(kits.load(args.kit), kits.parse_corner(args.corner), args.build)
    least = record["least"]
    print(f"{args.kit} {args.corner}: benchmark margin {least['side'] * 1e3:.2f} mV, NAND2 {least['nand']} "
          f"with NOR2 {least['nor']}, {least['lobe']} lobe")


def command_loopcheck(args):
    from .noise.margins import loop_checks
    kit = kits.load(args.kit)
    arcs = [tuple(text.split(":", 1)) for text in args.arc] if args.arc else kit.loop_checks
    if any(len(arc) != 2 for arc in arcs):
        raise SystemExit(f"--arc takes CELL:PIN, not {args.arc}")
    rows = loop_checks(kit, kits.parse_corner(args.corner), args.build, arcs, not args.no_benchmark, args.workers)
    for row in rows:
        print(f"{args.kit} {args.corner} {row['loop']}, state {row['state']}: {row['text']}")
    misses = [row for row in rows if not row["ok"]]
    if misses:
        raise SystemExit(f"loop check: {len(misses)} of {len(rows)} loops miss the largest square")


def command_map(args):
    from .paths.mapping import MappingError, map_design
    try:
        mapped = map_design(kits.load(args.kit), args.lib, args.design, args.out, args.work, args.top)
    except MappingError as error:
        sys.exit(f"ovmargin map: {error}")
    for cell, count in mapped.cells.items():
        print(f"{cell} {count}")
    print(f"{mapped.top} on {mapped.library}: {sum(mapped.cells.values())} cells in {mapped.netlist}")


def read_library(path):
    """The library at `path`, gzip or not, with a missing or unreadable file as a LibertyError."""
    try:
        return liberty.read(path)
    except OSError as error:
        raise liberty.LibertyError(f"{path}: {error.strerror or error}") from None


def write_library(library, path):
    Path(path).write_text(liberty.write(library))


def command_subset(args):
    write_library(liberty.subset(read_library(args.input), args.cells), args.out)


def command_merge(args):
    write_library(liberty.merge([read_library(path) for path in args.inputs]), args.out)


def split_assignment(text):
    """PATH and VALUE of PATH=VALUE, split at the first '=' outside a [selector]."""
    depth = 0
    for i, character in enumerate(text):
        if character == "[":
            depth += 1
        elif character == "]":
            depth -= 1
        elif character == "=" and depth == 0:
            return text[:i], text[i + 1:]
    raise liberty.LibertyError(f"--set {text!r} needs PATH=VALUE")


def command_edit(args):
    if not args.edits:
        raise liberty.LibertyError("edit needs at least one --set or --delete")
    library = read_library(args.input)
    for operation, text in args.edits:
        if operation == "delete":
            liberty.edit_delete(library, text)
            continue
        path, value = split_assignment(text)

        # A value in double quotes is written quoted; otherwise the attribute keeps its quoting,
        # and a new one is quoted when it is more than a word or number.
        if len(value) >= 2 and value[0] == value[-1] == '"':
            value, quoted = value[1:-1], True
        else:
            existing = [node for node in library.find(path) if isinstance(node, liberty.Attr)]
            quoted = existing[0].value.quoted if existing else not re.fullmatch(r"[\w.+-]+", value)
        liberty.edit_set(library, path, value, quoted)
    write_library(library, args.out)


def command_scale(args):
    units = {quantity: getattr(args, quantity) for quantity in HEADER_UNITS
             if getattr(args, quantity) is not None}
    if not units:
        raise liberty.LibertyError(f"scale needs at least one of --{', --'.join(HEADER_UNITS)}")
    write_library(liberty.scale(read_library(args.input), units), args.out)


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


def command_timed_path(args):
    from .paths import flow, timed
    from .paths.export import PathError
    try:
        rows, record = flow.run_timed(args.kit, args.corner, args.design, args.build, args.workers)
    except PathError as error:
        sys.exit(f"ovmargin timed-path: {args.kit} {args.corner} {Path(args.design).stem}: {' '.join(str(error).split())}")
    print(f"{args.kit} {args.corner} {Path(args.design).stem}: {record['start']} to {record['end']}, "
          f"{record['side_inputs']}")
    for row in rows:
        print(f"  {row.edge} launch: OpenSTA {row.sta * 1e9:.4g} ns, ngspice {row.spice * 1e9:.4g} ns, "
              f"{row.error * 100:+.2f}%")
        for stage in row.stages:
            if stage.cell:
                print(f"    {stage.pin} ({stage.cell}) {stage.edge}: delay {stage.sta_delay * 1e9:.4g} against "
                      f"{stage.spice_delay * 1e9:.4g} ns, slew {stage.sta_slew * 1e9:.4g} against "
                      f"{stage.spice_slew * 1e9:.4g} ns")
    if args.json:
        flow.write_record(record, args.json)
    misses = timed.judge(rows)
    if misses:
        sys.exit(f"ovmargin timed-path: {args.kit} {args.corner} {Path(args.design).stem}: " + "; ".join(misses))


def command_path_glitch(args):
    from .paths import coupled, flow
    from .paths.export import PathError
    try:
        results, misses, record = flow.run_glitch(args.cases, args.build, args.workers)
    except PathError as error:
        sys.exit(f"ovmargin path-glitch: {' '.join(str(error).split())}")
    for result in results:
        receiver = result.receiver
        print(f"{result.case.name}: net {receiver.net} into {receiver.label} {receiver.table_name}, load "
              f"{receiver.load * 1e15:.4g} fF, {'gated' if result.case.gated else 'finding'}, "
              f"{result.transients} transients")
        for search, pair in result.searches.items():
            for glitch in pair:
                print(f"  {search}: coupling {glitch.coupling * 1e15:.5g} fF, height {glitch.height * 1e3:.2f} mV, "
                      f"width {glitch.width * 1e6:.5g} us, table {glitch.table * 1e3:.2f} mV, endpoint "
                      f"{glitch.extreme:.4f} V, {'reaches' if coupled.reaches(result, glitch) else 'dies'}")
    if args.json:
        flow.write_record(record, args.json)
    if misses:
        sys.exit("ovmargin path-glitch: " + "; ".join(misses))


class EditAction(argparse.Action):
    """--set and --delete into one list, so that edits apply in command-line order."""
    def __call__(self, parser, namespace, value, option_string=None):
        setattr(namespace, self.dest, getattr(namespace, self.dest) + [(option_string.lstrip("-"), value)])


def corner_arguments(step):
    step.add_argument("--kit", required=True)
    step.add_argument("--corner", required=True)
    step.add_argument("--build", required=True)
    step.add_argument("--workers", type=int)


REPORTS = ("noise-report", "butterfly")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] and argv[0] in REPORTS:
        from .report.noise_margins import main as report
        return report(argv)
    if argv[:1] == ["noise-tables"]:
        from .report.noise_tables import main as noise_tables
        return noise_tables(argv)
    if argv[:1] == ["path-report"]:
        from .report.paths import main as path_report
        return path_report(argv)
    if argv[:1] == ["noise-view"]:
        from .noise.view import main as noise_view
        return noise_view(argv)
    if argv[:1] == ["playback"]:
        from .noise.playback import main as playback
        sys.exit(playback(argv[1:]))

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

    step = sub.add_parser("transfer", help="transfer curves, their figures and chain limits of one cell at one corner")
    corner_arguments(step)
    step.add_argument("--cell", required=True)
    step.add_argument("--kit-lib", required=True)
    step.set_defaults(run=command_transfer)

    step = sub.add_parser("benchmark", help="NAND2/NOR2 butterfly margin over both lobes and four pin pairings")
    corner_arguments(step)
    step.set_defaults(run=command_benchmark)

    step = sub.add_parser("loopcheck", help="closed-loop bisection against the largest square; exits 1 on a miss")
    corner_arguments(step)
    step.add_argument("--arc", action="append", metavar="CELL:PIN", help="instead of the kit's loop_checks")
    step.add_argument("--no-benchmark", action="store_true", help="leave out the benchmark's least pairing")
    step.set_defaults(run=command_loopcheck)

    # listed for --help; main hands them to ovmargin.report.noise_margins before parsing
    sub.add_parser("noise-report", help="Markdown tables of the transfer-curve figures, benchmark and loop check")
    sub.add_parser("butterfly", help="PNG of the NAND2/NOR2 butterfly of the benchmark's least pairing")
    sub.add_parser("noise-view", help="noise view of one cell from its timing view and noise results, or their merge")
    sub.add_parser("noise-tables", help="Markdown table of the glitch tables and their playback")
    sub.add_parser("path-report", help="Markdown tables of the timed paths and coupled glitches")
    sub.add_parser("playback", help="noise tables of written views against direct ngspice bisection; exits 1 on a miss")

    step = sub.add_parser("glitch", help="glitch propagation tables of one cell at one corner")
    corner_arguments(step)
    step.add_argument("--cell", required=True)
    step.add_argument("--kit-lib", required=True)
    step.add_argument("--arc", action="append", metavar="PIN:OUTPUT", help="only these arcs (a sample)")
    step.add_argument("--out", metavar="FILE", help="default BUILD/noise/glitch/CELL.json")
    step.set_defaults(run=command_glitch)

    step = sub.add_parser("map", help="map a design onto the kit's cells of a written library with Yosys")
    step.add_argument("--kit", required=True)
    step.add_argument("--lib", required=True)
    step.add_argument("--design", required=True)
    step.add_argument("--out", required=True)
    step.add_argument("--top", help="default the design file's stem")
    step.add_argument("--work", metavar="DIR", help="default OUT's stem plus .yosys, beside OUT")
    step.set_defaults(run=command_map)

    step = sub.add_parser("timed-path", help="worst path of a mapped design in ngspice against OpenSTA; exits 1 "
                                             "past 10%%")
    corner_arguments(step)
    step.add_argument("--design", required=True)
    step.add_argument("--json", metavar="FILE")
    step.set_defaults(run=command_timed_path)

    step = sub.add_parser("path-glitch", help="coupled glitches below and above the noise table's limit in a "
                                              "mapped path; exits 1 on a miss")
    step.add_argument("--cases", required=True)
    step.add_argument("--build", required=True)
    step.add_argument("--workers", type=int)
    step.add_argument("--json", metavar="FILE")
    step.set_defaults(run=command_path_glitch)

    step = sub.add_parser("subset", help="a library with only the named cells and the templates they use")
    step.add_argument("-o", "--out", required=True)
    step.add_argument("input")
    step.add_argument("cells", nargs="+")
    step.set_defaults(run=command_subset)

    step = sub.add_parser("merge", help="join libraries, keeping the first header and the cells in input order")
    step.add_argument("-o", "--out", required=True)
    step.add_argument("inputs", nargs="+")
    step.set_defaults(run=command_merge)

    step = sub.add_parser("edit", help="set or delete attributes by path, in the order given")
    step.add_argument("-o", "--out", required=True)
    step.add_argument("input")
    step.add_argument("--set", dest="edits", action=EditAction, metavar="PATH=VALUE", default=[])
    step.add_argument("--delete", dest="edits", action=EditAction, metavar="PATH", default=[])
    step.set_defaults(run=command_edit)

    step = sub.add_parser("scale", help="convert units, rescaling every value that carries one")
    step.add_argument("-o", "--out", required=True)
    step.add_argument("input")
    for quantity in HEADER_UNITS:
        step.add_argument(f"--{quantity}", metavar="UNIT")
    step.set_defaults(run=command_scale)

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
    from .noise.margins import MarginError
    from .noise.transfer import TransferError
    try:
        args.run(args)
    except (kits.KitError, liberty.LibertyError, DeckError, SpiceError, FlowError, Fo4Error, MarginError,
            TransferError) as error:
        sys.exit(f"ovmargin: {error}")


if __name__ == "__main__":
    main()
