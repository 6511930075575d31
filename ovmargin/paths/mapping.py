import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .. import liberty


class MappingError(Exception):
    pass


@dataclass
class Mapped:
    netlist: Path
    top: str
    library: Path
    cells: dict  # cell name to instance count


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict  # pin name to net text


def library_cells(kit, library):
    """The kit's studied and mapping cells that `library` holds, in the kit's order."""
    held = {cell.name for cell in library.cells()}
    return [name for name in kit.cells if name in held]


# NETLIST READING
NAME = r"\\\S+|[A-Za-z_][\w$]*"
INSTANCE = re.compile(rf"({NAME})\s*(?:#\s*\(.*?\)\s*)?({NAME})\s*\((.*)\)", re.S)
PIN = re.compile(rf"\.({NAME})\s*\(([^()]*)\)")
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1"}


def plain(name):
    return name[1:] if name.startswith("\\") else name


def instances(text):
    """Cell instances of a netlist written by Yosys's write_verilog."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", text, flags=re.S)
    text = re.sub(r"\bendmodule\b", ";", text)
    found = []
    for statement in text.split(";"):
        statement = statement.strip()
        if not statement or statement.split(None, 1)[0] in KEYWORDS:
            continue
        match = INSTANCE.fullmatch(statement)
        if not match:
            raise MappingError(f"netlist statement not understood: {' '.join(statement.split())}")
        cell, name, body = match.groups()
        pins = {plain(pin): " ".join(net.split()) for pin, net in PIN.findall(body)}
        found.append(Instance(plain(cell), plain(name), pins))
    return found


def check_cells(text, cells):
    """{cell: count} of the netlist text, failing on any instance that is not one of `cells`."""
    counts = Counter(instance.cell for instance in instances(text))
    stray = {cell: count for cell, count in counts.items() if cell not in cells}
    if stray:
        listed = ", ".join(f"{cell} ({count})" for cell, count in stray.items())
        raise MappingError(f"mapped netlist holds cells that are not in the library: {listed}")
    return {cell: counts[cell] for cell in cells if counts[cell]}


# YOSYS RUN
def failure_lines(stderr, log):
    """Error lines of a failed Yosys run, from its stderr or else its log."""
    lines = [line.strip() for line in stderr.splitlines()
             if line.strip() and not line.startswith(("Warning:", "** cmd error"))]
    if not lines and log.is_file():
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines()
                 if line.startswith(("ERROR:", "ABC: Error"))]
    return " ".join(dict.fromkeys(lines)) or "no error text"


def map_design(kit, liberty_path, design, out, work=None, top=None):
    """Map `design` onto the kit's cells of the library at `liberty_path` and write the netlist to `out`."""
    liberty_path, design, out = Path(liberty_path), Path(design), Path(out)
    top = top or design.stem
    work = Path(work) if work is not None else out.parent / f"{out.stem}.yosys"
    where = f"{design} on {liberty_path}"

    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError(f"{where}: yosys is not on the path")
    if not design.is_file():
        raise MappingError(f"{where}: no design file {design}")
    try:
        library = liberty.read(liberty_path)
    except OSError as error:
        raise MappingError(f"{where}: {error.strerror or error}") from None
    except liberty.LibertyError as error:
        raise MappingError(f"{where}: {error}") from None
    cells = library_cells(kit, library)
    if not cells:
        raise MappingError(f"{where}: the library holds none of the {kit.name} cells")

    # LIBRARY SUBSET
    work.mkdir(parents=True, exist_ok=True)
    subset = work / f"{liberty_path.stem}_mapping.lib"
    subset.write_text(liberty.write(liberty.subset(library, cells)))

    # SCRIPT
    # Internal gates are written as instances rather than expressions, so that the cell
    # check below sees any gate ABC left unmapped.
    script = work / "map.ys"
    log = work / "yosys.log"
    script.write_text("\n".join([
        f'read_verilog "{design.resolve()}"',
        f"synth -top {top} -flatten",
        f'abc -liberty "{subset.resolve()}"',
        "opt_clean",
        f'stat -liberty "{subset.resolve()}"',
        f'write_verilog -noattr -noexpr "{out.resolve()}"',
    ]) + "\n")

    # RUN
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    result = subprocess.run([yosys, "-q", "-l", str(log.resolve()), "-s", str(script.resolve())],
                            cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise MappingError(f"{where}: yosys exited with {result.returncode}: "
                           f"{failure_lines(result.stderr, log)} (log {log})")
    abc_errors = [line for line in log.read_text(errors="replace").splitlines()
                  if line.startswith(("ERROR:", "ABC: Error"))]
    if abc_errors:
        raise MappingError(f"{where}: {' '.join(abc_errors)} (log {log})")
    if not out.is_file():
        raise MappingError(f"{where}: yosys wrote no netlist {out} (log {log})")

    # CELL CHECK
    try:
        counts = check_cells(out.read_text(), cells)
    except MappingError as error:
        raise MappingError(f"{where}: {error} ({out})") from None
    return Mapped(out, top, liberty_path, counts)
