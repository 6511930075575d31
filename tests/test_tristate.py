import math
import re
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest

from ovmargin import kits, liberty
from ovmargin.spice import deck as spice_deck
from ovmargin.spice.deck import number
from ovmargin.spice.run import Runner, parse_points
from ovmargin.timing import characterise as char, tristate
from ovmargin.timing.characterise import STEP_FLOOR, ArcTables, CellTables, CharacteriseError, Window, key
from ovmargin.timing.function import Arc, three_state_pin
from ovmargin.timing.measure import Thresholds
from ovmargin.timing.view import TABLE_ORDER, cell_library, corner_header

CASES = Path(__file__).parent / "cases" / "timing"
THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
EBUFN = tristate.Driver("sky130_fd_sc_hd__ebufn_4", ("A", "TE_B"), "Z", "(A)", "TE_B", True)
FF = 1e-15


# ENABLE PIN

def test_three_state_names_its_pin_and_the_level_that_turns_the_output_off():
    assert three_state_pin("(TE_B)", ["A", "TE_B"]) == ("TE_B", True)
    assert three_state_pin("!EN", ["EN", "A"]) == ("EN", False)


@pytest.mark.parametrize("text", ["TE_B & A", "(TE_B", "TE_B & !TE_B", "TE_B | !TE_B", "OE"])
def test_three_state_that_is_not_one_input_fails(text):
    with pytest.raises(ValueError):
        three_state_pin(text, ["A", "TE_B"])


def test_enable_and_disable_senses_follow_the_off_level():
    assert EBUFN.arc("enable").sense == "negative_unate"
    assert EBUFN.arc("disable").sense == "positive_unate"
    assert EBUFN.arc("disable").timing_type == "three_state_disable"
    active_high = tristate.Driver("cell", ("A", "OE"), "Z", "(A)", "OE", False)
    assert active_high.arc("enable").sense == "positive_unate"
    assert active_high.arc("disable").sense == "negative_unate"


def test_data_arcs_hold_the_enable_pin_at_its_on_rail():
    kit = kits.load("sky130hd")
    assert EBUFN.held_on(kit).ground == kit.ground + ("TE_B",)
    assert EBUFN.held_on(kit).power == kit.power
    active_high = tristate.Driver("cell", ("A", "OE"), "Z", "(A)", "OE", False)
    assert active_high.held_on(kit).power == kit.power + ("OE",)


def test_driving_levels_and_a_value_no_input_gives():
    assert EBUFN.driving(True) == {"A": True}
    assert EBUFN.driving(False) == {"A": False}
    stuck = tristate.Driver("cell", ("A", "TE_B"), "Z", "A & !A", "TE_B", True)
    with pytest.raises(CharacteriseError, match="drives Z high"):
        stuck.driving(True)


# OUTPUT LOAD INDEX

def test_index_keeps_the_kit_values_above_the_output_capacitance():
    index = [2.06 * FF, 5.7039 * FF, 6.58 * FF, 9.0 * FF]
    assert tristate.index_loads(index, 5.2 * FF, 2.06 * FF) == [5.7039 * FF, 6.58 * FF, 9.0 * FF]
    assert tristate.index_loads(index, 7.0 * FF, 2.06 * FF) == [9.0 * FF]


def test_index_starts_one_pin_beyond_the_output_capacitance_when_the_kit_starts_higher():
    index = [5.7 * FF, 9.0 * FF]
    assert tristate.index_loads(index, 3.0 * FF, 2.0 * FF) == pytest.approx([5.0 * FF, 5.7 * FF, 9.0 * FF])

    # the kit's first value 2.01 fF and 1.99 fF beyond the output's capacitance
    assert tristate.index_loads(index, 3.69 * FF, 2.0 * FF) == pytest.approx([5.69 * FF, 5.7 * FF, 9.0 * FF])
    assert tristate.index_loads(index, 3.71 * FF, 2.0 * FF) == [5.7 * FF, 9.0 * FF]


def test_index_below_the_output_capacitance_keeps_one_pin_only():
    assert tristate.index_loads([1 * FF, 2 * FF], 5 * FF, 2 * FF) == pytest.approx([7 * FF])


# DECKS

@pytest.fixture
def plain_instance(monkeypatch):
    monkeypatch.setattr(tristate.spice_deck, "instance", lambda *args, **kwargs: "xdut side_a en out cell")


def deck(kind, rises):
    kit = kits.load("sky130hd")
    corner = kits.parse_corner("tt_025C_1v80")
    return tristate.edge_deck(kind, kit, corner, "netlist.sp", EBUFN, rises,
                              [("p0", 1e-11, 10 * FF, 2e-10, 1e-12)], THRESHOLDS, 1e5, -2.5e-11)


def test_enable_deck_starts_the_output_at_the_other_rail(plain_instance):
    rising = deck("enable", True)
    assert ".ic v(out)=0\n" in rising and "va side_a 0 {vdd}" in rising
    assert "alterparam t1=2e-12\n" in rising
    assert "ven en 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0)" in rising
    assert "trig v(en) val=0.9 fall=1 targ v(out) val=0.9 rise=1" in rising
    assert "cl out 0 {cl}\nbhold out 0 i=-2.5e-11*min(1, abs(v(en)-0)/(0.01*{vdd}))\n" in rising
    falling = deck("enable", False)
    assert ".ic v(out)=1.8\n" in falling and "va side_a 0 0" in falling
    assert "targ v(out) val=0.9 fall=1" in falling


def test_disable_deck_pulls_towards_the_other_rail_to_the_nearest_slew_threshold(plain_instance):
    rising = deck("disable", True)
    assert "rpull out vdd {rpull}" in rising and "va side_a 0 0" in rising
    assert "ven en 0 pwl(0 0 {t1} 0 {t1+tr} {vdd})" in rising
    assert "let target = v_start + 0.36\n" in rising
    assert "trig v(en) val=0.9 rise=1 targ v(out) val=$&target rise=1" in rising
    falling = deck("disable", False)
    assert "rpull out 0 {rpull}" in falling and "va side_a 0 {vdd}" in falling
    assert "let target = v_start - 0.36\n" in falling and "targ v(out) val=$&target fall=1" in falling
    assert "alterparam rpull=100000" in falling
    assert "hold" not in rising and "hold" not in falling


def test_enable_deck_without_the_leakage_at_its_starting_rail_fails(plain_instance):
    with pytest.raises(ValueError, match="needs the disabled driver's leakage"):
        tristate.edge_deck("enable", kits.load("sky130hd"), kits.parse_corner("tt_025C_1v80"), "netlist.sp", EBUFN,
                           True, [("p0", 1e-11, 10 * FF, 2e-10, 1e-12)], THRESHOLDS, 1e5)


# READING EDGES

def values(**changes):
    found = dict(d=1e-10, s=2e-10, q=-3e-15, v_start=0.0, v_end=1.8)
    found.update(changes)
    return found


def test_enable_edge_reads_delay_slew_and_charge():
    edge = tristate.read_edge("enable", values(), 1.8, True, THRESHOLDS)
    assert (edge.delay, edge.slew, edge.charge) == (1e-10, 2e-10, 3e-15)


def test_output_off_its_starting_rail_is_refused_just_past_the_limit():
    assert isinstance(tristate.read_edge("enable", values(v_start=0.0359), 1.8, True, THRESHOLDS), tristate.Edge)
    assert tristate.read_edge("enable", values(v_start=0.0361), 1.8, True, THRESHOLDS) == "unsettled"
    assert tristate.read_edge("enable", values(v_end=1.7639), 1.8, True, THRESHOLDS) == "unsettled"
    falling = values(v_start=1.8 - 0.0361, v_end=0.0)
    assert tristate.read_edge("enable", falling, 1.8, False, THRESHOLDS) == "unsettled"


def test_disable_edge_started_at_the_wrong_rail_is_refused():
    record = dict(d=1e-10, q=1e-15, v_start=1.8, v_edge=1.81)
    assert tristate.read_edge("disable", record, 1.8, True, THRESHOLDS) == "unsettled"
    edge = tristate.read_edge("disable", record, 1.8, False, THRESHOLDS)
    assert (edge.delay, edge.start, edge.level) == (1e-10, 1.8, 1.81) and math.isnan(edge.slew)
    assert tristate.read_edge("disable", None, 1.8, False, THRESHOLDS) is None


def test_disable_start_off_its_rail_by_half_the_move_is_the_limit():
    # the move is 20% of 1.8 V, so the start may sit 0.18 V off its rail
    def read(start, rises):
        return tristate.read_edge("disable", dict(d=1e-10, q=1e-15, v_start=start, v_edge=start), 1.8, rises,
                                  THRESHOLDS)
    assert isinstance(read(0.1799, True), tristate.Edge)
    assert read(0.1801, True) == "unsettled"
    assert isinstance(read(1.6201, False), tristate.Edge)
    assert read(1.6199, False) == "unsettled"


# DISABLE CHECK

VOLTS = np.linspace(-0.18, 1.98, 241)
NO_LEAKAGE = tristate.Leakage(VOLTS, np.zeros_like(VOLTS))


def hand(load, capacitance, pull, fraction):
    return pull * (load + capacitance) * math.log(1 / (1 - fraction))


def check(name, entry, start, level, leakage=NO_LEAKAGE):
    return tristate.tail_check(name, entry, start, level, 100 * FF, 5 * FF, 1e5, THRESHOLDS, 1.8, leakage)


def test_tail_hand_calculation():
    # 100 kohm on 105 fF, moved by 20% of the swing: 2.343 ns
    record = check("cell_rise", 2.343e-9, 0.0, 0.0)
    assert record["hand_s"] == pytest.approx(2.3430e-9, rel=1e-4)
    assert record["hand_without_leakage_s"] == pytest.approx(2.3430e-9, rel=1e-4)
    assert record["within"] is True


def test_tail_runs_from_the_level_after_the_enable_ramp_to_the_start_moved_by_the_threshold():
    # from 1.81 V down to 1.7 - 0.36 V through 100 kohm on 105 fF: 10.5 ns * ln(1.81 / 1.34)
    record = check("cell_fall", 3.158e-9, 1.7, 1.81)
    assert record["hand_s"] == pytest.approx(1.05e-8 * math.log(1.81 / 1.34), rel=1e-6)
    assert record["within"] is True


@pytest.mark.parametrize("name,start", [("cell_rise", 0.0), ("cell_fall", 1.8)])
@pytest.mark.parametrize("factor,within", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_tail_check_limit_on_both_sides(name, start, factor, within):
    entry = factor * hand(100 * FF, 5 * FF, 1e5, 0.2)
    assert check(name, entry, start, start)["within"] is within


def test_tail_measured_to_half_swing_fails():
    assert not check("cell_fall", hand(100 * FF, 5 * FF, 1e5, 0.5), 1.8, 1.8)["within"]


def test_tail_from_the_wrong_rail_fails():
    with pytest.raises(CharacteriseError, match="not on the driven side"):
        check("cell_rise", 1e-9, 0.0, 1.8)


@pytest.mark.parametrize("amps", [2e-6, -2e-6])
@pytest.mark.parametrize("name,start", [("cell_rise", 0.0), ("cell_fall", 1.8)])
def test_steady_leakage_moves_the_far_rail_of_the_tail(name, start, amps):
    # a steady current I into the output moves the far rail by I R
    far = (1.8 if name == "cell_rise" else 0.0) + 1e5 * amps
    target = start + (0.36 if name == "cell_rise" else -0.36)
    record = check(name, 1e-9, start, start, tristate.Leakage(VOLTS, np.full_like(VOLTS, amps)))
    assert record["hand_s"] == pytest.approx(1.05e-8 * math.log((far - start) / (far - target)), rel=1e-6)
    assert record["hand_without_leakage_s"] == pytest.approx(1.05e-8 * math.log(1 / 0.8), rel=1e-9)


@pytest.mark.parametrize("name,start", [("cell_rise", 0.0), ("cell_fall", 1.8)])
def test_leakage_is_taken_at_the_voltages_the_tail_passes(name, start):
    # leakage through 200 kohm towards 1.2 V: a divider with the pull resistor, on 105 fF over both
    leakage = tristate.Leakage(VOLTS, (1.2 - VOLTS) / 2e5)
    far = 1.8 if name == "cell_rise" else 0.0
    parallel = 1 / (1 / 1e5 + 1 / 2e5)
    divider = parallel * (far / 1e5 + 1.2 / 2e5)
    target = start + (0.36 if name == "cell_rise" else -0.36)
    record = check(name, 1e-9, start, start, leakage)
    assert record["hand_s"] == pytest.approx(parallel * 105 * FF * math.log((divider - start) / (divider - target)),
                                             rel=1e-6)

    # the same currents read against the sweep backwards
    backwards = check(name, 1e-9, start, start, tristate.Leakage(VOLTS, leakage.amps[::-1]))
    assert backwards["hand_s"] != pytest.approx(record["hand_s"], rel=0.05)


def test_leakage_that_holds_the_output_against_the_pull_resistor_fails():
    # the tail from 0.2 V to 0.56 V: 12.4 uA out of the output holds it at 0.56 V against 100 kohm from 1.8 V
    with pytest.raises(CharacteriseError, match="holds the output at 0.56 V"):
        check("cell_rise", 1e-9, 0.2, 0.2, tristate.Leakage(VOLTS, np.full_like(VOLTS, -1.2401e-5)))
    assert check("cell_rise", 1e-9, 0.2, 0.2, tristate.Leakage(VOLTS, np.full_like(VOLTS, -1.2399e-5)))["hand_s"] > 0


@pytest.mark.parametrize("low, high", [(0.001, 1.8), (0.0, 0.359)])
def test_tail_outside_the_leakage_sweep_fails(low, high):
    short = tristate.Leakage(np.linspace(low, high, 18), np.zeros(18))
    with pytest.raises(CharacteriseError, match="leaves the leakage sweep"):
        check("cell_rise", 1e-9, 0.0, 0.0, short)
    check("cell_rise", 1e-9, 0.0, 0.0, tristate.Leakage(np.linspace(0.0, 0.3601, 18), np.zeros(18)))


def leakage_output(pull=1e5, reference=1.0, drop=None, garble=None, sign=1.0):
    """Records of both edges: 0.1 uA into the output, and with the pull resistor beside it."""
    lines = []
    for edge in ("rise", "fall"):
        records = {"v": VOLTS, "i": np.full_like(VOLTS, 1e-7),
                   "r": 1e-7 - sign * reference * VOLTS / pull}
        for name, values in records.items():
            text = " ".join(f"{value:.6g}" for value in values)
            if f"{name}_{edge}" == garble:
                text = text.replace("e", "x", 1)
            if f"{name}_{edge}" != drop:
                lines.append(f"POINT {name}_{edge} {text}")
    return "\n".join(lines)


def test_leakage_reads_the_current_into_the_output_for_each_edge():
    found = tristate.read_leakage(leakage_output(), EBUFN, 1.8, 1e5)
    for rises in (True, False):
        assert found[rises].volts == pytest.approx(VOLTS)
        assert found[rises].amps == pytest.approx(np.full_like(VOLTS, 1e-7))


@pytest.mark.parametrize("reference,passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_pull_resistor_beside_the_output_just_past_its_limit_fails(reference, passes):
    # off by a share of the voltage, so that the limit of 1% of the current at VDD bites at the top of the sweep
    scaled = (reference - 1) * 1.8 / 1.98 + 1
    output = leakage_output(reference=scaled)
    if passes:
        tristate.read_leakage(output, EBUFN, 1.8, 1e5)
    else:
        with pytest.raises(CharacteriseError, match="the pull resistor draws"):
            tristate.read_leakage(output, EBUFN, 1.8, 1e5)


def test_leakage_read_with_the_wrong_sign_fails():
    with pytest.raises(CharacteriseError, match="the pull resistor draws"):
        tristate.read_leakage(leakage_output(sign=-1.0), EBUFN, 1.8, 1e5)


@pytest.mark.parametrize("broken", [{"drop": "v_rise"}, {"drop": "r_fall"}, {"garble": "i_fall"},
                                    {"garble": "v_rise"}])
def test_missing_or_garbled_leakage_record_fails(broken):
    with pytest.raises(CharacteriseError, match="failed to measure"):
        tristate.read_leakage(leakage_output(**broken), EBUFN, 1.8, 1e5)


def test_leakage_deck_sweeps_the_disabled_output_with_the_data_of_each_edge(plain_instance):
    text = tristate.leakage_deck(kits.load("sky130hd"), kits.parse_corner("tt_025C_0v30"), "netlist.sp", EBUFN, 1e5)
    assert "ven en 0 {vdd}\n" in text
    rise, fall = text.split("echo POINT r_rise")
    assert "alterparam l_a=0\n" in rise and "alterparam l_a=0.3\n" in fall
    assert text.count("dc vout -0.03 0.33075 0.0015\n") == 4
    assert text.count("alterparam rref=100000\n") == 2


# OUTPUT CAPACITANCE

def capacitance_output(states, reference=5e-15, drop=None, garble=None, currents=None):
    lines = []
    for number, (rise, fall) in enumerate(states):
        low, high = currents[number] if currents else (1e-12, -1e-12)
        fields = [-rise * 1.8, fall * 1.8, -reference * 1.8, reference * 1.8, low, high]
        text = " ".join(f"{field:.9e}" for field in fields)
        if number == garble:
            text = text.replace("e", "x", 1)
        if number != drop:
            lines.append(f"POINT s{number} {text}")
    return "\n".join(lines)


def test_output_capacitance_is_the_mean_of_states_and_edges():
    output = capacitance_output([(5e-15, 5.2e-15), (6e-15, 6.2e-15)])
    found = tristate.read_capacitance(output, EBUFN, [{"A": False}, {"A": True}], 1.8, 2e-10)
    assert found.value == pytest.approx(5.6e-15, rel=1e-6)
    assert found.states["!A"] == pytest.approx((5e-15, 5.2e-15))
    assert found.states["A"] == pytest.approx((6e-15, 6.2e-15))
    assert found.leakage == pytest.approx(1e-12 * 2e-10 / (5e-15 * 1.8))


@pytest.mark.parametrize("currents", [[(1e-12, 0.0), (0.0, -4e-12)], [(0.0, -4e-12), (1e-12, 0.0)]])
def test_leakage_share_is_the_largest_over_states(currents):
    output = capacitance_output([(5e-15, 5e-15), (5e-15, 5e-15)], currents=currents)
    found = tristate.read_capacitance(output, EBUFN, [{"A": False}, {"A": True}], 1.8, 2e-10)
    assert found.leakage == pytest.approx(4e-12 * 2e-10 / (5e-15 * 1.8))


def test_leakage_over_each_hold_is_taken_off_its_edge():
    # 5 fF at 1.8 V; over a 1 us hold the driver leaks 4.5 fC at the high level and 2 fC at the low one
    fields = [-9e-15 - 4.5e-15, 9e-15 + 2e-15, -9e-15, 9e-15, 2e-9, -4.5e-9]
    output = "POINT s0 " + " ".join(f"{field:.9e}" for field in fields)
    found = tristate.read_capacitance(output, EBUFN, [{"A": False}], 1.8, 1e-6)
    assert found.states["!A"] == pytest.approx((5e-15, 5e-15), rel=1e-6)
    assert found.leakage == pytest.approx(0.5, rel=1e-6)


def test_reference_capacitor_just_past_its_limit_fails():
    states = [{"A": False}]
    tristate.read_capacitance(capacitance_output([(5e-15, 5e-15)], 5.0495e-15), EBUFN, states, 1.8, 2e-10)
    with pytest.raises(CharacteriseError, match="reference reads 5.05 fF"):
        tristate.read_capacitance(capacitance_output([(5e-15, 5e-15)], 5.0505e-15), EBUFN, states, 1.8, 2e-10)
    with pytest.raises(CharacteriseError, match="reference reads 4.949 fF"):
        tristate.read_capacitance(capacitance_output([(5e-15, 5e-15)], 4.9495e-15), EBUFN, states, 1.8, 2e-10)


@pytest.mark.parametrize("broken", [{"drop": 1}, {"garble": 0}])
def test_missing_or_garbled_capacitance_record_fails(broken):
    output = capacitance_output([(5e-15, 5e-15), (6e-15, 6e-15)], **broken)
    with pytest.raises(CharacteriseError, match="failed to measure"):
        tristate.read_capacitance(output, EBUFN, [{"A": False}, {"A": True}], 1.8, 2e-10)


# VIEW

def test_view_writes_three_state_groups_from_their_own_tables():
    kit_library = liberty.read(CASES / "tristate_kit_ebufn.lib")
    corner = kits.parse_corner("tt_025C_1v80")
    slews, loads = [1e-11, 1e-10], [6 * FF, 9 * FF, 34 * FF]

    def own(start):
        return {name: (np.arange(6, dtype=float).reshape(2, 3) + start + number) * 1e-9
                for number, name in enumerate(["cell_rise", "cell_fall", "rise_transition", "fall_transition"])}
    data = ArcTables("A", "Z", slews, loads, [Arc("A", "Z", (), "", "positive_unate")], {0: own(10)}, 2e-15, 3e-15)
    enable = ArcTables("TE_B", "Z", slews, loads, [EBUFN.arc("enable")], {0: own(20)}, 7e-15, 6e-15)
    disabled = {name: table for name, table in own(30).items() if name.startswith("cell_")}
    disable = ArcTables("TE_B", "Z", slews, loads, [EBUFN.arc("disable")], {0: disabled}, 7e-15, 6e-15)
    result = CellTables("sky130_fd_sc_hd__ebufn_4", [data, enable, disable])
    header = corner_header(kit_library, "nokit_ovmargin_tt_025C_1v80", corner, 1.5, "test header")
    library = liberty.parse(liberty.write(cell_library(header, kit_library.cell(result.cell), result,
                                                       1e-9, 1e-12, {"Z": 5.3e-15})))
    cell = library.cell("sky130_fd_sc_hd__ebufn_4")

    z = cell.group("pin", "Z")
    assert z.attr("capacitance").number() == pytest.approx(0.0053)
    assert z.attr("three_state").text == "(TE_B)"
    assert cell.group("pin", "TE_B").attr("rise_capacitance").number() == pytest.approx(0.007)
    assert cell.group("pin", "TE_B").attr("fall_capacitance").number() == pytest.approx(0.006)
    assert cell.group("pin", "A").attr("rise_capacitance").number() == pytest.approx(0.002)

    timings = z.groups("timing")
    assert [(timing.attr("related_pin").text, timing.attr("timing_type").text, timing.attr("timing_sense").text)
            for timing in timings] == [("A", "combinational", "positive_unate"),
                                       ("TE_B", "three_state_enable", "negative_unate"),
                                       ("TE_B", "three_state_disable", "positive_unate")]
    assert [group.kind for group in timings[2].groups()] == TABLE_ORDER
    for kind in ("fall_transition", "rise_transition"):
        zero = timings[2].groups(kind)[0]
        assert zero.names[0].text == "scalar" and zero.complexes("values")[0].values[0].floats() == [0]
    for timing, start in zip(timings, (10, 20, 30)):
        for group in [group for group in timing.groups() if group.names[0].text != "scalar"]:
            offset = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"].index(group.kind)
            written = np.array([row.floats() for row in group.complexes("values")[0].values])
            assert np.allclose(written, np.arange(6).reshape(2, 3) + start + offset, rtol=1e-7), group.kind


# WHOLE CELL, ANSWERED BY FORMULAE

class FormulaRunner:
    """Answers every deck of a three-state cell from formulae of slew, load and pull resistor. The
    disabled driver leaks `leakage` times 1 + V amperes into its output with the data of the
    disable rise, and -2 times that with the data of the disable fall."""

    def __init__(self, capacitance=5.3e-15, turn_off=2e-12, tail_factor=1.0, leakage=1e-12, vdd=1.8):
        self.capacitance = capacitance
        self.turn_off = turn_off
        self.tail_factor = tail_factor
        self.leakage = leakage
        self.vdd = vdd
        self.decks = []

    def run_all(self, decks, finished=None):
        self.decks += decks
        outputs = [self.answer(deck) for deck in decks]
        for _ in decks:
            if finished:
                finished()
        return outputs

    def answer(self, deck):
        title = deck.splitlines()[0]
        if "leakage" in title:
            return self.leakage_answer(deck)
        params, lines = {}, []
        for line in deck.splitlines():
            if line.startswith("alterparam "):
                name, value = line.split()[1].split("=")
                params[name] = float(value)
            elif line.startswith("tran "):
                params["step"] = float(line.split()[4])
            elif line.startswith("echo POINT"):
                lines.append(self.point(title, deck, line.split()[2], params))
        if "three_state" not in title and "capacitance" not in title:
            lines.append("LEVELS 0 1.8")
        return "\n".join(lines)

    def leakage_answer(self, deck):
        """A steady current into the output, and beside it the pull resistor from the deck."""
        pull = [float(line.split("=")[1]) for line in deck.splitlines() if line.startswith("alterparam rref=")][1]
        volts = np.linspace(-0.1 * self.vdd, 1.1 * self.vdd, 241)
        lines = []
        for edge, scale in (("rise", 1.0), ("fall", -2.0)):
            amps = scale * self.leakage * (1 + volts)
            for name, values in (("v", volts), ("i", amps), ("r", amps - volts / pull)):
                lines.append(f"POINT {name}_{edge} " + " ".join(f"{value:.6g}" for value in values))
        return "\n".join(lines)

    def edge_delay(self, kind, rises, params):
        if kind == "disable":
            tail = params["rpull"] * (params["cl"] + self.capacitance) * math.log(1.25)
            return (self.turn_off if rises else 2 * self.turn_off) + self.tail_factor * tail
        return 1e-11 + 0.3 * params["tr"] + 2e3 * params["cl"]

    def point(self, title, deck, point, params):
        low, high = 0.0, self.vdd
        if "capacitance" in title:
            values = [-self.capacitance * 1.8, self.capacitance * 1.8, -5e-15 * 1.8, 5e-15 * 1.8, 0.0, 0.0]
        elif "three_state_disable" in title:
            rises = "rpull out vdd" in deck
            start = low if rises else high
            values = [self.edge_delay("disable", rises, params), 4e-15, start, start]
        elif "three_state_enable" in title:
            rises = ".ic v(out)=0\n" in deck
            delay = self.edge_delay("enable", rises, params)
            values = [delay, 2 * delay, 3e-15, low if rises else high, high if rises else low]
        else:
            delay = 1e-11 + 0.3 * params["tr"] + 2e3 * params["cl"]
            values = [delay, 2 * delay, 1.5 * delay, 3 * delay, -2e-15 * 1.8, 2e-15 * 1.8, 1.8, 0.0]
        return f"POINT {point} " + " ".join(f"{value:.9e}" for value in values)


def run_cell(runner, monkeypatch):
    monkeypatch.setattr(tristate.spice_deck, "instance", lambda *args, **kwargs: "xdut side_a en out cell")
    kit = kits.load("sky130hd")
    corner = kits.parse_corner("tt_025C_1v80")
    grids = {pin: ([1e-11, 1e-10], [2 * FF, 5.7 * FF, 9 * FF, 34 * FF]) for pin in ("A", "TE_B")}
    fo4 = {"delay": 5e-11, "input_capacitance": 2e-15}
    return tristate.characterise(runner, kit, corner, "netlist.sp", EBUFN, grids, THRESHOLDS, fo4,
                                 2e-15, 1e-12)


def test_cell_decks_place_the_index_less_the_written_output_capacitance(monkeypatch):
    runner = FormulaRunner()
    result, summary, written = run_cell(runner, monkeypatch)
    assert written == {"Z": pytest.approx(5.3e-15)}
    assert [(arc.pin, arc.states[0].timing_type) for arc in result.pins] == [
        ("A", "combinational"), ("TE_B", "three_state_enable"), ("TE_B", "three_state_disable")]
    for arc in result.pins:
        assert arc.loads == pytest.approx([5.7 * FF, 9 * FF, 34 * FF])

    # every deck load is an index value less 5.3 fF
    placed = {float(line.split("=")[1]) for deck in runner.decks for line in deck.splitlines()
              if line.startswith("alterparam cl=")}
    assert min(placed) == pytest.approx(0.4 * FF)
    assert max(placed) == pytest.approx(28.7 * FF)

    enable = result.pins[1].tables[0]
    assert enable["cell_rise"][0][0] == pytest.approx(1e-11 + 0.3 * THRESHOLDS.ramp_fall(1e-11) + 2e3 * 0.4 * FF)
    assert result.pins[1].rise_capacitance == pytest.approx(4e-15 / 1.8)
    assert result.pins[1].fall_capacitance == pytest.approx(3e-15 / 1.8)
    disable = result.pins[2].tables[0]
    pull = tristate.PULL_UNITS * (5e-11 / 5) / 2e-15
    tail = pull * (0.4 * FF + 5.3e-15) * math.log(1.25)
    assert disable["cell_rise"][0][0] == pytest.approx(2e-12 + tail, rel=1e-6)
    assert disable["cell_fall"][0][0] == pytest.approx(4e-12 + tail, rel=1e-6)
    assert [check["table"] for check in summary["disable_check"]] == ["cell_rise", "cell_fall"]
    assert all(check["within"] for check in summary["disable_check"])


def test_enable_decks_hold_the_leakage_of_their_own_data_at_their_starting_rail(monkeypatch):
    # the enable rise drives A high from 0 V, as the disable fall holds it; the enable fall the other way
    runner = FormulaRunner()
    result, summary, written = run_cell(runner, monkeypatch)
    assert summary["enable_hold_A"] == {"rise": pytest.approx(-2e-12), "fall": pytest.approx(2.8e-12)}
    holds = {".ic v(out)=0\n" in deck: line for deck in runner.decks if "three_state_enable" in deck.splitlines()[0]
             for line in deck.splitlines() if line.startswith("bhold ")}
    assert holds == {True: "bhold out 0 i=-2e-12*min(1, abs(v(en)-0)/(0.01*{vdd}))",
                     False: "bhold out 0 i=2.8e-12*min(1, abs(v(en)-0)/(0.01*{vdd}))"}


def test_disable_tail_to_half_swing_leaves_the_cell_out(monkeypatch):
    runner = FormulaRunner(tail_factor=math.log(2) / math.log(1.25))
    with pytest.raises(CharacteriseError, match="misses the tail through the pull resistor"):
        run_cell(runner, monkeypatch)


# NGSPICE

# FO4 figures of sky130 as the flow's fo4.json records them; they size windows and the pull resistor
FO4 = {"tt_025C_1v80": {"delay": 5.855e-11, "input_capacitance": 2.056e-15},
       "tt_025C_0v50": {"delay": 7.531e-07, "input_capacitance": 1.403e-15},
       "tt_025C_0v40": {"delay": 8.797e-06, "input_capacitance": 1.391e-15},
       "tt_025C_0v30": {"delay": 1.3037e-04, "input_capacitance": 1.387e-15}}


def sky130(tmp_path, corner_name="tt_025C_1v80"):
    kit = kits.load("sky130hd")
    return kit, kits.parse_corner(corner_name), spice_deck.netlist_path(kit, tmp_path), Runner(tmp_path, kit, 2)


def run(runner, decks):
    outputs = runner.run_all(decks)
    for output in outputs:
        if isinstance(output, Exception):
            raise output
    return outputs


@pytest.mark.slow
def test_output_capacitance_against_a_known_capacitor(tmp_path):
    kit, corner, netlist, runner = sky130(tmp_path)
    unit = FO4[corner.name]["delay"] / 5
    deck, states = tristate.capacitance_deck(kit, corner, netlist, EBUFN, unit)
    loaded = deck.replace("\n.control", "\ncknown out 0 5f\n.control", 1)
    assert loaded != deck
    plain, extra = (tristate.read_capacitance(output, EBUFN, states, corner.vdd, tristate.HOLD_DELAYS * unit)
                    for output in run(runner, [deck, loaded]))

    # 5 fF added on the output reads as 5 fF more, in every state and on both edges
    for when in plain.states:
        for alone, with_known in zip(plain.states[when], extra.states[when]):
            assert with_known - alone == pytest.approx(5e-15, rel=0.02), when
    assert plain.leakage < 0.01


@pytest.mark.slow
def test_enable_deck_started_at_the_driven_rail_measures_no_enable(tmp_path):
    kit, corner, netlist, runner = sky130(tmp_path)
    window = Window(FO4[corner.name], THRESHOLDS)
    point = ("p0", 2e-11, 10 * FF, window(2e-11, 15 * FF), window.step(2e-11, 15 * FF))
    right = tristate.edge_deck("enable", kit, corner, netlist, EBUFN, True, [point], THRESHOLDS, hold=0.0)
    wrong = right.replace(".ic v(out)=0\n", ".ic v(out)=1.8\n")
    assert wrong != right
    outputs = run(runner, [right, wrong])
    records = [parse_points(output, tristate.FIELDS["enable"]).get("p0") for output in outputs]

    edge = tristate.read_edge("enable", records[0], corner.vdd, True, THRESHOLDS)
    assert isinstance(edge, tristate.Edge) and edge.delay > 0
    assert records[1] is None or tristate.read_edge("enable", records[1], corner.vdd, True, THRESHOLDS) == "unsettled"
    assert records[1] is None or abs(records[1]["d"] / edge.delay - 1) > 0.05


def enable_point(tmp_path, corner_name, capacitance, slew, load):
    """sky130 at one corner, the holds of its enable decks, and one enable point into load with
    capacitance on Z."""
    kit, corner, netlist, runner = sky130(tmp_path, corner_name)
    window = Window(FO4[corner_name], THRESHOLDS)
    pull = tristate.PULL_UNITS * window.unit / window.capacitance
    holds = tristate.enable_holds(tristate.disabled_leakage(runner, kit, corner, netlist, EBUFN, pull), corner.vdd)
    solver = tristate.EdgeSolver(runner, kit, corner, netlist, EBUFN, THRESHOLDS, window, pull, capacitance, holds)
    return kit, corner, netlist, runner, pull, holds, ("p0", slew, load, *solver.entry("enable", slew, load, 1))


@pytest.mark.slow
def test_enable_output_held_against_leakage_through_a_slow_ramp(tmp_path):
    # the kit's slowest slew, scaled to 0.4 V, into its lightest load with 3.5 fF on Z
    slew = 1.5e-9 * 1.502e5
    kit, corner, netlist, runner, pull, holds, point = enable_point(tmp_path, "tt_025C_0v40", 3.5 * FF, slew,
                                                                    2.06 * FF)
    decks = [tristate.edge_deck("enable", kit, corner, netlist, EBUFN, False, [point], THRESHOLDS, pull, hold)
             for hold in (holds[False], 0.0)]
    held, floating = (tristate.read_edge("enable", parse_points(output, tristate.FIELDS["enable"]).get("p0"),
                                         corner.vdd, False, THRESHOLDS) for output in run(runner, decks))
    print(holds, held, floating)

    # held, the driver takes the output through both slew thresholds; floating, leakage takes it
    # through the first one long before
    assert held.slew < 0.05 * slew
    assert floating.slew > 0.5 * slew


@pytest.mark.slow
def test_enable_hold_released_as_the_ramp_ends_lets_the_output_settle(tmp_path):
    # the kit's fastest slew, scaled to 0.3 V, into its lightest load with 3.2 fF on Z
    kit, corner, netlist, runner, pull, holds, point = enable_point(tmp_path, "tt_025C_0v30", 3.2 * FF,
                                                                    1e-11 * 2.227e6, 2.06 * FF)
    released = tristate.edge_deck("enable", kit, corner, netlist, EBUFN, True, [point], THRESHOLDS, pull, holds[True])
    kept = released.replace("*min(1, abs(v(en)-0)/(0.01*{vdd}))", "")
    assert kept != released
    records = [parse_points(output, tristate.FIELDS["enable"]).get("p0") for output in run(runner, [released, kept])]
    print(holds, records)

    # the enabled output settles 1.7% of VDD below its rail, and 4.9% with 2 pA still taken off it
    assert isinstance(tristate.read_edge("enable", records[0], corner.vdd, True, THRESHOLDS), tristate.Edge)
    assert tristate.read_edge("enable", records[1], corner.vdd, True, THRESHOLDS) == "unsettled"


@pytest.mark.slow
@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "tt_025C_0v50", "tt_025C_0v40", "tt_025C_0v30"])
def test_disable_entry_against_the_tail_through_the_pull_resistor(tmp_path, corner_name):
    kit, corner, netlist, runner = sky130(tmp_path, corner_name)
    fo4 = FO4[corner_name]
    window = Window(fo4, THRESHOLDS)
    pull = tristate.PULL_UNITS * window.unit / window.capacitance
    capacitance_deck, states = tristate.capacitance_deck(kit, corner, netlist, EBUFN, window.unit)
    capacitance = tristate.read_capacitance(run(runner, [capacitance_deck])[0], EBUFN, states, corner.vdd,
                                            tristate.HOLD_DELAYS * window.unit).value
    leakage = tristate.disabled_leakage(runner, kit, corner, netlist, EBUFN, pull)

    # the kit's heaviest index, 224.94 fF, at the smallest slew of the corner
    solver = tristate.EdgeSolver(runner, kit, corner, netlist, EBUFN, THRESHOLDS, window, pull, capacitance,
                                 tristate.enable_holds(leakage, corner.vdd))
    slew, load = 1e-11 * window.unit / (FO4["tt_025C_1v80"]["delay"] / 5), 224.94 * FF - capacitance
    decks = {rises: tristate.edge_deck("disable", kit, corner, netlist, EBUFN, rises,
                                       [("p0", slew, load, *solver.entry("disable", slew, load, 1))], THRESHOLDS, pull)
             for rises in (True, False)}
    half = {rises: decks[rises].replace(f"v_start {sign} {number(0.2 * corner.vdd)}\n",
                                        f"v_start {sign} {number(0.5 * corner.vdd)}\n")
            for rises, sign in ((True, "+"), (False, "-"))}
    assert half[True] != decks[True] and half[False] != decks[False]
    outputs = run(runner, [decks[True], decks[False], half[True], half[False]])
    records = [parse_points(output, tristate.FIELDS["disable"])["p0"] for output in outputs]

    for rises, record, halfway in zip((True, False), records[:2], records[2:]):
        name = "cell_rise" if rises else "cell_fall"
        edge = tristate.read_edge("disable", record, corner.vdd, rises, THRESHOLDS)
        check = tristate.tail_check(name, edge.delay, edge.start, edge.level, load, capacitance, pull, THRESHOLDS,
                                    corner.vdd, leakage[rises])
        print(corner_name, check)
        assert check["within"], check
        assert not tristate.tail_check(name, halfway["d"], edge.start, edge.level, load, capacitance, pull,
                                       THRESHOLDS, corner.vdd, leakage[rises])["within"]

        # the other edge's record starts at the other rail
        other = records[1] if rises else records[0]
        assert tristate.read_edge("disable", other, corner.vdd, rises, THRESHOLDS) == "unsettled"


def sta_delays(tmp_path, library, slew, load):
    verilog = tmp_path / "top.v"
    verilog.write_text("module top (a, te_b, z);\n  input a, te_b;\n  output z;\n"
                       "  sky130_fd_sc_hd__ebufn_4 u (.A(a), .TE_B(te_b), .Z(z));\nendmodule\n")
    script = tmp_path / "sta.tcl"
    script.write_text(f"set ovm_library {library}\nset ovm_verilog {verilog}\nset ovm_slew {slew}\n"
                      f"set ovm_load {load}\nsource {CASES / 'tristate_sta.tcl'}\n")
    output = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, timeout=600).stdout
    found = {}
    for match in re.finditer(r"^A (\^|v) -> Z (\^|v)$.*?^Delay = (\S+)$", output, re.MULTILINE | re.DOTALL):
        found["rise" if match.group(2) == "^" else "fall"] = float(match.group(3)) * 1e-9
    assert set(found) == {"rise", "fall"}, output
    assert "Warning" not in output and "Error" not in output, output
    assert "total_output_net_capacitance" in output
    return found, output


@pytest.mark.slow
def test_opensta_on_our_view_against_ngspice_at_one_external_load(tmp_path):
    kit, corner, netlist, runner = sky130(tmp_path)
    # the disable check needs a heavy load, where the tail through the pull resistor dominates
    grids = {"A": ([2e-11, 4e-11], [9 * FF]), "TE_B": ([2e-11, 4e-11], [9 * FF, 224.94 * FF])}
    result, summary, written = tristate.characterise(runner, kit, corner, netlist, EBUFN, grids, THRESHOLDS,
                                                     FO4[corner.name], 0.5 * FF, 1e-12)
    kit_library = liberty.read(CASES / "tristate_kit_ebufn.lib")
    header = corner_header(kit_library, "nokit_ovmargin_tt_025C_1v80", corner, 1.5, "test header")
    view = tmp_path / "ebufn_4.lib"
    view.write_text(liberty.write(cell_library(header, kit_library.cell(EBUFN.cell), result, 1e-9, 1e-12, written)))

    # OpenSTA looks up 1 fF plus the written Z capacitance
    delays, output = sta_delays(tmp_path, view, 0.03, 0.001)
    assert f"total_output_net_capacitance = {0.001 + written['Z'] * 1e12:.6f}" in output

    # ngspice with 1 fF on Z beside the netlist's own diffusion, and with the index value on Z
    def load_deck(load):
        return Template((CASES / "tristate_load.sp").read_text()).substitute(
            models="\n".join(kits.expand(line) for line in kit.models), netlist=netlist, vdd="1.8", half="0.9",
            ramp=number(0.03e-9 / 0.6), start="1e-10", window="1e-9", step="1e-12", stop="2.2e-9",
            load=number(load))
    outputs = run(runner, [load_deck(1e-15), load_deck(1e-15 + written["Z"])])
    external, doubled = (parse_points(output, ["d_rise", "d_fall"])["load"] for output in outputs)
    for edge in ("rise", "fall"):
        print(edge, delays[edge], external[f"d_{edge}"], doubled[f"d_{edge}"])
        assert delays[edge] == pytest.approx(external[f"d_{edge}"], rel=0.05, abs=2e-12), edge
        assert delays[edge] != pytest.approx(doubled[f"d_{edge}"], rel=0.05, abs=2e-12), edge


class JumpRunner(FormulaRunner):
    """An enable delay that steps from 100 to 300 ps at a 100 ps ramp, which no grid can follow."""

    def edge_delay(self, kind, rises, params):
        if kind == "enable":
            return 1e-10 if params["tr"] < 1e-10 else 3e-10
        return super().edge_delay(kind, rises, params)


def test_grid_that_never_settles_names_its_worst_probe(monkeypatch):
    with pytest.raises(CharacteriseError, match=r"ebufn_4: midpoints still off after 5 refinements; worst probe of "
                                                r"three_state_enable cell_rise at slew \S+ s, load 5\.7e-15 F: "
                                                r"direct 1e-10 s, interpolated \S+ s, off by \S+ s \(\S+%\) "
                                                r"against a bound of 2\.5e-12 s$"):
        run_cell(JumpRunner(), monkeypatch)


def test_deck_limit_names_the_worst_three_state_probe_so_far(monkeypatch):
    monkeypatch.setattr(char, "DECK_LIMIT", 8)
    with pytest.raises(CharacteriseError, match=r"ebufn_4: the decks planned would pass the limit of 8 \(8 planned, "
                                                r"\d+ more asked\) in probe round 2; worst probe of three_state_enable "
                                                r"cell_rise at slew \S+ s, load \S+ F: direct \S+ s, interpolated "
                                                r"\S+ s, off by \S+ s \(\S+%\) against a bound of \S+ s$"):
        run_cell(JumpRunner(), monkeypatch)


# FINER STEP FOR SHORT DELAYS

def edge(delay, slew=math.nan):
    return tristate.Edge(delay, slew, 0.0, 0.0, math.nan)


@pytest.mark.parametrize("delay, slew, divisor", [
    (1e-8, math.nan, 1), (0.99e-8, math.nan, 4),     # a disable edge has its delay only
    (1e-8, 1e-8, 1), (2e-8, 0.99e-8, 4), (0.99e-8, 2e-8, 4),
    (2e-9, 2e-8, 16), (2e-8, 2e-9, 16), (-2e-9, 2e-8, 16),
])
def test_edge_step_divisor_takes_the_shorter_of_delay_and_slew(delay, slew, divisor):
    assert tristate.step_divisor(1e-8, edge(delay, slew)) == divisor


def test_edge_step_divisor_keeps_the_arc_floor():
    assert tristate.step_divisor(STEP_FLOOR, edge(0.0)) == 1
    assert tristate.step_divisor(1.01 * STEP_FLOOR, edge(0.0, 1e-6)) == 4


class StepEdgeRunner(FormulaRunner):
    """Edge delays at `ratio` of the step that each point first ran at, late by `share` of that step
    while it runs at it and exact at any finer step; records the steps of each point. A finer run
    can be made to fail to measure or to end off its rail."""

    def __init__(self, ratio, share=0.0, finer=None):
        super().__init__(vdd=0.3)
        self.ratio = ratio
        self.share = share
        self.finer = finer
        self.steps = {}

    def edge_delay(self, kind, rises, params):
        steps = self.steps.setdefault((kind, rises, params["tr"], params["cl"]), [])
        steps.append(params["step"])
        return (self.ratio + (self.share if params["step"] == steps[0] else 0.0)) * steps[0]

    def point(self, title, deck, point, params):
        text = super().point(title, deck, point, params)
        if self.finer and any(len(steps) > 1 for steps in self.steps.values()):
            if self.finer == "drop":
                return f"POINT {point}"
            fields = text.split()
            fields[-1] = fields[-2]
            return " ".join(fields)
        return text


SLOW_FO4 = {"delay": 5e-6, "input_capacitance": 2e-15}
SLOW_POINTS = [(1e-6, 1e-15), (1e-5, 1e-14)]


def solve_slow(runner, kinds=("enable", "disable")):
    kit = kits.load("sky130hd")
    window = Window(SLOW_FO4, THRESHOLDS)
    pull = tristate.PULL_UNITS * window.unit / window.capacitance
    solver = tristate.EdgeSolver(runner, kit, kits.parse_corner("tt_025C_0v30"), "netlist.sp", EBUFN, THRESHOLDS,
                                 window, pull, 5.3e-15, {True: 0.0, False: 0.0})
    solver.solve({(kind, rises): SLOW_POINTS for kind in kinds for rises in (True, False)})
    return solver


def coarse_step(solver, kind, slew, load):
    return solver.entry(kind, slew, load, 1)[1]


@pytest.mark.parametrize("kind", ["enable", "disable"])
def test_edge_shorter_than_its_step_is_run_again_finer(plain_instance, kind):
    # 0.2 of the step and late by 0.1 of it: 0.3 of the step at first, so a quarter of the step
    runner = StepEdgeRunner(0.2, 0.1)
    solver = solve_slow(runner, [kind])
    for rises in (True, False):
        for slew, load in SLOW_POINTS:
            coarse = coarse_step(solver, kind, slew, load)
            steps = runner.steps[(kind, rises, float(number(THRESHOLDS.ramp_rise(slew))), float(number(load)))]
            assert steps == [pytest.approx(coarse, rel=1e-5), pytest.approx(coarse / 4, rel=1e-5)]
            found = solver.results[(kind, rises)][key(slew, load)]
            assert found.delay == pytest.approx(0.2 * coarse, rel=1e-5)
            assert solver.divisors[(kind, rises)][key(slew, load)] == 4


@pytest.mark.parametrize("ratio, runs", [(1.00001, 1), (0.99999, 2)])
def test_edge_at_its_step_is_the_limit(plain_instance, ratio, runs):
    runner = StepEdgeRunner(ratio)
    solve_slow(runner)
    assert len(runner.steps) == 8
    assert {len(steps) for steps in runner.steps.values()} == {runs}


@pytest.mark.parametrize("finer, reason", [("drop", "failed to measure"), ("off", "did not settle")])
def test_finer_edge_run_that_fails_fails(plain_instance, finer, reason):
    with pytest.raises(CharacteriseError, match=rf"ebufn_4 TE_B three_state_enable rise: at a time step divided by "
                                                rf"4, the point at slew 1e-06 s, load 1e-15 F {reason}$"):
        solve_slow(StepEdgeRunner(0.2, 0.1, finer), ["enable"])


# QUARTER-STEP PROBE RERUN

def test_fine_rerun_of_a_probe_takes_four_times_its_own_divisor(plain_instance):
    runner = StepEdgeRunner(0.2, 0.1)
    solver = solve_slow(runner, ["enable"])
    solver.solve_fine({("enable", True): [SLOW_POINTS[0]]})
    coarse = coarse_step(solver, "enable", *SLOW_POINTS[0])
    steps = runner.steps[("enable", True, float(number(THRESHOLDS.ramp_rise(1e-6))), 1e-15)]
    assert steps == [pytest.approx(coarse, rel=1e-5), pytest.approx(coarse / 4, rel=1e-5),
                     pytest.approx(coarse / 16, rel=1e-5)]
    assert solver.fine[("enable", True)][key(*SLOW_POINTS[0])].delay == pytest.approx(0.2 * coarse, rel=1e-5)


@pytest.mark.parametrize("finer, reason", [("drop", "failed to measure"), ("off", "did not settle")])
def test_fine_rerun_that_fails_fails(plain_instance, finer, reason):
    solver = solve_slow(StepEdgeRunner(1.5, 0.0, finer), ["enable"])
    with pytest.raises(CharacteriseError, match=rf"ebufn_4 TE_B three_state_enable rise: at a quarter of the time "
                                                rf"step, the point at slew 1e-06 s, load 1e-15 F {reason}$"):
        solver.solve_fine({("enable", True): [SLOW_POINTS[0]]})


class MovingJumpRunner(JumpRunner):
    """The jump, with every enable delay late by `share` of its time step; records the steps of each
    enable point."""

    def __init__(self, share):
        super().__init__()
        self.share = share
        self.steps = {}

    def edge_delay(self, kind, rises, params):
        if kind != "enable":
            return super().edge_delay(kind, rises, params)
        self.steps.setdefault((rises, params["tr"], params["cl"]), []).append(params["step"])
        return super().edge_delay(kind, rises, params) + self.share * params["step"]


def test_probe_that_moves_past_its_bound_at_a_quarter_step_leaves_the_cell_out(monkeypatch):
    with pytest.raises(CharacteriseError, match=r"ebufn_4 TE_B three_state_enable: cell_rise at slew \S+ s, load "
                                                r"\S+ F: direct \S+ s moves by \S+ s \(\S+%\) to \S+ s at a quarter "
                                                r"of the time step, more than its bound of \S+ s"):
        run_cell(MovingJumpRunner(3.0), monkeypatch)


def test_probe_that_holds_at_a_quarter_step_goes_on_refining(monkeypatch):
    # a hundredth of a step moves no probe by a tenth of its 2.5 ps bound
    runner = MovingJumpRunner(0.01)
    with pytest.raises(CharacteriseError, match="midpoints still off after 5 refinements"):
        run_cell(runner, monkeypatch)
    again = [steps for steps in runner.steps.values() if len(steps) > 1]
    assert again and all(steps == [steps[0], pytest.approx(steps[0] / 4, rel=1e-5)] for steps in again)
