from dataclasses import dataclass

from ..spice.deck import number
from . import deck as path_deck
from .export import EDGES, PathError

LIMIT = 0.10             # path delay, OpenSTA against ngspice


def delay_level(thresholds, edge, first):
    """The delay threshold of a path point, the input's for the launch point."""
    if first:
        return thresholds.input_rise if edge == "rise" else thresholds.input_fall
    return thresholds.output_rise if edge == "rise" else thresholds.output_fall


def slew_levels(thresholds, edge):
    if edge == "rise":
        return thresholds.lower_rise, thresholds.upper_rise
    return thresholds.lower_fall, thresholds.upper_fall


@dataclass
class Stage:
    pin: str
    cell: str | None
    edge: str
    sta_delay: float
    spice_delay: float
    sta_slew: float | None
    spice_slew: float


@dataclass
class Timed:
    edge: str
    sta: float               # s, OpenSTA's arrival at the endpoint
    spice: float             # s, ngspice's path delay
    stages: list

    @property
    def error(self):
        return (self.sta - self.spice) / self.spice


def judge(rows, limit=LIMIT):
    """The rows whose OpenSTA delay lies more than `limit` from ngspice's, as messages."""
    misses = []
    for row in rows:
        if not row.spice > 0:
            misses.append(f"{row.edge} launch: ngspice path delay {row.spice:.4g} s is not positive")
        elif abs(row.error) > limit:
            misses.append(f"{row.edge} launch: OpenSTA {row.sta:.4g} s against ngspice {row.spice:.4g} s, "
                          f"{row.error * 100:+.1f}% (limit {limit * 100:g}%)")
    return misses


def control(report, vdd, thresholds, step, stop):
    """A transient of the whole path, then each point's crossings of the delay and slew levels."""
    lines = [".control", f"tran {number(step)} {number(stop)} 0 {number(step)}"]
    for index, point in enumerate(report.points):
        name = path_deck.node(point.pin)
        sense = "rise=1" if point.edge == "rise" else "fall=1"
        lower, upper = slew_levels(thresholds, point.edge)
        mid = delay_level(thresholds, point.edge, index == 0)
        for label, level in (("mid", mid), ("lower", lower), ("upper", upper)):
            lines.append(f"meas tran p{index}_{label} when v({name})={number(level * vdd)} {sense}")
        lines.append(f"echo CROSS {index} $&p{index}_mid $&p{index}_lower $&p{index}_upper")
    lines += [".endc", ".end"]
    return "\n".join(lines)


def crossings(output, count):
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["CROSS"]:
            continue
        # ngspice leaves out the value of a failed meas, so a short line is a point without crossings
        if len(words) != 5:
            continue
        try:
            found[int(words[1])] = tuple(float(word) for word in words[2:5])
        except ValueError:
            raise PathError(f"unparsed line {line.strip()!r}") from None
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise PathError(f"ngspice measured no crossings for points {missing}")
    return found


def measure(report, output, thresholds):
    times = crossings(output, len(report.points))
    stages = []
    for index, point in enumerate(report.points[1:], 1):
        mid, lower, upper = times[index]
        slew = (upper - lower if point.edge == "rise" else lower - upper) * thresholds.derate
        previous = times[index - 1][0]
        stages.append(Stage(point.pin, point.cell, point.edge, point.delay, mid - previous, point.slew, slew))
    return Timed(report.edge, report.arrival, times[len(report.points) - 1][0] - times[0][0], stages)


def least_slew(report):
    slews = [point.slew for point in report.points if point.slew]
    if not slews:
        raise PathError("the path report holds no slew")
    return min(slews)


def decks(export, kit, corner, netlist, thresholds, load):
    """{edge: deck text} of the timed paths."""
    found = {}
    for edge in EDGES:
        written = path_deck.read_written(export.decks[edge])
        report = export.reports[edge]
        step = path_deck.STEP_FRACTION * least_slew(report)
        text = "\n".join([path_deck.header(kit, corner, netlist, f"{written.title}, timed at {corner.name}"),
                          path_deck.body(written, export.outputs, load), "",
                          control(report, corner.vdd, thresholds, step, written.stop)])
        found[edge] = text
    return found


def run(export, kit, corner, netlist, thresholds, load, runner):
    texts = decks(export, kit, corner, netlist, thresholds, load)
    outputs = runner.run_all([texts[edge] for edge in EDGES])
    rows = []
    for edge, output in zip(EDGES, outputs):
        if isinstance(output, Exception):
            raise PathError(f"{edge} launch: {output}")
        rows.append(measure(export.reports[edge], output, thresholds))
    return rows
