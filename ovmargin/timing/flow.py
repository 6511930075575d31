import json
from pathlib import Path

from .. import kits, liberty
from ..liberty.merge import STANDS_FOR
from ..spice import deck as spice_deck
from ..spice.run import Runner
from . import fo4 as fo4_module
from . import tristate
from .characterise import CellTables, CharacteriseError, characterise
from .measure import Thresholds
from .view import cell_library, corner_header

STANDING_DEFAULTS = {default.name for default in STANDS_FOR}


class FlowError(Exception):
    pass


def extract(kit, out):
    """The kit's header and the cells that we characterise, from its shipped Liberty. With
    several files the first one's header stands, and the cells of later files are merged in."""
    libraries = [liberty.read(kits.expand(path)) for path in kit.liberty]
    parts, taken = [], set()
    for index, library in enumerate(libraries):
        names = {cell.name for cell in library.cells()}
        held = [name for name in kit.cells if name in names and name not in taken]
        taken.update(held)
        if held or not index:
            parts.append((library, held))
    missing = [name for name in kit.cells if name not in taken]
    if missing:
        raise FlowError(f"{', '.join(missing)} in none of {', '.join(kit.liberty)}")

    result = liberty.merge([single_source(library, held) for library, held in parts], list(kit.cells))

    # Each default of a later file's header that differs from the first one's is also kept on
    # the cell, for the header of the cell's own file. It cannot be read back from the pins that
    # the merge writes, because a kit pin may carry a limit of its own (sky130 outputs do).
    first = own_header_defaults(parts[0][0])
    declared = {complex_attr.values[0].text for complex_attr in result.complexes("define")}
    for library, held in parts[1:]:
        own = own_header_defaults(library)
        lacking = [name for name in first if name not in own]
        if lacking:
            raise FlowError(f"{library.name} sets no {', '.join(lacking)}, which {parts[0][0].name} sets")
        differing = {name: value for name, value in own.items()
                     if name not in first or not same_value(first[name], value)}
        for name, value in differing.items():
            if name not in declared:
                kind = "string" if value.quoted else "float"
                result.children.insert(cell_position(result), liberty.Complex(
                    "define", [liberty.Value(name), liberty.Value("cell"), liberty.Value(kind)]))
                declared.add(name)
        for cell in result.cells():
            if cell.name in held:
                cell.children[0:0] = [liberty.Attr(name, liberty.Value(value.text, value.quoted))
                                      for name, value in differing.items()]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(liberty.write(result))


def single_source(library, cells):
    part = liberty.header_only(library)
    part.children += [library.cell(name) for name in cells]
    return part


def cell_position(library):
    return next((index for index, child in enumerate(library.children)
                 if type(child) is liberty.Group and child.kind == "cell"), len(library.children))


def own_header_defaults(library):
    """The header defaults that a cell or its pins inherit and can carry themselves."""
    return {child.name: child.value for child in library.children
            if type(child) is liberty.Attr and child.name in STANDING_DEFAULTS}


def same_value(one, other):
    try:
        return one.number() == other.number()
    except liberty.LibertyError:
        return one.text == other.text


def kit_view(path):
    library = liberty.read(path)
    return library, liberty.facts(library, str(path))


def measure_fo4(kit, corner, build, runner):
    netlist = spice_deck.netlist_path(kit, build.parent)
    nominal = fo4_module.measure(runner, kit, kits.parse_corner(kit.nominal_corner), netlist)
    here = fo4_module.measure(runner, kit, corner, netlist)
    record = {"corner": corner.name, "nominal": nominal, "corner_fo4": here,
              "ratio": here["delay"] / nominal["delay"]}
    (build / "fo4.json").write_text(json.dumps(record, indent=2) + "\n")
    return record


def pin_grid(kit_cell, pin, output, facts, ratio, smallest_pin):
    """Index values in SI from the kit's own table for the arc; only the slew axis is scaled."""
    kit_pin = kit_cell.group("pin", output)
    for timing in kit_pin.groups("timing"):
        related = timing.attr("related_pin")
        if related is not None and related.text == pin:
            table = timing.groups("cell_rise") or timing.groups("cell_fall")
            if table:
                slews = table[0].complexes("index_1")[0].values[0].floats()
                loads = table[0].complexes("index_2")[0].values[0].floats()
                break
    else:
        raise FlowError(f"{kit_cell.name}: the kit has no table from {pin} to {output}")
    slews = [slew * facts.time_unit.scale * ratio for slew in slews]
    loads = [load * facts.capacitive_load_unit.scale for load in loads]
    if loads[0] > smallest_pin:
        loads.insert(0, smallest_pin)
    return slews, loads


def generator_line(kit, corner):
    return (f"Generated by ovmargin from ngspice runs (make KIT={kit.name} CORNER={corner.name} views); "
            "edit the flow, not this file")


def cell_header(kit, corner, kit_library, kit_cell, ratio):
    """The header of a cell's file, with the defaults of the cell's own kit file, and its
    default_max_transition scaled by the FO4 ratio."""
    carried = {child.name: child.value for child in kit_cell.children
               if type(child) is liberty.Attr and child.name in STANDING_DEFAULTS}
    default_slew = carried.pop("default_max_transition", None) or kit_library.attr("default_max_transition")
    if default_slew is None:
        raise FlowError(f"{kit_library.name}: no default_max_transition for {kit_cell.name}")
    header = corner_header(kit_library, f"{kit.name}_ovmargin_{corner.name}", corner,
                           default_slew.number() * ratio, generator_line(kit, corner), carried)

    # extract's declarations of the cell attributes above
    header.children = [child for child in header.children
                       if not (type(child) is liberty.Complex and child.name == "define"
                               and child.values[0].text in STANDING_DEFAULTS)]
    return header


def characterise_cell(kit, corner, cell_name, kit_path, build, workers=None):
    """Write build/cells/CELL.lib, or CELL.missing with the reason when a run or a measure fails."""
    build = Path(build)
    cells = build / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for stale in (cells / f"{cell_name}.lib", cells / f"{cell_name}.missing"):
        stale.unlink(missing_ok=True)

    kit_library, facts = kit_view(kit_path)
    thresholds = Thresholds.from_header(facts)
    fo4 = json.loads((build / "fo4.json").read_text())
    runner = Runner(build.parent, kit, workers)
    netlist = spice_deck.netlist_path(kit, build.parent)
    kit_cell = kit_library.cell(cell_name)

    inputs = [pin.name for pin in kit_cell.groups("pin") if pin.attr("direction").text == "input"]
    outputs = [pin for pin in kit_cell.groups("pin") if pin.attr("direction").text == "output"]
    three_state = [pin for pin in outputs if pin.attr("three_state") is not None]
    if not outputs or three_state and len(outputs) > 1:
        raise FlowError(f"{cell_name}: needs one or more outputs, and a three-state output must be the only one")

    summary = {"cell": cell_name, "corner": corner.name}
    result = CellTables(cell_name)
    output_capacitance, three_state_summary = {}, {}
    try:
        if three_state:
            try:
                driver = tristate.Driver.from_kit(kit_cell, inputs, three_state[0])
            except ValueError as error:
                raise FlowError(f"{cell_name}: {error}") from None
            grids = {pin: pin_grid(kit_cell, pin, driver.output, facts, fo4["ratio"],
                                   fo4["nominal"]["input_capacitance"]) for pin in inputs}
            result, three_state_summary, output_capacitance = tristate.characterise(
                runner, kit, corner, netlist, driver, grids, thresholds, fo4["corner_fo4"],
                fo4["nominal"]["input_capacitance"], facts.capacitive_load_unit.scale)
        else:
            for output in outputs:
                others = [pin.name for pin in outputs if pin is not output]
                grids = {pin: pin_grid(kit_cell, pin, output.name, facts, fo4["ratio"],
                                       fo4["nominal"]["input_capacitance"]) for pin in inputs}
                part = characterise(runner, kit, corner, netlist, cell_name, inputs, output.name,
                                    output.attr("function").text, grids, thresholds, fo4["corner_fo4"], others)
                result.pins += part.pins
    except CharacteriseError as error:
        (cells / f"{cell_name}.missing").write_text(f"{error}\n")
        print(f"left out: {error}")
        return None

    try:
        header = cell_header(kit, corner, kit_library, kit_cell, fo4["ratio"])
    except liberty.LibertyError as error:
        raise FlowError(f"{kit_path}: {error}") from None
    library = cell_library(header, kit_cell, result, facts.time_unit.scale, facts.capacitive_load_unit.scale,
                           output_capacitance)
    (cells / f"{cell_name}.lib").write_text(liberty.write(library))
    summary.update(runs=runner.runs, points=runner.points, cached=runner.cached,
                   pins={(arc.pin if len(outputs) == 1 else f"{arc.pin}-{arc.output}"):
                         {"grid": [len(arc.slews), len(arc.loads)], "refinements": arc.refinements,
                          "worst_midpoint_pct": round(arc.worst_midpoint_pct, 3)}
                         for arc in result.pins if arc.states[0].timing_type == "combinational"},
                   **three_state_summary)
    (cells / f"{cell_name}.json").write_text(json.dumps(summary, indent=2) + "\n")
    return result
