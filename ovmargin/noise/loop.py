from dataclasses import dataclass, field

from ..spice import deck as spice_deck
from ..spice.deck import DeckError, number
from ..spice.run import SpiceError, parse_points

SENSES = ("negative_unate", "positive_unate")
STATES = ("high", "low")
FIELDS = ["lo", "hi", "flag", "last"]
STEPS = 15               # resolves VDD/2**16, 6 uV at 0.4 V
LOST = 0.9               # y within 10% of VDD of its far rail
LIMIT = 0.002            # square and loop figure agree within 2 mV
UNSET = 0.7              # y of a failed measure, this share of VDD from its own rail, is undecided

# Times are in units of the corner's FO4 delay. Just past the fold the loop crawls before it
# flips (tanh gates with an RC of one unit take 280 units at 10 uV past it and 870 at 1 uV), so
# the hold is 2000 units. The 50-unit ramp is slow enough that the state follows its equilibrium.
RAMP_UNITS = 50
HOLD_UNITS = 2000
STEP_FRACTION = 0.1      # largest step, within the loop's own edge


class LoopError(Exception):
    pass


@dataclass
class Gate:
    """One gate of the loop: the swept pin takes the loop signal, other inputs sit at the rails."""
    cell: str
    pin: str
    output: str
    sides: dict = field(default_factory=dict)    # pin -> True for vdd, False for ground
    sense: str = "negative_unate"


def describe(first, second, state):
    return f"loop of {first.cell} {first.pin} and {second.cell} {second.pin} in state {state}"


def levels(first, second, state):
    """Quiet levels of x and y in the given state, True for high."""
    if first.sense not in SENSES or second.sense not in SENSES:
        raise LoopError(f"{describe(first, second, state)}: sense must be one of {', '.join(SENSES)}")
    if first.sense != second.sense:
        raise LoopError(f"{describe(first, second, state)}: a falling and a rising gate hold no state")
    if state not in STATES:
        raise LoopError(f"{describe(first, second, state)}: state must be high or low")
    y_high = state == "high"
    x_high = y_high if second.sense == "positive_unate" else not y_high
    return x_high, y_high


def gate_line(kit, netlist, gate, node_in, node_out, name):
    nodes = {pin: "vdd" if high else "0" for pin, high in gate.sides.items()}
    nodes.update({gate.pin: node_in, gate.output: node_out})
    try:
        return spice_deck.instance(kit, netlist, gate.cell, nodes, name)
    except (DeckError, OSError) as error:
        raise LoopError(f"{gate.cell}: {error}") from None


def render(kit, corner, netlist, first, second, state, time_scale, title):
    """The bisection deck of one loop and state.

    Each noise source pushes its gate's input away from that input's quiet level: an input
    that sits low gets +vn, one that sits high gets -vn."""
    x_high, y_high = levels(first, second, state)
    vdd = corner.vdd
    own = vdd if y_high else 0.0
    ramp = RAMP_UNITS * time_scale
    step = STEP_FRACTION * time_scale
    gates = [gate_line(kit, netlist, first, "first_in", "y", "xfirst"),
             gate_line(kit, netlist, second, "second_in", "x", "xsecond")]
    return spice_deck.render(
        "loop_bisect.sp", title=title, gates="\n".join(gates),
        first_noise="-vn" if x_high else "vn", second_noise="-vn" if y_high else "vn",
        x_start=number(vdd if x_high else 0.0), y_start=number(own),
        ramp=number(ramp), step=number(step), stop=number(ramp + HOLD_UNITS * time_scale),
        steps=STEPS, top=number(vdd), half=number(vdd / 2), lost=number(LOST * vdd), own=number(own),
        unset=number(abs(own - UNSET * vdd)),
        **spice_deck.header_fields(kit, corner, netlist))


def margin(runner, kit, corner, netlist, first, second, state, time_scale):
    """Critical vn in volts, the midpoint of the final bracket."""
    name = describe(first, second, state)
    deck = render(kit, corner, netlist, first, second, state, time_scale, f"{name} at {corner.name}")
    try:
        output = runner.run(deck)
    except SpiceError as error:
        raise LoopError(f"{name}: {error}") from None

    point = parse_points(output, FIELDS).get("loop")
    if point is None:
        raise LoopError(f"{name}: the deck printed no POINT line")
    lo, hi, flag, last = point["lo"], point["hi"], int(point["flag"]), point["last"]
    if flag & 1:
        raise LoopError(f"{name}: the state is not kept at vn = 0 (y ended at {last:.4g} V)")
    if flag & 2:
        raise LoopError(f"{name}: the state is not lost at vn = {corner.vdd:.4g} V (y ended at {last:.4g} V)")
    if flag & 4:
        raise LoopError(f"{name}: the loop ended between states at vn = {(lo + hi) / 2:.6g} V "
                        f"(y at {last:.4g} V)")
    if flag or not 0 <= lo < hi:
        raise LoopError(f"{name}: the deck returned flag {flag} and bracket {lo:.6g} to {hi:.6g} V")
    return (lo + hi) / 2


def agree(square, loop, limit=LIMIT):
    """Whether the largest square and the loop figure agree; both in volts."""
    difference = abs(square - loop)
    ok = difference <= limit
    text = (f"square {square * 1e3:.3f} mV, loop {loop * 1e3:.3f} mV, difference "
            f"{difference * 1e3:.3f} mV {'within' if ok else 'over'} the limit of {limit * 1e3:g} mV")
    return ok, text
