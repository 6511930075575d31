import argparse
import json
import math
import re
import sys
from datetime import date
from pathlib import Path

BEGIN = "<!-- path-report begin -->"
END = "<!-- path-report end -->"
LIMIT = 0.10  # largest OpenSTA error against ngspice that a path passes at

TIMED_COLUMNS = ("kit", "corner", "design", "path", "launch", "OpenSTA (ns)", "ngspice (ns)", "error (%)",
                 "within 10%")
STAGE_COLUMNS = ("kit", "corner", "design", "launch", "pin", "cell", "edge", "delay OpenSTA (ns)",
                 "delay ngspice (ns)", "delay error (%)", "slew OpenSTA (ns)", "slew ngspice (ns)", "slew error (%)")
GLITCH_COLUMNS = ("case", "role", "net", "receiver", "cell", "pin", "table", "when", "load (fF)", "gates after",
                  "threshold heights (mV)", "table at threshold (mV)", "threshold - table (mV)",
                  "below height (mV)", "below width (us)", "below table (mV)", "below endpoint",
                  "above height (mV)", "above width (us)", "above table (mV)", "above endpoint", "flatness (mV)",
                  "above 2/3 / triangle", "above 90% / triangle", "transients")

TIMED_KEYS = ("kit", "corner", "design", "library", "input_slew", "load", "start", "end", "cells", "side_inputs",
              "edges")
GLITCH_KEYS = ("kit", "corner", "design", "library", "start", "end", "end_high", "chain_stages", "cells", "cases")
SEARCHES = ("threshold", "below", "above")
WIDTHS = ("half", "two_thirds", "ninety")
SHAPES = ("two_thirds", "ninety")


class ReportError(Exception):
    pass


# RECORD READING

class Record:
    """One JSON record, whose every failure names its file."""

    def __init__(self, path, what):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            self.fail(f"cannot read the {what}: {error.strerror or error}")
        except UnicodeDecodeError as error:
            self.fail(f"the {what} is not text ({error})")
        try:
            self.data = json.loads(text)
        except json.JSONDecodeError as error:
            self.fail(f"the {what} is not JSON ({error})")
        self.object(self.data, what)

    def fail(self, message):
        raise ReportError(f"{self.path}: {message}")

    def object(self, item, where, keys=()):
        if not isinstance(item, dict):
            self.fail(f"{where} is not a JSON object")
        missing = [key for key in keys if key not in item]
        if missing:
            self.fail(f"{where} has no {', '.join(repr(key) for key in missing)}")
        return item

    def number(self, item, key, where):
        value = self.object(item, where, (key,))[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(f"{where} {key} is not a finite number: {value!r}")
        return float(value)

    def count(self, item, key, where):
        value = self.object(item, where, (key,))[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            self.fail(f"{where} {key} is not a count: {value!r}")
        return value

    def text(self, item, key, where, null=False):
        value = self.object(item, where, (key,))[key]
        if value is None and null:
            return None
        if not isinstance(value, str) or not value:
            self.fail(f"{where} {key} is not a name: {value!r}")
        return value

    def flag(self, item, key, where):
        value = self.object(item, where, (key,))[key]
        if not isinstance(value, bool):
            self.fail(f"{where} {key} is not true or false: {value!r}")
        return value

    def items(self, item, key, where, length=None):
        value = self.object(item, where, (key,))[key]
        if not isinstance(value, list) or not value or (length is not None and len(value) != length):
            wanted = f"{length} items" if length is not None else "items"
            self.fail(f"{where} {key} is not a list of {wanted}")
        return value

    def cells(self, item, where):
        cells = self.object(item["cells"], f"{where} cells")
        for cell in cells:
            self.count(cells, cell, f"{where} cells")
        return cells


# FORMATS

def significant(value, digits=4):
    """Fixed point with `digits` significant digits, never an exponent."""
    if value == 0:
        return "0"
    places = digits - 1 - math.floor(math.log10(abs(value)))
    rounded = round(value, places)
    if rounded != 0:
        places = digits - 1 - math.floor(math.log10(abs(rounded)))
    return f"{rounded:.{max(places, 0)}f}"


def nanoseconds(value):
    return significant(value * 1e9)


def percent(value):
    return f"{value * 100:+.2f}"


def millivolts(value):
    return f"{value * 1e3:.2f}"


def plain(text):
    return text.replace("|", "\\|")


def code(text):
    """A netlist name as a code span, so that underscores and brackets stay literal."""
    fence = "`" * (max((len(run) for run in re.findall("`+", text)), default=0) + 1)
    pad = " " if text.startswith("`") or text.endswith("`") else ""
    return f"{fence}{pad}{plain(text)}{pad}{fence}"


def table_lines(columns, rows):
    lines = ["| " + " | ".join(columns) + " |", "| " + " | ".join("---" for _ in columns) + " |"]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def runs(commands, day):
    named = [code(command) for command in dict.fromkeys(commands)]
    joined = named[0] if len(named) == 1 else ", ".join(named[:-1]) + " and " + named[-1]
    return joined + (f" on {day}" if day else "")


# TIMED PATHS

def error_of(record, sta, spice, where):
    if not spice > 0:
        record.fail(f"{where} ngspice delay {spice!r} s is not positive")
    return (sta - spice) / spice


def timed_rows(path):
    record = Record(path, "timed-path record")
    data = record.object(record.data, "the record", TIMED_KEYS)
    kit, corner, design = (record.text(data, key, "the record") for key in ("kit", "corner", "design"))
    start, end = record.text(data, "start", "the record"), record.text(data, "end", "the record")
    record.text(data, "library", "the record")
    record.text(data, "side_inputs", "the record")
    record.number(data, "input_slew", "the record")
    record.number(data, "load", "the record")
    record.cells(data, "the record")

    rows, stages = [], []
    for number, edge in enumerate(record.items(data, "edges", "the record"), 1):
        where = f"edge {number}"
        record.object(edge, where, ("edge", "sta", "spice", "error", "stages"))
        launch = record.text(edge, "edge", where)
        sta, spice = record.number(edge, "sta", where), record.number(edge, "spice", where)
        error = record.number(edge, "error", where)
        if not math.isclose(error, error_of(record, sta, spice, where), rel_tol=1e-9, abs_tol=1e-12):
            record.fail(f"{where} error {error!r} is not (sta - spice) / spice")

        gates = 0
        for index, stage in enumerate(record.items(edge, "stages", where), 1):
            at = f"{where} stage {index}"
            record.object(stage, at, ("pin", "cell", "edge", "sta_delay", "spice_delay", "sta_slew", "spice_slew"))
            cell = record.text(stage, "cell", at, null=True)
            pin, stage_edge = record.text(stage, "pin", at), record.text(stage, "edge", at)
            delays = record.number(stage, "sta_delay", at), record.number(stage, "spice_delay", at)
            spice_slew = record.number(stage, "spice_slew", at)
            sta_slew = None if stage["sta_slew"] is None else record.number(stage, "sta_slew", at)
            if cell is None:
                continue
            gates += 1

            # OpenSTA leaves the slew column empty on some report lines.
            if sta_slew is None:
                slews = ("not reported", nanoseconds(spice_slew), "n/a")
            else:
                slews = (nanoseconds(sta_slew), nanoseconds(spice_slew),
                         percent(error_of(record, sta_slew, spice_slew, f"{at} slew")))

            # A gate can switch before its input crosses mid-supply at low VDD, and then has no ratio.
            ratio = percent((delays[0] - delays[1]) / delays[1]) if delays[1] > 0 else "n/a"
            stages.append((kit, corner, design, launch, code(pin), plain(cell), stage_edge, nanoseconds(delays[0]),
                           nanoseconds(delays[1]), ratio, *slews))
        if not gates:
            record.fail(f"{where} has no gate on its path")
        route = f"{code(start)} to {code(end)}, {gates} gate{'s' if gates != 1 else ''}"
        rows.append((kit, corner, design, route, launch, nanoseconds(sta), nanoseconds(spice), percent(error),
                     "pass" if abs(error) <= LIMIT else "miss"))
    return rows, stages


# COUPLED GLITCHES

def glitch_of(record, item, where):
    record.object(item, where, ("coupling", "quiet", "height", "widths", "extreme", "table", "reaches", "shape"))
    for key in ("coupling", "quiet", "height", "extreme", "table"):
        record.number(item, key, where)
    widths = [record.number(item["widths"], name, f"{where} widths") for name in WIDTHS]
    shape = [record.number(item["shape"], name, f"{where} shape") for name in SHAPES]
    return {"height": item["height"], "table": item["table"], "reaches": record.flag(item, "reaches", where),
            "width": widths[0], "shape": shape}


def side(glitch):
    return (millivolts(glitch["height"]), significant(glitch["width"] * 1e6), millivolts(glitch["table"]),
            "reaches" if glitch["reaches"] else "dies")


def case_row(record, case, number):
    where = f"case {number}"
    record.object(case, where, ("name", "gated", "ramp", "coupling", "net", "receiver", "cell", "pin", "output",
                                "table", "when", "load", "after", "flatness", "transients", "searches"))
    name = record.text(case, "name", where)
    where = f"case {name!r}"
    record.number(case, "ramp", where)
    for index, value in enumerate(record.items(case, "coupling", where, 2)):
        record.number({"coupling": value}, "coupling", f"{where} bracket end {index + 1}")
    record.text(case, "output", where)
    searches = record.object(case["searches"], f"{where} searches", SEARCHES)
    ends = {search: [glitch_of(record, item, f"{where} {search} {index}")
                     for index, item in enumerate(record.items(searches, search, f"{where} searches", 2), 1)]
            for search in SEARCHES}

    dies, reaches = ends["threshold"]
    if dies["reaches"] or not reaches["reaches"]:
        record.fail(f"{where} threshold search does not end on a glitch that dies and one that reaches")
    threshold = (dies["height"] + reaches["height"]) / 2
    when = record.text(case, "when", where, null=True)
    above = ends["above"][1]
    return (plain(name), "gated" if record.flag(case, "gated", where) else "finding",
            code(record.text(case, "net", where)), code(record.text(case, "receiver", where)),
            plain(record.text(case, "cell", where)), code(record.text(case, "pin", where)),
            plain(record.text(case, "table", where)), plain("1" if when is None else when),
            significant(record.number(case, "load", where) * 1e15), str(record.count(case, "after", where)),
            f"{millivolts(dies['height'])} to {millivolts(reaches['height'])}", millivolts(reaches["table"]),
            f"{(threshold - reaches['table']) * 1e3:+.2f}", *side(ends["below"][0]), *side(above),
            millivolts(record.number(case, "flatness", where)), *(f"{value:.3f}" for value in above["shape"]),
            str(record.count(case, "transients", where)))


def glitch_table(path):
    record = Record(path, "path-glitch record")
    data = record.object(record.data, "the record", GLITCH_KEYS)
    kit, corner, design = (record.text(data, key, "the record") for key in ("kit", "corner", "design"))
    for key in ("library", "start", "end"):
        record.text(data, key, "the record")
    record.flag(data, "end_high", "the record")
    record.count(data, "chain_stages", "the record")
    record.cells(data, "the record")
    rows = [case_row(record, case, number) for number, case in enumerate(record.items(data, "cases", "the record"), 1)]
    return (kit, corner, design), rows


# REPORT

def commands_of(items, option):
    found = []
    for item in items:
        record, mark, command = item.partition("=")
        if not mark or not record or not command.strip():
            raise ReportError(f"{option} {item!r}: give each record as RECORD=COMMAND, with the command that made it")
        found.append((record, " ".join(command.split())))
    return found


def render(timed, glitch, day=None):
    """The marked block from [(record, command)] of timed paths and of glitch cases."""
    rows, stages = [], []
    for path, _ in timed:
        found = timed_rows(path)
        rows += found[0]
        stages += found[1]
    made = runs([command for _, command in timed], day)

    lines = [BEGIN, "",
             f"OpenSTA arrival against the ngspice path delay of each worst path and launch edge, from {made}.", ""]
    lines += table_lines(TIMED_COLUMNS, rows)
    lines += ["", f"Delay and output slew of each gate on those paths, OpenSTA against ngspice, from {made}.", ""]
    lines += table_lines(STAGE_COLUMNS, stages)
    for path, command in glitch:
        (kit, corner, design), cases = glitch_table(path)
        lines += ["", f"Coupled glitch cases on the worst path of {design} ({kit}, {corner}), from "
                      f"{runs([command], day)}.", ""]
        lines += table_lines(GLITCH_COLUMNS, cases)
    return "\n".join(lines + ["", END]) + "\n"


def place(block, out):
    """The out file with its marked part replaced by block, or block alone for a new file."""
    out = Path(out)
    if not out.exists():
        return block
    try:
        lines = out.read_text().splitlines(keepends=True)
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{out}: cannot read it: {error}") from None
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise ReportError(f"{out}: the file exists without exactly one {BEGIN} line followed by one {END} line, "
                          f"so there is no part to replace")
    return "".join(lines[:begins[0]]) + block + "".join(lines[ends[0] + 1:])


def day_of(text):
    if text is None:
        return None
    try:
        if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", text):
            raise ValueError
        return date.fromisoformat(text).isoformat()
    except ValueError:
        raise ReportError(f"--date {text!r} is not a date YYYY-MM-DD") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["path-report"]:
        argv = argv[1:]
    parser = argparse.ArgumentParser(prog="ovmargin path-report",
                                     description="Markdown tables of the timed paths and coupled glitch cases")
    parser.add_argument("--out", required=True, help="Markdown file; only the part between its markers is replaced")
    parser.add_argument("--timed", nargs="+", action="extend", required=True, metavar="RECORD=COMMAND",
                        help="a timed-path record and the command that made it")
    parser.add_argument("--glitch", nargs="+", action="extend", required=True, metavar="RECORD=COMMAND",
                        help="a path-glitch record and the command that made it")
    parser.add_argument("--date", metavar="YYYY-MM-DD", help="the day of the runs")
    args = parser.parse_args(argv)
    try:
        block = render(commands_of(args.timed, "--timed"), commands_of(args.glitch, "--glitch"),
                       day_of(args.date))
        text = place(block, args.out)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except ReportError as error:
        sys.exit(f"ovmargin path-report: {error}")
    except OSError as error:
        sys.exit(f"ovmargin path-report: {args.out}: {error.strerror or error}")


if __name__ == "__main__":
    main()
