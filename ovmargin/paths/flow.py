import json
import tomllib
from dataclasses import asdict
from pathlib import Path

from .. import kits, liberty
from ..noise import playback
from ..spice.deck import netlist_path
from ..spice.run import Runner
from ..timing.measure import Thresholds
from . import coupled, export as path_export, timed
from .deck import read_written
from .export import PathError
from .mapping import MappingError, map_design

ROOT = Path(__file__).resolve().parents[2]
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def library_path(kit_name, corner_name, root=ROOT):
    return Path(root) / "lib" / kit_name / corner_name / f"{kit_name}_ovmargin_{corner_name}.lib"


def noise_path(kit_name, corner_name, cell, root=ROOT):
    return Path(root) / "lib" / kit_name / corner_name / "noise" / f"{cell}.lib"


# LIBRARY FACTS

def smallest_slew(library, header, where):
    """The least input_net_transition index of the library's delay and slew tables, in s. Side
    inputs and the launch input are driven at it, because OpenSTA keeps one worst slew per pin."""
    templates = {group.name: group for group in library.groups("lu_table_template")}
    least = None
    for cell in library.cells():
        for pin in cell.groups("pin"):
            for timing in pin.groups("timing"):
                for table in timing.groups():
                    if table.kind not in DELAY_TABLES:
                        continue
                    template = templates.get(table.name)
                    variable = template.attr("variable_1") if template is not None else None
                    if variable is None or variable.text != "input_net_transition":
                        raise PathError(f"{where}: {cell.name} {table.kind} template {table.name} does not index "
                                        f"input_net_transition first")
                    index = table.complexes("index_1")
                    if not index:
                        raise PathError(f"{where}: {cell.name} {table.kind} has no index_1")
                    value = min(number for item in index[0].values for number in item.floats())
                    least = value if least is None else min(least, value)
    if least is None:
        raise PathError(f"{where}: no delay table")
    return least * header.time_unit.scale


def pin_capacitance(library, header, cell_name, pin_name, where):
    try:
        cell = library.cell(cell_name)
    except (KeyError, liberty.LibertyError):
        raise PathError(f"{where}: no cell {cell_name}") from None
    pins = [pin for pin in cell.groups("pin") if pin.name == pin_name]
    value = pins[0].attr("capacitance") if pins else None
    if value is None:
        raise PathError(f"{where}: {cell_name} pin {pin_name} has no capacitance")
    return value.number() * header.capacitive_load_unit.scale


# PATH

class MappedPath:
    """A design mapped onto a written library, its worst path reported and written as SPICE."""

    def __init__(self, kit, corner, design, build, root=ROOT):
        self.kit, self.corner, self.design = kit, corner, Path(design)
        self.library = library_path(kit.name, corner.name, root)
        self.folder = Path(build) / "paths" / kit.name / corner.name / self.design.stem
        where = str(self.library)
        try:
            tree = liberty.read(self.library)
            self.header = liberty.facts(tree, where)
        except (OSError, liberty.LibertyError) as error:
            raise PathError(f"{where}: {error}") from None
        self.input_slew = smallest_slew(tree, self.header, where)
        self.load = pin_capacitance(tree, self.header, kit.inverter, kit.inverter_pins[0], where)
        self.netlist = netlist_path(kit, Path(build) / kit.name)
        try:
            self.mapped = map_design(kit, self.library, self.design, self.folder / "mapped.v")
        except MappingError as error:
            raise PathError(str(error)) from None
        self.export = path_export.export(kit, self.library, self.mapped.netlist, self.mapped.top, self.input_slew,
                                         self.load, self.folder / "sta", self.netlist)
        self.thresholds = Thresholds.from_header(self.header)

    def describe(self):
        return {"kit": self.kit.name, "corner": self.corner.name, "design": self.design.stem,
                "library": str(self.library.relative_to(ROOT)) if self.library.is_relative_to(ROOT) else str(self.library),
                "input_slew": self.input_slew, "load": self.load, "start": self.export.start,
                "end": self.export.end, "cells": self.mapped.cells}


def runner(kit, build, workers):
    return Runner(Path(build) / kit.name, kit, workers)


def run_timed(kit_name, corner_name, design, build, workers=None, root=ROOT):
    kit, corner = kits.load(kit_name), kits.parse_corner(corner_name)
    path = MappedPath(kit, corner, design, build, root)
    rows = timed.run(path.export, kit, corner, path.netlist, path.thresholds, path.load,
                     runner(kit, build, workers))
    record = dict(path.describe(), side_inputs=f"constant in the deck, {path.input_slew:.4g} s in OpenSTA",
                  edges=[asdict(row) | {"error": row.error} for row in rows])
    return rows, record


# COUPLED GLITCH

def read_cases(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PathError(f"{path}: {error}") from None
    entry = data.get("glitch")
    if not isinstance(entry, dict) or not entry.get("case"):
        raise PathError(f"{path}: no [glitch] table with [[glitch.case]] entries")
    cases = []
    for item in entry["case"]:
        try:
            low, high = (float(value) for value in item["coupling"])
            case = coupled.Case(str(item["name"]), int(item["stage"]), float(item["ramp"]), (low, high),
                                bool(item["gated"]))
        except (KeyError, TypeError, ValueError) as error:
            raise PathError(f"{path}: glitch case {item.get('name', '?')}: {error}") from None
        if not 0 < low < high or not case.ramp > 0:
            raise PathError(f"{path}: glitch case {case.name}: coupling {item['coupling']} or ramp {case.ramp} "
                            f"is not a positive bracket")
        cases.append(case)
    return entry, cases


def run_glitch(cases_path, build, workers=None, root=ROOT):
    entry, cases = read_cases(cases_path)
    kit, corner = kits.load(entry["kit"]), kits.parse_corner(entry["corner"])
    path = MappedPath(kit, corner, Path(root) / "designs" / f"{entry['design']}.v", build, root)
    written = read_written(path.export.decks["rise"])
    report = path.export.reports["rise"]
    end_high = report.end.edge == "fall"
    arrival = max(item.arrival for item in path.export.reports.values())

    results, decks, tables = [], [], []
    for case in cases:
        receiver = coupled.receiver(written, report, case.stage, corner.vdd)
        view = noise_path(kit.name, corner.name, receiver.cell, root)
        try:
            table = coupled.table_of(playback.read_tables(view), receiver)
        except playback.PlaybackError as error:
            raise PathError(f"{receiver.label}: {error}") from None
        results.append(coupled.Result(case, receiver, end_high, corner.vdd))
        tables.append(table)
        decks.append(coupled.render(kit, corner, path.netlist, written, path.export, path.load, case, receiver,
                                    table, end_high, arrival,
                                    f"{written.title}, launch held, coupled glitch {case.name} at {corner.name}"))

    outputs = runner(kit, build, workers).run_all(decks)
    for result, table, output in zip(results, tables, outputs):
        if isinstance(output, Exception):
            raise PathError(f"case {result.case.name}: {output}")
        coupled.read(output, result, table)
    misses = coupled.judge(results, kit.chain_stages)
    record = dict(path.describe(), cases=[case_record(result, table) for result, table in zip(results, tables)],
                  end_high=end_high, chain_stages=kit.chain_stages)
    return results, misses, record


def case_record(result, table):
    receiver = result.receiver

    def glitch(item):
        return asdict(item) | {"reaches": coupled.reaches(result, item),
                               "shape": {name: item.shape(name) for name, _ in coupled.LEVELS[1:]}}

    return {"name": result.case.name, "gated": result.case.gated, "ramp": result.case.ramp,
            "coupling": list(result.case.coupling), "net": receiver.net, "receiver": receiver.instance,
            "cell": receiver.cell, "pin": receiver.pin, "output": receiver.output, "table": receiver.table_name,
            "when": table.when, "load": receiver.load, "after": receiver.after, "flatness": result.flatness,
            "transients": result.transients,
            "searches": {search: [glitch(item) for item in pair] for search, pair in result.searches.items()}}


def write_record(record, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
