import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..spice import deck as spice_deck
from ..spice.run import Runner, SpiceError
from ..timing.function import arcs as function_arcs
from ..timing.function import parse_function, when_string
from ..timing.tristate import Driver
from . import curves

STEPS = 2000          # sweep step VDD/2000
SWEPT_STEPS = 2       # the swept chain's end must flip within this many steps of the composed limit
RULE = 0.1            # within 10% of VDD of the far rail
STAGE_SHIFT = 1e-3    # one more stage may move a chain limit by less than this
JUMP = 0.01           # of VDD, the largest step of a curve against its sense


class TransferError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    index: int
    pin: str
    output: str
    state: tuple
    when: str
    sense: str

    @property
    def name(self):
        return f"{self.pin} to {self.output} when {self.when or '1'}"


ENABLE_REASON = ("enable pin: a disabled output floats at a leakage level, not a logic level, "
                 "so it has no transfer curve")


def cell_sweeps(kit_cell):
    """The sweeps of a cell, one per input pin, output and sensitising side state, and the
    pins that get none with the reason."""
    pins = kit_cell.groups("pin")
    inputs = [pin.name for pin in pins if pin.attr("direction").text == "input"]
    outputs = [pin for pin in pins if pin.attr("direction").text == "output"]
    if not inputs or not outputs:
        raise TransferError(f"{kit_cell.name}: needs input and output pins")

    found, excluded = [], []
    three_state = [pin for pin in outputs if pin.attr("three_state") is not None]
    if three_state:
        if len(outputs) > 1:
            raise TransferError(f"{kit_cell.name}: a three-state output must be the only one")
        try:
            driver = Driver.from_kit(kit_cell, inputs, three_state[0])
        except ValueError as error:
            raise TransferError(f"{kit_cell.name}: {error}") from None

        # data pins with the driver on
        enabled = (driver.enable, not driver.off)
        for arc in function_arcs(parse_function(driver.function), driver.data, driver.output):
            state = arc.state + (enabled,)
            found.append((arc.pin, arc.output, state, when_string(dict(state), inputs), arc.sense))
        excluded.append({"pin": driver.enable, "reason": ENABLE_REASON})
    else:
        for output in outputs:
            function = output.attr("function")
            if function is None:
                raise TransferError(f"{kit_cell.name}: output {output.name} has no function")
            for arc in function_arcs(parse_function(function.text), inputs, output.name):
                found.append((arc.pin, arc.output, arc.state, arc.when, arc.sense))
    sweeps = [Sweep(index, *fields) for index, fields in enumerate(found)]
    return inputs, [pin.name for pin in outputs], sweeps, excluded


def node(prefix, pin):
    return f"{prefix}_{pin}".lower()


def render(kit, corner, netlist, cell, inputs, outputs, sweeps, stages):
    vdd = corner.vdd
    step = vdd / STEPS
    fields = spice_deck.header_fields(kit, corner, netlist)
    pin_nodes = {pin: node("c", pin) for pin in inputs + outputs}
    chain_nodes = {pin: node("h", pin) for pin in inputs + outputs}
    inverter_in, inverter_out = kit.inverter_pins

    chains = []
    for output in outputs:
        previous = chain_nodes[output]
        for number in range(1, stages + 2):
            stage = node("h", f"{output}_{number}")
            chains.append(spice_deck.instance(kit, netlist, kit.inverter, {inverter_in: previous, inverter_out: stage},
                                              node("xh", f"{output}_{number}")))
            previous = stage

    sweep_to = f"0 {spice_deck.number(vdd)} {step:.9g}"
    blocks = ["* REFERENCE INVERTER",
              f"dc vi_in {sweep_to}", "let x = v(i_in)", "let y = v(i_out)", "let n = length(y)",
              'echo "VIN inverter $&n" $&x', 'echo "VOUT inverter $&n" $&y']
    for sweep in sweeps:
        state = dict(sweep.state)
        lines = ["", f"* SWEEP {sweep.index}: {sweep.name}"]
        for prefix in ("c", "h"):
            for pin in inputs:
                if pin != sweep.pin:
                    if pin not in state:
                        raise TransferError(f"{cell}: sweep {sweep.name} leaves pin {pin} unset")
                    level = vdd if state[pin] else 0
                    lines.append(f"alter v{node(prefix, pin)} dc = {spice_deck.number(level)}")
        swept, out, chain_in = node("c", sweep.pin), node("c", sweep.output), node("h", sweep.pin)
        end = node("h", f"{sweep.output}_{stages}")
        beyond = node("h", f"{sweep.output}_{stages + 1}")
        k = sweep.index
        lines += [
            f"dc v{swept} {sweep_to}",
            f"let x = v({swept})", f"let y = v({out})", "let n = length(y)",
            f'echo "VIN {k} $&n" $&x', f'echo "VOUT {k} $&n" $&y',
            f"dc v{chain_in} {sweep_to}",
            f"let e = v({end})", f"let f = v({beyond})", "let n = length(e)",
            f'echo "END {k} $&n" $&e', f'echo "BEYOND {k} $&n" $&f',
        ]
        blocks += lines

    return spice_deck.render(
        "transfer_dc.sp", title=f"{cell} transfer curves and chain limits at {corner.name}",
        curve_sources="\n".join(f"v{pin_nodes[pin]} {pin_nodes[pin]} 0 0" for pin in inputs),
        curve_instance=spice_deck.instance(kit, netlist, cell, pin_nodes, "xc"),
        chain_sources="\n".join(f"v{chain_nodes[pin]} {chain_nodes[pin]} 0 0" for pin in inputs),
        chain_instance=spice_deck.instance(kit, netlist, cell, chain_nodes, "xh"),
        chains="\n".join(chains),
        inverter=spice_deck.instance(kit, netlist, kit.inverter, {inverter_in: "i_in", inverter_out: "i_out"}, "xi"),
        sweeps="\n".join(blocks), **fields)


KINDS = ("VIN", "VOUT", "END", "BEYOND")


def parse(output, cell, sweeps):
    """{sweep index or "inverter": {kind: array}} from the deck's echo lines; a missing, short
    or garbled vector is an error for the cell."""
    vectors = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) < 3 or words[0] not in KINDS:
            continue
        try:
            index = words[1] if words[1] == "inverter" else int(words[1])
            count = int(words[2])
            values = np.array([float(word) for word in words[3:]])
        except ValueError:
            raise TransferError(f"{cell}: unparsed {words[0]} line of sweep {words[1]}") from None
        if len(values) != count:
            raise TransferError(f"{cell}: {words[0]} of sweep {index} holds {len(values)} values, "
                                f"ngspice gave {count}")
        if not np.all(np.isfinite(values)):
            raise TransferError(f"{cell}: {words[0]} of sweep {index} holds a non-number")
        vectors.setdefault(index, {})[words[0]] = values

    wanted = [("inverter", "reference inverter", ("VIN", "VOUT"))]
    wanted += [(sweep.index, sweep.name, KINDS) for sweep in sweeps]
    for index, name, kinds in wanted:
        got = vectors.get(index, {})
        for kind in kinds:
            if kind not in got:
                raise TransferError(f"{cell}: sweep {name} printed no {kind} vector")
            if len(got[kind]) != STEPS + 1:
                raise TransferError(f"{cell}: sweep {name} returned {len(got[kind])} points of "
                                    f"{kind}, not the {STEPS + 1} asked")
    return vectors


def crossing(x, y, level, rising):
    """The first x at which y reaches level going the given way, by linear interpolation;
    None when it never does."""
    reached = y >= level if rising else y <= level
    hits = np.nonzero(reached)[0]
    if not len(hits):
        return None
    i = hits[0]
    if i == 0:
        return float(x[0])
    return float(x[i - 1] + (level - y[i - 1]) * (x[i] - x[i - 1]) / (y[i] - y[i - 1]))


def inverse(x, y, level):
    """The input at which a monotone stretch of the sampled curve passes level, searched from
    the low input end."""
    rising = y[-1] > y[0]
    found = crossing(x, y, level, rising)
    if found is None or (found == x[0] and y[0] != level):
        raise TransferError(f"the curve never passes {level:.6g} V")
    return found


def far_rail(level, vdd):
    """The band edge within 10% of VDD of the rail opposite to an output at level."""
    return RULE * vdd if level > vdd / 2 else (1 - RULE) * vdd


def composed_limits(cell, inverter, vdd, stages):
    """Chain limits of a cell followed by `stages` reference inverters, from the two curves.

    Going back from the end's band edge through each inverter's curve converges on the
    inverter's switching point, so each stage refines the figure instead of amplifying the
    sampling error, as a direct sweep of the whole chain would."""
    (x, y), (inverter_x, inverter_y) = cell, inverter
    limits = {}
    for name, quiet in (("low_to_high", 0), ("high_to_low", -1)):
        level = y[quiet]
        for _ in range(stages):
            level = inverter_y[-1] if level > vdd / 2 else inverter_y[0]
        target = far_rail(level, vdd)
        for _ in range(stages):
            target = inverse(inverter_x, inverter_y, target)
        limits[name] = inverse(x, y, target)
    return limits


def swept_limits(x, end, vdd):
    """The same limits read from the direct sweep of the chain's end, to a sweep step."""
    start = end[0]
    up = crossing(x, end, far_rail(start, vdd), start < vdd / 2)
    down = crossing(x[::-1], end[::-1], far_rail(end[-1], vdd), end[-1] < vdd / 2)
    if up is None or down is None:
        raise TransferError(f"the chain's end runs from {start:.4g} V to {end[-1]:.4g} V and never "
                            f"reaches both far rails")
    return {"low_to_high": up, "high_to_low": down}


def backward_step(vin, vout, sense):
    """The largest step of the output against the curve's sense, and the input where it starts."""
    steps = np.diff(vout) * (1 if sense == "negative_unate" else -1)
    index = int(np.argmax(steps))
    return float(steps[index]), float(vin[index])


def measure_sweep(sweep, vectors, inverter, vdd, stages):
    record = {"pin": sweep.pin, "output": sweep.output, "when": sweep.when, "sense": sweep.sense}

    # ASAP7 BUFx2 at 0.3 V jumps between two solutions from one input step to the next
    size, where = backward_step(vectors["VIN"], vectors["VOUT"], sweep.sense)
    if size > JUMP * vdd:
        record["refused"] = (f"the output steps {size * 1e3:.1f} mV against the arc's sense at {where:.6g} V, "
                             f"more than {JUMP:.0%} of VDD, so the DC solution is not single-valued there")
        return record
    try:
        record["figures"] = curves.figures(vectors["VIN"], vectors["VOUT"], vdd, sweep.sense)
    except curves.CurveError as error:
        record["refused"] = str(error)
        return record

    curve = (vectors["VIN"], vectors["VOUT"])
    try:
        record["chain"] = chain_record(curve, vectors, inverter, vdd, stages)
    except TransferError as error:
        record["chain_refused"] = str(error)
    return record


def chain_record(curve, vectors, inverter, vdd, stages):
    """The composed chain limits, checked against one more stage and the direct sweep; the
    curve keeps its figures when these fail, and the limit stands out with the reason."""
    limits = composed_limits(curve, inverter, vdd, stages)
    longer = composed_limits(curve, inverter, vdd, stages + 1)
    swept = swept_limits(vectors["VIN"], vectors["END"], vdd)
    swept_longer = swept_limits(vectors["VIN"], vectors["BEYOND"], vdd)

    shift = max(abs(limits[key] - longer[key]) for key in limits)
    if shift >= STAGE_SHIFT:
        raise TransferError(f"stage {stages + 1} moves the chain limit by {shift * 1e3:.3f} mV, "
                            f"not less than {STAGE_SHIFT * 1e3:g} mV")
    step = vdd / STEPS
    for found, direct, count in ((limits, swept, stages), (longer, swept_longer, stages + 1)):
        for key in found:
            if abs(found[key] - direct[key]) > SWEPT_STEPS * step:
                raise TransferError(
                    f"the {key} limit of {count} stages is {found[key]:.6g} V from the curves but "
                    f"{direct[key]:.6g} V on the swept chain, {abs(found[key] - direct[key]) * 1e3:.3f} mV "
                    f"apart, more than {SWEPT_STEPS} sweep steps ({SWEPT_STEPS * step * 1e3:.3g} mV)")
    return dict(limits, stages=stages, stage_shift=shift,
                swept_low_to_high=swept["low_to_high"], swept_high_to_low=swept["high_to_low"])


def made_by(kit, corner):
    return f"Generated by ovmargin from ngspice runs (make KIT={kit.name} CORNER={corner.name} noise-dc)"


def measure_cell(kit, corner, cell_name, kit_path, build, workers=None):
    """Write build/noise/CELL.json with the figures of every sweep and CELL.npz with the curves,
    or CELL.missing with the reason when the run or a sweep fails."""
    from ..timing.flow import kit_view
    build = Path(build)
    folder = build / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (folder / f"{cell_name}.json", folder / f"{cell_name}.npz", folder / f"{cell_name}.missing"):
        stale.unlink(missing_ok=True)

    kit_library, _ = kit_view(kit_path)
    kit_cell = kit_library.cell(cell_name)
    if kit_cell is None:
        raise TransferError(f"{cell_name} is not in {kit_path}")
    inputs, outputs, sweeps, excluded = cell_sweeps(kit_cell)
    runner = Runner(build.parent, kit, workers)
    netlist = spice_deck.netlist_path(kit, build.parent)
    stages = kit.chain_stages

    try:
        deck = render(kit, corner, netlist, cell_name, inputs, outputs, sweeps, stages)
        try:
            output = runner.run(deck)
        except SpiceError as error:
            raise TransferError(f"{cell_name}: {error}") from None
        vectors = parse(output, cell_name, sweeps)
        inverter = (vectors["inverter"]["VIN"], vectors["inverter"]["VOUT"])
        records = []
        for sweep in sweeps:
            records.append(measure_sweep(sweep, vectors[sweep.index], inverter, corner.vdd, stages))
    except TransferError as error:
        (folder / f"{cell_name}.missing").write_text(f"{error}\n")
        print(f"left out: {error}")
        return None

    summary = {"generator": made_by(kit, corner), "kit": kit.name, "corner": corner.name, "vdd": corner.vdd,
               "cell": cell_name, "step": corner.vdd / STEPS, "chain_stages": stages, "inverter": kit.inverter,
               "runs": runner.runs, "points": runner.points, "cached": runner.cached,
               "curves": records, "excluded": excluded}
    (folder / f"{cell_name}.json").write_text(json.dumps(summary, indent=2, default=finite) + "\n")
    np.savez_compressed(folder / f"{cell_name}.npz", **{
        f"{kind}_{sweep.index}": vectors[sweep.index][kind] for sweep in sweeps for kind in ("VIN", "VOUT")})
    return summary


def finite(value):
    if isinstance(value, (np.floating, np.integer)):
        value = value.item()
        if math.isfinite(value):
            return value
    raise TypeError(f"cannot write {value!r}")


def load_curves(folder, cell):
    """{(pin, output, when): (vin, vout)} of a measured cell."""
    folder = Path(folder)
    path = folder / f"{cell}.json"
    if not path.exists():
        missing = folder / f"{cell}.missing"
        reason = missing.read_text().strip() if missing.exists() else "not measured"
        raise TransferError(f"{cell}: no transfer curves in {folder} ({reason})")
    summary = json.loads(path.read_text())
    arrays = np.load(folder / f"{cell}.npz")
    found = {}
    for index, record in enumerate(summary["curves"]):
        found[(record["pin"], record["output"], record["when"])] = (arrays[f"VIN_{index}"], arrays[f"VOUT_{index}"])
    return summary, found
