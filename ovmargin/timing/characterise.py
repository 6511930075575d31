import sys
import threading
from dataclasses import dataclass, field

import numpy as np

from . import measure
from .function import arcs as function_arcs, parse_function, slowest
from .interp import bilinear, midpoints, refine_index, split_intervals

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
REL_TOL = 0.025          # half of signoff's 5% between grid points
ABS_TOL = 1e-12          # half of signoff's 2 ps, in seconds
PROBE_ROUNDS = 6         # midpoint checks; up to five refinements between them
WINDOW_TRIES = 3         # each retry widens the window four times
WINDOW_DELAYS = 20       # window in unit delays, t_u = FO4 delay / 5
CHUNK = 40               # points a deck, so that decks of one state share the pool
FINE_STEP = 4            # a probe that misses is run again with its time step divided by this
STEP_FLOOR = ABS_TOL / REL_TOL   # under this delay the bound is the absolute floor
STEP_DIVISORS = (4, 16, 64)      # finer steps for a point whose delay or slew is shorter than its step

# Near a delay that crosses zero at 0.3 V the decks of a round about double from one round to the
# next, so a solver stops at this count and its cell is left out with the worst probe so far.
# Cached decks count too, so a resumed build stops at the same place.
DECK_LIMIT = 800


class CharacteriseError(Exception):
    pass


class DeckLimit(CharacteriseError):
    pass


@dataclass
class ArcTables:
    """Tables of one pin in SI units, on one grid shared by its side states."""
    pin: str
    output: str
    slews: list
    loads: list
    states: list                     # Arc objects, in side-state order
    tables: dict                     # state index -> table name -> 2-D array
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    worst_midpoint_pct: float = 0.0
    refinements: int = 0

    def default(self, name):
        return slowest({index: self.tables[index][name] for index in range(len(self.states))})


@dataclass
class CellTables:
    cell: str
    pins: list = field(default_factory=list)   # ArcTables


def cell_arcs(function_text, inputs, output):
    expr = parse_function(function_text)
    found = function_arcs(expr, inputs, output)
    by_pin = {}
    for arc in found:
        by_pin.setdefault(arc.pin, []).append(arc)
    return by_pin


class Window:
    def __init__(self, fo4, thresholds):
        self.unit = fo4["delay"] / 5
        self.capacitance = fo4["input_capacitance"]
        self.thresholds = thresholds

    def __call__(self, slew, load, widen=1):
        ramp = max(self.thresholds.ramp_rise(slew), self.thresholds.ramp_fall(slew))
        return widen * (2 * ramp + WINDOW_DELAYS * self.unit * (1 + load / self.capacitance))

    def step(self, slew, load, widen=1):
        """Largest time step; a slow ramp into a light load still gets a sharp output edge."""
        return min(self(slew, load, widen) / 500, self.unit * (1 + load / self.capacitance) / 20)


def key(slew, load):
    return (float(f"{slew:.6e}"), float(f"{load:.6e}"))


def step_divisor(step, result):
    """1 while the point's shortest delay or slew, taken no shorter than STEP_FLOOR, is at least
    its largest time step, else the least of STEP_DIVISORS that brings the step within it, and at
    most the last.

    At 0.3 V a slow ramp into a light load gives delays far shorter than the unit delay that
    sets the step, and a step of several times the delay moves it by several percent."""
    shortest = max(min(abs(result.cell_rise), abs(result.cell_fall),
                       abs(result.rise_transition), abs(result.fall_transition)), STEP_FLOOR)
    if step <= shortest:
        return 1
    return next((divisor for divisor in STEP_DIVISORS if step / divisor <= shortest), STEP_DIVISORS[-1])


class PointSolver:
    """Window tries, the rerun of short delays at a finer step and the quarter-step rerun of probes.
    A request names one side state of one arc. A subclass builds and reads its decks (timing, deck,
    read) and names its requests and failures (where, failure_text)."""

    result_type = measure.PointResult
    step_divisor = staticmethod(step_divisor)

    def __init__(self, runner, kit, corner, netlist, thresholds, window, label):
        self.runner = runner
        self.kit = kit
        self.corner = corner
        self.netlist = netlist
        self.thresholds = thresholds
        self.window = window
        self.label = label           # progress lines
        self.results = {}            # place -> {key: result}
        self.widths = {}             # place -> {key: window widening it settled in}
        self.divisors = {}           # place -> {key: step divisor of its result}
        self.fine = {}               # place -> {key: result at a quarter of the step}
        self.planned = 0
        self.finished = 0
        self.lock = threading.Lock()

    def place(self, request):
        """Where a request's points are kept."""
        return request

    @staticmethod
    def as_point(result):
        return result

    def deck_finished(self):
        with self.lock:
            self.finished += 1
            print(f"{self.label}: {self.finished} of {self.planned} decks done", file=sys.stderr, flush=True)

    def run_points(self, groups):
        """groups: {request: [(point, widen, step divisor)]}; returns {request: [(point, result)]}
        with result of result_type, None or "unsettled". A run that fails raises."""
        decks, order = [], []
        for request, points in groups.items():
            for start in range(0, len(points), CHUNK):
                chunk = points[start:start + CHUNK]
                entries = [(f"p{number}", slew, load, *self.timing(request, slew, load, widen, divisor))
                           for number, ((slew, load), widen, divisor) in enumerate(chunk)]
                decks.append(self.deck(request, entries))
                order.append((request, chunk))
        if not decks:
            return {}
        if self.planned + len(decks) > DECK_LIMIT:
            raise DeckLimit(f"the decks planned would pass the limit of {DECK_LIMIT} "
                            f"({self.planned} planned, {len(decks)} more asked)")
        self.planned += len(decks)
        outputs = self.runner.run_all(decks, self.deck_finished)

        found = {}
        for (request, chunk), output in zip(order, outputs):
            if isinstance(output, Exception):
                raise CharacteriseError(f"{self.where(request)}: {output}")
            results = self.read(request, output, len(chunk))
            found.setdefault(request, []).extend((point, result) for (point, _, _), result in zip(chunk, results))
        return found

    def solve(self, requests):
        """requests: {request: [(slew, load)]}; fills self.results or raises."""
        pending = {request: [key(*point) for point in points] for request, points in requests.items()}
        solved = []
        for attempt in range(WINDOW_TRIES):
            widen = 4 ** attempt
            groups = {}
            for request, points in pending.items():
                known = self.results.setdefault(self.place(request), {})
                todo = sorted({point for point in points if point not in known})
                if todo:
                    groups[request] = [(point, widen, 1) for point in todo]
            failed = {}
            for request, found in self.run_points(groups).items():
                place = self.place(request)
                for point, result in found:
                    if isinstance(result, self.result_type):
                        self.results[place][point] = result
                        self.widths.setdefault(place, {})[point] = widen
                        self.divisors.setdefault(place, {})[point] = 1
                        solved.append((request, point))
                    else:
                        failed.setdefault(request, []).append((point, result))
            pending = {request: [point for point, _ in points] for request, points in failed.items()}
            if not pending:
                self.solve_short(solved)
                return
        request, points = next(iter(failed.items()))
        raise CharacteriseError(f"{self.where(request)}: after {WINDOW_TRIES} windows, {self.failure_text(points)}")

    def solve_short(self, solved):
        """Points whose delay or slew came out shorter than their time step, again at a finer step."""
        groups = {}
        for request, point in solved:
            place = self.place(request)
            widen = self.widths[place][point]
            step = self.timing(request, *point, widen, 1)[1]
            divisor = self.step_divisor(step, self.results[place][point])
            if divisor > 1:
                groups.setdefault(request, []).append((point, widen, divisor))
        for request, point, divisor, result in self.run_again(groups, "at a time step divided by {divisor}"):
            self.results[self.place(request)][point] = result
            self.divisors[self.place(request)][point] = divisor

    def solve_fine(self, requests):
        """Points solved already, again at a quarter of their time step in the window they settled in."""
        groups = {}
        for request, points in requests.items():
            place = self.place(request)
            known = self.fine.setdefault(place, {})
            todo = sorted({key(*point) for point in points} - set(known))
            if todo:
                groups[request] = [(point, self.widths[place][point], FINE_STEP * self.divisors[place][point])
                                   for point in todo]
        for request, point, _, result in self.run_again(groups, "at a quarter of the time step"):
            self.fine[self.place(request)][point] = result

    def run_again(self, groups, how):
        """Points solved already, run at another step; yields (request, point, divisor, result) and
        raises on a point that does not settle or measure."""
        for request, found in self.run_points(groups).items():
            divisors = {point: divisor for point, _, divisor in groups[request]}
            for (slew, load), result in found:
                if not isinstance(result, self.result_type):
                    reason = "did not settle" if result == "unsettled" else "failed to measure"
                    raise CharacteriseError(f"{self.where(request)}: {how.format(divisor=divisors[(slew, load)])}, "
                                            f"the point at slew {slew:.4g} s, load {load:.4g} F {reason}")
                yield request, (slew, load), divisors[(slew, load)], result

    def fine_points(self, request):
        """Quarter-step results of one request, as PointResults."""
        return {point: self.as_point(result) for point, result in self.fine.get(self.place(request), {}).items()}


class ArcSolver(PointSolver):
    """Grid points and midpoint probes of every side state of every pin of one cell; a request
    is (arc, state index)."""

    def __init__(self, runner, kit, corner, netlist, cell, inputs, output, thresholds, window, open_outputs):
        super().__init__(runner, kit, corner, netlist, thresholds, window, f"{cell} {output} at {corner.name}")
        self.cell = cell
        self.inputs = inputs
        self.output = output
        self.open_outputs = open_outputs

    def place(self, request):
        arc, index = request
        return arc.pin, index

    def where(self, request):
        arc, _ = request
        return f"{self.cell} {arc.pin} when {arc.when or '1'}"

    def failure_text(self, points):
        return failure_counts(points)

    def timing(self, request, slew, load, widen, divisor):
        """Window and time step of one point."""
        return self.window(slew, load, widen), self.window.step(slew, load, widen) / divisor

    def deck(self, request, entries):
        arc, _ = request
        return measure.arc_deck(self.kit, self.corner, self.netlist, self.cell, arc, self.inputs, self.output,
                                entries, self.thresholds, self.open_outputs)

    def read(self, request, output, size):
        """Results of points p0 to p{size - 1}; a DC level that cannot carry the measures raises."""
        arc, _ = request
        positive = arc.sense == "positive_unate"
        levels = measure.read_levels(output)
        if levels is None:
            raise CharacteriseError(f"{self.where(request)}: the run gave no DC levels of the output")
        fault = measure.level_fault(levels, self.corner.vdd, self.thresholds, positive)
        if fault:
            raise CharacteriseError(f"{self.where(request)}: {fault}")
        points = measure.read_points(output)
        return [measure.read_point(points.get(f"p{number}"), self.corner.vdd, self.thresholds, positive, levels)
                for number in range(size)]

    def table(self, pin, index, slews, loads, name):
        known = self.results[(pin, index)]
        return np.array([[getattr(known[key(slew, load)], name) for load in loads] for slew in slews])


def failure_counts(points):
    """points: [((slew, load), None or "unsettled")]; counts each reason apart, with its first point."""
    unsettled = [point for point, reason in points if reason == "unsettled"]
    unmeasured = [point for point, reason in points if reason != "unsettled"]
    parts = []
    for found, text in ((unsettled, f"did not settle within {100 * measure.SETTLED:g}% of VDD of the DC level"),
                        (unmeasured, "failed to measure")):
        if found:
            slew, load = found[0]
            parts.append(f"{len(found)} points {text} (first at slew {slew:.3g} s, load {load:.3g} F)")
        else:
            parts.append(f"none {text}")
    return " and ".join(parts)


def edge_points(slews, loads):
    points = [(slew, load) for slew in midpoints(slews) for load in loads]
    return points + [(slew, load) for slew in slews for load in midpoints(loads)]


def centre_points(slews, loads):
    return [(slew, load) for slew in midpoints(slews) for load in midpoints(loads)]


def probe_points(slews, loads):
    return edge_points(slews, loads) + centre_points(slews, loads)


def intervals_to_split(slews, loads, table, direct):
    """Edge midpoints name their own axis. A centre splits both of its intervals only when
    neither is split already, because a curve along one axis also throws off the centres."""
    def probes(points):
        return [(slew, load, direct(slew, load)) for slew, load in points]

    split_1, split_2 = split_intervals(slews, loads, table, probes(edge_points(slews, loads)), REL_TOL, ABS_TOL)
    centres_1, centres_2 = set(), set()
    for probe in probes(centre_points(slews, loads)):
        found_1, found_2 = split_intervals(slews, loads, table, [probe], REL_TOL, ABS_TOL)
        if found_1 and not found_1 & split_1 and not found_2 & split_2:
            centres_1 |= found_1
            centres_2 |= found_2
    return split_1 | centres_1, split_2 | centres_2


@dataclass
class Miss:
    """A probe of one table and side state off its bilinear interpolation by more than its bound."""
    table: str
    state: object                    # solver request of its side state
    slew: float
    load: float
    direct: float
    interpolated: float

    @property
    def bound(self):
        return max(REL_TOL * abs(self.direct), ABS_TOL)

    @property
    def error(self):
        return abs(self.interpolated - self.direct)

    def text(self, when):
        return (f"{self.table} when {when or '1'} at slew {self.slew:.4g} s, load {self.load:.4g} F: "
                f"direct {self.direct:.4g} s, interpolated {self.interpolated:.4g} s, off by {self.error:.3g} s "
                f"({percent(self.error, self.direct)}) against a bound of {self.bound:.3g} s "
                f"({percent(self.bound, self.direct)})")


def percent(value, direct):
    return f"{100 * value / abs(direct):.3g}%" if direct else "inf%"


def probe_misses(slews, loads, table, probes, name, state):
    """probes: [(slew, load, direct)]; every probe past the refinement bound, as a Miss."""
    misses = []
    for slew, load, direct in probes:
        miss = Miss(name, state, slew, load, direct, bilinear(slews, loads, table, slew, load))
        if miss.error > miss.bound:
            misses.append(miss)
    return misses


def worst_miss(misses):
    """The miss furthest past its own bound; max keeps the first of equal ratios."""
    return max(misses, key=lambda miss: miss.error / miss.bound)


def worst_move(misses, fine):
    """The miss whose direct value moves furthest past its bound at a quarter of the time step, with
    its fine value, or None; fine: {miss state: {key: PointResult}}."""
    worst, worst_ratio = None, 0.0
    for miss in misses:
        value = getattr(fine[miss.state][key(miss.slew, miss.load)], miss.table)
        move = abs(value - miss.direct)
        if move > miss.bound and move / miss.bound > worst_ratio:
            worst, worst_ratio = (miss, value), move / miss.bound
    return worst


def step_text(miss, value):
    move = abs(value - miss.direct)
    return (f"{miss.table} at slew {miss.slew:.4g} s, load {miss.load:.4g} F: "
            f"direct {miss.direct:.4g} s moves by {move:.3g} s ({percent(move, miss.direct)}) to {value:.4g} s "
            f"at a quarter of the time step, more than its bound of {miss.bound:.3g} s "
            f"({percent(miss.bound, miss.direct)}); interpolated {miss.interpolated:.4g} s")


def refine_grids(solver, cell, grids, requests, tables, moved_text, probe_text, report=None):
    """Grids gain points until their midpoint probes hold. A group is a pin or a three-state kind.

    grids: {group: (slews, loads)}; requests: {group: [solver request of each side state]};
    tables(group, slews, loads) yields (request, table name, table, direct value of a point) for
    each table of the group; moved_text(group, miss, value) is the error of a probe that moves at
    a quarter of the time step, probe_text(group, miss) names the worst probe of a group that
    never settles, and report(group, slews, loads, misses, worst), when given, hears of every
    round's misses. Returns {group: (slews, loads, worst midpoint error in percent, refinements)}."""
    grid = {group: (list(slews), list(loads)) for group, (slews, loads) in grids.items()}
    worst = {group: 0.0 for group in grid}
    worst_probe = {}
    settled = set()
    refinements = {group: 0 for group in grid}

    def worst_probes(groups):
        return "; ".join(f"worst probe of {probe_text(group, worst_probe[group])}" for group in groups)

    def spend(run, round_requests, round_number):
        """One of the solver's runs; at the deck limit the worst probe of every unsettled group so far
        is the reason."""
        try:
            run(round_requests)
        except DeckLimit as limit:
            found = [group for group in grid if group not in settled and group in worst_probe]
            raise CharacteriseError(f"{cell}: {limit} in probe round {round_number + 1}; "
                                    + (worst_probes(found) or "no probe round had ended")) from None

    for round_number in range(PROBE_ROUNDS):
        round_requests = {}
        for group in grid:
            if group in settled:
                continue
            slews, loads = grid[group]
            points = [(slew, load) for slew in slews for load in loads] + probe_points(slews, loads)
            for request in requests[group]:
                round_requests[request] = points
        if not round_requests:
            break
        spend(solver.solve, round_requests, round_number)

        # Misses and splits
        misses, splits = {}, {}
        for group in grid:
            if group in settled:
                continue
            slews, loads = grid[group]
            split_1, split_2, error, found = set(), set(), 0.0, []
            for request, name, table, direct in tables(group, slews, loads):
                found_1, found_2 = intervals_to_split(slews, loads, table, direct)
                split_1 |= found_1
                split_2 |= found_2
                probes = [(slew, load, direct(slew, load)) for slew, load in probe_points(slews, loads)]
                error = max(error, worst_error(slews, loads, table, probes))
                found += probe_misses(slews, loads, table, probes, name, request)
            worst[group] = error
            splits[group] = (split_1, split_2)
            if found:
                misses[group] = found
                worst_probe[group] = worst_miss(found)
                if report:
                    report(group, slews, loads, found, worst_probe[group])

        # Misses again at a quarter of the time step
        fine_requests = {}
        for found in misses.values():
            for miss in found:
                fine_requests.setdefault(miss.state, []).append((miss.slew, miss.load))
        spend(solver.solve_fine, fine_requests, round_number)
        for group, found in misses.items():
            moved = worst_move(found, {request: solver.fine_points(request) for request in requests[group]})
            if moved:
                raise CharacteriseError(moved_text(group, *moved))

        # Refinement
        for group, (split_1, split_2) in splits.items():
            slews, loads = grid[group]
            if not split_1 and not split_2:
                settled.add(group)
            elif round_number < PROBE_ROUNDS - 1:
                grid[group] = (refine_index(slews, split_1), refine_index(loads, split_2))
                refinements[group] += 1

    unsettled = [group for group in grid if group not in settled]
    if unsettled:
        raise CharacteriseError(f"{cell}: midpoints still off after {PROBE_ROUNDS - 1} refinements; "
                                f"{worst_probes(unsettled)}")
    return {group: (*grid[group], worst[group], refinements[group]) for group in grid}


def characterise(runner, kit, corner, netlist, cell, inputs, output, function_text, grids,
                 thresholds, fo4, open_outputs=()):
    """Arcs into one output; grids: {pin: (slews, loads)} in seconds and farads. Returns CellTables or raises."""
    arcs_by_pin = cell_arcs(function_text, inputs, output)
    missing = [pin for pin in inputs if pin not in arcs_by_pin]
    if missing:
        raise CharacteriseError(f"{cell}: pins {missing} never switch {output}")
    solver = ArcSolver(runner, kit, corner, netlist, cell, inputs, output, thresholds,
                       Window(fo4, thresholds), tuple(open_outputs))
    requests = {pin: [(arc, index) for index, arc in enumerate(arcs_by_pin[pin])] for pin in inputs}

    def state_tables(pin, slews, loads):
        for arc, index in requests[pin]:
            known = solver.results[(pin, index)]
            for name in TABLES:
                yield ((arc, index), name, solver.table(pin, index, slews, loads, name),
                       lambda slew, load, known=known, name=name: getattr(known[key(slew, load)], name))

    def moved_text(pin, miss, value):
        arc, _ = miss.state
        return f"{cell} {pin} when {arc.when or '1'}: {step_text(miss, value)}"

    def probe_text(pin, miss):
        arc, _ = miss.state
        return f"{pin}: {miss.text(arc.when)}"

    grid = refine_grids(solver, cell, {pin: grids[pin] for pin in inputs}, requests, state_tables, moved_text,
                        probe_text)

    result = CellTables(cell)
    for pin in inputs:
        slews, loads, worst, refinements = grid[pin]
        states = arcs_by_pin[pin]
        tables = {index: {name: solver.table(pin, index, slews, loads, name) for name in TABLES}
                  for index in range(len(states))}
        first = solver.results[(pin, 0)][key(slews[0], loads[0])]
        result.pins.append(ArcTables(pin, output, slews, loads, states, tables,
                                     rise_capacitance=first.rise_capacitance,
                                     fall_capacitance=first.fall_capacitance,
                                     worst_midpoint_pct=worst, refinements=refinements))
    return result


def worst_error(slews, loads, table, probes):
    """Largest midpoint error in percent of the direct value, counting only what exceeds ABS_TOL."""
    worst = 0.0
    for slew, load, direct in probes:
        error = abs(bilinear(slews, loads, table, slew, load) - direct)
        if error > ABS_TOL:
            worst = max(worst, 100 * error / abs(direct))
    return worst
