import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from ovmargin import kits
from ovmargin.noise import loop
from ovmargin.noise.loop import Gate, LoopError
from ovmargin.spice.run import Runner

CASES = Path(__file__).parent / "cases" / "spice"
TANH = CASES / "loop_tanh.sp"
CORNER = kits.parse_corner("tt_025C_0v40")
VSW = 0.2
GAIN = 3.3
TIME_SCALE = 1e-9        # RC of the tanh gates
TOLERANCE = 0.5e-3


def tanh_kit(netlist=TANH):
    return dataclasses.replace(kits.load("sky130hd"), netlist=str(netlist), models=(),
                               power=("VDD",), ground=("VSS",))


def pair(cell, sense="negative_unate"):
    return Gate(cell, "A", "Y", sense=sense), Gate(cell, "A", "Y", sense=sense)


def unity_gain_margin(gain):
    root = math.sqrt(1 - 1 / gain)
    return VSW * (root - math.atanh(root) / gain)


def rising(switch, gain=GAIN):
    return lambda v: VSW + VSW * np.tanh(gain * (v - switch) / VSW)


def largest_square(curve, state):
    """Side of the largest square between a rising curve and its mirror, by direct search.

    Each sample of the curve is one corner of a square, and the side is bisected until the
    opposite corner meets the mirror. In the high lobe the curve corner is at the top left, in
    the low lobe at the bottom right."""
    corner = np.linspace(0, CORNER.vdd, 40001)
    level = curve(corner)
    small = np.zeros_like(corner)
    large = np.full_like(corner, CORNER.vdd)

    def inside(side):
        if state == "high":
            return corner + side <= curve(level - side)
        return corner - side >= curve(level + side)

    small[~inside(small)] = np.nan
    for _ in range(50):
        middle = (small + large) / 2
        holds = inside(middle)
        small = np.where(holds, middle, small)
        large = np.where(holds, large, middle)
    return np.nanmax(small)


class Replay:
    def __init__(self, output):
        self.output = output

    def run(self, deck):
        return self.output


# DECK

@pytest.mark.parametrize("sense, state, first_noise, second_noise, x_start, y_start", [
    ("negative_unate", "high", "{vn}", "{-vn}", "0", "0.4"),
    ("negative_unate", "low", "{-vn}", "{vn}", "0.4", "0"),
    ("positive_unate", "high", "{-vn}", "{-vn}", "0.4", "0.4"),
    ("positive_unate", "low", "{vn}", "{vn}", "0", "0"),
])
def test_noise_pushes_each_input_away_from_its_quiet_level(sense, state, first_noise, second_noise, x_start, y_start):
    first, second = pair("loop_tanh_fall", sense)
    text = loop.render(tanh_kit(), CORNER, TANH, first, second, state, TIME_SCALE, "polarity")
    assert f"vfirst first_in x pwl(0 0 {{ramp}} {first_noise})" in text
    assert f"vsecond second_in y pwl(0 0 {{ramp}} {second_noise})" in text
    assert f".ic v(x)={x_start} v(y)={y_start}" in text
    assert "xfirst first_in y vdd 0 loop_tanh_fall" in text
    assert "xsecond second_in x vdd 0 loop_tanh_fall" in text


def test_side_pins_are_tied_to_the_rails():
    first = Gate("loop_tanh_nand", "A", "Y", {"B": True})
    second = Gate("loop_tanh_nand", "B", "Y", {"A": False})
    text = loop.render(tanh_kit(), CORNER, TANH, first, second, "high", TIME_SCALE, "sides")
    assert "xfirst first_in vdd y vdd 0 loop_tanh_nand" in text
    assert "xsecond 0 second_in x vdd 0 loop_tanh_nand" in text


def test_deck_times_follow_the_time_scale():
    first, second = pair("loop_tanh_fall")
    text = loop.render(tanh_kit(), CORNER, TANH, first, second, "high", 2e-6, "times")
    assert "ramp=0.0001" in text
    assert "tran 2e-07 0.0041 0 2e-07" in text
    assert "repeat 15" in text


def test_mixed_senses_hold_no_state():
    first = Gate("loop_tanh_fall", "A", "Y")
    second = Gate("loop_tanh_rise", "A", "Y", sense="positive_unate")
    with pytest.raises(LoopError, match="loop_tanh_fall.*falling and a rising"):
        loop.render(tanh_kit(), CORNER, TANH, first, second, "high", TIME_SCALE, "mixed")


def test_cell_without_subcircuit_names_the_cell():
    first, second = pair("loop_tanh_none")
    with pytest.raises(LoopError, match="loop_tanh_none.*no subcircuit"):
        loop.render(tanh_kit(), CORNER, TANH, first, second, "high", TIME_SCALE, "missing")


def test_missing_netlist_names_the_cell(tmp_path):
    absent = tmp_path / "absent.sp"
    first, second = pair("loop_tanh_fall")
    with pytest.raises(LoopError, match="loop_tanh_fall"):
        loop.margin(Replay(""), tanh_kit(absent), CORNER, absent, first, second, "high", TIME_SCALE)


# RESULT LINE

@pytest.mark.parametrize("output, message", [
    ("Doing analysis at TEMP = 25.000000\n", "no POINT line"),
    ("POINT loop 0.09 0.0901\n", "no POINT line"),
    ("POINT loop 0 0.2 1 0.21\n", "not kept at vn = 0"),
    ("POINT loop 0 0.4 2 0.37\n", "not lost at vn = 0.4"),
    ("POINT loop 0.05 0.1 4 0.12\n", "between states at vn = 0.075"),
    ("POINT loop 0.09 0.08 0 0.39\n", "bracket"),
])
def test_output_without_a_clean_bracket_names_the_cell(output, message):
    first, second = pair("loop_tanh_fall")
    with pytest.raises(LoopError, match=f"loop_tanh_fall A .* state high: .*{message}"):
        loop.margin(Replay(output), tanh_kit(), CORNER, TANH, first, second, "high", TIME_SCALE)


def test_margin_is_the_middle_of_the_bracket():
    first, second = pair("loop_tanh_fall")
    found = loop.margin(Replay("POINT loop 0.0939941 0.0940063 0 0.367\n"), tanh_kit(), CORNER, TANH,
                        first, second, "high", TIME_SCALE)
    assert found == pytest.approx(0.0940002, abs=1e-9)


# AGREEMENT

def test_formula_at_gain_3_3():
    assert unity_gain_margin(GAIN) / VSW == pytest.approx(0.4700, abs=5e-5)


@pytest.mark.parametrize("difference, ok", [(1.99e-3, True), (2.01e-3, False)])
def test_agreement_limit_in_either_order(difference, ok):
    square = 0.094
    for pair_of_values in ((square, square + difference), (square + difference, square)):
        result, text = loop.agree(*pair_of_values)
        assert result is ok
        assert f"difference {difference * 1e3:.3f} mV" in text
        assert "94.000 mV" in text and f"{(square + difference) * 1e3:.3f} mV" in text


# CLOSED LOOP

@pytest.mark.slow
@pytest.mark.parametrize("state", ["high", "low"])
@pytest.mark.parametrize("cell, sense", [("loop_tanh_fall", "negative_unate"), ("loop_tanh_rise", "positive_unate")])
def test_tanh_loop_meets_the_unity_gain_margin(tmp_path, cell, sense, state):
    first, second = pair(cell, sense)
    found = loop.margin(Runner(tmp_path, tanh_kit(), 1), tanh_kit(), CORNER, TANH,
                        first, second, state, TIME_SCALE)
    assert found == pytest.approx(unity_gain_margin(GAIN), abs=TOLERANCE)


# The second lobe is wider than VDD/2, as a2bb2o_1 B1's high lobe is at 0.4 V.
@pytest.mark.slow
@pytest.mark.parametrize("cell, switch, gain, apart", [("loop_tanh_rise_early", 0.17, GAIN, 0.05),
                                                       ("loop_tanh_rise_low", 0.1, 8, 0.1)])
def test_off_centre_loop_meets_the_largest_square_of_each_lobe(tmp_path, cell, switch, gain, apart):
    runner = Runner(tmp_path, tanh_kit(), 1)
    first, second = pair(cell, "positive_unate")
    curve = rising(switch, gain)
    found = {}
    for state in ("high", "low"):
        found[state] = loop.margin(runner, tanh_kit(), CORNER, TANH, first, second, state, TIME_SCALE)
        assert found[state] == pytest.approx(largest_square(curve, state), abs=TOLERANCE)
    assert found["high"] - found["low"] > apart


@pytest.mark.slow
def test_failed_run_names_the_cell(tmp_path):
    kit = tanh_kit(CASES / "loop_hollow.sp")
    first, second = pair("loop_hollow")
    with pytest.raises(LoopError, match="loop_hollow.*ngspice failed"):
        loop.margin(Runner(tmp_path, kit, 1), kit, CORNER, CASES / "loop_hollow.sp", first, second, "high", TIME_SCALE)


@pytest.mark.slow
def test_gate_below_unity_gain_holds_no_state(tmp_path):
    first, second = pair("loop_tanh_weak")
    with pytest.raises(LoopError, match="loop_tanh_weak.*not kept at vn = 0"):
        loop.margin(Runner(tmp_path, tanh_kit(), 1), tanh_kit(), CORNER, TANH, first, second, "high", TIME_SCALE)
