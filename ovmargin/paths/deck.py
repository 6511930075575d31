import re
from dataclasses import dataclass
from pathlib import Path

from .. import kits
from ..spice.deck import number
from .export import PathError

STEP_FRACTION = 0.02     # largest time step, of the path's least slew
WIRE = 1.0               # ohm, each pin-to-pin resistor of a net without parasitics


def node(name):
    """A node name that ngspice's expressions can read; OpenSTA writes pins as INSTANCE/PIN and
    bus bits with brackets."""
    return re.sub(r"[/\[\]]", "_", name)


@dataclass
class Written:
    """A deck as write_path_spice wrote it, split into its parts."""
    title: str
    source: list              # the launch input's lines
    stages: list              # the Xstage lines
    subckts: list             # [(name, lines)], .subckt to .ends
    stop: float               # s, the written .tran stop


def read_written(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise PathError(f"{path}: no title line")
    title, source, stages, subckts, stop = lines[0][1:].strip(), [], [], [], None
    index = 1
    while index < len(lines):
        line = lines[index]
        words = line.split()
        lower = words[0].lower() if words else ""
        if lower == ".tran":
            stop = float(words[2])
        elif lower == ".subckt":
            block = [line]
            while not lines[index].lower().startswith(".ends"):
                index += 1
                if index == len(lines):
                    raise PathError(f"{path}: .subckt {words[1]} has no .ends")
                block.append(lines[index])
            subckts.append((words[1], block))
        elif lower.startswith("v") and "pwl" in line.lower():
            source = [line]
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                source.append(lines[index])
        elif lower.startswith("xstage"):
            stages.append(line)
        elif lower in (".include", ".print", ".end") or lower.startswith("*") or not words:
            pass
        else:
            raise PathError(f"{path}: unexpected line {line!r}")
        index += 1
    if stop is None or not source or not stages or not subckts:
        raise PathError(f"{path}: the deck misses its .tran, input source, stages or subcircuits")
    return Written(title, source, stages, subckts, stop)


def source_levels(written):
    """(first, last) voltage of the launch input's PWL."""
    values = re.findall(r"[-+0-9.eE]+", " ".join(line.lstrip("+") for line in written.source[1:]))
    if len(values) < 4 or len(values) % 2:
        raise PathError(f"cannot read the input source {' '.join(written.source)!r}")
    return float(values[1]), float(values[-1])


def _rename(line):
    if line.lstrip().startswith("*"):
        return line
    words = [node(word) if re.search(r"[/\[\]]", word) else word for word in line.split()]

    # OpenSTA joins the pins of a net with 0.1 mohm. Against the subthreshold currents of a
    # 0.4 V path that conductance leaves Newton at the limit of double precision, with several
    # iterations a point and rejected steps; 0.01 to 100 ohm agree.
    if len(words) == 4 and words[0][:1].upper() == "R" and float(words[3]) < 1e-3:
        words[3] = f"{WIRE:g}"
    return " ".join(words)


def top_nodes(written):
    nodes = set()
    for line in written.stages:
        nodes.update(node(word) for word in line.split()[1:-1])
    return nodes


def body(written, outputs, load, source=None, extra=()):
    """The path's netlist with our node names, a capacitor of `load` on every output port (OpenSTA
    does not write set_load), and the launch input's lines replaced by `source` when given."""
    top = top_nodes(written)
    loads, inside = [], {}
    for port in map(node, outputs):
        if port in top:
            loads.append(f"cload_{port} {port} 0 {number(load)}")
            continue
        holders = [name for name, block in written.subckts
                   if any(port in _rename(line).split() for line in block[:-1])]
        if len(holders) > 1:
            raise PathError(f"output port {port} lies in {len(holders)} stage subcircuits")
        if holders:
            inside.setdefault(holders[0], []).append(f"cload_{port} {port} 0 {number(load)}")
    lines = ["* LAUNCH INPUT"] + (list(source) if source is not None else [_rename(line) for line in written.source])
    lines += ["", "* STAGES"] + [_rename(line) for line in written.stages]
    lines += ["", "* OUTPUT PORT LOADS"] + loads + list(extra)
    for name, block in written.subckts:
        lines += [""] + [_rename(line) for line in block[:-1]] + inside.get(name, []) + [block[-1]]
    return "\n".join(lines)


def header(kit, corner, netlist, title):
    return "\n".join([f"* {title}"] + [kits.expand(line) for line in kit.models]
                     + [f".include {netlist}", f".temp {corner.temp:g}", ""])
