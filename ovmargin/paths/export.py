import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .mapping import instances

SCRIPT = Path(__file__).resolve().parents[2] / "tcl" / "path_spice.tcl"
CASE_SCRIPT = SCRIPT.with_name("path_case.tcl")
TIMEOUT = 600            # seconds for one sta process; a time-out is a failure
TIME = 1e-9              # the script's command units, ns and pF
CAPACITANCE = 1e-12
EDGES = ("rise", "fall")


class PathError(Exception):
    pass


@dataclass
class Point:
    """One line of OpenSTA's path report: a port or a gate output pin."""
    pin: str
    edge: str                 # rise or fall
    time: float               # s, arrival
    delay: float              # s, from the previous line
    slew: float | None        # s
    load: float | None        # F, the net's total capacitance
    cell: str | None          # None for a port

    @property
    def instance(self):
        return self.pin.split("/")[0] if self.cell else None


@dataclass
class Report:
    edge: str                 # launch edge
    points: list

    @property
    def start(self):
        return self.points[0]

    @property
    def end(self):
        return self.points[-1]

    @property
    def stages(self):
        return [point for point in self.points if point.cell]

    @property
    def arrival(self):
        return self.end.time - self.start.time


@dataclass
class Export:
    start: str
    end: str
    outputs: list             # every output port of the design
    reports: dict = field(default_factory=dict)   # launch edge: Report
    decks: dict = field(default_factory=dict)     # launch edge: the written deck
    sides: dict = field(default_factory=dict)     # launch edge: {pin: level} of the path gates' side inputs
    through: list = field(default_factory=list)   # the path's gate output pins


# PORT-ORDER FILE

def port_file(netlist, cells, out):
    """Each cell's .subckt line and .ends, with no body. OpenSTA scans the body of every
    subcircuit it needs for calls and reads the last word of each X line as a subcircuit
    to find, which in the kit netlists is a device parameter or .ends (error 1605)."""
    lines = Path(netlist).read_text().splitlines()
    found = {}
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] in cells:
            head = [lines[index]]
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                head.append(lines[index])
            found[words[1]] = head
        index += 1
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise PathError(f"{netlist} has no subcircuit for {', '.join(missing)}")
    text = "".join("\n".join(found[cell] + [".ends", ""]) for cell in cells)
    Path(out).write_text(text)
    return Path(out)


def netlist_cells(verilog):
    """Cell names instantiated in a mapped netlist, in order of first use."""
    return list(dict.fromkeys(instance.cell for instance in instances(Path(verilog).read_text())))


# REPORT

_LINE = re.compile(r"^\s*((?:-?[0-9.]+\s+){2,4})([\^v])\s+(\S+)\s+\((.+)\)\s*$")


def parse_report(text):
    """The points of one `report_checks -format full -fields {slew cap}` path, in ns and pF."""
    points, inside, dashes = [], False, 0
    for line in text.splitlines():
        if line.startswith("-----"):
            dashes += 1
            inside = dashes == 1
            continue
        if not inside or not line.strip():
            continue
        if "input external delay" in line or "data arrival time" in line:
            continue
        match = _LINE.match(line)
        if not match:
            raise PathError(f"unparsed line of the path report: {line.strip()!r}")
        numbers = [float(word) for word in match.group(1).split()]
        time, delay = numbers[-1] * TIME, numbers[-2] * TIME
        slew = numbers[-3] * TIME if len(numbers) >= 3 else None
        load = numbers[-4] * CAPACITANCE if len(numbers) >= 4 else None
        kind = match.group(4)
        cell = None if kind in ("in", "out") else kind
        points.append(Point(match.group(3), "rise" if match.group(2) == "^" else "fall", time, delay, slew, load,
                            cell))
    if dashes < 2 or len(points) < 3:
        raise PathError("the path report holds no complete path")
    return points


def parse_path(output, prefix):
    """The worst path's ends, its gate outputs and each launch edge's deck from the first pass."""
    head = re.search(r"^OVM_PATH (\S+) (\S+) (\d+)$", output, re.MULTILINE)
    through = re.search(r"^OVM_THROUGH (.*)$", output, re.MULTILINE)
    ports = re.search(r"^OVM_OUTPUTS (.*)$", output, re.MULTILINE)
    if not head or not through or not ports:
        raise PathError("sta printed no worst path")
    export = Export(head.group(1), head.group(2), ports.group(1).split())
    export.through = through.group(1).split()
    for edge in EDGES:
        deck = Path(f"{prefix}.{edge}_1.sp")
        if not deck.exists():
            raise PathError(f"write_path_spice wrote no {deck}")
        export.decks[edge] = deck
    return export


def side_levels(deck, supplies, gates):
    """{pin: 0 or 1} of the constant sources on the pins of the path gates (instance names) in a
    written deck. Load gates are left out, because their side levels do not time the path."""
    text = Path(deck).read_text()
    levels = re.findall(r"^\s*[-+0-9.eE]+\s+([-+0-9.eE]+)\s*$", text.split("pwl(", 1)[-1].split(")", 1)[0],
                        re.MULTILINE)
    if not levels:
        raise PathError(f"{deck}: cannot read the input source")
    vdd = max(float(level) for level in levels)
    found = {}
    for match in re.finditer(r"^v\d+\s+(\S+)/(\S+)\s+0\s+([-+0-9.eE]+)\s*$", text, re.MULTILINE | re.IGNORECASE):
        instance, pin, level = match.groups()
        if pin not in supplies and instance in gates:
            found[f"{instance}/{pin}"] = 1 if float(level) > vdd / 2 else 0
    return found


def parse_reports(output, export):
    blocks = re.split(r"^OVM_EDGE (\w+)$", output, flags=re.MULTILINE)
    for edge, text in zip(blocks[1::2], blocks[2::2]):
        points = parse_report(text)
        if points[0].pin != export.start or points[-1].pin != export.end:
            raise PathError(f"the {edge} path runs from {points[0].pin} to {points[-1].pin}, not from "
                            f"{export.start} to {export.end}")
        if points[0].edge != edge:
            raise PathError(f"the {edge} path starts with a {points[0].edge} edge")
        export.reports[edge] = Report(edge, points)
    missing = [edge for edge in EDGES if edge not in export.reports]
    if missing:
        raise PathError(f"sta reported no {' or '.join(missing)} path")
    return export


# OPENSTA

def _brace(text):
    return "{" + str(text) + "}"


def _sta(folder, name, lines):
    (folder / name).write_text("\n".join(lines + [""]))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", name], capture_output=True, text=True,
                                timeout=TIMEOUT, cwd=folder)
    except FileNotFoundError:
        raise PathError("sta is not on the path") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"sta did not finish within {TIMEOUT} s in {folder}") from None
    output = result.stdout + result.stderr
    (folder / f"{Path(name).stem}.out").write_text(output)
    errors = [line for line in output.splitlines() if line.startswith(("Error", "Warning"))]
    if result.returncode or errors:
        raise PathError(f"sta in {folder}: " + (errors[0] if errors else f"exit code {result.returncode}"))
    return output


def export(kit, library, verilog, top, input_slew, load, folder, netlist):
    """Writes the worst path of `verilog` as SPICE for both launch edges, then reports each edge
    with the path gates' side inputs at the levels of its deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ports = port_file(netlist, netlist_cells(verilog), folder / "ports.sp")
    # write_path_spice only names the model file in an include, which the deck replaces
    models = folder / "models.sp"
    models.write_text("* replaced by the kit's models in the path deck\n")
    prefix = folder / "path"
    for old in folder.glob("path.*"):
        old.unlink()
    common = [f"set ovm_library {_brace(Path(library).resolve())}",
              f"set ovm_verilog {_brace(Path(verilog).resolve())}",
              f"set ovm_top {top}",
              f"set ovm_input_slew {input_slew / TIME!r}",
              f"set ovm_load {load / CAPACITANCE!r}"]
    output = _sta(folder, "write.tcl", common + [
        f"set ovm_ports {_brace(ports.resolve())}",
        f"set ovm_models {_brace(models.resolve())}",
        f"set ovm_power {kit.power[0]}",
        f"set ovm_ground {kit.ground[0]}",
        f"set ovm_prefix {_brace(prefix.resolve())}",
        f"source {_brace(SCRIPT)}"])
    found = parse_path(output, prefix)

    supplies = set(kit.power) | set(kit.ground)
    cases = []
    for edge in EDGES:
        levels = side_levels(found.decks[edge], supplies, {pin.split("/")[0] for pin in found.through})
        found.sides[edge] = levels
        cases.append(f"{edge} {{{' '.join(f'{_brace(pin)} {level}' for pin, level in levels.items())}}}")
    output = _sta(folder, "report.tcl", common + [
        f"set ovm_start {_brace(found.start)}",
        f"set ovm_end {_brace(found.end)}",
        f"set ovm_through [list {' '.join(_brace(pin) for pin in found.through)}]",
        f"set ovm_cases {{{' '.join(cases)}}}",
        f"source {_brace(CASE_SCRIPT)}"])
    return parse_reports(output, found)
