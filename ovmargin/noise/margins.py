import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..spice import deck as spice_deck
from ..spice.run import Runner
from . import curves, loop
from .transfer import TransferError, finite, load_curves


class MarginError(Exception):
    pass


def single_state(summary, cell, pin):
    """The measured curve record of a pin with one sensitising state, or the first of several."""
    records = [record for record in summary["curves"] if record["pin"] == pin]
    if not records:
        raise MarginError(f"{cell}: no transfer curve of pin {pin}")
    if "refused" in records[0]:
        raise MarginError(f"{cell} {pin}: {records[0]['refused']}")
    return records[0]


def curve_of(found, record):
    return found[(record["pin"], record["output"], record["when"])]


def cell_curves(folder, cell):
    try:
        return load_curves(folder, cell)
    except (TransferError, OSError, KeyError, ValueError) as error:
        raise MarginError(f"{cell}: {error}") from None


def benchmark(kit, corner, build):
    """The NAND2/NOR2 butterfly of every pairing of swept pins, written to noise/benchmark.json."""
    folder = Path(build) / "noise"
    gates = {}
    for role in ("nand2", "nor2"):
        cell = kit.benchmark[role]
        summary, found = cell_curves(folder, cell)
        gates[role] = {}
        for pin in curves.PINS:
            gates[role][pin] = curve_of(found, single_state(summary, cell, pin))
    try:
        result = curves.benchmark(gates["nand2"], gates["nor2"])
    except curves.CurveError as error:
        raise MarginError(f"{kit.name} {corner.name} benchmark: {error}") from None
    record = {"kit": kit.name, "corner": corner.name, "vdd": corner.vdd, "nand2": kit.benchmark["nand2"],
              "nor2": kit.benchmark["nor2"], **result}
    (folder / "benchmark.json").write_text(json.dumps(record, indent=2, default=finite) + "\n")
    return record


def gate(summary, cell, pin):
    record = single_state(summary, cell, pin)
    sides = {name: level for name, level in parse_when(record["when"])}
    return record, loop.Gate(cell, pin, record["output"], sides, record["sense"])


def parse_when(when):
    for term in filter(None, when.split("&")):
        yield (term[1:], False) if term.startswith("!") else (term, True)


def loop_checks(kit, corner, build, arcs, with_benchmark=True, workers=None):
    """The closed-loop bisection against the largest square for each (cell, pin) in arcs, and
    for the benchmark's least pairing; each in both loop states. Returns the rows and writes
    noise/loopcheck.json; a failed run raises."""
    build = Path(build)
    folder = build / "noise"
    fo4_path = build / "fo4.json"
    if not fo4_path.exists():
        raise MarginError(f"{fo4_path} is missing; the loop's time scale is the corner's FO4 delay")
    time_scale = json.loads(fo4_path.read_text())["corner_fo4"]["delay"]
    runner = Runner(build.parent, kit, workers)
    netlist = spice_deck.netlist_path(kit, build.parent)

    loops = []
    for cell, pin in arcs:
        summary, found = cell_curves(folder, cell)
        record, one = gate(summary, cell, pin)
        curve = curve_of(found, record)
        loops.append((f"{cell} {pin} when {record['when'] or '1'}", one, one, curve, curve, record["sense"]))
    if with_benchmark:
        path = folder / "benchmark.json"
        if not path.exists():
            raise MarginError(f"{path} is missing")
        least = json.loads(path.read_text())["least"]
        nand, nor = kit.benchmark["nand2"], kit.benchmark["nor2"]
        nand_summary, nand_found = cell_curves(folder, nand)
        nor_summary, nor_found = cell_curves(folder, nor)
        nand_record, first = gate(nand_summary, nand, least["nand"])
        nor_record, second = gate(nor_summary, nor, least["nor"])
        loops.append((f"benchmark {nand} {least['nand']} with {nor} {least['nor']}", first, second,
                      curve_of(nand_found, nand_record), curve_of(nor_found, nor_record), "negative_unate"))

    jobs = []
    for name, first, second, first_curve, second_curve, sense in loops:
        try:
            lobes = curves.squares(first_curve, second_curve, sense)
        except curves.CurveError as error:
            raise MarginError(f"{name}: {error}") from None
        if lobes is None:
            raise MarginError(f"{name}: the butterfly has no square to check")
        jobs += [(name, state, first, second, lobes[state]) for state in loop.STATES]

    def bisect(job):
        name, state, first, second, square = job
        try:
            figure = loop.margin(runner, kit, corner, netlist, first, second, state, time_scale)
        except loop.LoopError as error:
            raise MarginError(str(error)) from None
        ok, text = loop.agree(square, figure)
        return {"loop": name, "state": state, "square": square, "loop_margin": figure, "ok": ok, "text": text}

    with ThreadPoolExecutor(max_workers=runner.workers) as pool:
        rows = list(pool.map(bisect, jobs))
    record = {"kit": kit.name, "corner": corner.name, "time_scale": time_scale, "limit": loop.LIMIT,
              "runs": runner.runs, "points": runner.points, "cached": runner.cached, "rows": rows}
    (folder / "loopcheck.json").write_text(json.dumps(record, indent=2, default=finite) + "\n")
    return rows
