import itertools
import math
import re
import sys
from dataclasses import dataclass, replace

import numpy as np

from ..spice import deck as spice_deck
from ..spice.deck import number
from ..spice.run import parse_points
from . import characterise as char
from .characterise import ArcTables, CellTables, CharacteriseError, Window, key
from .function import Arc, parse_function, three_state_pin
from .measure import SETTLED, PointResult
from .view import fmt

# Disable pull resistor in unit resistances (unit delay over the FO4 input capacitance). At 20
# the disabled ebufn_4's leakage at 0.4 V carries a tenth of the pull current; at 5 the enabled
# pMOS stack at 1.8 V still holds within 8% of VDD.
PULL_UNITS = 5
REFERENCE = 5e-15        # known capacitor beside the output in the capacitance deck
REFERENCE_TOL = 0.01     # its charge over swing must read within 1% of its value
HOLD_DELAYS = 20         # capacitance deck: hold after each ramp of the output, in unit delays
CHECK_TOL = 0.05         # disable entry against the hand calculation of its tail
START_SHARE = 0.5        # a driven start may sit off its rail by half the move that the disable delay waits for
LEAKAGE_STEPS = 240      # DC sweep of the disabled output from a tenth of VDD below ground to a tenth above VDD
TAIL_STEPS = 1000        # intervals of the tail integral

ENABLE_TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
DISABLE_TABLES = ["cell_rise", "cell_fall"]
KINDS = {"enable": ENABLE_TABLES, "disable": DISABLE_TABLES}
FIELDS = {"enable": ["d", "s", "q", "v_start", "v_end"], "disable": ["d", "q", "v_start", "v_edge"]}
CAPACITANCE_FIELDS = ["q_rise", "q_fall", "r_rise", "r_fall", "i_low", "i_high"]


@dataclass(frozen=True)
class Driver:
    """A three-state output, its function, and the pin that turns it off."""
    cell: str
    inputs: tuple
    output: str
    function: str
    enable: str
    off: bool

    @classmethod
    def from_kit(cls, kit_cell, inputs, output_pin):
        enable, off = three_state_pin(output_pin.attr("three_state").text, inputs)
        return cls(kit_cell.name, tuple(inputs), output_pin.name, output_pin.attr("function").text, enable, off)

    @property
    def data(self):
        return [pin for pin in self.inputs if pin != self.enable]

    def driving(self, value):
        """Data levels that drive the output to value, the first in counting order."""
        expr = parse_function(self.function)
        for bits in itertools.product((False, True), repeat=len(self.data)):
            state = dict(zip(self.data, bits))
            if expr.evaluate(state) == value:
                return state
        raise CharacteriseError(f"{self.cell}: no data input drives {self.output} {'high' if value else 'low'}")

    def enable_rises(self, kind):
        """Whether the enable pin rises in the deck of this kind."""
        return (kind == "enable") != self.off

    def arc(self, kind):
        sense = "positive_unate" if self.enable_rises(kind) else "negative_unate"
        return Arc(self.enable, self.output, (), "", sense, f"three_state_{kind}")

    def held_on(self, kit):
        """The kit with the enable pin wired to the rail that turns the output on, so that the
        data arcs run in the ordinary decks."""
        if self.off:
            return replace(kit, ground=kit.ground + (self.enable,))
        return replace(kit, power=kit.power + (self.enable,))


def level(value):
    return "{vdd}" if value else "0"


def side_lines(driver, state):
    return "\n".join(f"v{pin.lower()} side_{pin.lower()} 0 {level(state[pin])}" for pin in driver.data)


def nodes(driver):
    found = {driver.enable: "en", driver.output: "out"}
    found.update({pin: f"side_{pin.lower()}" for pin in driver.data})
    return found


def index_loads(index, capacitance, smallest_pin):
    """Index values of a three-state output that its decks can place: the output's own capacitance
    is already in the netlist, so the deck load is the index value less it. Values with no
    positive remainder are dropped, and one input pin beyond the output's capacitance starts
    the axis when the kit's first kept value lies above it."""
    kept = [value for value in index if value - capacitance > 0]
    if not kept or kept[0] - capacitance > smallest_pin:
        kept.insert(0, capacitance + smallest_pin)
    return kept


# DECK LINES

def crossing(thresholds, rises):
    """Delay level, then the slew thresholds in the order that the output meets them."""
    if rises:
        return thresholds.output_rise, thresholds.lower_rise, thresholds.upper_rise
    return thresholds.output_fall, thresholds.upper_fall, thresholds.lower_fall


def move(thresholds, rises):
    """Share of the swing by which a disabled output moves before its delay is taken: from its
    starting level to the slew threshold nearest its starting rail."""
    return thresholds.lower_rise if rises else 1 - thresholds.upper_fall


def trigger(thresholds, enable_rises, vdd):
    if enable_rises:
        return f"trig v(en) val={number(thresholds.input_rise * vdd)} rise=1"
    return f"trig v(en) val={number(thresholds.input_fall * vdd)} fall=1"


def ramp(thresholds, slew, rises):
    return thresholds.ramp_rise(slew) if rises else thresholds.ramp_fall(slew)


def point_lines(kind, point_id, slew, load, window, step, thresholds, vdd, enable_rises, output_rises, pull=None):
    """Control lines for one grid point of an enable or disable deck."""
    rise_time = ramp(thresholds, slew, enable_rises)

    # A disabled output floats from its initial condition and leaks away from it (at 0.4 V a 2 fF
    # load drifted by 0.12 to 0.21 V in a twentieth of the window), so it is enabled at once, and
    # the enable deck holds it against that leakage for the length of the ramp.
    start = 2 * step if kind == "enable" else window / 20
    stop = start + rise_time + window
    delay_level, first, last = crossing(thresholds, output_rises)
    edge = "rise" if output_rises else "fall"
    lines = [
        f"alterparam tr={number(rise_time)}",
        f"alterparam t1={number(start)}",
        f"alterparam cl={number(load)}",
    ]
    if kind == "disable":
        lines.append(f"alterparam rpull={number(pull)}")
    lines += ["reset", f"tran {number(step / 2)} {number(stop * 1.001)} 0 {number(step)}"]
    if kind == "enable":
        lines += [
            f"meas tran d {trigger(thresholds, enable_rises, vdd)} targ v(out) val={number(delay_level * vdd)} {edge}=1",
            f"meas tran s trig v(out) val={number(first * vdd)} {edge}=1 targ v(out) val={number(last * vdd)} {edge}=1",
        ]
    else:
        lines += [
            f"meas tran v_start find v(out) at={number(start)}",
            f"let target = v_start {'+' if output_rises else '-'} {number(move(thresholds, output_rises) * vdd)}",
            f"meas tran d {trigger(thresholds, enable_rises, vdd)} targ v(out) val=$&target {edge}=1",
            f"meas tran v_edge find v(out) at={number(start + rise_time)}",
        ]
    lines.append(f"meas tran q integ i(ven) from={number(start)} to={number(stop)}")
    if kind == "enable":
        lines += [
            f"meas tran v_start find v(out) at={number(start)}",
            f"meas tran v_end find v(out) at={number(stop)}",
        ]
    lines.append(f"echo POINT {point_id} " + " ".join(f"$&{field}" for field in FIELDS[kind]))
    return lines


def edge_deck(kind, kit, corner, netlist, driver, output_rises, points, thresholds, pull=None, hold=None):
    """One deck of an enable or disable edge; points are (id, slew, load, window, step) in SI units.

    An enable deck holds the data at the value being driven and starts the output at the other
    rail through the load's initial condition. hold is the disabled driver's leakage into the
    output at that rail, which a current source takes off again until the enable ramp ends. At
    0.4 V the leakage of a disabled ebufn_4 carries a 5.6 fF output through the first slew
    threshold within a slow enable ramp, so without it the transition tables measure the leakage
    and not the driver. The source is released as the ramp ends, because at 0.3 V its 2 pA held
    the enabled output 10 mV further off its rail, beyond the settle limit. It follows the enable
    pin over the last hundredth of VDD rather than time, because a corner of a time source is a
    breakpoint and moved the 1.8 V transition tables by up to 0.9%. A disable deck drives the
    output to its starting rail and pulls it towards the other one through a resistor."""
    if kind == "enable" and hold is None:
        raise ValueError("an enable deck needs the disabled driver's leakage at its starting rail")
    enable_rises = driver.enable_rises(kind)
    body = []
    for point_id, slew, load, window, step in points:
        body += point_lines(kind, point_id, slew, load, window, step, thresholds, corner.vdd,
                            enable_rises, output_rises, pull)
    edge = "rise" if output_rises else "fall"
    fields = dict(
        title=f"{driver.cell} {driver.enable} to {driver.output} three_state_{kind} {edge} at {corner.name}",
        off=level(driver.off), on=level(not driver.off),
        instance=spice_deck.instance(kit, netlist, driver.cell, nodes(driver)),
        points="\n".join(body),
        **spice_deck.header_fields(kit, corner, netlist),
    )
    if kind == "enable":
        return spice_deck.render("tristate_enable.sp", sides=side_lines(driver, driver.driving(output_rises)),
                                 start=number(0.0 if output_rises else corner.vdd), hold=number(hold), **fields)
    return spice_deck.render("tristate_disable.sp", sides=side_lines(driver, driver.driving(not output_rises)),
                             pull="vdd" if output_rises else "0", **fields)


@dataclass(frozen=True)
class Edge:
    delay: float
    slew: float          # NaN for a disable edge
    charge: float        # from the enable pin's source over the window
    start: float         # output level as the enable pin starts to move
    level: float         # output level as the enable pin ends its ramp; NaN for an enable edge


def read_edge(kind, values, vdd, output_rises, thresholds):
    """One POINT record in SI; None when a measure failed, "unsettled" when the output was not at
    its starting rail as the enable pin moved, or an enabled output did not reach the other rail.
    A disabled output starts on a divider of the driver and the pull resistor, so it may sit off
    its rail by START_SHARE of its move."""
    if values is None:
        return None
    first = 0.0 if output_rises else vdd
    if kind == "enable":
        if abs(values["v_start"] - first) > SETTLED * vdd or abs(values["v_end"] - (vdd - first)) > SETTLED * vdd:
            return "unsettled"
        return Edge(values["d"], values["s"] / thresholds.derate, abs(values["q"]), values["v_start"], math.nan)
    if abs(values["v_start"] - first) > START_SHARE * move(thresholds, output_rises) * vdd:
        return "unsettled"
    return Edge(values["d"], math.nan, abs(values["q"]), values["v_start"], values["v_edge"])


def failure_text(points):
    """points: [((slew, load), None or "unsettled")], counted by reason with the first point of each."""
    parts = []
    for reason, text in (("unsettled", f"were not within {100 * SETTLED:g}% of VDD of a rail where they "
                                       "had to be"), (None, "failed to measure")):
        found = [point for point, result in points if result == reason]
        if found:
            slew, load = found[0]
            parts.append(f"{len(found)} points {text} (first at slew {slew:.3g} s, load {load:.3g} F)")
    return " and ".join(parts)


# SOLVER

def as_point(edge):
    """An edge in the shape of an arc point, its delay in both delays and its slew in both slews.
    A disable edge has no slew and takes its delay there too."""
    slew = edge.delay if math.isnan(edge.slew) else edge.slew
    return PointResult(edge.delay, edge.delay, slew, slew, 0.0, 0.0)


def step_divisor(step, edge):
    return char.step_divisor(step, as_point(edge))


class EdgeSolver(char.PointSolver):
    """Grid points of the enable and disable edges of one three-state output; a request is
    (kind, output rises)."""

    result_type = Edge
    step_divisor = staticmethod(step_divisor)
    as_point = staticmethod(as_point)

    def __init__(self, runner, kit, corner, netlist, driver, thresholds, window, pull, capacitance, holds):
        super().__init__(runner, kit, corner, netlist, thresholds, window,
                         f"{driver.cell} {driver.output} three-state at {corner.name}")
        self.driver = driver
        self.pull = pull
        self.capacitance = capacitance
        self.holds = holds       # output rises -> leakage taken off the output of an enable deck

    def entry(self, kind, slew, load, widen, divisor=1):
        """Window and largest step; the disable window also holds twice the tail's time constant."""
        total = load + self.capacitance
        window = self.window(slew, total, widen)
        if kind == "disable":
            window += widen * 2 * self.pull * total
        return window, self.window.step(slew, total, widen) / divisor

    def timing(self, request, slew, load, widen, divisor):
        kind, _ = request
        return self.entry(kind, slew, load, widen, divisor)

    def where(self, request):
        kind, rises = request
        return f"{self.driver.cell} {self.driver.enable} three_state_{kind} {'rise' if rises else 'fall'}"

    def failure_text(self, points):
        return failure_text(points)

    def deck(self, request, entries):
        kind, rises = request
        return edge_deck(kind, self.kit, self.corner, self.netlist, self.driver, rises, entries, self.thresholds,
                         self.pull, self.holds[rises])

    def read(self, request, output, size):
        kind, rises = request
        points = parse_points(output, FIELDS[kind])
        return [read_edge(kind, points.get(f"p{number}"), self.corner.vdd, rises, self.thresholds)
                for number in range(size)]

    def value(self, kind, name, slew, load):
        found = self.results[(kind, "rise" in name)][key(slew, load)]
        return found.delay if name.startswith("cell_") else found.slew

    def table(self, kind, name, slews, loads):
        return np.array([[self.value(kind, name, slew, load) for load in loads] for slew in slews])


def probe_text(kind, miss, capacitance):
    """A probe miss with its index load, the deck load plus the output's own capacitance."""
    return (f"three_state_{kind} {miss.table} at slew {miss.slew:.4g} s, load {miss.load + capacitance:.4g} F: "
            f"direct {miss.direct:.4g} s, interpolated {miss.interpolated:.4g} s, off by {miss.error:.3g} s "
            f"({char.percent(miss.error, miss.direct)}) against a bound of {miss.bound:.3g} s")


def refine(solver, grids):
    """grids: {kind: (slews, deck loads)}; each kind's grid gains points until its midpoints hold.
    Returns {kind: (slews, loads, worst midpoint error in percent, refinements)}."""
    driver = solver.driver
    requests = {kind: [(kind, rises) for rises in (True, False)] for kind in grids}

    def tables(kind, slews, loads):
        for name in KINDS[kind]:
            yield ((kind, "rise" in name), name, solver.table(kind, name, slews, loads),
                   lambda slew, load, name=name: solver.value(kind, name, slew, load))

    def report(kind, slews, loads, found, worst):
        print(f"{driver.cell} three_state_{kind} at {solver.corner.name}, grid {len(slews)} by {len(loads)}: "
              f"{len(found)} probes off, worst {probe_text(kind, worst, solver.capacitance)}",
              file=sys.stderr, flush=True)

    def moved_text(kind, miss, value):
        shown = replace(miss, load=miss.load + solver.capacitance)
        return f"{driver.cell} {driver.enable} three_state_{kind}: {char.step_text(shown, value)}"

    return char.refine_grids(solver, driver.cell, grids, requests, tables, moved_text,
                             lambda kind, miss: probe_text(kind, miss, solver.capacitance), report)


# OUTPUT CAPACITANCE

@dataclass(frozen=True)
class OutputCapacitance:
    value: float                 # mean over data states and both edges, in farads
    states: dict                 # when string -> (rise, fall) in farads
    leakage: float               # largest leakage charge taken off over one hold, as a share of the swing's charge


def capacitance_deck(kit, corner, netlist, driver, unit):
    """The output driven by a ramp up and down with the driver off, once for every data state,
    beside a known capacitor driven by the same ramp. Returns the deck and the states in order."""
    rise_time, hold, step = unit, HOLD_DELAYS * unit, unit / 20
    states = [dict(zip(driver.data, bits)) for bits in itertools.product((False, True), repeat=len(driver.data))]
    body = []
    for position, state in enumerate(states):
        body += [f"alterparam l_{pin.lower()}={number(corner.vdd if state[pin] else 0.0)}" for pin in driver.data]
        body += [
            "reset",
            f"tran {number(step / 2)} {number(2 * rise_time + 2 * hold)} 0 {number(step)}",
            f"meas tran q_rise integ i(vout) from={number(rise_time)} to={number(rise_time + hold)}",
            f"meas tran q_fall integ i(vout) from={number(rise_time + hold)} to={number(rise_time + 2 * hold)}",
            f"meas tran r_rise integ i(vref) from={number(rise_time)} to={number(rise_time + hold)}",
            f"meas tran r_fall integ i(vref) from={number(rise_time + hold)} to={number(rise_time + 2 * hold)}",
            f"meas tran i_low find i(vout) at={number(rise_time)}",
            f"meas tran i_high find i(vout) at={number(rise_time + hold)}",
            f"echo POINT s{position} " + " ".join(f"$&{field}" for field in CAPACITANCE_FIELDS),
        ]
    deck = spice_deck.render(
        "tristate_capacitance.sp",
        title=f"{driver.cell} {driver.output} capacitance with the driver off at {corner.name}",
        ramp=number(rise_time), hold=number(hold),
        levels=" ".join(f"l_{pin.lower()}=0" for pin in driver.data),
        off=level(driver.off),
        sides="\n".join(f"v{pin.lower()} side_{pin.lower()} 0 {{l_{pin.lower()}}}" for pin in driver.data),
        instance=spice_deck.instance(kit, netlist, driver.cell, nodes(driver)),
        reference=number(REFERENCE),
        points="\n".join(body),
        **spice_deck.header_fields(kit, corner, netlist),
    )
    return deck, states


def read_capacitance(output, driver, states, vdd, hold):
    """Charge over swing of the output in every data state, or an error. The known capacitor
    beside it must read its own value, so that a wrong swing, unit or sign cannot pass.

    The disabled driver leaks; at 0.3 V on sky130 its charge over a hold is most of the swing's.
    Each edge's charge is therefore taken less the current at the end of its hold times the hold."""
    points = parse_points(output, CAPACITANCE_FIELDS)
    found, leakage = {}, 0.0
    for position, state in enumerate(states):
        when = "&".join(pin if state[pin] else "!" + pin for pin in driver.data)
        values = points.get(f"s{position}")
        if values is None:
            raise CharacteriseError(f"{driver.cell} {driver.output} capacitance when {when}: failed to measure")
        for edge in ("rise", "fall"):
            reference = abs(values[f"r_{edge}"]) / vdd
            if abs(reference - REFERENCE) > REFERENCE_TOL * REFERENCE:
                raise CharacteriseError(
                    f"{driver.cell} {driver.output} capacitance when {when}: the {REFERENCE * 1e15:g} fF "
                    f"reference reads {reference * 1e15:.4g} fF on the {edge}, more than "
                    f"{100 * REFERENCE_TOL:g}% off")
        rise = abs(values["q_rise"] - values["i_high"] * hold) / vdd
        fall = abs(values["q_fall"] - values["i_low"] * hold) / vdd
        found[when] = (rise, fall)
        swing = min(rise, fall) * vdd
        leakage = max(leakage, max(abs(values["i_low"]), abs(values["i_high"])) * hold / swing)
    value = float(np.mean([edge for pair in found.values() for edge in pair]))
    return OutputCapacitance(value, found, leakage)


def output_capacitance(runner, kit, corner, netlist, driver, unit):
    deck, states = capacitance_deck(kit, corner, netlist, driver, unit)
    output = runner.run_all([deck])[0]
    if isinstance(output, Exception):
        raise CharacteriseError(f"{driver.cell} {driver.output} capacitance: {output}")
    return read_capacitance(output, driver, states, corner.vdd, HOLD_DELAYS * unit)


# DISABLE CHECK

@dataclass(frozen=True)
class Leakage:
    """Current that the disabled driver puts into its output, over output voltage."""
    volts: np.ndarray
    amps: np.ndarray

    def at(self, volts):
        if not (self.volts[0] <= np.min(volts) and np.max(volts) <= self.volts[-1]):
            raise CharacteriseError(f"the tail from {np.min(volts):.4g} to {np.max(volts):.4g} V leaves the "
                                    f"leakage sweep ({self.volts[0]:.4g} to {self.volts[-1]:.4g} V)")
        return np.interp(volts, self.volts, self.amps)


def leakage_deck(kit, corner, netlist, driver, pull):
    """The output held by a swept DC source with the driver off, with the data of each disable
    edge, once alone and once beside the pull resistor to ground as a known current."""
    vdd = corner.vdd
    step = 1.2 * vdd / LEAKAGE_STEPS
    body = []
    for rises in (True, False):
        edge = "rise" if rises else "fall"
        state = driver.driving(not rises)
        body += [f"alterparam l_{pin.lower()}={number(vdd if state[pin] else 0.0)}" for pin in driver.data]
        for name, resistor in (("i", 1e30), ("r", pull)):
            body += [
                f"alterparam rref={number(resistor)}",
                "reset",
                f"dc vout {number(-0.1 * vdd)} {number(1.1 * vdd + step / 2)} {number(step)}",
            ]
            if name == "i":
                body.append(f"echo POINT v_{edge} $&v(out)")
            body.append(f"echo POINT {name}_{edge} $&i(vout)")
    return spice_deck.render(
        "tristate_leakage.sp",
        title=f"{driver.cell} {driver.output} leakage with the driver off at {corner.name}",
        levels=" ".join(f"l_{pin.lower()}=0" for pin in driver.data),
        off=level(driver.off),
        sides="\n".join(f"v{pin.lower()} side_{pin.lower()} 0 {{l_{pin.lower()}}}" for pin in driver.data),
        instance=spice_deck.instance(kit, netlist, driver.cell, nodes(driver)),
        points="\n".join(body),
        **spice_deck.header_fields(kit, corner, netlist),
    )


def read_vector(output, name):
    """All values of one POINT line, or None when it is missing, repeated or garbled."""
    found = re.findall(rf"^POINT {name} (.*)$", output, re.MULTILINE)
    if len(found) != 1:
        return None
    try:
        values = np.array([float(field) for field in found[0].split()])
    except ValueError:
        return None
    return values if values.size and np.isfinite(values).all() else None


def read_leakage(output, driver, vdd, pull):
    """{output rises: Leakage}, or an error. The pull resistor beside the output must draw its own
    current at every voltage, so that a wrong sign, unit or sweep cannot pass."""
    found = {}
    for rises in (True, False):
        edge = "rise" if rises else "fall"
        where = f"{driver.cell} {driver.output} leakage before the disable {edge}"
        volts, alone, beside = (read_vector(output, f"{name}_{edge}") for name in ("v", "i", "r"))
        if volts is None or alone is None or beside is None or not volts.size == alone.size == beside.size:
            raise CharacteriseError(f"{where}: failed to measure")
        if volts.size < 2 or (np.diff(volts) <= 0).any():
            raise CharacteriseError(f"{where}: the sweep is not increasing")
        drawn = alone - beside
        off = np.abs(drawn - volts / pull)
        worst = int(np.argmax(off))
        if off[worst] > REFERENCE_TOL * vdd / pull:
            raise CharacteriseError(f"{where}: the pull resistor draws {drawn[worst]:.4g} A at {volts[worst]:.4g} V, "
                                    f"not {volts[worst] / pull:.4g} A within {100 * REFERENCE_TOL:g}% of "
                                    f"{vdd / pull:.4g} A")
        found[rises] = Leakage(volts, alone)
    return found


def disabled_leakage(runner, kit, corner, netlist, driver, pull):
    output = runner.run_all([leakage_deck(kit, corner, netlist, driver, pull)])[0]
    if isinstance(output, Exception):
        raise CharacteriseError(f"{driver.cell} {driver.output} leakage: {output}")
    return read_leakage(output, driver, corner.vdd, pull)


def enable_holds(leakage, vdd):
    """{output rises: current} that holds the output of an enable deck at its starting rail. The
    enable edge that rises holds the data of the disable edge that falls, and the other way round."""
    return {rises: float(leakage[not rises].at(np.array([0.0 if rises else vdd]))[0]) for rises in (True, False)}


def tail_check(name, entry, start, level, load, capacitance, pull, thresholds, vdd, leakage):
    """A disable entry against the hand calculation of the output's tail through the pull resistor,
    from its level as the enable pin ends its ramp to its starting level moved by the slew
    threshold, with the driver taken as off from the enable pin's delay threshold. load is the
    deck's, capacitance the output's own, leakage the disabled driver's current into the output.
    Returns a record with the relative error.

    At 0.3 V on sky130 the disabled driver's leakage is of the order of the pull current, so the
    tail is integrated over the output voltage with both currents."""
    rises = name == "cell_rise"
    far = vdd if rises else 0.0
    target = start + move(thresholds, rises) * vdd * (1 if rises else -1)
    if not (far - level) / (far - target) > 1:
        raise CharacteriseError(f"{name}: the output is at {level:.4g} V as the enable pin ends its ramp, "
                                f"not on the driven side of {target:.4g} V")
    total = load + capacitance
    path = np.linspace(level, target, TAIL_STEPS + 1)
    current = (far - path) / pull + leakage.at(path)
    stalled = np.flatnonzero(current * (far - target) <= 0)
    if stalled.size:
        raise CharacteriseError(f"{name}: the disabled driver's leakage holds the output at {path[stalled[0]]:.4g} V "
                                f"against the pull resistor")
    hand = float(np.trapezoid(total / current, path))
    plain = pull * total * math.log((far - level) / (far - target))
    error = float(entry / hand - 1)
    return {"table": name, "entry_s": float(entry), "hand_s": hand, "hand_without_leakage_s": plain,
            "error_pct": round(100 * error, 3), "within": abs(error) <= CHECK_TOL}


# CELL

def characterise(runner, kit, corner, netlist, driver, grids, thresholds, fo4, smallest_pin, cap_unit):
    """Every arc into a three-state output. grids: {pin: (slews, index loads)} in SI from the kit's
    tables. Returns (CellTables, summary record, {output: written capacitance}) or raises."""
    window = Window(fo4, thresholds)
    pull = PULL_UNITS * window.unit / window.capacitance

    # Output capacitance and leakage with the driver off
    measured = output_capacitance(runner, kit, corner, netlist, driver, window.unit)
    written = float(fmt(measured.value / cap_unit)) * cap_unit
    leakage = disabled_leakage(runner, kit, corner, netlist, driver, pull)
    holds = enable_holds(leakage, corner.vdd)

    # Data arcs with the driver on
    data_grids = {}
    for pin in driver.data:
        slews, loads = grids[pin]
        data_grids[pin] = (slews, [value - written for value in index_loads(loads, written, smallest_pin)])
    result = char.characterise(runner, driver.held_on(kit), corner, netlist, driver.cell, driver.data,
                               driver.output, driver.function, data_grids, thresholds, fo4)
    for arc in result.pins:
        arc.loads = [load + written for load in arc.loads]

    # Enable and disable arcs
    slews, loads = grids[driver.enable]
    deck_loads = [value - written for value in index_loads(loads, written, smallest_pin)]
    solver = EdgeSolver(runner, kit, corner, netlist, driver, thresholds, window, pull, written, holds)
    grid = refine(solver, {kind: (slews, deck_loads) for kind in KINDS})

    first = {kind: solver.results[(kind, True)][key(grid[kind][0][0], grid[kind][1][0])] for kind in KINDS}
    rise = first["enable" if driver.enable_rises("enable") else "disable"].charge / corner.vdd
    fall = first["disable" if driver.enable_rises("enable") else "enable"].charge / corner.vdd
    summary = {}
    for kind in KINDS:
        kind_slews, kind_loads, worst, refinements = grid[kind]
        tables = {name: solver.table(kind, name, kind_slews, kind_loads) for name in KINDS[kind]}
        result.pins.append(ArcTables(driver.enable, driver.output, kind_slews, [load + written for load in kind_loads],
                                     [driver.arc(kind)], {0: tables}, rise, fall, worst, refinements))
        summary[f"three_state_{kind}"] = {"grid": [len(kind_slews), len(kind_loads)], "refinements": refinements,
                                          "worst_midpoint_pct": round(worst, 3)}

    # Disable check at the smallest slew and the heaviest load
    kind_slews, kind_loads = grid["disable"][:2]
    checks = []
    for name in DISABLE_TABLES:
        rises = name == "cell_rise"
        edge = solver.results[("disable", rises)][key(kind_slews[0], kind_loads[-1])]
        entry = solver.table("disable", name, kind_slews, kind_loads)[0][-1]
        try:
            checks.append(tail_check(name, entry, edge.start, edge.level, kind_loads[-1], written, pull, thresholds,
                                     corner.vdd, leakage[rises]))
        except CharacteriseError as error:
            raise CharacteriseError(f"{driver.cell} three_state_disable at slew {kind_slews[0]:.4g} s, load "
                                    f"{kind_loads[-1] + written:.4g} F: {error}") from None
    misses = [check for check in checks if not check["within"]]
    if misses:
        detail = "; ".join(f"{check['table']} {check['entry_s']:.4g} s against {check['hand_s']:.4g} s "
                           f"({check['error_pct']:+.1f}%)" for check in misses)
        raise CharacteriseError(f"{driver.cell} three_state_disable at slew {kind_slews[0]:.4g} s, load "
                                f"{kind_loads[-1] + written:.4g} F misses the tail through the pull resistor "
                                f"by more than {100 * CHECK_TOL:g}%: {detail}")

    summary.update(output_capacitance_F=written, output_capacitance_states_F=measured.states,
                   output_leakage_share=measured.leakage, pull_ohms=pull,
                   enable_hold_A={"rise": holds[True], "fall": holds[False]}, disable_check=checks)
    return result, summary, {driver.output: written}
