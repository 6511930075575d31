import math
from numbers import Real

import numpy as np

SENSES = ("negative_unate", "positive_unate")
LOBES = ("high", "low")
PINS = ("A", "B")
RAIL_LIMIT = 0.1  # of VDD, for the rail check and the far-rail threshold
SLACK = 1e-9  # of VDD, so that a level exactly at a limit is kept after rounding
ENDS = 1e-6  # of VDD, how far the sweep may start from 0 and end from VDD
SQRT2 = math.sqrt(2.0)


class CurveError(Exception):
    pass


def _falling(sense):
    if sense not in SENSES:
        raise CurveError(f"unknown sense {sense!r}, expected one of {', '.join(SENSES)}")
    return sense == "negative_unate"


def _samples(x, y, label):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise CurveError(f"{label} does not hold numbers: {error}") from error
    if x.ndim != 1 or y.ndim != 1:
        raise CurveError(f"{label} must be two one-dimensional arrays, got shapes {x.shape} and {y.shape}")
    if x.size != y.size:
        raise CurveError(f"{label} has {x.size} inputs but {y.size} outputs")
    if x.size < 3:
        raise CurveError(f"{label} has {x.size} points, at least 3 are needed")
    for name, values in (("input", x), ("output", y)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise CurveError(f"{label} {name} is not finite at sample {bad[0]} ({values[bad[0]]})")
    bad = np.flatnonzero(np.diff(x) <= 0)
    if bad.size:
        raise CurveError(f"{label} input is not strictly increasing at sample {bad[0] + 1} "
                         f"({x[bad[0]]:.6g} then {x[bad[0] + 1]:.6g})")
    return x, y


def _pair(curve, label):
    try:
        x, y = curve
    except (TypeError, ValueError) as error:
        raise CurveError(f"{label} must be a pair (x, y): {error}") from error
    return _samples(x, y, label)


def _direction(y, falling, label):
    if falling and not y[0] > y[-1]:
        raise CurveError(f"{label} goes from {y[0]:.6g} to {y[-1]:.6g} V and does not fall, "
                         f"as negative_unate requires")
    if not falling and not y[0] < y[-1]:
        raise CurveError(f"{label} goes from {y[0]:.6g} to {y[-1]:.6g} V and does not rise, "
                         f"as positive_unate requires")


def _rotated(x, y, falling, label):
    if falling:
        u, v = (x - y) / SQRT2, (x + y) / SQRT2
    else:
        u, v = (x + y) / SQRT2, (y - x) / SQRT2
    step = np.diff(u)
    if not ((step > 0).all() or (step < 0).all()):
        sense = SENSES[0] if falling else SENSES[1]
        raise CurveError(f"{label} folds back in the frame rotated for {sense}: "
                         f"the rotation does not match the curve's sense")
    if step[0] < 0:
        return u[::-1], v[::-1]
    return u, v


def _extended(x, y):
    span = x[-1] - x[0]
    return np.concatenate(([x[0] - span], x, [x[-1] + span])), np.concatenate(([y[0]], y, [y[-1]]))


def squares(first, second, sense):
    """Largest square in each lobe of the butterfly of the first curve and the mirrored second curve."""
    falling = _falling(sense)
    first = _pair(first, "first curve")
    second = _pair(second, "second curve")

    # Each curve is held flat past its ends: a loop state at the rail lies on the edge of the sweep, and
    # an output a few nanovolts beyond its rail would otherwise leave that crossing outside the data.
    x, y = _extended(*first)
    curve = _rotated(x, y, falling, "first curve")
    x, y = _extended(*second)
    mirror = _rotated(y, x, falling, "mirrored second curve")
    _direction(first[1], falling, "first curve")
    _direction(second[1], falling, "second curve")

    # COMMON GRID
    low = max(curve[0][0], mirror[0][0])
    high = min(curve[0][-1], mirror[0][-1])
    if not low < high:
        raise CurveError("the first curve and the mirrored second curve do not overlap")
    grid = np.union1d(curve[0], mirror[0])
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, *curve) - np.interp(grid, *mirror)

    # CROSSINGS
    touching = np.flatnonzero(gap)
    signs = np.sign(gap[touching])
    runs = np.split(touching, np.flatnonzero(signs[1:] != signs[:-1]) + 1)
    crossings = len(runs) - 1
    if crossings == 1:
        return None
    if crossings != 3:
        raise CurveError(f"the curve and its mirror cross {crossings} times, expected one or three")

    # The lobe at lower u holds the loop state nearest (0, VDD) when falling and (0, 0) when rising,
    # so the first curve's output is high there only when falling.
    sides = [float(np.abs(gap[run]).max() / SQRT2) for run in runs[1:3]]
    left, right = ("high", "low") if falling else ("low", "high")
    return {left: sides[0], right: sides[1]}


def smaller_lobe(lobes):
    """Name and side of the smaller of the two lobes."""
    if not isinstance(lobes, dict) or set(lobes) != set(LOBES):
        raise CurveError(f"lobes must be a dict with the keys high and low, got {lobes!r}")
    for name in LOBES:
        side = lobes[name]
        if isinstance(side, bool) or not isinstance(side, Real) or math.isnan(side) or side < 0:
            raise CurveError(f"lobe {name} has no square side: {side!r}")
    name = min(LOBES, key=lambda name: lobes[name])
    return name, float(lobes[name])


def _unity(middle, gain, label):
    above = np.flatnonzero(gain >= 1)
    first, last = above[0], above[-1]
    if (first == 0 and gain[0] > 1) or (last == gain.size - 1 and gain[-1] > 1):
        raise CurveError(f"{label} gain magnitude exceeds 1 at the end of the sweep, "
                         f"so a unity-gain point lies outside it")

    def crossing(index, other):
        if gain[index] == 1:
            return float(middle[index])
        return float(middle[index] + (1 - gain[index]) * (middle[other] - middle[index])
                     / (gain[other] - gain[index]))

    return crossing(first, first - 1), crossing(last, last + 1)


def figures(vin, vout, vdd, sense):
    """Levels, gain and margins of a sampled DC transfer curve."""
    falling = _falling(sense)
    if isinstance(vdd, bool) or not isinstance(vdd, Real) or not math.isfinite(vdd) or vdd <= 0:
        raise CurveError(f"VDD must be a positive number, got {vdd!r}")
    vdd = float(vdd)
    vin, vout = _samples(vin, vout, "transfer curve")
    if abs(vin[0]) > ENDS * vdd or abs(vin[-1] - vdd) > ENDS * vdd:
        raise CurveError(f"transfer curve input runs from {vin[0]:.6g} to {vin[-1]:.6g} V, "
                         f"not from 0 to VDD = {vdd:.6g} V")
    _direction(vout, falling, "transfer curve")

    # RAIL CHECK
    voh, vol = (float(vout[0]), float(vout[-1])) if falling else (float(vout[-1]), float(vout[0]))
    limit = (RAIL_LIMIT + SLACK) * vdd
    if vdd - voh > limit:
        raise CurveError(f"VOH = {voh:.6g} V falls short of VDD = {vdd:.6g} V by "
                         f"{100 * (vdd - voh) / vdd:.2f}% of VDD: not a logic transfer")
    if vol > limit:
        raise CurveError(f"VOL = {vol:.6g} V lies above 0 V by {100 * vol / vdd:.2f}% of VDD: "
                         f"not a logic transfer")

    # FAR-RAIL CROSSING
    if falling:
        threshold = RAIL_LIMIT * vdd
        index = int(np.argmax(vout <= threshold + SLACK * vdd))
    else:
        threshold = (1 - RAIL_LIMIT) * vdd
        index = int(np.argmax(vout >= threshold - SLACK * vdd))
    if index == 0:
        raise CurveError("transfer curve output never comes within 10% of VDD of its far rail")
    fraction = min(1.0, (threshold - vout[index - 1]) / (vout[index] - vout[index - 1]))
    vx = float(vin[index - 1] + fraction * (vin[index] - vin[index - 1]))

    # GAIN
    # Gain is the secant of each sample interval, placed at its midpoint, and VIL and VIH are interpolated
    # linearly between midpoint gains. A kink on a sample comes out within half a step, but one between
    # samples with a slope far from 1 on one side can come out up to one and a half steps off.
    gain = np.abs(np.diff(vout) / np.diff(vin))
    middle = (vin[:-1] + vin[1:]) / 2
    av = float(gain.max())
    result = {"VOH": voh, "VOL": vol, "VX": vx, "VIL": None, "VIH": None, "AV": av,
              "NML": None, "NMH": None, "NM": None, "no_square": None}
    if av < 1:
        result["no_square"] = f"peak gain magnitude {av:.4g} never reaches 1, so the arc does not regenerate"
        return result
    vil, vih = _unity(middle, gain, "transfer curve")
    result.update(VIL=vil, VIH=vih, NML=vil - vol, NMH=voh - vih)

    # SQUARE
    lobes = squares((vin, vout), (vin, vout), sense)
    if lobes is None:
        result["no_square"] = "the curve crosses its mirror once, so a loop of the arc holds one state"
    else:
        result["NM"] = smaller_lobe(lobes)[1]
    return result


def benchmark(nand, nor):
    """Squares of the NAND2 and NOR2 butterfly for every pairing of swept pins, and the least of them."""
    for gate, curves in (("NAND2", nand), ("NOR2", nor)):
        if not isinstance(curves, dict):
            raise CurveError(f"{gate} curves must be a dict of pin to (x, y), got {curves!r}")
        unknown = sorted(set(curves) - set(PINS))
        if unknown:
            raise CurveError(f"{gate} curves are given for unknown pins {unknown}, expected {' and '.join(PINS)}")

    pairings = []
    for nand_pin in PINS:
        for nor_pin in PINS:
            pairing = f"NAND2 {nand_pin} with NOR2 {nor_pin}"
            for gate, curves, pin in (("NAND2", nand, nand_pin), ("NOR2", nor, nor_pin)):
                if pin not in curves:
                    raise CurveError(f"{pairing}: no {gate} curve for pin {pin}")
            try:
                lobes = squares(nand[nand_pin], nor[nor_pin], "negative_unate")
            except CurveError as error:
                raise CurveError(f"{pairing}: {error}") from error
            if lobes is None:
                raise CurveError(f"{pairing}: the butterfly crosses once and has no square")
            pairings.append({"nand": nand_pin, "nor": nor_pin, "high": lobes["high"], "low": lobes["low"]})

    least = min(({"nand": entry["nand"], "nor": entry["nor"], "lobe": lobe, "side": entry[lobe]}
                 for entry in pairings for lobe in LOBES), key=lambda candidate: candidate["side"])
    return {"pairings": pairings, "least": least}


def worst_state(records):
    """The side state with the smallest NM, or the first one whose curve has no square."""
    if not records:
        raise CurveError("no side states to compare")
    margins = []
    for record in records:
        try:
            when, result = record["when"], record["figures"]
            margin, reason = result["NM"], result["no_square"]
        except (KeyError, TypeError) as error:
            raise CurveError(f"side state record {record!r} lacks {error}") from error
        if margin is None:
            if not reason:
                raise CurveError(f"side state {when!r} has no NM and no reason for it")
        elif isinstance(margin, bool) or not isinstance(margin, Real) or not math.isfinite(margin) or margin < 0:
            raise CurveError(f"side state {when!r} has NM {margin!r}, not a square side")
        margins.append(margin)

    for record, margin in zip(records, margins):
        if margin is None:
            return record
    return min(zip(records, margins), key=lambda item: item[1])[0]
