import math
import re

import pytest

from ovmargin import kits
from ovmargin.timing import characterise as char
from ovmargin.timing.measure import FIELDS, Thresholds

THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
FO4 = {"delay": 5e-11, "input_capacitance": 2e-15}
SLEWS = [1e-11, 1e-10, 1e-9]
LOADS = [1e-15, 1e-14, 1e-13]


class FakeRunner:
    """Answers each deck from a formula of slew and load instead of ngspice, with the inverter's
    DC levels at 1.8 V."""

    def __init__(self, delay, levels=(1.8, 0.0)):
        self.delay = delay
        self.levels = levels
        self.decks = 0

    def run_all(self, decks, finished=None):
        self.decks += len(decks)
        outputs = []
        for deck in decks:
            outputs.append(self.answer(deck))
            if finished:
                finished()
        return outputs

    def answer(self, deck):
        lines = []
        slew = load = step = None
        for line in deck.splitlines():
            if line.startswith("alterparam tr="):
                slew = float(line.split("=")[1]) * 0.6
            elif line.startswith("alterparam cl="):
                load = float(line.split("=")[1])
            elif line.startswith("tran "):
                step = float(line.split()[4])
            elif line.startswith("echo POINT"):
                point = line.split()[2]
                delay = self.point_delay(slew, load, step)
                values = dict(d_rise=delay, s_rise=2 * delay, d_fall=1.5 * delay, s_fall=3 * delay,
                              q_rise=-2e-15 * 1.8, q_fall=2e-15 * 1.8, v_mid=self.levels[1], v_end=self.levels[0])
                lines.append(f"POINT {point} " + " ".join(f"{values[name]:.9e}" for name in FIELDS))
        return "\n".join(lines + [self.level_line()])

    def point_delay(self, slew, load, step):
        return self.delay(slew, load)

    def level_line(self):
        return f"LEVELS {self.levels[0]:.9e} {self.levels[1]:.9e}"


def run(delay, runner=None):
    runner = runner or FakeRunner(delay)
    kit = kits.load("sky130hd")
    result = char.characterise(runner, kit, kits.parse_corner("tt_025C_1v80"), "netlist.sp",
                               "sky130_fd_sc_hd__inv_1", ["A"], "Y", "(!A)",
                               {"A": (SLEWS, LOADS)}, THRESHOLDS, FO4)
    return result.pins[0], runner


@pytest.fixture(autouse=True)
def plain_instance(monkeypatch):
    monkeypatch.setattr(char.measure.spice_deck, "instance", lambda *args, **kwargs: "xdut in out cell")


def test_bilinear_surface_needs_no_refinement():
    arc, _ = run(lambda slew, load: 1e-11 + 0.3 * slew + 2e3 * load + 1e13 * slew * load)
    assert (len(arc.slews), len(arc.loads)) == (3, 3)
    assert arc.refinements == 0
    assert arc.worst_midpoint_pct == pytest.approx(0.0, abs=1e-6)


def test_curved_axis_gains_points_until_midpoints_hold():
    arc, _ = run(lambda slew, load: 1e-10 * math.sqrt(slew / 1e-11) + 2e3 * load)
    assert len(arc.slews) > 3 and len(arc.loads) == 3
    assert 0 < arc.refinements <= char.PROBE_ROUNDS - 1
    assert arc.worst_midpoint_pct <= 100 * char.REL_TOL

    # the tables that are written are exactly the formula at the grid
    table = arc.tables[0]["cell_fall"]
    assert table[1][2] == pytest.approx(1e-10 * math.sqrt(arc.slews[1] / 1e-11) + 2e3 * arc.loads[2], rel=1e-6, abs=0)


def test_kink_that_never_settles_leaves_the_cell_out_with_its_worst_probe():
    with pytest.raises(char.CharacteriseError) as caught:
        run(lambda slew, load: 1e-10 if slew < 3.3e-10 else 1e-9 + 2e3 * load)
    found = re.fullmatch(r"sky130_fd_sc_hd__inv_1: midpoints still off after 5 refinements; worst probe of A: "
                         r"(\w+) when 1 at slew (\S+) s, load (\S+) F: direct (\S+) s, interpolated (\S+) s, "
                         r"off by (\S+) s \((\S+)%\) against a bound of (\S+) s \((\S+)%\)", str(caught.value))
    assert found, str(caught.value)
    name, slew, load, direct, interpolated, error, error_pct, bound, bound_pct = found.groups()
    slew, load, direct, interpolated, error, bound = map(float, (slew, load, direct, interpolated, error, bound))
    assert name in char.TABLES and abs(slew - 3.3e-10) < 0.1 * 3.3e-10
    assert direct == pytest.approx({"cell_rise": 1.5, "cell_fall": 1, "rise_transition": 3,
                                    "fall_transition": 2}[name] * (1e-9 + 2e3 * load), rel=1e-3)
    assert error == pytest.approx(abs(interpolated - direct), rel=1e-2)
    assert bound == pytest.approx(char.REL_TOL * direct, rel=1e-2)
    assert float(error_pct) == pytest.approx(100 * error / direct, rel=1e-2)
    assert float(bound_pct) == pytest.approx(2.5, rel=1e-2)


def limit_case(table_value, direct_value):
    """A flat 2x2 table probed directly at every probe point; only the slew midpoint at the
    first load is off, at direct_value against the table's table_value."""
    slews, loads = [1e-10, 2e-10], [1e-15, 2e-15]
    table = [[table_value] * 2] * 2

    def direct(slew, load):
        return direct_value if (slew, load) == (1.5e-10, 1e-15) else table_value
    return char.intervals_to_split(slews, loads, table, direct)


def test_probe_just_past_the_limit_splits_its_own_axis():
    # off by 2.51% of the direct value and by 25 ps
    assert limit_case(1.0251e-9, 1e-9) == ({0}, set())
    assert limit_case(0.9749e-9, 1e-9) == ({0}, set())


def test_probe_just_inside_the_limit_does_not_split():
    assert limit_case(1.0249e-9, 1e-9) == (set(), set())
    assert limit_case(0.9751e-9, 1e-9) == (set(), set())


def test_probe_under_one_picosecond_does_not_split():
    # 11% and 9% off a 10 ps value, that is 1.1 ps and 0.9 ps
    assert limit_case(11.1e-12, 10e-12) == ({0}, set())
    assert limit_case(10.9e-12, 10e-12) == (set(), set())


def test_worst_error_is_relative_to_the_direct_value():
    probes = [(0.5, 0.0, 1.0256)]
    assert char.worst_error([0.0, 1.0], [0.0], [[1.0], [1.0]], probes) == pytest.approx(2.496, abs=1e-3)
    assert char.worst_error([0.0, 1.0], [0.0], [[1e-12], [1e-12]], [(0.5, 0.0, 1.9e-12)]) == 0.0


class FailingRunner(FakeRunner):
    """Leaves points out of the output or reports them unsettled, by load."""

    def __init__(self, unmeasured, unsettled):
        super().__init__(lambda slew, load: 1e-11)
        self.unmeasured = unmeasured
        self.unsettled = unsettled

    def answer(self, deck):
        lines = []
        load = None
        for line in deck.splitlines():
            if line.startswith("alterparam cl="):
                load = float(line.split("=")[1])
            elif line.startswith("echo POINT"):
                point = line.split()[2]
                if load in self.unmeasured:
                    continue
                values = dict(d_rise=1e-11, s_rise=2e-11, d_fall=1e-11, s_fall=2e-11,
                              q_rise=-3.6e-15, q_fall=3.6e-15, v_mid=0.0, v_end=1.8)
                if load in self.unsettled:
                    values["v_end"] = 1.0
                lines.append(f"POINT {point} " + " ".join(f"{values[name]:.9e}" for name in FIELDS))
        return "\n".join(lines + [self.level_line()])


def test_unmeasured_and_unsettled_points_are_counted_apart():
    # each load of the grid lines is met by 3 slews and 2 slew midpoints
    runner = FailingRunner(unmeasured={1e-15}, unsettled={1e-14, 1e-13})
    kit = kits.load("sky130hd")
    with pytest.raises(char.CharacteriseError) as caught:
        char.characterise(runner, kit, kits.parse_corner("tt_025C_1v80"), "netlist.sp",
                          "sky130_fd_sc_hd__inv_1", ["A"], "Y", "(!A)", {"A": (SLEWS, LOADS)}, THRESHOLDS, FO4)
    message = str(caught.value)
    assert message.startswith("sky130_fd_sc_hd__inv_1 A when 1: after 3 windows, ")
    assert "10 points did not settle within 2% of VDD of the DC level (first at slew 1e-11 s, load 1e-14 F)" in message
    assert "5 points failed to measure (first at slew 1e-11 s, load 1e-15 F)" in message


def test_one_kind_of_failure_names_the_other_as_none():
    runner = FailingRunner(unmeasured=set(), unsettled={1e-13})
    kit = kits.load("sky130hd")
    with pytest.raises(char.CharacteriseError, match=r"5 points did not settle .* and none failed to measure$"):
        char.characterise(runner, kit, kits.parse_corner("tt_025C_1v80"), "netlist.sp",
                          "sky130_fd_sc_hd__inv_1", ["A"], "Y", "(!A)", {"A": (SLEWS, LOADS)}, THRESHOLDS, FO4)


def test_progress_counts_decks_done_of_planned(capsys):
    arc, runner = run(lambda slew, load: 1e-10 * math.sqrt(slew / 1e-11) + 2e3 * load)
    lines = capsys.readouterr().err.splitlines()
    assert arc.refinements > 0 and runner.decks > 1
    assert lines[0] == "sky130_fd_sc_hd__inv_1 Y at tt_025C_1v80: 1 of 1 decks done"
    counts = [tuple(map(int, re.search(r": (\d+) of (\d+) decks done$", line).groups())) for line in lines]
    assert [done for done, _ in counts] == list(range(1, runner.decks + 1))
    assert [planned for _, planned in counts] == sorted(planned for _, planned in counts)
    assert all(done <= planned for done, planned in counts)
    assert counts[-1] == (runner.decks, runner.decks)


# DC LEVELS

def characterise_inverter(runner):
    kit = kits.load("sky130hd")
    return char.characterise(runner, kit, kits.parse_corner("tt_025C_1v80"), "netlist.sp",
                             "sky130_fd_sc_hd__inv_1", ["A"], "Y", "(!A)", {"A": (SLEWS, LOADS)}, THRESHOLDS, FO4)


def test_dc_levels_just_beyond_the_slew_thresholds_are_used():
    # 80% and 20% of 1.8 V are 1.44 V and 0.36 V
    runner = FakeRunner(lambda slew, load: 1e-11 + 1e-2 * slew + 2e3 * load, levels=(1.4401, 0.3599))
    assert characterise_inverter(runner).pins[0].refinements == 0


@pytest.mark.parametrize("levels, reason", [
    ((1.4399, 0.0), "output DC level 1.44 V with the input low is not above the upper slew threshold 1.44 V"),
    ((1.8, 0.3601), "output DC level 0.3601 V with the input high is not below the lower slew threshold 0.36 V"),
])
def test_dc_level_inside_the_slew_thresholds_leaves_the_cell_out_at_once(levels, reason):
    runner = FakeRunner(lambda slew, load: 1e-11, levels=levels)
    with pytest.raises(char.CharacteriseError) as caught:
        characterise_inverter(runner)
    assert str(caught.value) == f"sky130_fd_sc_hd__inv_1 A when 1: {reason}"
    assert runner.decks == 1


class LevelTextRunner(FakeRunner):
    def __init__(self, text):
        super().__init__(lambda slew, load: 1e-11)
        self.text = text

    def level_line(self):
        return self.text


@pytest.mark.parametrize("text", ["", "LEVELS 1.8", "LEVELS 1.8 x", "LEVELS 1.8 0.0\nLEVELS 1.8 0.0"])
def test_missing_or_garbled_dc_levels_fail(text):
    with pytest.raises(char.CharacteriseError, match="the run gave no DC levels of the output$"):
        characterise_inverter(LevelTextRunner(text))


# QUARTER-STEP RERUN

class StepRunner(FakeRunner):
    """Moves every value of a point by `move`, relative, when the point comes again at a quarter
    of the time step it was first run at."""

    def __init__(self, delay, move, fine_points=True):
        super().__init__(delay)
        self.move = move
        self.fine_points = fine_points
        self.first_step = {}
        self.fine_runs = 0

    def point_delay(self, slew, load, step):
        first = self.first_step.setdefault(char.key(slew, load), step)
        if step == first:
            return self.delay(slew, load)
        assert step == pytest.approx(first / 4, rel=1e-5)
        self.fine_runs += 1
        return self.delay(slew, load) * (1 + self.move)

    def answer(self, deck):
        text = super().answer(deck)
        if not self.fine_points and self.fine_runs:
            return "\n".join(line for line in text.splitlines() if not line.startswith("POINT"))
        return text


def kink(slew, load):
    return 1e-10 if slew < 3.3e-10 else 1e-9 + 2e3 * load


def curve(slew, load):
    return 1e-10 * math.sqrt(slew / 1e-11) + 2e3 * load


def test_probe_that_moves_past_its_bound_at_a_quarter_step_leaves_the_arc_out_at_once():
    runner = StepRunner(kink, 0.0251)
    with pytest.raises(char.CharacteriseError) as caught:
        run(None, runner)
    found = re.fullmatch(r"sky130_fd_sc_hd__inv_1 A when 1: (\w+) at slew (\S+) s, load (\S+) F: "
                         r"direct (\S+) s moves by (\S+) s \((\S+)%\) to (\S+) s at a quarter of the time step, "
                         r"more than its bound of (\S+) s \((\S+)%\); interpolated (\S+) s", str(caught.value))
    assert found, str(caught.value)
    direct, move, move_pct, fine, bound, bound_pct = map(float, found.group(4, 5, 6, 7, 8, 9))
    assert fine == pytest.approx(1.0251 * direct, rel=1e-3)
    assert move == pytest.approx(0.0251 * direct, rel=1e-2)
    assert (move_pct, bound_pct) == (pytest.approx(2.51, abs=1e-2), pytest.approx(2.5, abs=1e-2))
    assert bound == pytest.approx(0.025 * direct, rel=1e-2)

    # the first round's probes miss, so no refinement is run before the rerun leaves the arc out
    assert runner.fine_runs > 0 and runner.decks == 2


def test_probe_that_moves_within_its_bound_goes_on_refining():
    plain, _ = run(curve)
    runner = StepRunner(curve, 0.0249)
    arc, _ = run(None, runner)
    assert runner.fine_runs > 0
    assert (arc.slews, arc.loads, arc.refinements) == (plain.slews, plain.loads, plain.refinements)
    for name in char.TABLES:
        assert (arc.tables[0][name] == plain.tables[0][name]).all()


def test_probe_that_fails_to_measure_at_a_quarter_step_fails():
    with pytest.raises(char.CharacteriseError, match=r"A when 1: at a quarter of the time step, the point at "
                                                     r"slew \S+ s, load \S+ F failed to measure$"):
        run(None, StepRunner(curve, 0.0, fine_points=False))


# WORST PROBE

def miss(state, direct, interpolated):
    return char.Miss("cell_fall", state, 1e-9, 1e-15, direct, interpolated)


def test_worst_miss_is_furthest_past_its_bound_in_either_order():
    # 40% off a 1 ns value is 16 bounds; 100 ps off 30 ps is 100 bounds of 1 ps
    wide, tight = miss(0, 1e-9, 1.4e-9), miss(1, 3e-11, 1.3e-10)
    assert char.worst_miss([wide, tight]) is tight
    assert char.worst_miss([tight, wide]) is tight


def test_worst_move_is_furthest_past_its_bound_in_either_order():
    first, second = miss(0, 1e-9, 2e-9), miss(1, 1e-9, 2e-9)
    fine = {0: {char.key(1e-9, 1e-15): char.measure.PointResult(0, 1.03e-9, 0, 0, 0, 0)},
            1: {char.key(1e-9, 1e-15): char.measure.PointResult(0, 1.04e-9, 0, 0, 0, 0)}}
    assert char.worst_move([first, second], fine) == (second, 1.04e-9)
    assert char.worst_move([second, first], fine) == (second, 1.04e-9)


def test_move_just_inside_the_bound_is_no_move():
    fine = {0: {char.key(1e-9, 1e-15): char.measure.PointResult(0, 1.0249e-9, 0, 0, 0, 0)}}
    assert char.worst_move([miss(0, 1e-9, 2e-9)], fine) is None
    fine[0][char.key(1e-9, 1e-15)].cell_fall = 1.0251e-9
    assert char.worst_move([miss(0, 1e-9, 2e-9)], fine) == (miss(0, 1e-9, 2e-9), 1.0251e-9)


def test_miss_of_a_zero_value_keeps_the_picosecond_bound():
    assert miss(0, 0.0, 1.1e-12).text("B") == (
        "cell_fall when B at slew 1e-09 s, load 1e-15 F: direct 0 s, interpolated 1.1e-12 s, "
        "off by 1.1e-12 s (inf%) against a bound of 1e-12 s (inf%)")
    assert char.probe_misses([0.0, 1.0], [0.0], [[1.1e-12], [1.1e-12]], [(0.5, 0.0, 0.0)], "cell_fall", 0)
    assert not char.probe_misses([0.0, 1.0], [0.0], [[0.9e-12], [0.9e-12]], [(0.5, 0.0, 0.0)], "cell_fall", 0)


def test_negative_direct_value_is_judged_by_its_size():
    # 2.51% and 2.49% off -1 ns
    assert char.probe_misses([0.0, 1.0], [0.0], [[-1.0251e-9], [-1.0251e-9]], [(0.5, 0.0, -1e-9)], "cell_fall", 0)
    assert not char.probe_misses([0.0, 1.0], [0.0], [[-1.0249e-9], [-1.0249e-9]], [(0.5, 0.0, -1e-9)],
                                 "cell_fall", 0)


# NEGATIVE DELAYS

def test_delay_that_crosses_zero_stays_signed_in_the_tables():
    # planar in slew and load, from 50 ps at the fast corner to -48 ps at the slow light one
    arc, _ = run(lambda slew, load: 5e-11 - 0.1 * slew + 2e3 * load)
    assert arc.refinements == 0
    assert arc.tables[0]["cell_rise"][2][0] == pytest.approx(1.5 * (5e-11 - 1e-10 + 2e-12), rel=1e-6)
    assert arc.tables[0]["cell_fall"][2][0] == pytest.approx(5e-11 - 1e-10 + 2e-12, rel=1e-6)
    assert (arc.tables[0]["cell_fall"] < 0).sum() == 2


# FINER STEP FOR SHORT DELAYS

def point(cell_rise, cell_fall=1.0, rise_transition=1.0, fall_transition=1.0):
    return char.measure.PointResult(cell_rise, cell_fall, rise_transition, fall_transition, 0, 0)


@pytest.mark.parametrize("shortest, divisor", [
    (1e-8, 1), (0.99e-8, 4),            # the step, 10 ns, against the shortest value
    (0.25e-8, 4), (0.249e-8, 16),
    (1e-8 / 64, 64), (1e-8 / 65, 64),   # no finer than the last divisor
])
def test_step_divisor_limits(shortest, divisor):
    assert char.step_divisor(1e-8, point(shortest)) == divisor


@pytest.mark.parametrize("values", [(2e-9, 5e-9, 9e-9, 9e-9), (5e-9, 2e-9, 9e-9, 9e-9),
                                    (9e-9, 9e-9, 2e-9, 5e-9), (9e-9, 9e-9, 5e-9, 2e-9),
                                    (-2e-9, 5e-9, 9e-9, 9e-9), (5e-9, -2e-9, 9e-9, 9e-9)])
def test_step_divisor_takes_the_shortest_value_by_size_in_any_place(values):
    assert char.step_divisor(1e-8, point(*values)) == 16


def test_step_divisor_floor_keeps_delays_near_zero_at_the_picosecond_bound():
    assert char.step_divisor(char.STEP_FLOOR, point(0.0)) == 1
    assert char.step_divisor(1.01 * char.STEP_FLOOR, point(0.0)) == 4
    assert char.step_divisor(1.01 * char.STEP_FLOOR, point(1e-13)) == 4


class StepErrorRunner(FakeRunner):
    """Every value of a point late by `share` of the time step it was first run at, as a coarse
    step moves a short delay, and exact at any finer step; records the steps of each point."""

    def __init__(self, delay, share):
        super().__init__(delay)
        self.share = share
        self.steps = {}

    def point_delay(self, slew, load, step):
        steps = self.steps.setdefault(char.key(slew, load), [])
        steps.append(step)
        return self.delay(slew, load) + (self.share * step if step == steps[0] else 0.0)


SLOW_FO4 = {"delay": 5e-6, "input_capacitance": 2e-15}


def steps_at(runner, slew, load):
    """Steps of the point that the fake read back from the deck's rounded ramp."""
    found = [steps for (near_slew, near_load), steps in runner.steps.items()
             if near_slew == pytest.approx(slew, rel=1e-5, abs=0) and near_load == pytest.approx(load, rel=1e-5, abs=0)]
    assert len(found) == 1
    return found[0]


def run_slow(runner):
    kit = kits.load("sky130hd")
    result = char.characterise(runner, kit, kits.parse_corner("tt_025C_0v30"), "netlist.sp",
                               "sky130_fd_sc_hd__inv_1", ["A"], "Y", "(!A)",
                               {"A": ([1e-6, 1e-5, 1e-4], [1e-15, 1e-14, 1e-13])}, THRESHOLDS, SLOW_FO4)
    return result.pins[0]


def test_point_whose_delay_is_shorter_than_its_step_is_run_again_finer():
    runner = StepErrorRunner(lambda slew, load: 1e-9 + 2e3 * load, 0.1)
    arc = run_slow(runner)
    first = char.key(1e-6, 1e-15)
    coarse = char.Window(SLOW_FO4, THRESHOLDS).step(*first)

    # a tenth of the step late at first, so a sixteenth of the step brings it within the delay
    assert steps_at(runner, *first)[:2] == [pytest.approx(coarse, rel=1e-5), pytest.approx(coarse / 16, rel=1e-5)]
    assert arc.tables[0]["cell_fall"][0][0] == pytest.approx(1e-9 + 2e-12, rel=1e-6)
    assert arc.tables[0]["rise_transition"][2][2] == pytest.approx(3 * (1e-9 + 2e-10), rel=1e-6)


def test_point_whose_delay_is_longer_than_its_step_runs_once():
    runner = StepErrorRunner(lambda slew, load: 1e-5 + 2e3 * load, 0.001)
    arc = run_slow(runner)
    assert all(len(steps) == 1 for steps in runner.steps.values())
    first = char.key(1e-6, 1e-15)
    coarse = char.Window(SLOW_FO4, THRESHOLDS).step(*first)
    assert arc.tables[0]["cell_fall"][0][0] == pytest.approx(1e-5 + 2e-12 + 0.001 * coarse, rel=1e-6)


class ShortRerunFails(StepErrorRunner):
    def answer(self, deck):
        text = super().answer(deck)
        if any(len(steps) > 1 for steps in self.steps.values()):
            return "\n".join(line for line in text.splitlines() if not line.startswith("POINT"))
        return text


def test_finer_run_that_fails_to_measure_fails():
    with pytest.raises(char.CharacteriseError, match=r"A when 1: at a time step divided by 16, the point at "
                                                     r"slew \S+ s, load \S+ F failed to measure$"):
        run_slow(ShortRerunFails(lambda slew, load: 1e-9 + 2e3 * load, 0.1))


# DECK LIMIT

def test_cell_that_fits_the_deck_limit_exactly_is_built(monkeypatch):
    plain, runner = run(curve)
    monkeypatch.setattr(char, "DECK_LIMIT", runner.decks)
    arc, _ = run(curve)
    assert (arc.slews, arc.loads) == (plain.slews, plain.loads)


def test_deck_past_the_limit_leaves_the_cell_out_with_the_worst_probe_so_far(monkeypatch):
    _, runner = run(curve)
    monkeypatch.setattr(char, "DECK_LIMIT", runner.decks - 1)
    with pytest.raises(char.CharacteriseError) as caught:
        run(curve)
    found = re.fullmatch(r"sky130_fd_sc_hd__inv_1: the decks planned would pass the limit of (\d+) \((\d+) planned, "
                         r"1 more asked\) in probe round (\d+); worst probe of A: (\w+) when 1 at slew (\S+) s, "
                         r"load \S+ F: direct (\S+) s, interpolated (\S+) s, off by \S+ s \(\S+%\) "
                         r"against a bound of (\S+) s \(2.5%\)", str(caught.value))
    assert found, str(caught.value)
    limit, planned, round_number = map(int, found.group(1, 2, 3))
    assert (limit, planned) == (runner.decks - 1, runner.decks - 1) and round_number > 1
    direct, interpolated, bound = map(float, found.group(6, 7, 8))
    assert abs(interpolated - direct) > bound


def test_deck_limit_before_the_first_probe_round_ends_says_so(monkeypatch):
    monkeypatch.setattr(char, "DECK_LIMIT", 0)
    with pytest.raises(char.CharacteriseError, match=r"^sky130_fd_sc_hd__inv_1: the decks planned would pass the "
                                                     r"limit of 0 \(0 planned, 1 more asked\) in probe round 1; "
                                                     r"no probe round had ended$"):
        run(curve)
