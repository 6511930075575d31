import argparse
import hashlib
import json
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .. import liberty
from ..liberty import LibertyError
from ..timing.interp import bilinear

TABLES = ("noise_immunity_low", "noise_immunity_high")
VARIABLES = ("input_noise_width", "total_output_net_capacitance")
COMBINATIONAL = (None, "combinational", "combinational_rise", "combinational_fall")
LIMIT = 0.010  # V, table against direct height
EXCLUDED = (0.40, 0.60)  # fractions of an interval around its midpoint
EDGE = 0.10  # fraction of an interval kept clear of each grid line
IMMUNE = 2.0  # of VDD, the top of the bisection and the stored height of an immune point
VDD_SLACK = 1e-6  # V, a stored immune value may round above 2 VDD
FIXED = 0.30  # fraction of the fixed cell along both axes, off its grid lines and midpoints
CHAIN = ("ovm_chain_low_to_high", "ovm_chain_high_to_low")
WIDE_LIMIT = 0.005  # V, the widest row of a table against the DC chain value
SAMPLE_ATTRIBUTE = "ovm_noise_arcs"  # the arcs of a partial view, PIN:OUTPUT separated by spaces


class PlaybackError(Exception):
    pass


@dataclass(eq=False)
class Table:
    cell: str
    pin: str  # related_pin
    output: str
    when: str | None
    table: str
    widths: np.ndarray  # s
    loads: np.ndarray  # F
    values: np.ndarray  # V, rows per width, up to 2 VDD
    vdd: float  # V
    states: tuple[str, ...] = ()  # sibling whens of a default group
    view: str = ""
    chain: tuple | None = None  # V, the group's (ovm_chain_low_to_high, ovm_chain_high_to_low)

    @property
    def arc(self):
        return f"{self.pin} to {self.output}"

    @property
    def label(self):
        return f"{self.cell} {self.arc} when {self.when or '1'} {self.table}"


# READING

def _vdd(library, header, path):
    scale = header.voltage_unit.scale
    nominal = None if header.nom_voltage is None else header.nom_voltage * scale

    conditions = library.groups("operating_conditions")
    if header.default_operating_conditions is not None:
        conditions = [group for group in conditions if group.name == header.default_operating_conditions]
    condition = None
    if len(conditions) == 1 and conditions[0].attr("voltage") is not None:
        try:
            condition = conditions[0].attr("voltage").number() * scale
        except LibertyError as error:
            raise PlaybackError(f"{path}: operating_conditions voltage: {error}") from None

    if nominal is None and condition is None:
        raise PlaybackError(f"{path}: no nom_voltage and no operating_conditions voltage, so VDD is unknown")
    if nominal is not None and condition is not None and abs(nominal - condition) > VDD_SLACK:
        raise PlaybackError(f"{path}: nom_voltage {nominal:g} V differs from the operating_conditions "
                            f"voltage {condition:g} V")
    return nominal if nominal is not None else condition


def _numbers(group, name):
    found = group.complexes(name)
    if not found:
        return None
    return [number for value in found[0].values for number in value.floats()]


def _axis(table, index, where):
    # A template's indices are placeholders in our views, so a table must carry its own.
    numbers = _numbers(table, f"index_{index}")
    if numbers is None:
        raise PlaybackError(f"{where}: no index_{index}")
    axis = np.asarray(numbers, dtype=float)
    if axis.size < 2 or not np.isfinite(axis).all() or (np.diff(axis) <= 0).any():
        raise PlaybackError(f"{where}: index_{index} must hold two or more increasing numbers, "
                            f"not {numbers}")
    return axis


def _template_variables(table, library, where):
    templates = [group for group in library.groups("noise_lut_template") if group.name == table.name]
    if not templates:
        return
    variables = tuple(value.text if value else None for value in
                      (templates[0].attr("variable_1"), templates[0].attr("variable_2")))
    if variables != VARIABLES:
        raise PlaybackError(f"{where}: template {table.name} has variables {variables}, "
                            f"expected {VARIABLES}")


def _read_table(table, library, header, where):
    try:
        _template_variables(table, library, where)
        widths = _axis(table, 1, where)
        loads = _axis(table, 2, where)
        found = table.complexes("values")
        if not found:
            raise PlaybackError(f"{where}: no values")
        rows = [value.floats() for value in found[0].values]
    except LibertyError as error:
        raise PlaybackError(f"{where}: {error}") from None

    if len(rows) != widths.size or any(len(row) != loads.size for row in rows):
        shape = ", ".join(str(len(row)) for row in rows)
        raise PlaybackError(f"{where}: values hold {len(rows)} rows of {shape} numbers for {widths.size} "
                            f"widths and {loads.size} loads")
    values = np.asarray(rows, dtype=float)
    if not np.isfinite(values).all():
        raise PlaybackError(f"{where}: values hold a non-finite number")
    return (widths * header.time_unit.scale, loads * header.capacitive_load_unit.scale,
            values * header.voltage_unit.scale)


def read_tables(path):
    """Every noise immunity table of the noise view at `path`, one Table per timing
    group and table, with the sibling states of each default group."""
    try:
        library = liberty.read(path)
        header = liberty.facts(library, str(path))
    except LibertyError as error:
        raise PlaybackError(str(error)) from None
    vdd = _vdd(library, header, path)

    timings = [(cell, pin, timing) for cell in library.cells() for pin in cell.groups("pin")
               for timing in pin.groups("timing")]
    if not any(table.kind in TABLES for _, _, timing in timings for table in timing.groups()):
        raise PlaybackError(f"{path}: no noise_immunity_low or noise_immunity_high table")

    # A partial view (the CI sample) names the arcs that carry tables; every other arc must carry none.
    samples = {}
    for cell in library.cells():
        named = cell.attr(SAMPLE_ATTRIBUTE)
        if named is not None:
            samples[cell.name] = _sample_tables(named.text, f"{path}: {cell.name}")
    seen = defaultdict(set)

    tables = []
    for cell, pin, timing in timings:
        kind = timing.attr("timing_type")
        kind = None if kind is None else kind.text
        related = timing.attr("related_pin")
        when = timing.attr("when")
        when = None if when is None else when.text
        noise = {table.kind: table for table in timing.groups() if table.kind in TABLES}
        if kind not in COMBINATIONAL:
            # Enable and clocked arcs are not played back, so a noise table on one is refused
            # rather than passed over unchecked.
            if noise:
                raise PlaybackError(f"{path}: {cell.name} pin {pin.name}: {kind} timing group holds "
                                    f"{', '.join(noise)}, which playback cannot check")
            continue
        if related is None:
            raise PlaybackError(f"{path}: {cell.name} pin {pin.name}: timing group without related_pin")
        sample = samples.get(cell.name)
        for related_pin in related.text.split():
            if sample is not None:
                if f"{related_pin}:{pin.name}" not in sample:
                    if noise:
                        raise PlaybackError(f"{path}: {cell.name} {related_pin} to {pin.name} when {when or '1'}: "
                                            f"holds {', '.join(noise)} outside the view's arcs "
                                            f"{' '.join(sorted(sample))}")
                    continue
                seen[cell.name].add(f"{related_pin}:{pin.name}")
            kinds = TABLES if sample is None else sample[f"{related_pin}:{pin.name}"]
            extra = sorted(set(noise) - set(kinds))
            if extra:
                raise PlaybackError(f"{path}: {cell.name} {related_pin} to {pin.name} when {when or '1'}: holds "
                                    f"{', '.join(extra)}, which {SAMPLE_ATTRIBUTE} does not name")
            for name in kinds:
                where = f"{path}: {cell.name} {related_pin} to {pin.name} when {when or '1'} {name}"
                if name not in noise:
                    raise PlaybackError(f"{where}: combinational timing group has no {name}")
                widths, loads, values = _read_table(noise[name], library, header, where)
                outside = values[(values < 0) | (values > IMMUNE * vdd + VDD_SLACK)]
                if outside.size:
                    raise PlaybackError(f"{where}: value {outside[0]:g} V lies outside 0 to 2 VDD "
                                        f"({IMMUNE * vdd:g} V)")
                tables.append(Table(cell.name, related_pin, pin.name, when, name, widths, loads,
                                    values, vdd, view=str(path), chain=_chain(timing, header, where)))

    for cell, sample in samples.items():
        absent = sorted(set(sample) - seen[cell])
        if absent:
            raise PlaybackError(f"{path}: {cell}: arcs {' '.join(absent)} of {SAMPLE_ATTRIBUTE} have no "
                                f"combinational timing group")

    # states of each default group and one grid per pin, output and table
    for group in _groups(tables).values():
        whens = [table.when for table in group]
        repeated = {when for when in whens if whens.count(when) > 1}
        if repeated:
            raise PlaybackError(f"{path}: {group[0].cell} {group[0].arc} {group[0].table}: more than one "
                                f"timing group when {', '.join(when or '1' for when in repeated)}")
        first = group[0]
        for table in group[1:]:
            if not (np.array_equal(table.widths, first.widths) and np.array_equal(table.loads, first.loads)):
                raise PlaybackError(f"{path}: {table.label}: grid differs from that of when {first.when or '1'}")
        states = tuple(when for when in whens if when is not None)
        for table in group:
            if table.when is None:
                table.states = states
    return tables


def _sample_tables(text, where):
    """{PIN:OUTPUT: tables} of a partial view; an entry PIN:OUTPUT:TABLE names one table only."""
    found = defaultdict(list)
    for entry in text.split():
        parts = entry.split(":")
        if len(parts) == 2:
            found[entry] += list(TABLES)
        elif len(parts) == 3 and parts[2] in TABLES:
            found[f"{parts[0]}:{parts[1]}"].append(parts[2])
        else:
            raise PlaybackError(f"{where}: {SAMPLE_ATTRIBUTE} entry {entry!r} is neither PIN:OUTPUT nor "
                                f"PIN:OUTPUT:TABLE")
    for arc, kinds in found.items():
        if len(set(kinds)) != len(kinds):
            raise PlaybackError(f"{where}: {SAMPLE_ATTRIBUTE} names a table of {arc} twice")
    return {arc: tuple(kind for kind in TABLES if kind in kinds) for arc, kinds in found.items()}


def _chain(timing, header, where):
    found = [timing.attr(name) for name in CHAIN]
    if all(attr is None for attr in found):
        return None
    if any(attr is None for attr in found):
        raise PlaybackError(f"{where}: the timing group holds one of {', '.join(CHAIN)} without the other")
    try:
        return tuple(attr.number() * header.voltage_unit.scale for attr in found)
    except LibertyError as error:
        raise PlaybackError(f"{where}: {error}") from None


def _groups(tables):
    groups = defaultdict(list)
    for table in tables:
        groups[(table.view, table.cell, table.pin, table.output, table.table)].append(table)
    return groups


# LOOKUP AND POINTS

def raw_lookup(table, width, load):
    """The bilinear height in V of the stored table at a width in s and a load in F,
    before the cut at VDD."""
    return bilinear(table.widths, table.loads, table.values, width, load)


def lookup(table, width, load):
    """The table's height in V at a width in s and a load in F, cut at VDD. The
    interpolation runs on the stored heights, immune entries at 2 VDD included,
    and the cut follows it."""
    return min(raw_lookup(table, width, load), table.vdd)


def table_seed(table):
    """The seed of a table's points, the same for every state group of one pin and
    table, and the same from one run to the next."""
    text = "/".join((table.cell, table.pin, table.output, table.table))
    return int.from_bytes(hashlib.sha256(text.encode()).digest()[:8], "big")


def _fraction(random):
    # Refinement probed the midpoints, so the middle of an interval is left out. A point next to
    # a grid line would check little beyond the grid value, so the edges are left out as well.
    fraction = random.uniform(EDGE, EXCLUDED[0])
    return fraction if random.random() < 0.5 else 1.0 - fraction


def _inside(axis, interval, random):
    return float(axis[interval] + _fraction(random) * (axis[interval + 1] - axis[interval]))


def pick_points(widths, loads, seed):
    """Three (width, load) points strictly inside grid intervals of both axes and
    away from their midpoints. The first lies in the last width interval, the
    second in the last load interval, each in another interval of the other axis
    where there is one, and the third where the draw puts it."""
    widths = np.asarray(widths, dtype=float)
    loads = np.asarray(loads, dtype=float)
    if widths.size < 2 or loads.size < 2:
        raise PlaybackError(f"playback needs two or more points on each axis, not {widths.size} widths "
                            f"and {loads.size} loads")
    random = np.random.default_rng(seed)
    last_width, last_load = widths.size - 2, loads.size - 2

    intervals = [(last_width, int(random.integers(max(last_load, 1)))),
                 (int(random.integers(max(last_width, 1))), last_load),
                 (int(random.integers(last_width + 1)), int(random.integers(last_load + 1)))]
    return [(_inside(widths, width, random), _inside(loads, load, random)) for width, load in intervals]


class FixedCell(NamedTuple):
    width: int  # index of the width interval
    load: int  # index of the load interval
    spread: float  # V, least spread between the states over the cell's four corners


def fixed_cell(states):
    """The grid cell of one pin, output and table that best tells its states apart:
    of the cells whose four corners lie below VDD in every state, the one where the
    least spread between the states (highest less lowest state value at a corner)
    over its four corners is largest, the first in width and then load order on a
    tie. None for fewer than two states or when no cell lies below VDD."""
    if len(states) < 2:
        return None
    values = np.stack([state.values for state in states])
    below = (values < states[0].vdd).all(axis=0)
    spread = values.max(axis=0) - values.min(axis=0)

    best = None
    for width in range(spread.shape[0] - 1):
        for load in range(spread.shape[1] - 1):
            corners = (slice(width, width + 2), slice(load, load + 2))
            if not below[corners].all():
                continue
            least = float(spread[corners].min())
            if best is None or least > best.spread:
                best = FixedCell(width, load, least)
    return best


def fixed_point(widths, loads, cell):
    """The (width, load) point FIXED of the way into `cell` along both axes."""
    return (float(widths[cell.width] + FIXED * (widths[cell.width + 1] - widths[cell.width])),
            float(loads[cell.load] + FIXED * (loads[cell.load + 1] - loads[cell.load])))


# COMPARISON

def _row(table, point, kind, raw, direct_raw, limit):
    width, load = point
    value = min(raw, table.vdd)
    direct = None if direct_raw is None else min(direct_raw, table.vdd)
    error = None if direct is None else value - direct
    return {"view": table.view, "cell": table.cell, "arc": table.arc, "when": table.when or "1",
            "table": table.table, "point": kind, "width": width, "load": load, "vdd": table.vdd,
            "table_value": value, "direct": direct, "table_raw": raw, "direct_raw": direct_raw,
            "error": error, "ok": error is not None and abs(error) <= limit}


def _heights(found, when, count):
    heights = list(found.get(when) or [])[:count]
    heights += [None] * (count - len(heights))
    return [None if height is None or not np.isfinite(height) else float(height) for height in heights]


def compare(tables, direct, limit=LIMIT, workers=1):
    """Rows of table against direct height at the points of every table, and the
    rows that fail. `direct(group, points)` gets the state groups of one pin,
    output and table (or the only group of a single-state pin) and returns
    {when: [height in V or None per point]}, an immune point at 2 VDD or any
    height at or above VDD. A default group of a multi-state pin takes the lowest
    direct height over its states. Both sides are cut at VDD before they compare.
    A pin with two or more states gets the point of its fixed_cell besides the
    seeded ones."""
    groups = list(_groups(tables).values())
    asked, kinds = [], []
    for group in groups:
        state_tables = [table for table in group if table.when is not None]
        points = pick_points(group[0].widths, group[0].loads, table_seed(group[0]))
        kinds.append(["seeded"] * len(points))
        cell = fixed_cell(state_tables)
        if cell is not None:
            points.append(fixed_point(group[0].widths, group[0].loads, cell))
            kinds[-1].append("fixed")
        asked.append((state_tables or group, points))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        answers = list(pool.map(lambda item: direct(*item), asked))

    rows = []
    for group, (simulated, points), found, point_kinds in zip(groups, asked, answers, kinds):
        heights = {table.when: _heights(found, table.when, len(points)) for table in simulated}

        for table in group:
            if table in simulated:
                values = heights[table.when]
            else:
                states = [heights.get(state, [None] * len(points)) for state in table.states]
                values = ([None if None in column else min(column) for column in zip(*states)]
                          if states else [None] * len(points))
            for point, kind, height in zip(points, point_kinds, values):
                rows.append(_row(table, point, kind, raw_lookup(table, *point), height, limit))
    return rows, [row for row in rows if not row["ok"]]


# WIDE END

def wide_end(tables, limit=WIDE_LIMIT):
    """Rows of the widest row of each table that carries its chain limits against the DC chain
    value: the low_to_high limit for noise_immunity_low and VDD less the high_to_low limit for
    noise_immunity_high. A default group carries no limits and is not compared."""
    rows = []
    for table in tables:
        if table.chain is None:
            continue
        low_to_high, high_to_low = table.chain
        dc = low_to_high if table.table == "noise_immunity_low" else table.vdd - high_to_low
        errors = table.values[-1] - dc
        worst = int(np.argmax(np.abs(errors)))
        rows.append({"view": table.view, "cell": table.cell, "arc": table.arc, "when": table.when or "1",
                     "table": table.table, "width": float(table.widths[-1]), "load": float(table.loads[worst]),
                     "dc": dc, "error": float(errors[worst]), "ok": abs(float(errors[worst])) <= limit})
    return rows


def wide_end_report(rows):
    return [f"{row['cell']} {row['arc']} when {row['when']} {row['table']}: wide end at "
            f"{row['width'] * 1e6:.4g} us, load {row['load'] * 1e15:.4g} fF, {row['error'] * 1e3:+.1f} mV from the "
            f"DC chain value {row['dc'] * 1e3:.1f} mV {'ok' if row['ok'] else 'MISS'}" for row in rows]


# REPORT

def _millivolts(value, raw=None):
    if value is None:
        return "missing"
    if raw is not None and raw > value:
        return f"{value * 1e3:.1f} mV (cut from {raw * 1e3:.1f} mV)"
    return f"{value * 1e3:.1f} mV"


def report(rows):
    """One line per point and a worst-error line per table."""
    lines, tables = [], defaultdict(list)
    for row in rows:
        label = f"{row['cell']} {row['arc']} when {row['when']} {row['table']}"
        tables[label].append(row)
        error = "missing" if row["error"] is None else f"{row['error'] * 1e3:+.1f} mV"
        lines.append(f"{label}: {row['point']} point, width {row['width'] * 1e6:.4g} us, "
                     f"load {row['load'] * 1e15:.4g} fF, "
                     f"table {_millivolts(row['table_value'], row['table_raw'])}, "
                     f"direct {_millivolts(row['direct'], row['direct_raw'])}, "
                     f"error {error} {'ok' if row['ok'] else 'MISS'}")

    for label, group in tables.items():
        errors = [abs(row["error"]) for row in group if row["error"] is not None]
        worst = f"{max(errors) * 1e3:.1f} mV" if errors else "none"
        missing = len(group) - len(errors)
        misses = sum(not row["ok"] for row in group)
        lines.append(f"{label}: worst error {worst} over {len(group)} points, {misses} miss"
                     + (f" ({missing} without a direct height)" if missing else ""))
    return lines


def main(argv, direct=None):
    """Play back the noise views and return the exit status, 1 on any miss or
    unreadable view. Without `direct`, the direct heights come from ngspice
    bisections of the kit's cells (ovmargin.noise.glitch.Playback)."""
    parser = argparse.ArgumentParser(prog="ovmargin playback")
    parser.add_argument("--view", nargs="+", action="extend", required=True, metavar="FILE")
    parser.add_argument("--json", metavar="OUT")
    parser.add_argument("--kit")
    parser.add_argument("--corner")
    parser.add_argument("--build", help="build/KIT/CORNER, which holds fo4.json")
    parser.add_argument("--kit-lib", help="the kit's extracted header and cell interfaces")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    if direct is None:
        absent = [option for option in ("kit", "corner", "build", "kit_lib") if getattr(args, option) is None]
        if absent:
            parser.error(f"the ngspice bisection needs {', '.join('--' + option.replace('_', '-') for option in absent)}")
        from .. import kits
        from .glitch import GlitchError, Playback
        try:
            direct = Playback(kits.load(args.kit), kits.parse_corner(args.corner), args.build, args.kit_lib,
                              args.workers)
        except (kits.KitError, GlitchError, LibertyError, OSError) as error:
            print(f"playback cannot run: {' '.join(str(error).split())}")
            return 1

    tables, unread = [], []
    for path in args.view:
        try:
            tables += read_tables(path)
        except PlaybackError as error:
            unread.append(f"cannot read {error}")
        except OSError as error:
            unread.append(f"cannot read {path}: {error.strerror or error}")
    rows, failures = compare(tables, direct, workers=getattr(direct, "workers", 1))
    ends = wide_end(tables)

    for line in report(rows) + wide_end_report(ends):
        print(line)
    if args.json:
        record = {"limit": LIMIT, "wide_limit": WIDE_LIMIT, "views": args.view, "unread": unread, "rows": rows,
                  "wide_end": ends}
        Path(args.json).write_text(json.dumps(record, indent=2) + "\n")

    # misses last
    points, missed = defaultdict(int), defaultdict(int)
    for row in rows:
        points[(row["cell"], row["arc"], row["when"], row["table"])] += 1
    for row in failures:
        missed[(row["cell"], row["arc"], row["when"], row["table"])] += 1
    for (cell, arc, when, table), count in missed.items():
        print(f"playback MISS: {cell} {arc} when {when} {table}, {count} of "
              f"{points[(cell, arc, when, table)]} points off by more than {LIMIT * 1e3:.0f} mV "
              f"or without a direct height")
    for row in ends:
        if not row["ok"]:
            print(f"playback MISS: {row['cell']} {row['arc']} when {row['when']} {row['table']}, the wide end lies "
                  f"{row['error'] * 1e3:+.1f} mV from the DC chain value, more than {WIDE_LIMIT * 1e3:.0f} mV")
    for line in unread:
        print(line)
    if missed or unread or not all(row["ok"] for row in ends):
        return 1
    print(f"playback: {len(rows)} points within {LIMIT * 1e3:.0f} mV")
    return 0
