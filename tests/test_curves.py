import math

import numpy as np
import pytest

from ovmargin.noise.curves import CurveError, benchmark, figures, smaller_lobe, squares, worst_state

VDD = 0.4
SWING = 0.2
STEP = VDD / 2000
FALLING = "negative_unate"
RISING = "positive_unate"


def sweep():
    return np.linspace(0.0, VDD, 2001)


def tanh_function(gain, sense, swing=SWING, middle=VDD / 2):
    sign = -1 if sense == FALLING else 1
    return lambda x: VDD / 2 + sign * swing * np.tanh(gain * (np.asarray(x) - middle) / swing)


def tanh_curve(gain, sense, swing=SWING, middle=VDD / 2):
    x = sweep()
    return x, tanh_function(gain, sense, swing, middle)(x)


def piecewise(corners, sense):
    """Samples through the corners of a falling curve, mirrored left to right when rising."""
    x = sweep()
    corner_x, corner_y = np.array(corners).T
    if sense == RISING:
        return x, np.interp(VDD - x, corner_x, corner_y)
    return x, np.interp(x, corner_x, corner_y)


def ramp(high, low, sense):
    return piecewise([(0.0, high), (0.15, high - 0.075), (0.25, low + 0.05), (VDD, low)], sense)


def hand_margin(gain, swing):
    root = math.sqrt(1 - 1 / gain)
    return swing * (root - math.atanh(root) / gain)


def brute_square(between, step=VDD / 200):
    """Largest square inside the sweep's box over a grid of lower-left corners, refined around the best."""
    def inside(x, y):
        return (x >= 0) & (x <= VDD) & (y >= 0) & (y <= VDD) & between(x, y)

    def best(corner_x, corner_y):
        a, b = (values.ravel() for values in np.meshgrid(corner_x, corner_y))
        fits = lambda side: (inside(a, b) & inside(a + side, b) & inside(a, b + side)
                             & inside(a + side, b + side))
        low, high = np.zeros_like(a), np.full_like(a, VDD)
        for _ in range(40):
            side = (low + high) / 2
            grows = fits(side)
            low = np.where(grows, side, low)
            high = np.where(grows, high, side)
        low = np.where(inside(a, b), low, 0.0)
        index = int(np.argmax(low))
        return low[index], a[index], b[index]

    grid = np.arange(0.0, VDD + step / 2, step)
    _, a, b = best(grid, grid)
    fine = np.linspace(-2 * step, 2 * step, 81)
    return best(a + fine, b + fine)[0]


# LARGEST SQUARE

@pytest.mark.parametrize("sense", [FALLING, RISING])
@pytest.mark.parametrize("gain", [3.3, 8.0])
def test_square_of_tanh_matches_gain_formula(sense, gain):
    result = figures(*tanh_curve(gain, sense), VDD, sense)
    assert result["no_square"] is None
    assert result["NM"] == pytest.approx(hand_margin(gain, SWING), abs=0.5e-3)


def test_gain_formula_value():
    assert hand_margin(3.3, 1.0) == pytest.approx(0.4700, abs=0.5e-4)


@pytest.mark.parametrize("sense, middles", [(FALLING, (0.19, 0.21)), (RISING, (0.17, 0.19))])
def test_lobes_against_brute_force(sense, middles):
    first = tanh_function(3.3, sense, middle=middles[0])
    second = tanh_function(5.0, sense, middle=middles[1])
    x = sweep()
    lobes = squares((x, first(x)), (x, second(x)), sense)

    # the mirror is x = second(y), and each lobe lies between it and the first curve
    below, above = (lambda a, b: b <= first(a)), (lambda a, b: b >= first(a))
    left, right = (lambda a, b: a <= second(b)), (lambda a, b: a >= second(b))
    if sense == FALLING:
        regions = {"high": (below, right), "low": (above, left)}
    else:
        regions = {"high": (below, left), "low": (above, right)}
    for lobe, (curve_side, mirror_side) in regions.items():
        brute = brute_square(lambda a, b: curve_side(a, b) & mirror_side(a, b))
        assert lobes[lobe] - 0.05e-3 <= brute <= lobes[lobe] + 1e-5, lobe

    # an early switch of the first curve costs the state in which its input is low
    smaller, larger = ("high", "low") if sense == FALLING else ("low", "high")
    assert lobes[smaller] < lobes[larger] - 0.01


@pytest.mark.parametrize("sense", [FALLING, RISING])
def test_wrong_rotation_is_refused(sense):
    curve = tanh_curve(3.3, sense)
    other = RISING if sense == FALLING else FALLING
    with pytest.raises(CurveError, match="rotation does not match"):
        squares(curve, curve, other)
    with pytest.raises(CurveError, match="does not (fall|rise)"):
        figures(*curve, VDD, other)


def test_wrong_sense_without_fold_is_refused():
    curve = tanh_curve(0.9, FALLING, swing=0.5)
    with pytest.raises(CurveError, match="does not rise"):
        squares(curve, curve, RISING)


def test_one_crossing_has_no_square():
    curve = tanh_curve(0.9, FALLING, swing=0.5)
    assert squares(curve, curve, FALLING) is None


@pytest.mark.parametrize("beyond", [1e-9, 0.0, -1e-9])
def test_loop_state_on_the_rail_keeps_its_lobe(beyond):
    x = sweep()
    y = VDD / 2 - (VDD / 2 + beyond) * np.tanh(20 * (x - VDD / 2)) / np.tanh(20 * VDD / 2)
    lobes = squares((x, y), (x, y), FALLING)
    assert lobes is not None
    assert lobes["high"] == pytest.approx(lobes["low"], abs=1e-9)
    assert lobes["high"] > 0.1


# SMALLER LOBE

@pytest.mark.parametrize("lobes, expected", [({"high": 0.05, "low": 0.04}, ("low", 0.04)),
                                             ({"high": 0.04, "low": 0.05}, ("high", 0.04))])
def test_smaller_lobe(lobes, expected):
    assert smaller_lobe(lobes) == expected


@pytest.mark.parametrize("lobes", [{"high": 0.05}, {"high": float("nan"), "low": 0.04},
                                   {"high": 0.05, "low": None}, None])
def test_smaller_lobe_refuses_garbled_lobes(lobes):
    with pytest.raises(CurveError):
        smaller_lobe(lobes)


# NAND2/NOR2 BENCHMARK

def gates(nand, nor):
    curve = lambda middle: tanh_curve(3.3, FALLING, middle=middle)
    return {pin: curve(middle) for pin, middle in nand.items()}, {pin: curve(middle) for pin, middle in nor.items()}


@pytest.mark.parametrize("nand, nor, least", [
    ({"A": 0.18, "B": 0.20}, {"A": 0.20, "B": 0.22}, ("A", "B", "high")),
    ({"A": 0.20, "B": 0.18}, {"A": 0.22, "B": 0.20}, ("B", "A", "high")),
    ({"A": 0.22, "B": 0.20}, {"A": 0.20, "B": 0.18}, ("A", "B", "low")),
    ({"A": 0.20, "B": 0.22}, {"A": 0.18, "B": 0.20}, ("B", "A", "low")),
])
def test_benchmark_least_over_pairings_and_lobes(nand, nor, least):
    result = benchmark(*gates(nand, nor))
    pairings = result["pairings"]
    assert [(entry["nand"], entry["nor"]) for entry in pairings] == [("A", "A"), ("A", "B"), ("B", "A"), ("B", "B")]

    nand_pin, nor_pin, lobe = least
    assert (result["least"]["nand"], result["least"]["nor"], result["least"]["lobe"]) == least
    chosen = next(entry for entry in pairings if (entry["nand"], entry["nor"]) == (nand_pin, nor_pin))
    assert result["least"]["side"] == chosen[lobe]
    others = [entry[name] for entry in pairings for name in ("high", "low") if entry is not chosen or name != lobe]
    assert result["least"]["side"] < min(others) - 5e-3


def test_benchmark_names_a_pairing_without_square():
    nand, nor = gates({"A": 0.2, "B": 0.2}, {"A": 0.2})
    nor["B"] = tanh_curve(0.2, FALLING, swing=0.5)
    with pytest.raises(CurveError, match="NAND2 A with NOR2 B"):
        benchmark(nand, nor)


def test_benchmark_names_a_pairing_with_a_missing_pin():
    nand, nor = gates({"A": 0.2}, {"A": 0.2, "B": 0.2})
    with pytest.raises(CurveError, match="NAND2 B with NOR2 A: no NAND2 curve for pin B"):
        benchmark(nand, nor)


# GAIN AND LEVELS

KINKED = [(0.0, 0.395), (0.15, 0.32), (0.23013, 0.32 - 3 * 0.08013), (VDD, 0.003)]
EVEN = [(0.0, 0.39), (0.12, 0.33), (0.30013, 0.33 - 1.5 * 0.18013), (VDD, 0.39 - 0.5 * VDD - 0.18013)]


@pytest.mark.parametrize("sense", [FALLING, RISING])
def test_unity_gain_points_of_kinked_curve(sense):
    # Slopes of 0.5, 1.5 and 0.5 with one kink on a sample and one between samples. A kink between samples
    # with slopes far from 1 on one side can come out up to one and a half steps off, so this curve keeps
    # them evenly about 1.
    kinks = [0.12, 0.30013] if sense == FALLING else [VDD - 0.30013, VDD - 0.12]
    result = figures(*piecewise(EVEN, sense), VDD, sense)
    assert abs(result["VIL"] - kinks[0]) <= STEP / 2
    assert abs(result["VIH"] - kinks[1]) <= STEP / 2
    assert result["AV"] == pytest.approx(1.5, abs=1e-9)
    assert result["NML"] == pytest.approx(result["VIL"] - result["VOL"])
    assert result["NMH"] == pytest.approx(result["VOH"] - result["VIH"])
    assert result["NM"] > 0


@pytest.mark.parametrize("sense", [FALLING, RISING])
def test_steep_kink_on_a_sample(sense):
    kink = 0.15 if sense == FALLING else VDD - 0.15
    result = figures(*piecewise(KINKED, sense), VDD, sense)
    assert abs(result["VIL" if sense == FALLING else "VIH"] - kink) <= STEP / 2
    assert result["AV"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("sense", [FALLING, RISING])
def test_levels_and_far_rail_crossing(sense):
    corner_x, corner_y = np.array(KINKED).T
    if sense == FALLING:
        crossing = np.interp(0.1 * VDD, corner_y[::-1], corner_x[::-1])
    else:
        crossing = VDD - np.interp(0.9 * VDD, corner_y[::-1], corner_x[::-1])
    result = figures(*piecewise(KINKED, sense), VDD, sense)
    assert result["VOH"] == pytest.approx(0.395, abs=1e-12)
    assert result["VOL"] == pytest.approx(0.003, abs=1e-12)
    assert result["VX"] == pytest.approx(crossing, abs=1e-9)


def test_far_rail_crossing_of_tanh():
    result = figures(*tanh_curve(3.3, FALLING), VDD, FALLING)
    assert result["VX"] == pytest.approx(VDD / 2 + SWING * math.atanh(0.8) / 3.3, abs=1e-6)


# RAIL CHECK

@pytest.mark.parametrize("sense", [FALLING, RISING])
@pytest.mark.parametrize("level", ["VOH", "VOL"])
def test_level_beyond_rail_limit_is_refused(sense, level):
    high, low, value = (0.899 * VDD, 0.0, "0.3596") if level == "VOH" else (VDD, 0.101 * VDD, "0.0404")
    with pytest.raises(CurveError, match=rf"{level} = {value} V .* 10\.10% of VDD: not a logic transfer"):
        figures(*ramp(high, low, sense), VDD, sense)


@pytest.mark.parametrize("sense", [FALLING, RISING])
@pytest.mark.parametrize("short", [0.099, 0.1])
def test_level_within_rail_limit_is_kept(sense, short):
    for high, low in (((1 - short) * VDD, 0.0), (VDD, short * VDD)):
        result = figures(*ramp(high, low, sense), VDD, sense)
        assert (result["VOH"], result["VOL"]) == pytest.approx((high, low), abs=1e-12)


# REGENERATION

@pytest.mark.parametrize("sense", [FALLING, RISING])
def test_gain_below_one_has_no_square(sense):
    result = figures(*tanh_curve(0.9, sense, swing=0.5), VDD, sense)
    assert result["AV"] == pytest.approx(0.9, abs=1e-3)
    assert "never reaches 1" in result["no_square"]
    assert [result[name] for name in ("VIL", "VIH", "NML", "NMH", "NM")] == [None] * 5


@pytest.mark.parametrize("sense", [FALLING, RISING])
def test_gain_above_one_has_a_square(sense):
    result = figures(*tanh_curve(1.1, sense, swing=0.3), VDD, sense)
    assert result["no_square"] is None
    assert result["NM"] > 0
    assert result["NM"] == pytest.approx(hand_margin(1.1, 0.3), abs=0.5e-3)
    assert result["VIL"] < result["VIH"]


# GARBLED INPUT

def garbled(change):
    vin, vout = tanh_curve(3.3, FALLING)
    arguments = {"vin": vin, "vout": vout, "vdd": VDD, "sense": FALLING}
    change(arguments)
    return arguments


def spoil(name, index, value):
    def change(arguments):
        arguments[name] = arguments[name].copy()
        arguments[name][index] = value
    return change


@pytest.mark.parametrize("change, reason", [
    (spoil("vout", 700, float("nan")), "not finite at sample 700"),
    (spoil("vin", 5, float("inf")), "not finite"),
    (lambda arguments: arguments.update(vout=arguments["vout"][:-1]), "2001 inputs but 2000 outputs"),
    (lambda arguments: arguments.update(vin=arguments["vin"] * 0.975), "not from 0 to VDD"),
    (lambda arguments: arguments.update(vin=arguments["vin"] + 0.001), "not from 0 to VDD"),
    (spoil("vin", 10, 0.0), "not strictly increasing at sample 10"),
    (lambda arguments: arguments.update(vin=[0.0, VDD], vout=[VDD, 0.0]), "at least 3"),
    (lambda arguments: arguments.update(sense="negative"), "unknown sense"),
    (lambda arguments: arguments.update(vdd=float("nan")), "VDD must be a positive number"),
    (lambda arguments: arguments.update(vout=arguments["vout"][::-1]), "does not fall"),
])
def test_garbled_curve_is_refused(change, reason):
    with pytest.raises(CurveError, match=reason):
        figures(**garbled(change))


def test_garbled_pair_is_refused():
    x, y = tanh_curve(3.3, FALLING)
    with pytest.raises(CurveError, match="second curve"):
        squares((x, y), (x, y[:-1]), FALLING)
    with pytest.raises(CurveError, match="unknown sense"):
        squares((x, y), (x, y), "rising")


# WORST SIDE STATE

def state(when, margin):
    reason = None if margin is not None else "peak gain magnitude 0.9 never reaches 1"
    return {"when": when, "figures": {"NM": margin, "no_square": reason}}


@pytest.mark.parametrize("margins, worst", [((0.05, 0.04), "B"), ((0.04, 0.05), "A")])
def test_worst_state_takes_smallest_margin(margins, worst):
    records = [state("A", margins[0]), state("B", margins[1])]
    assert worst_state(records)["when"] == worst


def test_worst_state_takes_first_state_without_square():
    records = [state("A", 0.01), state("B", None), state("C", 0.005), state("D", None)]
    assert worst_state(records)["when"] == "B"


@pytest.mark.parametrize("records", [[], [{"when": "A"}], [state("A", float("nan"))],
                                     [{"when": "A", "figures": {"NM": None, "no_square": None}}]])
def test_worst_state_refuses_garbled_records(records):
    with pytest.raises(CurveError):
        worst_state(records)
