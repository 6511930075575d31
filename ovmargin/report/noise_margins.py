import argparse
import json
import math
import os
import sys
import zipfile
import zlib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import numpy as np

from .. import kits
from ..noise import curves
from ..noise.loop import STATES
from ..noise.transfer import TransferError, load_curves

KITS = ("sky130hd", "ihp-sg13g2", "asap7")
FIGURES = ("VOH", "VOL", "VX", "VIL", "VIH", "AV", "NML", "NMH", "NM")
ALWAYS = ("VOH", "VOL", "VX", "AV")
GAIN_POINTS = ("VIL", "VIH", "NML", "NMH")
CHAIN = ("low_to_high", "high_to_low")
PAIRINGS = (("A", "A"), ("A", "B"), ("B", "A"), ("B", "B"))
OTHER_FILES = ("benchmark.json", "loopcheck.json")
FIGURE_FOLDER = "figures"
AGREEMENT = 1e-9  # V, butterfly squares against benchmark.json
SQRT2 = math.sqrt(2.0)
PROGRAM = "ovmargin"

CELL_COLUMNS = ("cell", "pin", "output", "worst when", "states", "sense", "VOH (mV)", "VOL (mV)", "VX (mV)",
                "VIL (mV)", "VIH (mV)", "AV", "NML (mV)", "NMH (mV)", "NM (mV)", "chain low to high (mV)",
                "chain high to low (mV)", "note")
BENCHMARK_COLUMNS = ("corner", "VDD (V)", "margin (mV)", "margin (% of VDD)", "least pairing", "lobe",
                     *(f"NAND2 {nand} with NOR2 {nor} (mV)" for nand, nor in PAIRINGS))
LOOP_COLUMNS = ("corner", "loop", "state", "square (mV)", "loop figure (mV)", "difference (mV)", "limit (mV)",
                "result")

INTRODUCTION = (
    "Each row of the corner tables gives the figures of one pin's DC transfer curve, swept from 0 to VDD "
    "in steps of VDD/2000 with the output unloaded at ngspice's default gmin of 1e-12 S, in the side state "
    "with the least noise margin, where a state whose curve has no square counts as the least. "
    "VIL and VIH are the inputs at which the gain magnitude first and last equals 1, NM is the side of the "
    "largest square nested between the curve and its mirror in the smaller lobe, and the chain limits are "
    "the inputs at which the end of a chain of the kit's reference inverters behind the cell flips "
    "(ovmargin architecture, section Transfer curves). "
    "The benchmark margin, at ngspice's default gmin of 1e-12 S, is the smallest square of the butterfly of "
    "the kit's NAND2 and mirrored NOR2 over both lobes and all four pairings of the swept pins "
    "(ovmargin architecture, section NAND2/NOR2 benchmark).")


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Source:
    path: Path
    subject: str

    def error(self, text):
        return ReportError(f"{self.path}: {self.subject}: {text}")


@dataclass
class Cell:
    name: str
    path: Path  # CELL.json, or CELL.missing when the run failed
    summary: dict = None
    arrays: dict = None
    missing: str = None


@dataclass
class CornerData:
    folder: Path
    kit: kits.Kit
    corner: kits.Corner
    run: str
    cells: list
    benchmark: dict = None
    loopcheck: dict = None


# FIELDS

def entry(source, record, key, where):
    if not isinstance(record, dict):
        raise source.error(f"{where} is not an object")
    if key not in record:
        raise source.error(f"{where} has no {key}")
    return record[key]


def number(source, value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise source.error(f"{where} is {value!r}, not a finite number")
    return float(value)


def words(source, value, where):
    if not isinstance(value, str) or not value.strip() or "\n" in value:
        raise source.error(f"{where} is {value!r}, not a line of text")
    return value


def read_json(source):
    try:
        text = source.path.read_text()
    except FileNotFoundError:
        raise source.error("the file is missing") from None
    except OSError as error:
        raise source.error(f"cannot read the file ({error.strerror or error})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise source.error(f"not valid JSON ({error.msg} at line {error.lineno}, column {error.colno})") from None
    if not isinstance(data, dict):
        raise source.error(f"holds a JSON {type(data).__name__}, not an object")
    return data


def same_corner(source, data, kit, corner):
    for key, expected in (("kit", kit.name), ("corner", corner.name)):
        found = entry(source, data, key, "the file")
        if found != expected:
            raise source.error(f"{key} is {found!r}, but the folder is for {expected!r}")


def same_vdd(source, data, corner):
    vdd = number(source, entry(source, data, "vdd", "the file"), "vdd")
    if abs(vdd - corner.vdd) > 1e-9:
        raise source.error(f"vdd is {vdd:g} V, but corner {corner.name} is at {corner.vdd:g} V")
    return vdd


# BUILD FOLDERS

def identify(folder):
    folder = Path(folder)
    if folder.parent.name not in KITS:
        raise ReportError(f"{folder}: not a build/KIT/CORNER folder of one of the kits {', '.join(KITS)}")
    try:
        return kits.load(folder.parent.name), kits.parse_corner(folder.name)
    except kits.KitError as error:
        raise ReportError(f"{folder}: {error}") from None


def noise_folder(folder, kit):
    noise = Path(folder) / "noise"
    if not noise.is_dir():
        raise ReportError(f"{noise}: the folder is missing")
    known = set(kit.cells)
    for path in sorted(noise.iterdir()):
        if path.suffix in (".json", ".npz", ".missing") and path.name not in OTHER_FILES and path.stem not in known:
            raise ReportError(f"{path}: cell {path.stem} is not in the {kit.name} table of ovmargin/kits.toml")
    return noise


# CELLS

def check_record(source, record, index):
    where = f"curve {index}"
    for key in ("pin", "output"):
        words(source, entry(source, record, key, where), f"{where} {key}")
    when = entry(source, record, "when", where)
    if not isinstance(when, str):
        raise source.error(f"{where} when is {when!r}, not a text")
    where = f"curve {index} ({record['pin']} to {record['output']} when {when or '1'})"
    sense = entry(source, record, "sense", where)
    if sense not in curves.SENSES:
        raise source.error(f"{where} has sense {sense!r}, not one of {', '.join(curves.SENSES)}")

    if ("figures" in record) == ("refused" in record):
        raise source.error(f"{where} must hold either figures or refused")
    if "refused" in record:
        words(source, record["refused"], f"{where} refused")
        return

    figures = record["figures"]
    for name in ALWAYS:
        number(source, entry(source, figures, name, f"{where} figures"), f"{where} {name}")
    reason = entry(source, figures, "no_square", f"{where} figures")
    if reason is None:
        for name in GAIN_POINTS + ("NM",):
            number(source, entry(source, figures, name, f"{where} figures"), f"{where} {name}")
    else:
        words(source, reason, f"{where} no_square")
        if entry(source, figures, "NM", f"{where} figures") is not None:
            raise source.error(f"{where} gives both an NM and a reason for having no square")
        for name in GAIN_POINTS:
            value = entry(source, figures, name, f"{where} figures")
            if value is not None:
                number(source, value, f"{where} {name}")
    if ("chain" in record) == ("chain_refused" in record):
        raise source.error(f"{where} must hold either chain or chain_refused")
    if "chain_refused" in record:
        words(source, record["chain_refused"], f"{where} chain_refused")
        return
    chain = record["chain"]
    for key in CHAIN:
        number(source, entry(source, chain, key, f"{where} chain"), f"{where} chain {key}")


def read_arrays(noise, cell, records, samples):
    source = Source(noise / f"{cell}.npz", f"cell {cell}")
    if not source.path.exists():
        raise source.error("the file is missing")
    try:
        _, found = load_curves(noise, cell)
    except (TransferError, OSError, KeyError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise source.error(f"cannot read the curves ({error})") from None

    arrays = {}
    for index, record in enumerate(records):
        key = (record["pin"], record["output"], record["when"])
        vin, vout = found[key]
        for name, values in ((f"VIN_{index}", vin), (f"VOUT_{index}", vout)):
            if values.ndim != 1 or values.size != samples:
                raise source.error(f"{name} holds {values.size} samples of shape {values.shape}, "
                                   f"not the {samples} of the sweep")
            if not np.all(np.isfinite(values)):
                raise source.error(f"{name} holds a value that is not a finite number")
        arrays[key] = (vin, vout)
    return arrays


def read_missing(path, cell):
    source = Source(path, f"cell {cell}")
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise source.error(f"cannot read the file ({error.strerror or error})") from None
    if len(lines) != 1:
        raise source.error(f"holds {len(lines)} lines, not the one line that gives the reason")
    return lines[0].strip()


def read_cell(noise, kit, corner, cell):
    source = Source(noise / f"{cell}.json", f"cell {cell}")
    missing = noise / f"{cell}.missing"
    if source.path.exists() and missing.exists():
        raise source.error(f"{missing.name} lies beside it, so the folder mixes two runs")
    if missing.exists():
        return Cell(cell, missing, missing=read_missing(missing, cell))
    if not source.path.exists():
        raise source.error(f"the file is missing, and there is no {missing.name} to say why")

    summary = read_json(source)
    same_corner(source, summary, kit, corner)
    found = entry(source, summary, "cell", "the file")
    if found != cell:
        raise source.error(f"cell is {found!r}, but the file is named for {cell!r}")
    vdd = same_vdd(source, summary, corner)
    step = number(source, entry(source, summary, "step", "the file"), "step")
    if step <= 0:
        raise source.error(f"step is {step:g} V, not a positive step")

    records = entry(source, summary, "curves", "the file")
    if not isinstance(records, list):
        raise source.error("curves is not a list")
    seen = set()
    for index, record in enumerate(records):
        check_record(source, record, index)
        key = (record["pin"], record["output"], record["when"])
        if key in seen:
            raise source.error(f"curve {index} repeats pin {key[0]}, output {key[1]} and when {key[2]!r}")
        seen.add(key)
    excluded = entry(source, summary, "excluded", "the file")
    if not isinstance(excluded, list):
        raise source.error("excluded is not a list")
    for index, item in enumerate(excluded):
        for key in ("pin", "reason"):
            words(source, entry(source, item, key, f"excluded pin {index}"), f"excluded pin {index} {key}")
    if not records and not excluded:
        raise source.error("holds no curve and no excluded pin")

    arrays = read_arrays(noise, cell, records, round(vdd / step) + 1)
    return Cell(cell, source.path, summary=summary, arrays=arrays)


# BENCHMARK AND LOOP CHECK

def read_benchmark(folder, kit, corner):
    source = Source(Path(folder) / "noise" / "benchmark.json", f"{kit.name} {corner.name} benchmark")
    data = read_json(source)
    same_corner(source, data, kit, corner)
    vdd = same_vdd(source, data, corner)
    for role in ("nand2", "nor2"):
        found = entry(source, data, role, "the file")
        if found != kit.benchmark[role]:
            raise source.error(f"{role} is {found!r}, but the kit's benchmark {role} is {kit.benchmark[role]!r}")

    pairings = entry(source, data, "pairings", "the file")
    if not isinstance(pairings, list):
        raise source.error("pairings is not a list")
    sides = {}
    for index, pairing in enumerate(pairings):
        where = f"pairing {index}"
        key = (entry(source, pairing, "nand", where), entry(source, pairing, "nor", where))
        if key not in PAIRINGS:
            raise source.error(f"{where} pairs NAND2 {key[0]!r} with NOR2 {key[1]!r}, not pins A or B")
        if key in sides:
            raise source.error(f"{where} repeats NAND2 {key[0]} with NOR2 {key[1]}")
        sides[key] = {}
        for lobe in curves.LOBES:
            side = number(source, entry(source, pairing, lobe, where), f"{where} {lobe}")
            if side < 0:
                raise source.error(f"{where} {lobe} is {side:g} V, not a square side")
            sides[key][lobe] = side
    absent = [f"NAND2 {nand} with NOR2 {nor}" for nand, nor in PAIRINGS if (nand, nor) not in sides]
    if absent:
        raise source.error(f"has no pairing {' or '.join(absent)}")

    smallest = {key: curves.smaller_lobe(sides[key]) for key in PAIRINGS}
    key = min(PAIRINGS, key=lambda key: smallest[key][1])
    least = {"nand": key[0], "nor": key[1], "lobe": smallest[key][0], "side": smallest[key][1]}
    stated = entry(source, data, "least", "the file")
    named = tuple(entry(source, stated, name, "least") for name in ("nand", "nor", "lobe"))
    side = number(source, entry(source, stated, "side", "least"), "least side")
    if named[:2] not in sides or named[2] not in curves.LOBES or sides[named[:2]][named[2]] != side \
            or side != least["side"]:
        raise source.error(f"least gives NAND2 {named[0]} with NOR2 {named[1]}, lobe {named[2]}, "
                           f"{side * 1e3:.3f} mV, but the least over the pairings is NAND2 {least['nand']} with "
                           f"NOR2 {least['nor']}, lobe {least['lobe']}, {least['side'] * 1e3:.3f} mV")
    return {"vdd": vdd, "nand2": data["nand2"], "nor2": data["nor2"], "sides": sides, "smallest": smallest,
            "least": least, "path": source.path}


def read_loopcheck(path, kit, corner):
    source = Source(path, f"{kit.name} {corner.name} loop check")
    data = read_json(source)
    same_corner(source, data, kit, corner)
    limit = number(source, entry(source, data, "limit", "the file"), "limit")
    rows = entry(source, data, "rows", "the file")
    if not isinstance(rows, list) or not rows:
        raise source.error("rows is not a list of loops")
    checked = []
    for index, row in enumerate(rows):
        where = f"row {index}"
        name = words(source, entry(source, row, "loop", where), f"{where} loop")
        state = entry(source, row, "state", where)
        if state not in STATES:
            raise source.error(f"{where} has state {state!r}, not one of {', '.join(STATES)}")
        square = number(source, entry(source, row, "square", where), f"{where} square")
        figure = number(source, entry(source, row, "loop_margin", where), f"{where} loop_margin")
        ok = entry(source, row, "ok", where)
        if not isinstance(ok, bool):
            raise source.error(f"{where} ok is {ok!r}, not true or false")
        if ok != (abs(square - figure) <= limit):
            raise source.error(f"{where} is marked {'ok' if ok else 'missed'}, but square and loop figure are "
                               f"{abs(square - figure) * 1e3:.3f} mV apart against a limit of {limit * 1e3:g} mV")
        checked.append({"loop": name, "state": state, "square": square, "loop_margin": figure, "ok": ok})
    return {"limit": limit, "rows": checked}


def read_corner(folder, run, with_benchmark):
    folder = Path(folder)
    kit, corner = identify(folder)
    noise = noise_folder(folder, kit)
    data = CornerData(folder, kit, corner, run, [read_cell(noise, kit, corner, cell) for cell in kit.cells])
    if with_benchmark:
        data.benchmark = read_benchmark(folder, kit, corner)
    loopcheck = noise / "loopcheck.json"
    if loopcheck.exists():
        data.loopcheck = read_loopcheck(loopcheck, kit, corner)
    return data


# FORMATS

def millivolts(value, decimals=1):
    return "" if value is None else f"{value * 1e3:.{decimals}f}"


def significant(value, digits=3):
    return format(Decimal(f"{value:.{digits - 1}e}"), "f")


def when_text(when):
    return when or "1"


def cell_text(value):
    return " ".join(str(value).split()).replace("|", "\\|")


def table(columns, rows):
    lines = ["| " + " | ".join(columns) + " |", "|" + " --- |" * len(columns)]
    lines += ["| " + " | ".join(cell_text(value) for value in row) + " |" for row in rows]
    return lines


def blank_figures(note):
    return [""] * (len(FIGURES) + len(CHAIN)) + [note]


def measured_row(cell, record, states):
    figures = record["figures"]
    values = [significant(figures[name]) if name == "AV" else millivolts(figures[name]) for name in FIGURES]
    notes = [figures["no_square"]] if figures["no_square"] else []
    if "chain" in record:
        limits = [millivolts(record["chain"][key]) for key in CHAIN]
    else:
        limits = [""] * len(CHAIN)
        notes.append(f"chain limit refused: {record['chain_refused']}")
    return [cell, record["pin"], record["output"], when_text(record["when"]), states, record["sense"],
            *values, *limits, "; ".join(notes)]


def cell_rows(cell):
    if cell.missing is not None:
        return [[cell.name, "", "", "", "", "", *blank_figures(f"not measured: {cell.missing}")]]

    groups = {}
    for record in cell.summary["curves"]:
        groups.setdefault((record["pin"], record["output"]), []).append(record)
    rows = []
    for (pin, output), records in groups.items():
        measured = [record for record in records if "figures" in record]
        if measured:
            try:
                worst = curves.worst_state(measured)
            except curves.CurveError as error:
                raise ReportError(f"{cell.path}: cell {cell.name}: pin {pin} to {output}: {error}") from None
            rows.append(measured_row(cell.name, worst, len(records)))
        for record in records:
            if "chain_refused" in record and record is not worst:
                rows.append([cell.name, pin, output, when_text(record["when"]), "", record["sense"],
                             *blank_figures(f"chain limit refused: {record['chain_refused']}")])
            if "refused" in record:
                rows.append([cell.name, pin, output, when_text(record["when"]), "", record["sense"],
                             *blank_figures(f"refused: {record['refused']}")])
    for item in cell.summary["excluded"]:
        rows.append([cell.name, item["pin"], "", "", "", "", *blank_figures(f"no curve: {item['reason']}")])
    return rows


def shown(path):
    """A path as the command line from the working folder would give it."""
    path = Path(path).absolute()
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return path.as_posix()


# REPORT

def corner_section(data):
    rows = [row for cell in data.cells for row in cell_rows(cell)]
    return ([f"### Transfer curves at {data.corner.name} (VDD {data.corner.vdd:.2f} V)", ""]
            + table(CELL_COLUMNS, rows) + ["", f"Run: {data.run}", ""])


def benchmark_section(kit, corners):
    lines = ["### NAND2/NOR2 benchmark", "",
             f"The NAND2 is {kit.benchmark['nand2']} and the NOR2 is {kit.benchmark['nor2']}. The high lobe is "
             f"the one where the NAND2 output is high, and each pairing column gives the smaller lobe of that "
             f"pairing.", ""]
    rows = []
    for data in corners:
        vdd = f"{data.corner.vdd:.2f}"
        if data.benchmark is None:
            rows.append([data.corner.name, vdd, "left out of this report", *[""] * (len(BENCHMARK_COLUMNS) - 3)])
            continue
        least = data.benchmark["least"]
        rows.append([data.corner.name, vdd, millivolts(least["side"]), f"{100 * least['side'] / data.corner.vdd:.1f}",
                     f"NAND2 {least['nand']} with NOR2 {least['nor']}", least["lobe"],
                     *(millivolts(data.benchmark["smallest"][key][1]) for key in PAIRINGS)])
    lines += table(BENCHMARK_COLUMNS, rows) + [""] + run_list(corners)
    return lines


def loop_section(corners):
    checked = [data for data in corners if data.loopcheck is not None]
    if not checked:
        return []
    rows = []
    for data in checked:
        limit = millivolts(data.loopcheck["limit"], 3)
        for row in data.loopcheck["rows"]:
            rows.append([data.corner.name, row["loop"], row["state"], millivolts(row["square"], 3),
                         millivolts(row["loop_margin"], 3), millivolts(abs(row["square"] - row["loop_margin"]), 3),
                         limit, "pass" if row["ok"] else "miss"])
    return (["### Closed-loop check", "",
             "Each loop closes two gates with a DC noise source in series with each input, and a bisection on "
             "the source finds where the loop loses its state. That figure is compared with the largest square "
             "of the same lobe.", ""]
            + table(LOOP_COLUMNS, rows) + [""] + run_list(checked))


def run_list(corners):
    return ["Runs:", ""] + [f"- {data.corner.name}: {data.run}" for data in corners] + [""]


def figure_path(out, kit, corner):
    return Path(out).parent / FIGURE_FOLDER / f"butterfly_{kit.name}_{corner.name}.png"


def figure_section(corners, out):
    lines = []
    for data in corners:
        path = figure_path(out, data.kit, data.corner)
        if data.benchmark is None or not path.exists():
            continue
        least = data.benchmark["least"]
        link = Path(os.path.relpath(path, Path(out).parent)).as_posix()
        name = f"{data.kit.name} {data.corner.name}"
        lines += [f"![NAND2/NOR2 butterfly of {name}]({link})", "",
                  f"Butterfly of {name}, NAND2 {least['nand']} with NOR2 {least['nor']}, made by "
                  f"`{PROGRAM} butterfly --build {shown(data.folder)} --out {shown(path)}`.", ""]
    return ["### Butterflies", ""] + lines if lines else []


def write_report(builds, out, runs, no_benchmark=()):
    """Markdown tables of the transfer-curve figures, benchmark and loop check of each build folder."""
    out = Path(out)
    folders = {}
    for folder in builds:
        key = Path(folder).resolve()
        if key in folders:
            raise ReportError(f"{folder}: the folder is given twice")
        folders[key] = Path(folder)
    if not folders:
        raise ReportError("no build folder to report")

    texts = {}
    for folder, text in runs.items():
        key = Path(folder).resolve()
        if key not in folders:
            raise ReportError(f"{folder}: a run is named for a folder that is not in the report")
        texts[key] = words(Source(Path(folder), "run"), text, "the run's text")
    skipped = set()
    for folder in no_benchmark:
        key = Path(folder).resolve()
        if key not in folders:
            raise ReportError(f"{folder}: the benchmark is left out for a folder that is not in the report")
        skipped.add(key)
    for key, folder in folders.items():
        if key not in texts:
            raise ReportError(f"{folder}: no run is named for the folder")

    corners = [read_corner(folder, texts[key], key not in skipped) for key, folder in folders.items()]
    seen = set()
    for data in corners:
        if (data.kit.name, data.corner.name) in seen:
            raise ReportError(f"{data.folder}: a second folder for {data.kit.name} {data.corner.name}")
        seen.add((data.kit.name, data.corner.name))
    corners.sort(key=lambda data: (KITS.index(data.kit.name), data.corner.vdd, data.corner.name))

    lines = ["# Noise margins", "", INTRODUCTION, ""]
    for name in KITS:
        group = [data for data in corners if data.kit.name == name]
        if not group:
            continue
        lines += [f"## {name}", ""]
        for data in group:
            lines += corner_section(data)
        lines += benchmark_section(group[0].kit, group)
        lines += loop_section(group)
        lines += figure_section(group, out)
    while lines[-1] == "":
        lines.pop()

    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise ReportError(f"{out}: cannot write the report ({error.strerror or error})") from None


# BUTTERFLY

def benchmark_curve(cell, pin):
    if cell.missing is not None:
        raise ReportError(f"{cell.path}: cell {cell.name}: no curves for the benchmark ({cell.missing})")
    records = [record for record in cell.summary["curves"] if record["pin"] == pin]
    if not records:
        raise ReportError(f"{cell.path}: cell {cell.name}: no transfer curve of pin {pin} for the benchmark")

    # margins.benchmark takes the first state of a pin, so the figure takes the same one.
    record = records[0]
    if "refused" in record:
        raise ReportError(f"{cell.path}: cell {cell.name}: the benchmark curve of pin {pin} was refused "
                          f"({record['refused']})")
    return cell.arrays[(record["pin"], record["output"], record["when"])]


def placed(first, second):
    """Lower-left corner and side of the largest square in each lobe of the butterfly of two
    falling curves, the second mirrored, found as curves.squares finds them."""
    def extended(x, y):
        span = x[-1] - x[0]
        return np.concatenate(([x[0] - span], x, [x[-1] + span])), np.concatenate(([y[0]], y, [y[-1]]))

    def rotated(x, y):
        u, v = (x - y) / SQRT2, (x + y) / SQRT2
        return (u, v) if u[0] < u[-1] else (u[::-1], v[::-1])

    curve = rotated(*extended(*first))
    x, y = extended(*second)
    mirror = rotated(y, x)
    low, high = max(curve[0][0], mirror[0][0]), min(curve[0][-1], mirror[0][-1])
    grid = np.union1d(curve[0], mirror[0])
    grid = grid[(grid >= low) & (grid <= high)]
    on_curve, on_mirror = np.interp(grid, *curve), np.interp(grid, *mirror)
    gap = on_curve - on_mirror

    touching = np.flatnonzero(gap)
    signs = np.sign(gap[touching])
    runs = np.split(touching, np.flatnonzero(signs[1:] != signs[:-1]) + 1)
    if len(runs) != 4:
        return None
    found = {}
    for lobe, run in zip(("high", "low"), runs[1:3]):
        index = run[np.argmax(np.abs(gap[run]))]
        ends = np.array([on_curve[index], on_mirror[index]])
        xs, ys = (grid[index] + ends) / SQRT2, (ends - grid[index]) / SQRT2
        found[lobe] = (float(xs.min()), float(ys.min()), float(abs(ends[0] - ends[1]) / SQRT2))
    return found


def butterfly(build, out):
    """PNG of the NAND2 curve and the mirrored NOR2 curve of the benchmark's least pairing."""
    folder, out = Path(build), Path(out)
    kit, corner = identify(folder)
    noise = noise_folder(folder, kit)
    bench = read_benchmark(folder, kit, corner)
    least = bench["least"]
    first = benchmark_curve(read_cell(noise, kit, corner, bench["nand2"]), least["nand"])
    second = benchmark_curve(read_cell(noise, kit, corner, bench["nor2"]), least["nor"])

    name = f"{kit.name} {corner.name}, NAND2 {least['nand']} with NOR2 {least['nor']}"
    try:
        lobes = curves.squares(first, second, "negative_unate")
    except curves.CurveError as error:
        raise ReportError(f"{name}: {error}") from None
    if lobes is None:
        raise ReportError(f"{name}: the butterfly crosses once and has no square")
    stated = bench["sides"][(least["nand"], least["nor"])]
    for lobe in curves.LOBES:
        if abs(lobes[lobe] - stated[lobe]) > AGREEMENT:
            raise ReportError(f"{bench['path']}: {name}: the {lobe} lobe is {stated[lobe] * 1e3:.3f} mV there but "
                              f"{lobes[lobe] * 1e3:.3f} mV from the curves, so the benchmark is older than the curves")
    squares = placed(first, second)
    if squares is not None and any(abs(squares[lobe][2] - lobes[lobe]) > AGREEMENT for lobe in curves.LOBES):
        squares = None

    # matplotlib is only a test extra of the package, so it is imported here and the report runs without it.
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.patches import Rectangle

    figure = Figure(figsize=(4, 4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.plot(first[0], first[1], linewidth=1.2, label=f"{bench['nand2']} {least['nand']}")
    axes.plot(second[1], second[0], linewidth=1.2, label=f"{bench['nor2']} {least['nor']}, mirrored")
    for x, y, side in (squares or {}).values():
        axes.add_patch(Rectangle((x, y), side, side, fill=False, linestyle="--", linewidth=0.8, edgecolor="0.3"))
    axes.set_xlim(0, corner.vdd)
    axes.set_ylim(0, corner.vdd)
    axes.set_aspect("equal")
    axes.set_xlabel("NAND2 input, NOR2 output (V)", fontsize=8)
    axes.set_ylabel("NAND2 output, NOR2 input (V)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.set_title(f"{kit.name} {corner.name}\nhigh lobe {lobes['high'] * 1e3:.1f} mV, "
                   f"low lobe {lobes['low'] * 1e3:.1f} mV", fontsize=9)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), frameon=False)
    figure.tight_layout()
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(out, dpi=100)
    except OSError as error:
        raise ReportError(f"{out}: cannot write the figure ({error.strerror or error})") from None


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.exit(f"{self.prog}: {message}")


def run_texts(items):
    runs = {}
    for item in items:
        folder, equals, text = item.partition("=")
        if not equals or not folder or not text.strip():
            raise ReportError(f"--run takes FOLDER=TEXT, not {item!r}")
        if folder in runs:
            raise ReportError(f"--run names {folder} twice")
        runs[folder] = text.strip()
    return runs


def main(argv=None):
    parser = Parser(prog=PROGRAM)
    sub = parser.add_subparsers(dest="command", required=True)

    step = sub.add_parser("noise-report", help="Markdown tables of the noise figures of build folders")
    step.add_argument("--out", required=True, help="the Markdown file, normally doc/noise_margins.md")
    step.add_argument("--run", action="append", default=[], metavar="FOLDER=TEXT",
                      help="the run that made a folder, once for each folder")
    step.add_argument("--no-benchmark", action="append", default=[], metavar="FOLDER",
                      help="a folder whose benchmark is left out of the report")
    step.add_argument("builds", nargs="+", metavar="FOLDER", help="build/KIT/CORNER")

    step = sub.add_parser("butterfly", help="PNG of the benchmark's least NAND2/NOR2 pairing")
    step.add_argument("--build", required=True, metavar="FOLDER", help="build/KIT/CORNER")
    step.add_argument("--out", required=True, metavar="PNG")

    args = parser.parse_args(argv)
    try:
        if args.command == "noise-report":
            write_report(args.builds, args.out, run_texts(args.run), args.no_benchmark)
        else:
            butterfly(args.build, args.out)
    except ReportError as error:
        sys.exit(f"{PROGRAM} {args.command}: {' '.join(str(error).split())}")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
