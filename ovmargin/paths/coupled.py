import math
import re
from dataclasses import dataclass, field

from ..noise import glitch as table_glitch
from ..noise import playback
from ..spice.deck import number
from . import deck as path_deck
from .export import PathError

OFFSET = 0.010           # V, the two glitches lie this far below and above the table's limit
FLAT = 0.005             # V, largest change of a gated case's table over a quarter of the width
QUARTER = 0.25
HEADROOM = 0.020         # V, a gated case's table value lies at least this far below VDD
WIDTH_RATIO = 3.0        # the gated cases' widths differ at least this much
STEPS = 12               # bisection steps on the coupling capacitor, in log scale
START = 0.1              # aggressor ramp start, of its ramp time
SETTLE_RAMPS = 2.0       # window after the ramp, in ramp times, plus two path arrivals
STEP_FRACTION = 0.01     # largest time step, of the ramp time
UNSET = -1.0
LEVELS = (("half", 0.5), ("two_thirds", 2 / 3), ("ninety", 0.9))
TRIANGLE = {"half": 1.0, "two_thirds": 2 / 3, "ninety": 0.2}   # time above each level, of the half-height width
SEARCHES = ("threshold", "below", "above")


@dataclass
class Case:
    """One coupled glitch on the net into gate `stage` of the path (1 is the first gate)."""
    name: str
    stage: int
    ramp: float              # s, the aggressor's 0 to 100% ramp
    coupling: tuple          # F, the bisection's bracket
    gated: bool


@dataclass
class Receiver:
    instance: str
    cell: str
    pin: str
    output: str
    net: str                 # deck node of the receiving pin
    sides: dict              # side pin: True for VDD
    quiet_high: bool
    load: float              # F, the receiver's output net, from OpenSTA's report
    after: int               # gates from the receiver's output to the endpoint

    @property
    def table_name(self):
        return "noise_immunity_high" if self.quiet_high else "noise_immunity_low"

    @property
    def label(self):
        return f"{self.instance}/{self.pin} ({self.cell})"


@dataclass
class Glitch:
    """One transient's measurement at the receiving pin and the endpoint."""
    coupling: float
    quiet: float
    height: float
    widths: dict             # level name: time above it, s
    extreme: float           # V, the endpoint's farthest excursion
    table: float             # V, the embedded table value at the half-height width

    @property
    def width(self):
        return self.widths["half"]

    def shape(self, level):
        """Time above a level against a triangle's of the same height and half-height width."""
        return self.widths[level] / (TRIANGLE[level] * self.width)


@dataclass
class Result:
    case: Case
    receiver: Receiver
    end_high: bool
    vdd: float
    searches: dict = field(default_factory=dict)   # search: (dies, propagates) or (under, over) Glitch pairs
    transients: int = 0
    flatness: float = None   # V, the table's largest change over a quarter of the width either side


# RECEIVER

_GATE = re.compile(r"^\*\s*Gate\s+(\S+)\s+(\S+)\s*->\s*(\S+)")


def receiver(written, report, stage, vdd):
    """The gate `stage` of the path: its cell, pins, side levels, the quiet level of its input net
    in a deck whose launch input is held at its first level, and its load."""
    gates = []
    for name, block in written.subckts:
        found = next((_GATE.match(line) for line in block if _GATE.match(line)), None)
        if found:
            gates.append((found, block))
    if not 1 <= stage <= len(gates):
        raise PathError(f"stage {stage} is not a gate of the path, which has {len(gates)}")
    match, block = gates[stage - 1]
    instance, pin, output = match.groups()
    cell = next(line.split()[-1] for line in block if line.lower().startswith("x"))
    sides = {}
    for line in block:
        words = line.split()
        if words and words[0].lower().startswith("v") and words[1].startswith(instance + "/"):
            side = words[1].split("/", 1)[1]
            sides[side] = float(words[3]) > vdd / 2
    stages = report.stages
    if stages[stage - 1].pin != f"{instance}/{output}":
        raise PathError(f"stage {stage} of the deck is {instance}/{output}, of the report {stages[stage - 1].pin}")
    driver = report.points[report.points.index(stages[stage - 1]) - 1]
    return Receiver(instance, cell, pin, output, path_deck.node(f"{instance}/{pin}"), sides,
                    quiet_high=driver.edge == "fall", load=stages[stage - 1].load, after=len(stages) - stage)


def _holds(when, sides):
    expression = re.sub(r"[A-Za-z_]\w*", lambda match: str(sides[match.group(0)]), when)
    expression = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    if not re.fullmatch(r"[\sA-Za-z()]*", expression) or set(re.findall(r"\w+", expression)) - {
            "True", "False", "not", "and", "or"}:
        raise PathError(f"cannot read when {when!r}")
    return eval(expression, {"__builtins__": {}})


def table_of(tables, receiver):
    """The receiver's noise table for its side state: the group whose when holds, or the only group."""
    found = [table for table in tables if table.cell == receiver.cell and table.pin == receiver.pin
             and table.output == receiver.output and table.table == receiver.table_name]
    if not found:
        raise PathError(f"the noise view has no {receiver.table_name} for {receiver.cell} {receiver.pin} to "
                        f"{receiver.output}")
    states = [table for table in found if table.when is not None]
    if not states:
        return found[0]
    try:
        held = [table for table in states if _holds(table.when, receiver.sides)]
    except KeyError as missing:
        raise PathError(f"{receiver.label}: side pin {missing} has no level in the deck") from None
    if len(held) != 1:
        raise PathError(f"{receiver.label}: {len(held)} side states hold for {receiver.sides}")
    return held[0]


def flatness(table, width, load):
    """The largest change of the table over a quarter of the width either side."""
    middle = playback.lookup(table, width, load)
    return max(abs(playback.lookup(table, width * (1 - QUARTER), load) - middle),
               abs(playback.lookup(table, width * (1 + QUARTER), load) - middle))


# DECK

def _table_lines(table, load, vdd):
    """ngspice lines that set `tv` to the table at the half-height width in `gw` and the fixed load:
    linear between grid widths and beyond the ends, as the bilinear lookup, then cut at VDD."""
    widths = [float(width) for width in table.widths]
    values = [playback.raw_lookup(table, width, load) for width in widths]
    lines = []
    for index in range(len(widths) - 1):
        slope = (values[index + 1] - values[index]) / (widths[index + 1] - widths[index])
        line = f"let tv = {values[index]!r} + (gw - {widths[index]!r}) * {slope!r}"
        lines += [line] if index == 0 else [f"if gw > {widths[index]!r}", f"  {line}", "end"]
    return lines + [f"if tv > {vdd!r}", f"  let tv = {vdd!r}", "end"]


def measure_lines(victim, rising):
    """After a transient: quiet level, height and the time above each level of the glitch at
    `victim`, as the vectors gq, gh and g_<level>. A failed crossing leaves UNSET."""
    peak = "vecmax" if rising else "vecmin"
    lead, trail = ("rise", "fall") if rising else ("fall", "rise")
    sign = "+" if rising else "-"
    lines = [f"let gq = v({victim})[0]", f"let gh = abs({peak}(v({victim})) - gq)"]
    for name, fraction in LEVELS:
        lines += [f"let lev = gq {sign} gh * {fraction!r}",
                  f"meas tran ga_{name} when v({victim})=$&lev {lead}=1",
                  f"meas tran gb_{name} when v({victim})=$&lev {trail}=1",
                  f"let g_{name} = gb_{name} - ga_{name}"]
    return lines


def measure_vectors():
    return ["gq", "gh", "lev"] + [f"g_{name}" for name, _ in LEVELS]


class Script:
    def __init__(self, receiver, table, end, end_high, vdd):
        self.receiver, self.table, self.end, self.end_high, self.vdd = receiver, table, end, end_high, vdd
        self.lines = []

    def emit(self, *lines):
        self.lines.extend(lines)

    def transient(self, search, step, stop):
        """One glitch at coupling c; sets f, whose sign decides the bisection."""
        rising = not self.receiver.quiet_high
        extreme = "vecmin" if self.end_high else "vecmax"
        compare = "<=" if self.end_high else ">="
        self.emit("alterparam cc=$&c", "reset", "let gq = -1", "let gh = -1",
                  *[f"let g_{name} = {UNSET!r}" for name, _ in LEVELS],
                  f"tran {number(step)} {number(stop)} 0 {number(step)}",
                  *measure_lines(self.receiver.net, rising),
                  f"let ext = {extreme}(v({self.end}))",
                  "let gw = g_half", *_table_lines(self.table, self.receiver.load, self.vdd),
                  "let prop = 0", f"if ext {compare} {table_glitch.band(self.end_high, self.vdd)!r}", "  let prop = 1",
                  "end")
        if search == "threshold":
            self.emit("let f = prop - 0.5")
        else:
            # A glitch whose trailing edge stays past half height to the window's end is wider than
            # any that the bracket's ends measured, so it counts as over its target.
            offset = -OFFSET if search == "below" else OFFSET
            self.emit(f"let f = gh - (tv + {offset!r})", "if g_half < 0", "  let f = 1", "end")
        self.emit(f"echo STEP {search} $&c $&gq $&gh " + " ".join(f"$&g_{name}" for name, _ in LEVELS)
                  + " $&ext $&tv $&prop", "destroy all")

    def search(self, search, bracket, step, stop):
        low, high = bracket
        self.emit(f"* {search.upper()}", f"let lo = {low!r}", f"let hi = {high!r}", "let flag = 0", "let c = lo")
        self.transient(search, step, stop)
        self.emit("if f >= 0", "  let flag = 1", "end", "let c = hi")
        self.transient(search, step, stop)
        self.emit("if f < 0", "  let flag = flag + 2", "end",
                  "if flag = 0", f"  repeat {STEPS}", "    let c = sqrt(lo * hi)")
        self.transient(search, step, stop)
        self.emit("    if f >= 0", "      let hi = c", "    else", "      let lo = c", "    end", "  end", "end",
                  f"echo ENDS {search} $&lo $&hi $&flag")

    def text(self, case, step, stop):
        self.lines = []
        for search in SEARCHES:
            self.search(search, case.coupling, step, stop)
        names = ["lo", "hi", "flag", "c", "f", "ext", "prop", "tv", "gw"] + measure_vectors()
        return "\n".join([f"let {name} = 0" for name in names] + self.lines)


def window(case, arrival):
    start = START * case.ramp
    return STEP_FRACTION * case.ramp, start + case.ramp * (1 + SETTLE_RAMPS) + 2 * arrival


def render(kit, corner, netlist, written, export, load, case, receiver, table, end_high, arrival, title):
    vdd = corner.vdd
    rising = not receiver.quiet_high
    first, _ = path_deck.source_levels(written)
    step, stop = window(case, arrival)
    start = START * case.ramp
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    source_node = path_deck.node(written.source[0].split()[1])
    aggressor = [f"vaggressor aggressor 0 pwl(0 {low!r} {start!r} {low!r} {start + case.ramp!r} {high!r})",
                 f"ccouple aggressor {receiver.net} {{cc}}"]
    script = Script(receiver, table, path_deck.node(export.end), end_high, vdd)
    return "\n".join([
        path_deck.header(kit, corner, netlist, title),
        f".param cc={case.coupling[0]!r}",
        path_deck.body(written, export.outputs, load, source=[f"vlaunch {source_node} 0 {first!r}"],
                       extra=["", "* AGGRESSOR"] + aggressor),
        "", ".control", script.text(case, step, stop), ".endc", ".end"])


# READING

def steps(output):
    """{search: [Glitch, ...]} and {search: (lo, hi, flag)} from a deck's output."""
    found, ends = {}, {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["STEP"]:
            try:
                values = [float(word) for word in words[2:]]
            except ValueError:
                raise PathError(f"unparsed line {line.strip()!r}") from None
            if len(values) != 4 + len(LEVELS) + 2:
                raise PathError(f"unparsed line {line.strip()!r}")
            coupling, quiet, height, *rest = values
            widths = dict(zip((name for name, _ in LEVELS), rest[:len(LEVELS)]))
            extreme, table = rest[len(LEVELS):len(LEVELS) + 2]
            found.setdefault(words[1], []).append(Glitch(coupling, quiet, height, widths, extreme, table))
        elif words[:1] == ["ENDS"]:
            try:
                ends[words[1]] = tuple(float(word) for word in words[2:5])
            except (ValueError, IndexError):
                raise PathError(f"unparsed line {line.strip()!r}") from None
    return found, ends


def _at(glitches, coupling):
    for glitch in glitches:
        if math.isclose(glitch.coupling, coupling, rel_tol=1e-5):
            return glitch
    raise PathError(f"no transient at coupling {coupling:.6g} F")


def check_glitch(glitch, where):
    if glitch.height < 0 or any(not width > 0 for width in glitch.widths.values()):
        raise PathError(f"{where}: no glitch measured at coupling {glitch.coupling:.4g} F "
                        f"(height {glitch.height:.4g} V, widths {glitch.widths})")


def read(output, result, table):
    """The two ends of each search, checked again in Python against the noise view's lookup and
    the propagation rule of the glitch tables."""
    found, ends = steps(output)
    receiver, vdd = result.receiver, result.vdd
    where = f"net {receiver.net} into {receiver.label}, case {result.case.name}"
    for search in SEARCHES:
        if search not in ends:
            raise PathError(f"{where}: the {search} search printed no ends")
        low, high, flag = ends[search]
        if flag:
            sides = {1: "low end", 2: "high end", 3: "low and high ends"}[int(flag)]
            raise PathError(f"{where}: the {search} bracket {result.case.coupling[0]:.4g} to "
                            f"{result.case.coupling[1]:.4g} F does not hold at its {sides}")
        under, over = _at(found[search], low), _at(found[search], high)
        for glitch in (under, over):
            check_glitch(glitch, where)
            expected = playback.lookup(table, glitch.width, receiver.load)
            if abs(expected - glitch.table) > 1e-6:
                raise PathError(f"{where}: the deck's table value {glitch.table:.6g} V differs from the lookup "
                                f"{expected:.6g} V at {glitch.width:.6g} s")
        result.searches[search] = (under, over)
    result.transients = sum(len(glitches) for glitches in found.values())
    result.flatness = flatness(table, result.searches["above"][1].width, receiver.load)
    return result


def reaches(result, glitch):
    return table_glitch.propagates(glitch.extreme, result.end_high, result.vdd)


# GATE

def judge(results, stages_needed):
    """Misses of the gated cases, each naming its net."""
    misses = []
    gated = [result for result in results if result.case.gated]
    for result in gated:
        receiver = result.receiver
        where = f"net {receiver.net} into {receiver.label} ({result.case.name})"
        if receiver.after < stages_needed:
            misses.append(f"{where}: the endpoint lies {receiver.after} gates after the receiver, fewer than "
                          f"{stages_needed}")
        below, above = result.searches["below"][0], result.searches["above"][1]
        if reaches(result, below):
            misses.append(f"{where}: the glitch {(below.height - below.table) * 1e3:+.1f} mV from the limit "
                          f"of {below.table * 1e3:.1f} mV reaches the endpoint")
        if not reaches(result, above):
            misses.append(f"{where}: the glitch {(above.height - above.table) * 1e3:+.1f} mV from the limit "
                          f"of {above.table * 1e3:.1f} mV dies before the endpoint")
        if result.flatness > FLAT:
            misses.append(f"{where}: the table changes by {result.flatness * 1e3:.1f} mV over a quarter of the "
                          f"width either side, more than {FLAT * 1e3:g} mV")
        for glitch in (below, above):
            if glitch.table > result.vdd - HEADROOM:
                misses.append(f"{where}: table value {glitch.table * 1e3:.1f} mV lies within "
                              f"{HEADROOM * 1e3:g} mV of VDD")
    widths = sorted(result.searches["above"][1].width for result in gated)
    if len(widths) < 2:
        misses.append(f"{len(widths)} gated glitch cases, fewer than two")
    elif widths[-1] < WIDTH_RATIO * widths[0]:
        misses.append(f"the gated glitches' widths {widths[0]:.4g} s and {widths[-1]:.4g} s differ by less "
                      f"than {WIDTH_RATIO:g} times")
    return misses
