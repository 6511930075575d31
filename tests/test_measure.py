import math
from dataclasses import replace
from pathlib import Path

import pytest

from ovmargin import kits
from ovmargin.spice import deck as spice_deck
from ovmargin.spice.run import Runner
from ovmargin.timing import measure
from ovmargin.timing.function import Arc

CASES = Path(__file__).parent / "cases" / "spice"
RESISTANCE = 10e3
LOAD = 100e-15
TAU = RESISTANCE * LOAD

# unequal thresholds on the two edges, so a swapped edge or sense moves every figure
THRESHOLDS = measure.Thresholds(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.3,
                                lower_rise=0.1, upper_rise=0.9, lower_fall=0.2, upper_fall=0.8,
                                derate=0.5)


def rc_output(tmp_path, positive):
    kit = replace(kits.load("sky130hd"), models=(), power=(), ground=())
    corner = kits.Corner("tt_025C_1v80", "tt", 25.0, 1.8)
    arc = Arc("A", "Y", (), "", "positive_unate" if positive else "negative_unate")
    points = [("p0", 1e-13, LOAD, 40 * TAU, TAU / 50)]
    deck = measure.arc_deck(kit, corner, CASES / "rc_cell.sp", "rc_cell", arc, ["A"], "Y", points, THRESHOLDS)
    output = Runner(tmp_path, kit, 1).run(deck)
    return measure.read_point(measure.read_points(output)["p0"], 1.8, THRESHOLDS, positive)


@pytest.mark.slow
def test_rc_delay_slew_and_charge_match_closed_form(tmp_path):
    result = rc_output(tmp_path, positive=True)

    # step response of one pole, v = 1 - exp(-t/tau) rising and exp(-t/tau) falling
    assert result.cell_rise == pytest.approx(TAU * math.log(2), rel=0.01)
    assert result.cell_fall == pytest.approx(TAU * math.log(1 / 0.3), rel=0.01)
    assert result.rise_transition == pytest.approx(TAU * math.log(0.9 / 0.1) / 0.5, rel=0.01)
    assert result.fall_transition == pytest.approx(TAU * math.log(0.8 / 0.2) / 0.5, rel=0.01)

    # all input charge ends on the load, so charge over swing is the load
    assert result.rise_capacitance == pytest.approx(LOAD, rel=0.01)
    assert result.fall_capacitance == pytest.approx(LOAD, rel=0.01)


@pytest.mark.slow
def test_rc_read_as_inverting_fails_to_settle(tmp_path):
    assert rc_output(tmp_path, positive=False) == "unsettled"


def test_ramp_follows_thresholds_and_derate():
    assert THRESHOLDS.ramp_rise(1e-9) == pytest.approx(1e-9 * 0.5 / 0.8)
    assert THRESHOLDS.ramp_fall(1e-9) == pytest.approx(1e-9 * 0.5 / 0.6)


def test_failed_measure_is_no_value():
    assert measure.read_point(None, 1.8, THRESHOLDS, True) is None
    short = "POINT p0 " + " ".join(["1.0"] * (len(measure.FIELDS) - 1)) + " \n"
    assert measure.read_points(short)["p0"] is None
    garbled = "POINT p0 " + " ".join(["x"] * len(measure.FIELDS))
    assert measure.read_points(garbled)["p0"] is None


def test_unsettled_point_is_refused():
    values = dict(d_rise=1e-9, s_rise=1e-9, d_fall=1e-9, s_fall=1e-9, q_rise=1e-15, q_fall=1e-15,
                  v_mid=1.8 * 0.979, v_end=0.0)
    assert measure.read_point(values, 1.8, THRESHOLDS, True) == "unsettled"
    values["v_mid"] = 1.8 * 0.981
    assert isinstance(measure.read_point(values, 1.8, THRESHOLDS, True), measure.PointResult)
    values["v_end"] = 1.8 * 0.021
    assert measure.read_point(values, 1.8, THRESHOLDS, True) == "unsettled"


def test_other_outputs_are_left_open():
    kit = replace(kits.load("sky130hd"), models=(), power=(), ground=())
    corner = kits.Corner("tt_025C_1v80", "tt", 25.0, 1.8)
    arc = Arc("A", "Y", (), "", "positive_unate")
    points = [("p0", 1e-13, LOAD, 40 * TAU, TAU / 50)]
    deck = measure.arc_deck(kit, corner, CASES / "rc_cell.sp", "rc_pair", arc, ["A"], "Y", points,
                            THRESHOLDS, open_outputs=["Z"])
    assert "xdut in out open_z rc_pair" in deck.splitlines()
    with pytest.raises(spice_deck.DeckError, match="port Z"):
        measure.arc_deck(kit, corner, CASES / "rc_cell.sp", "rc_pair", arc, ["A"], "Y", points, THRESHOLDS)
