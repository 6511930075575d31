import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..spice import deck as spice_deck
from ..spice.deck import number
from ..spice.run import Runner, SpiceError, analyses
from ..timing.interp import bilinear, midpoints
from . import transfer

TABLES = ("noise_immunity_low", "noise_immunity_high")
RANGE = 2.0              # bisection range, in VDD; a point where this bump dies holds it
RESOLUTION = 1 / 2048    # final bracket width, in VDD
MOST_STEPS = 13          # bisection steps of one point, at most
MARGIN = 0.005           # a borrowed end of the bracket moves outward by this (R23)
WIDTH_STEPS = 10         # width bisection of the axis start, in log scale
START_SPAN = (0.1, 100.0)   # FO4 delays that bracket the narrowest width
WIDTH_RATIO = 2.0        # the height falls about 55 mV an e-fold of width near the narrow end
WIDTH_COUNT = 18         # 2**17, five decades and a little more
LOAD_COUNT = 7           # geometric, one inverter input to the template's largest load
NEAR = 0.005             # the wide end lies within this of the DC chain value
PROBE_TOLERANCE = 0.005  # midpoint rule, on heights cut at VDD
PROBE_ROUNDS = 6         # midpoint checks; up to five refinements between them
GRID_POINTS = 1000       # widths times loads of one table, at most
MOST_TRANSIENTS = 4000   # a table of one side state, at most (R27)
PROBE_DECK = 60          # probes per deck
SETTLE_FO4 = 10          # time after the bump, in FO4 delays times the load's share
STEP_FRACTION = 0.01     # largest time step, of the bump width
UNSET = -1.0             # extreme of a transient that printed none
MATCH = 1e-5             # printed heights and widths carry six digits
SLACK = 1 + 1e-6         # keeps a bracket of exactly the resolution from one more step


class GlitchError(Exception):
    pass


class TransientLimit(GlitchError):
    """A table passed MOST_TRANSIENTS."""


@dataclass(frozen=True)
class Table:
    """One noise table of one side state."""
    cell: str
    pin: str
    output: str
    when: str
    sides: tuple             # ((pin, True for VDD), ...)
    sense: str
    name: str

    @property
    def quiet_high(self):
        return self.name == "noise_immunity_high"

    def end_high(self, stages):
        """Quiet level of the chain's end."""
        output_high = self.quiet_high if self.sense == "positive_unate" else not self.quiet_high
        return output_high == (stages % 2 == 0)

    @property
    def arc(self):
        return f"{self.pin} to {self.output}"

    @property
    def label(self):
        return f"{self.cell} {self.arc} when {self.when or '1'} {self.name}"


def band(end_high, vdd):
    return transfer.far_rail(vdd if end_high else 0.0, vdd)


def propagates(extreme, end_high, vdd):
    """The rule shared by characterisation, playback and the DC chain limit: the chain's end
    comes within 10% of the swing of its far rail."""
    edge = band(end_high, vdd)
    return extreme <= edge if end_high else extreme >= edge


def cut(height, vdd):
    """A height as lookup, refinement and playback compare it: no bump from a rail is higher than VDD."""
    return min(height, vdd)


def bracket(tops, bottoms, vdd):
    """The bracket that a point borrows: the least top and the greatest bottom, each moved outward
    by MARGIN, within 0 to RANGE VDD. Items are heights in V."""
    hi = RANGE * vdd
    for top in tops:
        if top + MARGIN < hi:
            hi = top + MARGIN
    lo = 0.0
    for bottom in bottoms:
        if bottom - MARGIN > lo:
            lo = bottom - MARGIN
    return lo, hi


def resolution(vdd):
    return RESOLUTION * vdd * SLACK


# TASKS OF A DECK

@dataclass
class Bisect:
    """The height that just propagates at one width and load. tops and bottoms are heights known
    to propagate or to die, or names of earlier Bisects of the deck whose bracket ends they take;
    with neither the point is bisected over the whole range."""
    name: str
    width: float
    load: float
    tops: tuple = ()
    bottoms: tuple = ()
    stage: int = None        # width index, for the early stop of the width axis


@dataclass
class Check:
    """Whether the height, cut at VDD, lies within PROBE_TOLERANCE of value (cut already)."""
    name: str
    width: float
    load: float
    value: float


@dataclass
class Start:
    """The narrowest width at which a full-supply bump propagates into a load."""
    name: str
    load: float


@dataclass
class Job:
    table: Table
    tasks: list
    dc: float = None         # a stage whose every height lies within NEAR of it ends the deck


@dataclass
class Point:
    """A bisected point: value, final bracket, and whether the borrowed bracket failed."""
    value: float
    lo: float
    hi: float
    whole: bool = False


class Outcome(dict):
    """{task name: result} of one deck, and the transients it ran."""
    transients = 0


@dataclass
class Setting:
    kit: object
    corner: object
    netlist: object
    inputs: list
    outputs: list
    fo4: float
    inverter_capacitance: float
    stages: int
    capacitance_from: str = "not named"   # the run that measured inverter_capacitance

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def top(self):
        return RANGE * self.corner.vdd

    def window(self, width, load):
        return 2 * width + self.settle(load)

    def settle(self, load):
        return SETTLE_FO4 * self.fo4 * (1 + load / (4 * self.inverter_capacitance))

    @staticmethod
    def step(width):
        return STEP_FRACTION * width

    def extra(self, load):
        """The capacitor beyond the first inverter's input."""
        extra = load - self.inverter_capacitance
        if extra < -1e-6 * self.inverter_capacitance:
            raise GlitchError(f"load {load:.4g} F is below one inverter input ({self.inverter_capacitance:.4g} F)")
        return max(extra, 0.0)


# DECK

def node(prefix, pin):
    return f"{prefix}_{pin}".lower()


def vector(prefix, name):
    return f"{prefix}_{name}"


class Script:
    """The control block of one deck."""

    def __init__(self, setting, table):
        self.setting = setting
        self.table = table
        self.vdd = setting.vdd
        self.end = node("h", f"{table.output}_{setting.stages}")
        self.end_high = table.end_high(setting.stages)
        self.lines = []
        self.vectors = ["lo", "hi", "mid", "ext", "prop", "flag", "whole", "cand", "near", "width", "stop", "step"]

    def emit(self, *lines):
        self.lines.extend(lines)

    def transient(self, name, shown, step, stop, height=True):
        """One bump, of the height in vector `shown` unless height is False; sets prop."""
        function = "vecmin" if self.end_high else "vecmax"
        compare = "<=" if self.end_high else ">="
        self.emit(*([f"alterparam h=$&{shown}"] if height else []), "reset", "let ext = " + number(UNSET),
                  f"tran {step} {stop} 0 {step}",
                  f"let ext = {function}(v({self.end}))",
                  f"echo STEP {name} $&{shown} $&ext",
                  "let prop = 0",
                  f"if ext {compare} {band(self.end_high, self.vdd)!r}", "  let prop = 1", "end",
                  "destroy all")

    def widths(self, width, load):
        self.emit(f"alterparam w={width!r}", f"alterparam cl={self.setting.extra(load)!r}")

    def borrow(self, items, end, sign):
        """Moves the bracket's `end` to each borrowed height, outward by MARGIN, where it narrows."""
        compare = "<" if sign > 0 else ">"
        for item in items:
            source = vector(end, item) if isinstance(item, str) else repr(float(item))
            self.emit(f"let cand = {source} {'+' if sign > 0 else '-'} {MARGIN!r}",
                      f"if cand {compare} {end}", f"  let {end} = cand", "end")

    def bisect(self, task):
        setting = self.setting
        top = setting.top
        self.vectors += [vector(prefix, task.name) for prefix in ("lo", "hi", "val")]
        step, stop = number(setting.step(task.width)), number(setting.window(task.width, task.load))
        self.emit(f"* POINT {task.name}")
        self.widths(task.width, task.load)

        # borrowed bracket, both ends checked
        self.emit(f"let hi = {top!r}")
        self.borrow(task.tops, "hi", +1)
        self.emit("let lo = 0")
        self.borrow(task.bottoms, "lo", -1)
        self.emit("let flag = 0", "let whole = 0", "if lo >= hi", "  let whole = 1", "end",
                  "if whole = 0", "  let mid = lo")
        self.transient(task.name, "mid", step, stop)
        self.emit("  if prop = 1", "    if lo <= 0", "      let flag = 3", "    else", "      let whole = 1",
                  "    end", "  end", "end",
                  "if whole = 0", "  if flag = 0", "    let mid = hi")
        self.transient(task.name, "mid", step, stop)
        self.emit("    if prop = 0", f"      if hi >= {top * (1 - 1e-9)!r}", "        let flag = 2", "      else",
                  "        let whole = 1", "      end", "    end", "  end", "end")

        # whole range
        self.emit("if whole = 1", "  let lo = 0", f"  let hi = {top!r}", "  let mid = 0")
        self.transient(task.name, "mid", step, stop)
        self.emit("  if prop = 1", "    let flag = 3", "  else", "    let mid = hi")
        self.transient(task.name, "mid", step, stop)
        self.emit("    if prop = 0", "      let flag = 2", "    end", "  end", "end")

        # steps down to the resolution
        self.emit("if flag = 0", f"  repeat {MOST_STEPS}", f"    if hi - lo > {resolution(self.vdd)!r}",
                  "      let mid = (lo + hi) / 2")
        self.transient(task.name, "mid", step, stop)
        self.emit("      if prop = 1", "        let hi = mid", "      else", "        let lo = mid", "      end",
                  "    end", "  end", "end",
                  "if flag = 2", f"  let lo = {top!r}", f"  let hi = {top!r}", "end",
                  f"let {vector('lo', task.name)} = lo", f"let {vector('hi', task.name)} = hi",
                  f"let {vector('val', task.name)} = (lo + hi) / 2",
                  "if flag = 3", f"  let {vector('val', task.name)} = {UNSET!r}", "end",
                  f"echo POINT {task.name} $&lo $&hi $&flag $&whole")

    def check(self, task):
        setting = self.setting
        step, stop = number(setting.step(task.width)), number(setting.window(task.width, task.load))
        below, above = task.value - PROBE_TOLERANCE, task.value + PROBE_TOLERANCE
        self.emit(f"* CHECK {task.name}")
        self.widths(task.width, task.load)
        if below > 0:
            self.emit(f"let mid = {below!r}")
            self.transient(task.name, "mid", step, stop)
        if above < self.vdd:
            self.emit(f"let mid = {above!r}")
            self.transient(task.name, "mid", step, stop)

    def start(self, task):
        """Width bisection in log scale with a full-supply bump; the window follows the width."""
        setting = self.setting
        narrow, wide = (span * setting.fo4 for span in START_SPAN)
        settle = setting.settle(task.load)
        self.emit(f"* START {task.name}", f"alterparam cl={setting.extra(task.load)!r}", f"alterparam h={self.vdd!r}",
                  f"let lo = {narrow!r}", f"let hi = {wide!r}", f"let mid = {self.vdd!r}", "let flag = 0")

        def at(width):
            self.emit(f"let width = {width}", f"alterparam w=$&width", f"let step = width * {STEP_FRACTION!r}",
                      f"let stop = 2 * width + {settle!r}")
            self.transient(task.name, "width", "$&step", "$&stop", height=False)

        at("lo")
        self.emit("if prop = 1", "  let flag = 1", "end", "if flag = 0")
        at("hi")
        self.emit("  if prop = 0", "    let flag = 2", "  end", "end",
                  "if flag = 0", f"  repeat {WIDTH_STEPS}")
        at("sqrt(lo * hi)")
        self.emit("    if prop = 1", "      let hi = width", "    else", "      let lo = width", "    end", "  end",
                  "end", f"echo START {task.name} $&lo $&hi $&flag")

    def text(self, job):
        stages = {}
        for task in job.tasks:
            if isinstance(task, Bisect) and task.stage is not None:
                stages.setdefault(task.stage, []).append(task)
        last_of_stage = {tasks[-1].name: tasks for tasks in stages.values()}
        body = []
        for task in job.tasks:
            self.lines = []
            {Bisect: self.bisect, Check: self.check, Start: self.start}[type(task)](task)
            if job.dc is not None and task.name in last_of_stage:
                self.emit("let near = 1")
                for member in last_of_stage[task.name]:
                    self.emit(f"if abs({vector('val', member.name)} - {job.dc!r}) > {NEAR!r}", "  let near = 0", "end")
                self.emit("if near = 1", "  let stopped = 1", f"  echo STOPPED {task.name}", "end")
            body += ["if stopped = 0"] + ["  " + line for line in self.lines] + ["end", ""]
        head = [f"let {name} = 0" for name in dict.fromkeys(self.vectors)]
        return "\n".join(head + [""] + body)


def render(setting, job, title=None):
    table = job.table
    kit, vdd = setting.kit, setting.vdd
    sides = dict(table.sides)
    nodes = {pin: node("c", pin) for pin in setting.inputs + setting.outputs}
    side_lines = []
    for pin in setting.inputs:
        if pin == table.pin:
            continue
        if pin not in sides:
            raise GlitchError(f"{table.label}: side pin {pin} is unset")
        side_lines.append(f"v{nodes[pin]} {nodes[pin]} 0 {number(vdd if sides[pin] else 0.0)}")
    swept = nodes[table.pin]
    if table.quiet_high:
        bump = f"v{swept} {swept} 0 pwl(0 {{vdd}} {{w}} {{vdd-h}} {{2*w}} {{vdd}})"
    else:
        bump = f"v{swept} {swept} 0 pwl(0 0 {{w}} {{h}} {{2*w}} 0)"

    inverter_in, inverter_out = kit.inverter_pins
    chain, previous = [], nodes[table.output]
    for stage in range(1, setting.stages + 2):
        here = node("h", f"{table.output}_{stage}")
        chain.append(spice_deck.instance(kit, setting.netlist, kit.inverter, {inverter_in: previous, inverter_out: here},
                                         node("xh", stage)))
        previous = here

    script = Script(setting, table)
    tasks = script.text(job)
    first = next((task.width for task in job.tasks if hasattr(task, "width")), setting.fo4)
    return spice_deck.render(
        "glitch_height.sp", title=title or f"{table.label} glitch heights at {setting.corner.name}",
        width=number(first), sides="\n".join(side_lines), bump=bump,
        cell=spice_deck.instance(kit, setting.netlist, table.cell, nodes, "xc"), output=nodes[table.output],
        chain="\n".join(chain), tasks=tasks, inverter_capacitance=number(setting.inverter_capacitance),
        capacitance_from=setting.capacitance_from, **spice_deck.header_fields(kit, setting.corner, setting.netlist))




# READING A DECK'S OUTPUT

def printed(output):
    """{task name: [(kind, fields)]} from the STEP, POINT, START and STOPPED lines, in order."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] not in ("STEP", "POINT", "START", "STOPPED"):
            continue
        try:
            fields = [float(word) for word in words[2:]]
        except ValueError:
            raise GlitchError(f"unparsed line {line.strip()!r}") from None
        found.setdefault(words[1], []).append((words[0], fields))
    return found


def close(one, other):
    return abs(one - other) <= MATCH * max(abs(one), abs(other), 1e-30)


class Replay:
    """Each printed transient judged again by `propagates`, and each bracket followed, so that
    the deck's own decisions must agree with this code's rule."""

    def __init__(self, table, setting, lines, where):
        self.table = table
        self.vdd = setting.vdd
        self.top = setting.top
        self.end_high = table.end_high(setting.stages)
        self.lines = list(lines)
        self.where = where

    def fail(self, text):
        raise GlitchError(f"{self.table.label} {self.where}: {text}")

    def step(self, expected):
        if not self.lines or self.lines[0][0] != "STEP":
            self.fail(f"a transient at {expected:.6g} printed no STEP line")
        _, fields = self.lines.pop(0)
        if len(fields) != 2:
            self.fail("a STEP line holds the wrong count of values")
        value, extreme = fields
        if not close(value, expected):
            self.fail(f"the deck ran {value:.6g} where the bisection asks {expected:.6g}")
        if extreme == UNSET or not -0.5 * self.vdd < extreme < 1.5 * self.vdd:
            self.fail(f"the transient at {expected:.6g} printed no extreme of the chain's end ({extreme:.6g})")
        return propagates(extreme, self.end_high, self.vdd)

    def finish(self, kind):
        if not self.lines or self.lines[0][0] != kind:
            self.fail(f"the deck printed no {kind} line")
        _, fields = self.lines.pop(0)
        return fields

    def point(self, lo, hi, flag, whole):
        fields = self.finish("POINT")
        if len(fields) != 4 or not (close(fields[0], lo) or lo == 0) or not close(fields[1], hi) \
                or fields[2] != flag or fields[3] != whole:
            self.fail(f"the deck's bracket {fields} differs from the replayed {lo:.6g} to {hi:.6g}")
        return Point((lo + hi) / 2, lo, hi, bool(whole))

    def bisect(self, tops, bottoms):
        """The Point of a borrowed bracket; RANGE VDD where a bump of RANGE VDD dies."""
        top = self.top
        lo, hi = bracket(tops, bottoms, self.vdd)
        whole = lo >= hi
        if not whole:
            if self.step(lo):
                if lo <= 0:
                    self.fail("a bump of zero height propagates")
                whole = True
            elif not self.step(hi):
                if hi >= top * (1 - 1e-9):
                    return self.point(top, top, 2, 0)
                whole = True
        if whole:
            lo, hi = 0.0, top
            if self.step(0.0):
                self.fail(f"the whole range from 0 to {top * 1e3:.4g} mV does not bracket: a bump of zero height "
                          f"propagates")
            if not self.step(top):
                return self.point(top, top, 2, 1)
        for _ in range(MOST_STEPS):
            if hi - lo > resolution(self.vdd):
                mid = (lo + hi) / 2
                if self.step(mid):
                    hi = mid
                else:
                    lo = mid
        return self.point(lo, hi, 0, int(whole))

    def check(self, value):
        """True when the height, cut at VDD, lies within PROBE_TOLERANCE of value."""
        held = True
        if value - PROBE_TOLERANCE > 0 and self.step(value - PROBE_TOLERANCE):
            held = False
        if value + PROBE_TOLERANCE < self.vdd and not self.step(value + PROBE_TOLERANCE):
            held = False
        return held

    def start(self, narrow, wide):
        if self.step(narrow):
            self.fail(f"a full-supply bump of width {narrow:.4g} s propagates, at the narrow end of the search")
        if not self.step(wide):
            self.fail(f"a full-supply bump of width {wide:.4g} s dies, at the wide end of the search")
        lo, hi = narrow, wide
        for _ in range(WIDTH_STEPS):
            mid = math.sqrt(lo * hi)
            if self.step(mid):
                hi = mid
            else:
                lo = mid
        self.finish("START")
        return hi


def borrowed(results, items, end, task):
    heights = []
    for item in items:
        if isinstance(item, str):
            if item not in results:
                raise GlitchError(f"{describe(task)} borrows from {item}, which the deck has not bisected before it")
            heights.append(getattr(results[item], end))
        else:
            heights.append(float(item))
    return heights


def read(setting, job, output):
    """Outcome {task name: result}; a Bisect gives a Point, a Check True or False, a Start the
    width. Tasks after an early stop are missing from the result."""
    found = printed(output)
    unknown = set(found) - {task.name for task in job.tasks}
    if unknown:
        raise GlitchError(f"{job.table.label}: the deck printed lines of {', '.join(sorted(unknown))}, no task of it")
    results = Outcome()
    results.transients = sum(kind == "STEP" for lines in found.values() for kind, _ in lines)
    stopped = False
    for task in job.tasks:
        lines = found.get(task.name, [])
        if stopped:
            if lines:
                raise GlitchError(f"{job.table.label}: {task.name} ran after the deck's early stop")
            continue
        replay = Replay(job.table, setting, lines, describe(task))
        if isinstance(task, Bisect):
            results[task.name] = replay.bisect(borrowed(results, task.tops, "hi", task),
                                               borrowed(results, task.bottoms, "lo", task))
        elif isinstance(task, Check):
            results[task.name] = replay.check(task.value)
        else:
            narrow, wide = (span * setting.fo4 for span in START_SPAN)
            results[task.name] = replay.start(narrow, wide)
        if replay.lines and replay.lines[0][0] == "STOPPED":
            replay.lines.pop(0)
            stopped = True
        if replay.lines:
            raise GlitchError(f"{job.table.label} {describe(task)}: the deck printed more lines than the task asks")
    return results


def describe(task):
    if isinstance(task, Start):
        return f"narrowest width at load {task.load * 1e15:.4g} fF"
    return f"point at width {task.width:.4g} s, load {task.load * 1e15:.4g} fF"


def counted(job, output, outcome):
    """The transients that ngspice ran must be those that the deck printed."""
    ran = analyses(output)
    if ran != outcome.transients:
        raise GlitchError(f"{job.table.label}: ngspice ran {ran} transients and the deck printed {outcome.transients}")
    return outcome


class Decks:
    """Runs jobs as ngspice decks in the runner's pool."""

    def __init__(self, runner, setting):
        self.runner = runner
        self.setting = setting

    def run(self, jobs):
        decks = [render(self.setting, job) for job in jobs]
        outputs = self.runner.run_all(decks)
        results = []
        for job, output in zip(jobs, outputs):
            if isinstance(output, Exception):
                raise GlitchError(f"{job.table.label}: {output}")
            results.append(counted(job, output, read(self.setting, job, output)))
        return results


# GRID OF ONE PIN, OUTPUT AND TABLE, SHARED BY ITS SIDE STATES

def key(width, load):
    return (float(f"{width:.9e}"), float(f"{load:.9e}"))


@dataclass
class Grid:
    tables: list             # Table of each side state
    dc: dict                 # Table -> DC chain value of the wide end
    widths: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    points: dict = field(default_factory=dict)     # Table -> {key: Point}
    refinements: int = 0
    checks: dict = field(default_factory=dict)     # (Table, key, value) -> held
    probes: int = 0
    transients: dict = field(default_factory=dict)  # Table -> transients run for it

    def __post_init__(self):
        for table in self.tables:
            self.points.setdefault(table, {})
            self.transients.setdefault(table, 0)

    def array(self, table):
        known = self.points[table]
        return np.array([[known[key(width, load)].value for load in self.loads] for width in self.widths])

    def missing(self, table):
        return [(width, load) for width in self.widths for load in self.loads
                if key(width, load) not in self.points[table]]

    def fallbacks(self, table):
        return sum(point.whole for point in self.points[table].values())

    def run(self, decks, jobs, limited=True):
        """Outcomes of jobs, each deck's transients counted to its table; a table past
        MOST_TRANSIENTS leaves its arc out (R27)."""
        outcomes = decks.run(jobs)
        for job, outcome in zip(jobs, outcomes):
            self.transients[job.table] += outcome.transients
        for table in self.tables if limited else ():
            if self.transients[table] > MOST_TRANSIENTS:
                raise TransientLimit(f"{table.label}: {self.transients[table]} transients at {len(self.widths)} widths "
                                  f"and {len(self.loads)} loads after {self.refinements} refinements, past the "
                                  f"largest count of {MOST_TRANSIENTS} a table")
        return outcomes


def neighbours(grid, width, load):
    """Grid points that bound a point's height from above (narrower, heavier) and below (wider,
    lighter), as (width, load) pairs."""
    row, column = grid.widths.index(width), grid.loads.index(load)
    def at(offset_row, offset_column):
        here_row, here_column = row + offset_row, column + offset_column
        if 0 <= here_row < len(grid.widths) and 0 <= here_column < len(grid.loads):
            return [(grid.widths[here_row], grid.loads[here_column])]
        return []
    return at(-1, 0) + at(0, 1), at(1, 0) + at(0, -1)


def grid_tasks(grid, table, points, stages=False):
    """Bisections of points from the narrowest width to the widest and from the lightest load to
    the heaviest, each bracket borrowed from neighbours known already or bisected earlier in the
    same deck, and from the DC chain value below."""
    tasks, named = [], {}
    known = grid.points[table]
    for number, (width, load) in enumerate(sorted(points)):
        above, below = neighbours(grid, width, load)
        borrowed_ends = []
        for pairs, end in ((above, "hi"), (below, "lo")):
            items = []
            for pair in pairs:
                where = key(*pair)
                if where in named:
                    items.append(named[where])
                elif where in known:
                    items.append(getattr(known[where], end))
            borrowed_ends.append(items)
        tops, bottoms = borrowed_ends
        name = f"p{number}"
        tasks.append(Bisect(name, width, load, tuple(tops), tuple(bottoms + [grid.dc[table]]),
                            grid.widths.index(width) if stages else None))
        named[key(width, load)] = name
    return tasks


def store(grid, table, tasks, results):
    for task in tasks:
        if task.name in results:
            grid.points[table][key(task.width, task.load)] = results[task.name]


def first_near(grid, table, widths):
    """Index of the first width at which every load lies within NEAR of the DC value."""
    known = grid.points[table]
    for index, width in enumerate(widths):
        heights = [known.get(key(width, load)) for load in grid.loads]
        if None in heights:
            return None
        if all(abs(height.value - grid.dc[table]) <= NEAR for height in heights):
            return index
    return None


def widest_miss(grid, table, widths):
    known = grid.points[table]
    width = max(value for value in widths if all(key(value, load) in known for load in grid.loads))
    errors = [(abs(known[key(width, load)].value - grid.dc[table]), load) for load in grid.loads]
    error, load = max(errors)
    return (f"{table.label}: the width axis ends at {len(widths)} widths ({width:.4g} s) with the height at "
            f"{load * 1e15:.4g} fF still {error * 1e3:.1f} mV from the DC chain value "
            f"{grid.dc[table] * 1e3:.2f} mV, more than {NEAR * 1e3:g} mV")


def probe_points(widths, loads):
    edges = [(width, load, "width") for width in midpoints(widths) for load in loads]
    edges += [(width, load, "load") for width in widths for load in midpoints(loads)]
    centres = [(width, load, "both") for width in midpoints(widths) for load in midpoints(loads)]
    return edges + centres


def interval(axis, value):
    return int(np.searchsorted(axis, value)) - 1


def corners(widths, loads, values, width, load):
    """The grid values that bound a probe: two on an edge, four in a cell."""
    rows = [widths.index(width)] if width in widths else [interval(widths, width), interval(widths, width) + 1]
    columns = [loads.index(load)] if load in loads else [interval(loads, load), interval(loads, load) + 1]
    return [values[row][column] for row in rows for column in columns]


def splits(grid, failed):
    """Intervals to split from the probes that failed; edge midpoints name their own axis, and a
    centre splits both of its intervals only when neither is split already."""
    split_widths, split_loads = set(), set()
    for width, load, axis in failed:
        if axis == "width":
            split_widths.add(interval(grid.widths, width))
        elif axis == "load":
            split_loads.add(interval(grid.loads, load))
    for width, load, axis in failed:
        if axis == "both":
            across, along = interval(grid.widths, width), interval(grid.loads, load)
            if across not in split_widths and along not in split_loads:
                split_widths.add(across)
                split_loads.add(along)
    return split_widths, split_loads


def solve(decks, setting, grid):
    """Fill grid: the width axis, its bisected heights, and the midpoint refinement of both axes.
    Raises GlitchError with the reason when a point fails or the table stays off."""
    vdd = setting.vdd
    tables = grid.tables

    # Width axis start, the narrowest over the side states
    results = grid.run(decks, [Job(table, [Start("start", grid.loads[0])]) for table in tables])
    first = min(result["start"] for result in results)
    grid.widths = [first * WIDTH_RATIO ** index for index in range(WIDTH_COUNT)]

    # Grid, each deck ending at its own wide end
    jobs = []
    for table in tables:
        points = [(width, load) for width in grid.widths for load in grid.loads]
        jobs.append(Job(table, grid_tasks(grid, table, points, stages=True), dc=grid.dc[table]))
    for job, result in zip(jobs, grid.run(decks, jobs)):
        store(grid, job.table, job.tasks, result)
    ends = {}
    for table in tables:
        end = first_near(grid, table, grid.widths)
        if end is None:
            raise GlitchError(widest_miss(grid, table, grid.widths))
        ends[table] = end
    grid.widths = grid.widths[:max(ends.values()) + 1]
    fill(decks, grid)
    for table in tables:
        if first_near(grid, table, grid.widths) is None:
            raise GlitchError(widest_miss(grid, table, grid.widths))

    # Midpoint rule on both axes, on heights cut at VDD
    last = None              # the failed probes of the last round, with the grid they were judged on
    for round_number in range(PROBE_ROUNDS):
        try:
            failed = check_round(decks, grid, vdd)
            off = sum(len(found) for found in failed.values())
            print(f"{tables[0].cell} {tables[0].arc} {tables[0].name}: {len(grid.widths)} widths, "
                  f"{len(grid.loads)} loads, {off} midpoints off in round {round_number + 1}", flush=True)
            if not off:
                return grid
            last = Probed(failed, list(grid.widths), list(grid.loads),
                          {table: grid.array(table) for table in tables}, round_number + 1)
            if round_number == PROBE_ROUNDS - 1:
                raise GlitchError(last_round(decks, grid, last, vdd, f"after {PROBE_ROUNDS - 1} refinements"))
            split_widths, split_loads = splits(grid, [probe for found in failed.values() for probe in found])
            widths, loads = midpoints(grid.widths), midpoints(grid.loads)
            size = (len(grid.widths) + len(split_widths)) * (len(grid.loads) + len(split_loads))
            if size > GRID_POINTS:
                raise GlitchError(last_round(decks, grid, last, vdd, f"at {len(grid.widths)} widths and "
                                             f"{len(grid.loads)} loads, where refinement {grid.refinements + 1} "
                                             f"would take the grid to {size} points, past {GRID_POINTS}"))
            grid.widths = sorted(grid.widths + [widths[number] for number in split_widths])
            grid.loads = sorted(grid.loads + [loads[number] for number in split_loads])
            grid.refinements += 1
            fill(decks, grid)
        except TransientLimit as error:
            if last is None:
                raise
            raise GlitchError(f"{error}; " + last_round(decks, grid, last, vdd, f"in round {last.round}, on "
                                                        f"{len(last.widths)} widths and {len(last.loads)} loads")) \
                from None
    return grid


def fill(decks, grid):
    # one deck per load, so that a new load's column runs beside the others
    jobs = []
    for table in grid.tables:
        missing = grid.missing(table)
        for load in grid.loads:
            points = [point for point in missing if point[1] == load]
            if points:
                jobs.append(Job(table, grid_tasks(grid, table, points)))
    for job, result in zip(jobs, grid.run(decks, jobs)):
        store(grid, job.table, job.tasks, result)
    for table in grid.tables:
        if grid.missing(table):
            raise GlitchError(f"{table.label}: {len(grid.missing(table))} grid points were not bisected")


def check_round(decks, grid, vdd):
    """{Table: [(width, load, axis)]} of the probes whose height, cut at VDD, lies more than
    PROBE_TOLERANCE from the bilinear value of the table cut at VDD. A probe whose bounding grid
    values all lie at or above VDD is left alone, because the height rises with the load and falls
    with the width, so the whole interval lies above VDD."""
    failed = {table: [] for table in grid.tables}
    jobs, asked = [], []
    for table in grid.tables:
        values = grid.array(table)
        tasks, entries = [], []
        for number, (width, load, axis) in enumerate(probe_points(grid.widths, grid.loads)):
            if min(corners(grid.widths, grid.loads, values, width, load)) >= vdd:
                continue
            value = cut(bilinear(grid.widths, grid.loads, values, width, load), vdd)
            memo = (table, key(width, load), round(value, 9))
            if memo in grid.checks:
                if not grid.checks[memo]:
                    failed[table].append((width, load, axis))
                continue
            tasks.append(Check(f"q{number}", width, load, value))
            entries.append((memo, (width, load, axis)))
        for start in range(0, len(tasks), PROBE_DECK):
            jobs.append(Job(table, tasks[start:start + PROBE_DECK]))
            asked.append(entries[start:start + PROBE_DECK])
    for job, entries, result in zip(jobs, asked, grid.run(decks, jobs)):
        for task, (memo, probe) in zip(job.tasks, entries):
            grid.checks[memo] = result[task.name]
            grid.probes += 1
            if not result[task.name]:
                failed[job.table].append(probe)
    return failed


@dataclass
class Probed:
    failed: dict             # Table -> [(width, load, axis)] that failed
    widths: list
    loads: list
    values: dict             # Table -> heights on widths by loads
    round: int


def last_round(decks, grid, probed, vdd, where):
    """The reason for a table still off: the worst failed probe, bisected in full, against the grid
    it was judged on, both sides cut at VDD. These transients count to the table but pass no limit."""
    jobs = []
    for table, probes in probed.failed.items():
        if probes:
            tasks = [Bisect(f"m{number}", width, load) for number, (width, load, _) in enumerate(probes)]
            jobs.append(Job(table, tasks))
    worst = None
    for job, result in zip(jobs, grid.run(decks, jobs, limited=False)):
        for task in job.tasks:
            direct = cut(result[task.name].value, vdd)
            interpolated = cut(bilinear(probed.widths, probed.loads, probed.values[job.table], task.width,
                                        task.load), vdd)
            error = abs(interpolated - direct)
            if worst is None or error > worst[0]:
                worst = (error, job.table, task, direct, interpolated)
    error, table, task, direct, interpolated = worst
    return (f"{table.label}: midpoints still off {where}; the worst at width "
            f"{task.width:.4g} s, load {task.load * 1e15:.4g} fF: direct {direct * 1e3:.2f} mV, interpolated "
            f"{interpolated * 1e3:.2f} mV, both cut at VDD, off by {error * 1e3:.2f} mV against "
            f"{PROBE_TOLERANCE * 1e3:g} mV")


def direct_heights(decks, table, points):
    """Heights bisected over the whole range at points, with no borrowed end; RANGE VDD where immune."""
    tasks = [Bisect(f"d{number}", width, load) for number, (width, load) in enumerate(points)]
    result = decks.run([Job(table, tasks)])[0]
    return [result[task.name].value for task in tasks]


# ONE CELL

class SharedDecks(Decks):
    """Decks of several grids solved at once, in one pool of the runner's size."""

    def __init__(self, runner, setting, pool):
        super().__init__(runner, setting)
        self.pool = pool

    def run(self, jobs):
        decks = [render(self.setting, job) for job in jobs]
        futures = [self.pool.submit(self.runner.run, deck) for deck in decks]
        results = []
        for job, future in zip(jobs, futures):
            try:
                output = future.result()
            except SpiceError as error:
                raise GlitchError(f"{job.table.label}: {error}") from None
            results.append(counted(job, output, read(self.setting, job, output)))
        return results


def kit_loads(kit_cell, pin, output, cap_scale):
    """The load index of the kit's own table from pin to output, in farads."""
    kit_pin = kit_cell.group("pin", output)
    for timing in kit_pin.groups("timing"):
        related = timing.attr("related_pin")
        tables = timing.groups("cell_rise") or timing.groups("cell_fall")
        if related is not None and related.text == pin and tables:
            return [value * cap_scale for value in tables[0].complexes("index_2")[0].values[0].floats()]
    raise GlitchError(f"{kit_cell.name}: the kit has no table from {pin} to {output}")


def load_axis(kit_values, inverter_capacitance, count=LOAD_COUNT):
    """count loads spaced geometrically from one inverter input to the largest of the kit's index."""
    top = max(kit_values)
    if top <= 1.05 * inverter_capacitance:
        raise GlitchError(f"the kit's largest load {top:.4g} F is not above one inverter input "
                          f"({inverter_capacitance:.4g} F)")
    ratio = top / inverter_capacitance
    return [inverter_capacitance * ratio ** (index / (count - 1)) for index in range(count - 1)] + [top]


def dc_value(record, name, vdd):
    """The wide-bump height from the transfer step's chain limit."""
    if "chain" not in record:
        reason = record.get("chain_refused") or record.get("refused") or "no chain limit"
        raise GlitchError(f"no DC chain value ({reason})")
    if name == "noise_immunity_low":
        return record["chain"]["low_to_high"]
    return vdd - record["chain"]["high_to_low"]


def costs(grid):
    return ", ".join(f"{table.when or '1'} {grid.transients[table]} transients" for table in grid.tables)


def made_by(kit, corner):
    return f"Generated by ovmargin from ngspice runs (make KIT={kit.name} CORNER={corner.name} noise)"


def setting_of(kit, corner, build, inputs, outputs):
    fo4_path = Path(build) / "fo4.json"
    if not fo4_path.exists():
        raise GlitchError(f"{fo4_path} is missing; the deck's window and the inverter's input capacitance come from it")
    record = json.loads(fo4_path.read_text())
    fo4 = record["corner_fo4"]
    netlist = spice_deck.netlist_path(kit, Path(build).parent)
    return Setting(kit, corner, netlist, list(inputs), list(outputs), fo4["delay"], fo4["input_capacitance"],
                   kit.chain_stages, f"{fo4_path}, {record.get('generator', 'no generator line')}")


def measure_cell(kit, corner, cell_name, kit_path, build, arcs=None, workers=None, out=None):
    """Write build/noise/glitch/CELL.json (or out) with every table of the cell's arcs (or of the
    pin:output pairs in arcs); an arc whose table fails is left out with the reason."""
    from concurrent.futures import ThreadPoolExecutor
    from ..timing.flow import kit_view

    build = Path(build)
    out = Path(out) if out else build / "noise" / "glitch" / f"{cell_name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)

    kit_library, facts = kit_view(kit_path)
    kit_cell = kit_library.cell(cell_name)
    if kit_cell is None:
        raise GlitchError(f"{cell_name} is not in {kit_path}")
    inputs, outputs, sweeps, excluded = transfer.cell_sweeps(kit_cell)
    if excluded:
        raise GlitchError(f"{cell_name}: {', '.join(item['pin'] for item in excluded)} has no transfer curve, and its "
                          f"glitch table is not built")
    summary, _ = transfer.load_curves(build / "noise", cell_name)
    records = {(record["pin"], record["output"], record["when"]): record for record in summary["curves"]}
    setting = setting_of(kit, corner, build, inputs, outputs)
    runner = Runner(build.parent, kit, workers)

    by_arc = {}
    for sweep in sweeps:
        if arcs is None or f"{sweep.pin}:{sweep.output}" in arcs:
            by_arc.setdefault((sweep.pin, sweep.output), []).append(sweep)
    if arcs is not None and len(by_arc) != len(arcs):
        raise GlitchError(f"{cell_name}: arcs {arcs} name pins or outputs that the cell lacks")

    grids, left_out = [], []
    for (pin, output), states in by_arc.items():
        loads = load_axis(kit_loads(kit_cell, pin, output, facts.capacitive_load_unit.scale),
                          setting.inverter_capacitance)
        for name in TABLES:
            tables = [Table(cell_name, pin, output, sweep.when, tuple(sweep.state), sweep.sense, name)
                      for sweep in states]
            try:
                dc = {table: dc_value(records[(table.pin, table.output, table.when)], name, corner.vdd)
                      for table in tables}
            except (GlitchError, KeyError) as error:
                left_out.append({"pin": pin, "output": output, "table": name, "reason": f"{tables[0].label}: {error}"})
                continue
            grids.append(Grid(tables, dc, loads=list(loads)))

    def run(grid):
        label = f"{cell_name} {grid.tables[0].arc} {grid.tables[0].name}"
        try:
            solve(decks, setting, grid)
        except GlitchError as error:
            print(f"{label}: left out after {costs(grid)}: {error}", flush=True)
            return left_entry(grid, error)
        print(f"{label}: {len(grid.widths)} widths, {len(grid.loads)} loads, {grid.refinements} refinements, "
              f"{costs(grid)}", flush=True)
        return None

    with ThreadPoolExecutor(max_workers=runner.workers) as pool:
        decks = SharedDecks(runner, setting, pool)
        with ThreadPoolExecutor(max_workers=max(1, len(grids))) as groups:
            failures = list(groups.map(run, grids))
    left_out += [failure for failure in failures if failure]
    failed = {(item["pin"], item["output"], item["table"]) for item in left_out}

    result = {"generator": made_by(kit, corner), "kit": kit.name, "corner": corner.name, "vdd": corner.vdd,
              "range": setting.top, "cell": cell_name, "inverter": kit.inverter, "stages": setting.stages,
              "inverter_capacitance": setting.inverter_capacitance, "fo4": setting.fo4,
              "arcs": list(arcs) if arcs is not None else None, "groups": [], "left_out": left_out}
    for grid in grids:
        first = grid.tables[0]
        if (first.pin, first.output, first.name) in failed:
            continue
        result["groups"].append({
            "pin": first.pin, "output": first.output, "table": first.name, "widths": grid.widths,
            "loads": grid.loads, "refinements": grid.refinements, "probes": grid.probes,
            "states": [{"when": table.when, "sense": table.sense, "dc": grid.dc[table],
                        "values": grid.array(table).tolist(), "transients": grid.transients[table],
                        "fallbacks": grid.fallbacks(table)} for table in grid.tables]})
    out.write_text(json.dumps(result, indent=2, default=transfer.finite) + "\n")
    return result


def left_entry(grid, error):
    """The glitch file's record of a table left out: its reason and the transients it took, in all and
    per side state."""
    first = grid.tables[0]
    return {"pin": first.pin, "output": first.output, "table": first.name, "reason": str(error),
            "transients": sum(grid.transients.values()),
            "states": [{"when": table.when, "transients": grid.transients[table]} for table in grid.tables]}


# PLAYBACK'S DIRECT BISECTION

class Playback:
    """The `direct` of ovmargin playback: a full bisection by the characterisation's rule and chain
    at each point of a table's state groups, with no seed. A point that cannot be bisected gets no
    height, with its reason printed, and playback counts it as a miss."""

    def __init__(self, kit, corner, build, kit_path, workers=None):
        from ..timing.flow import kit_view
        self.kit, self.corner, self.build = kit, corner, Path(build)
        self.kit_library, _ = kit_view(kit_path)
        self.kit_path = kit_path
        self.runner = Runner(self.build.parent, kit, workers)
        self.cells = {}

    @property
    def workers(self):
        return self.runner.workers

    def cell(self, name):
        if name not in self.cells:
            kit_cell = self.kit_library.cell(name)
            if kit_cell is None:
                raise GlitchError(f"{name} is not in {self.kit_path}")
            inputs, outputs, sweeps, _ = transfer.cell_sweeps(kit_cell)
            self.cells[name] = (setting_of(self.kit, self.corner, self.build, inputs, outputs), sweeps)
        return self.cells[name]

    def states(self, group):
        """The glitch Table of each state group; a group without when stands for its pin's one state."""
        first = group[0]
        setting, sweeps = self.cell(first.cell)
        own = [sweep for sweep in sweeps if sweep.pin == first.pin and sweep.output == first.output]
        tables = []
        for member in group:
            if member.when is None:
                if len(own) != 1:
                    raise GlitchError(f"{first.cell} {first.pin} to {first.output}: a timing group without when "
                                      f"stands for one state, but the cell has {len(own)}")
                sweep = own[0]
            else:
                matched = [sweep for sweep in own if sweep.when == member.when]
                if len(matched) != 1:
                    raise GlitchError(f"{first.cell} {first.pin} to {first.output}: when {member.when} is no "
                                      f"side state of the transfer sweeps")
                sweep = matched[0]
            tables.append(Table(first.cell, first.pin, first.output, sweep.when, tuple(sweep.state), sweep.sense,
                                member.table))
        return setting, tables

    def __call__(self, group, points):
        try:
            setting, tables = self.states(group)
            found = {}
            for member, table in zip(group, tables):
                found[member.when] = direct_heights(Decks(self.runner, setting), table, points)
            return found
        except (GlitchError, SpiceError, transfer.TransferError) as error:
            print(f"playback: no direct height for {group[0].cell} {group[0].pin} to {group[0].output} "
                  f"{group[0].table}: {' '.join(str(error).split())}", flush=True)
            return {}
