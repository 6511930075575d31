import argparse
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from ..noise.view import NoiseViewError, load_json

COLUMNS = ("cell", "arc", "table", "when", "widths x loads", "refinements", "transients", "narrowest width (us)",
           "widest (ms)", "wide end (mV)", "DC chain value (mV)", "wide end off (mV)", "playback worst (mV)",
           "playback points")
LEFT_COLUMNS = ("cell", "arc", "table", "reason", "transients")
BENCHMARK_COLUMNS = ("cell", "tables", "transients before", "seconds before", "transients after", "seconds after",
                     "cores", "runs")
BENCHMARK_FIELDS = ("CELL", "BEFORE_TRANSIENTS", "BEFORE_SECONDS", "AFTER_SECONDS", "CORES", "NOTE")


NO_VIEW = "none"  # in place of a playback record, for a cell whose view is left out


class ReportError(Exception):
    pass


TARGET = 2000  # the median of transients a table that the architecture sets at sky130 0.4 V


@dataclass
class CellTables:
    cell: str
    rows: list
    left: list
    counts: list  # transients of each table of one side state
    left_transients: int
    left_counts: list  # transients of each left-out table of one side state, where the file records them
    unrecorded: int  # left-out entries that record no transients of their side states

    @property
    def transients(self):
        return sum(self.counts) + self.left_transients


def load(path, what):
    try:
        return load_json(path, Path(path).stem, what)
    except NoiseViewError as error:
        raise ReportError(str(error)) from None


def transients(record, cell, where):
    if "transients" not in record:
        raise ReportError(f"{cell}: {where} has no transients, which every table of the glitch method records")
    value = record["transients"]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{cell}: {where} has transients {value!r}, not a count")
    return value


def playback_rows(record, cell, arc, table, when):
    if record is None:
        return "no view", "0"
    rows = [row for row in record["rows"] if (row["cell"], row["arc"], row["table"], row["when"]) ==
            (cell, arc, table, when)]
    if not rows:
        raise ReportError(f"the playback record holds no point of {cell} {arc} when {when} {table}")
    if any(row["error"] is None for row in rows):
        return "no direct height", str(len(rows))
    return f"{max(abs(row['error']) for row in rows) * 1e3:.1f}", str(len(rows))


def cell_rows(glitch_path, playback_path):
    data = load(glitch_path, "glitch file")
    cell = data.get("cell", Path(glitch_path).stem) if isinstance(data, dict) else Path(glitch_path).stem
    try:
        return tables_of(data, cell, None if playback_path == NO_VIEW else load(playback_path, "playback record"))
    except (KeyError, TypeError, IndexError, ValueError) as error:
        raise ReportError(f"{cell}: the glitch file {glitch_path} or the playback record {playback_path} is "
                          f"garbled ({type(error).__name__}: {error})") from None


def tables_of(data, cell, record):
    rows, counts = [], []
    for group in data["groups"]:
        arc = f"{group['pin']} to {group['output']}"
        widths, loads = group["widths"], group["loads"]
        states = group["states"]
        grid = (f"{len(widths)} x {len(loads)}", str(group["refinements"]))
        axis = (f"{widths[0] * 1e6:.2f}", f"{widths[-1] * 1e3:.4g}")
        named = [(state["when"] if len(states) > 1 else "1", state) for state in states]
        spent = []
        for when, state in named:
            spent.append(transients(state, cell, f"{arc} {group['table']} when {state['when']}"))
            values = state["values"]
            wide = max(values[-1], key=lambda value: abs(value - state["dc"]))
            worst, count = playback_rows(record, cell, arc, group["table"], when)
            rows.append((cell, arc, group["table"], when, *grid, str(spent[-1]), *axis, f"{wide * 1e3:.1f}",
                         f"{state['dc'] * 1e3:.1f}", f"{(wide - state['dc']) * 1e3:+.1f}", worst, count))
        counts += spent
        if len(states) > 1:
            worst, count = playback_rows(record, cell, arc, group["table"], "1")
            rows.append((cell, arc, group["table"], "lowest over the states", *grid, str(sum(spent)), *axis,
                         "", "", "", worst, count))

    # Older files have no transients in a left-out entry, and no states; an entry left out before its
    # grid ran (a missing DC value) has neither.
    left, left_spent, left_counts, unrecorded = [], 0, [], 0
    for item in data["left_out"]:
        arc = f"{item['pin']} to {item['output']}"
        spent = transients(item, cell, f"left-out {arc} {item['table']}") if "transients" in item else None
        each = [transients(state, cell, f"left-out {arc} {item['table']} when {state['when']}")
                for state in item.get("states", [])]
        if each and sum(each) != spent:
            raise ReportError(f"{cell}: left-out {arc} {item['table']} records {spent} transients, and its states "
                              f"{sum(each)}")
        left_spent += spent or 0
        left_counts += each
        unrecorded += not each
        left.append((cell, arc, item["table"], item["reason"], "" if spent is None else str(spent)))
    return CellTables(cell, rows, left, counts, left_spent, left_counts, unrecorded)


def amount(value):
    return f"{value:.0f}" if value == int(value) else f"{value:.1f}"


def plural(count):
    return f"{count} table{'s' if count != 1 else ''}"


def summary(counts, left_counts, unrecorded):
    """The median and largest count over the written tables of a side state, then over those with the
    left-out ones, each counted at the transients it took until it stopped, against the target."""
    if not counts and not left_counts:
        return "No table of a side state was measured."
    lines = []
    if counts:
        lines.append(f"The {plural(len(counts))} of a side state that were written took a median of "
                     f"{amount(statistics.median(counts))} transients a table and at most {max(counts)}.")
    every = counts + left_counts
    median = statistics.median(every)
    if left_counts:
        lines.append(f"With the {plural(len(left_counts))} of a side state that were left out, each counted at the "
                     f"transients it took until it stopped, the {len(every)} took a median of {amount(median)} and "
                     f"at most {max(every)}.")
    if unrecorded:
        one = unrecorded == 1
        lines.append(f"{unrecorded} left-out table{'' if one else 's'} record{'s' if one else ''} no transients of "
                     f"{'its' if one else 'their'} side states, and the median leaves {'it' if one else 'them'} out.")
    verdict = "met" if median <= TARGET else "missed"
    lines.append(f"The target of a median of {TARGET} transients a table is {verdict} ({amount(median)}).")
    return " ".join(lines)


# BENCHMARK

def whole(text, cell, field, least):
    try:
        value = int(text)
    except ValueError:
        value = None
    if value is None or value < least:
        raise ReportError(f"{cell}: --benchmark {field} is {text!r}, not a whole number of at least {least}")
    return value


def seconds(text, cell, field):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise ReportError(f"{cell}: --benchmark {field} is {text!r}, not a positive number of seconds")
    return value


def benchmark_row(fields, cells):
    """The benchmark's one row from its six command-line fields and {cell: CellTables} of the --cell files."""
    cell, before, before_seconds, after_seconds, cores, note = fields
    if cell not in cells:
        raise ReportError(f"{cell}: --benchmark names a cell whose glitch file is not given with --cell")
    before = whole(before, cell, "BEFORE_TRANSIENTS", 1)
    before_seconds = seconds(before_seconds, cell, "BEFORE_SECONDS")
    after_seconds = seconds(after_seconds, cell, "AFTER_SECONDS")
    cores = whole(cores, cell, "CORES", 1)
    note = " ".join(note.split()).replace("|", "\\|")
    if not note:
        raise ReportError(f"{cell}: --benchmark NOTE is empty, and it must name the runs")
    found = cells[cell]
    tables = str(len(found.counts)) + (f" ({len(found.left)} left out)" if found.left else "")
    return (cell, tables, str(before), amount(before_seconds), str(found.transients), amount(after_seconds),
            str(cores), note)


def table_lines(columns, rows):
    lines = ["| " + " | ".join(columns) + " |", "| " + " | ".join("---" for _ in columns) + " |"]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def render(cells, run, kit, corner, benchmark=None):
    found = {}
    for glitch_path, playback_path in cells:
        tables = cell_rows(glitch_path, playback_path)
        if tables.cell in found:
            raise ReportError(f"{tables.cell}: two glitch files of the cell are given")
        found[tables.cell] = tables
    rows = [row for tables in found.values() for row in tables.rows]
    left = [row for tables in found.values() for row in tables.left]
    counts = [count for tables in found.values() for count in tables.counts]
    left_counts = [count for tables in found.values() for count in tables.left_counts]
    unrecorded = sum(tables.unrecorded for tables in found.values())
    row = benchmark_row(benchmark, found) if benchmark else None

    lines = [f"# Glitch tables of {kit} at {corner}", "",
             f"Generated by `ovmargin noise-tables` from the glitch files and playback records of `{run}`; "
             "edit the flow, not this file.", "",
             "Each row is one table of one side state. The narrowest width is the first of the width axis, where a "
             "full-supply bump just propagates into the lightest load. The wide end is the height at the widest "
             "width farthest from the DC chain value over the loads. The transients column counts the ngspice "
             "transients that the table took, and the row of the lowest over the states gives the sum of its "
             "states. The playback column gives the worst difference between the table and a direct bisection at "
             "points off the grid.", ""]
    lines += table_lines(COLUMNS, rows)
    lines += ["", summary(counts, left_counts, unrecorded)]
    if left:
        lines += ["", "Left out:", ""]
        lines += table_lines(LEFT_COLUMNS, left)
    if row:
        lines += ["", "## Benchmark", "",
                  "The row compares the transients and wall-clock seconds of the cell's glitch tables before and "
                  "after, in the runs that the last column names. The transients after are summed over the cell's "
                  "glitch file, left-out tables included where the file records them.", ""]
        lines += table_lines(BENCHMARK_COLUMNS, [row])
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["noise-tables"]:
        argv = argv[1:]
    parser = argparse.ArgumentParser(prog="ovmargin noise-tables",
                                     description="Markdown table of the glitch tables and their playback")
    parser.add_argument("--out", required=True)
    parser.add_argument("--run", required=True, help="the command that made the files")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", nargs=2, action="append", required=True, metavar=("GLITCH", "PLAYBACK"),
                        help=f"a cell's glitch file and playback record, or {NO_VIEW} for a cell without a view")
    parser.add_argument("--benchmark", nargs=6, metavar=BENCHMARK_FIELDS,
                        help="one cell's transients and seconds before, its seconds after, the cores and a note "
                             "naming the runs; the transients after come from the cell's --cell glitch file")
    args = parser.parse_args(argv)
    try:
        Path(args.out).write_text(render(args.cell, args.run, args.kit, args.corner, args.benchmark))
    except (ReportError, KeyError, TypeError) as error:
        sys.exit(f"ovmargin noise-tables: {error}")


if __name__ == "__main__":
    main()
