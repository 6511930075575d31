import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ovmargin import kits
from ovmargin.noise import glitch
from ovmargin.noise.glitch import Bisect, Check, GlitchError, Grid, Job, Setting, Start, Table
from ovmargin.spice.run import Runner
from ovmargin.timing.interp import bilinear

CASES = Path(__file__).parent / "cases" / "spice"
RECEIVER = CASES / "glitch_receiver.sp"
CORNER = kits.parse_corner("tt_025C_0v40")
VDD = CORNER.vdd
SIDES = (("B", True),)


def receiver_kit():
    return dataclasses.replace(kits.load("sky130hd"), netlist=str(RECEIVER), models=(), spiceinit=(),
                               power=("VDD",), ground=("VSS",), inverter="glitch_inverter",
                               inverter_pins=("A", "Y"))


def setting(kit=None):
    kit = kit or receiver_kit()
    return Setting(kit, CORNER, RECEIVER, ["A", "B"], ["Y"], fo4=10e-6, inverter_capacitance=1e-15, stages=4)


def table(name="noise_immunity_low", cell="glitch_and", sense="positive_unate", when="B"):
    return Table(cell, "A", "Y", when, SIDES, sense, name)


def run_deck(tmp_path, job):
    here = setting()
    return glitch.Decks(Runner(tmp_path, here.kit, 1), here).run([job])[0]


# RULE

@pytest.mark.parametrize("name, sense", [("noise_immunity_low", "negative_unate"),
                                         ("noise_immunity_high", "negative_unate"),
                                         ("noise_immunity_low", "positive_unate"),
                                         ("noise_immunity_high", "positive_unate")])
def test_rule_at_a_tenth_of_the_swing_from_the_far_rail(name, sense):
    end_high = table(name, sense=sense).end_high(4)
    far = 0.0 if end_high else VDD
    toward = 1 if end_high else -1
    assert glitch.propagates(far + toward * 0.099 * VDD, end_high, VDD)
    assert not glitch.propagates(far + toward * 0.101 * VDD, end_high, VDD)


def test_quiet_level_of_the_chains_end_follows_sense_and_table():
    assert table("noise_immunity_low", sense="negative_unate").end_high(4)
    assert not table("noise_immunity_high", sense="negative_unate").end_high(4)
    assert not table("noise_immunity_low", sense="positive_unate").end_high(4)
    assert not table("noise_immunity_low", sense="negative_unate").end_high(5)


# BISECTION IN NGSPICE AGAINST A KNOWN THRESHOLD

@pytest.mark.parametrize("name, cell, expected", [("noise_immunity_low", "glitch_and", 0.13),
                                                  ("noise_immunity_high", "glitch_and", VDD - 0.13),
                                                  ("noise_immunity_low", "glitch_and_over", 1.3 * VDD),
                                                  ("noise_immunity_high", "glitch_and_under", 1.3 * VDD)])
def test_bisection_finds_the_receivers_threshold(tmp_path, name, cell, expected):
    result = run_deck(tmp_path, Job(table(name, cell=cell), [Bisect("a", 10e-6, 1e-15)]))
    point = result["a"]
    assert abs(point.value - expected) <= VDD / 2048
    assert point.lo < expected <= point.hi
    assert point.hi - point.lo <= VDD / 2048 * glitch.SLACK
    assert not point.whole


def test_recorded_transients_are_those_ngspice_ran(tmp_path):
    here = setting()
    runner = Runner(tmp_path, here.kit, 1)
    job = Job(table(), [Bisect("a", 10e-6, 1e-15), Bisect("b", 20e-6, 1e-15, tops=("a",), bottoms=(0.12,))])
    outcome = glitch.Decks(runner, here).run([job])[0]
    assert outcome.transients == runner.points > 0
    output = runner.run(glitch.render(here, job))
    with pytest.raises(GlitchError, match=r"ngspice ran \d+ transients and the deck printed"):
        glitch.counted(job, output + "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n",
                       glitch.read(here, job, output))


def test_borrowed_bracket_that_fails_its_check_bisects_the_whole_range(tmp_path):
    # the threshold is 0.13 V; a top borrowed 10 mV low dies, and a bottom 10 mV high propagates
    job = Job(table(), [Bisect("a", 10e-6, 1e-15, tops=(0.115,)), Bisect("b", 10e-6, 1e-15, bottoms=(0.145,)),
                        Bisect("c", 10e-6, 1e-15, tops=(0.128,), bottoms=(0.132,))])
    result = run_deck(tmp_path, job)
    assert result["a"].whole and result["b"].whole
    assert not result["c"].whole
    for name in "abc":
        assert abs(result[name].value - 0.13) <= VDD / 2048


def test_zero_height_that_propagates_fails_naming_the_point(tmp_path):
    with pytest.raises(GlitchError, match=r"width 1e-05 s, load 1 fF: a bump of zero height propagates"):
        run_deck(tmp_path, Job(table(cell="glitch_and_stuck"), [Bisect("a", 10e-6, 1e-15)]))
    with pytest.raises(GlitchError, match=r"width 1e-05 s, load 1 fF: the whole range from 0 to 800 mV does not "
                                          r"bracket"):
        run_deck(tmp_path, Job(table(cell="glitch_and_stuck"), [Bisect("a", 10e-6, 1e-15, bottoms=(0.1,))]))


def test_point_above_twice_vdd_holds_twice_vdd(tmp_path):
    result = run_deck(tmp_path, Job(table(cell="glitch_and_immune"), [Bisect("a", 10e-6, 1e-15)]))
    assert (result["a"].value, result["a"].lo, result["a"].hi) == (2 * VDD, 2 * VDD, 2 * VDD)


def test_width_search_and_check_in_ngspice(tmp_path):
    # the ideal receiver switches at any width, so the narrow end of the search already propagates
    with pytest.raises(GlitchError, match="propagates, at the narrow end"):
        run_deck(tmp_path, Job(table(), [Start("s", 1e-15)]))
    result = run_deck(tmp_path, Job(table(), [Check("in", 10e-6, 1e-15, 0.132), Check("off", 10e-6, 1e-15, 0.124)]))
    assert result == {"in": True, "off": False}


# REPLAY OF PRINTED LINES

def test_garbled_or_missing_lines_fail():
    job = Job(table(), [Bisect("a", 10e-6, 1e-15)])
    with pytest.raises(GlitchError, match="unparsed line"):
        glitch.read(setting(), job, "STEP a 0 x\n")
    with pytest.raises(GlitchError, match="printed no STEP line"):
        glitch.read(setting(), job, "STEP a 0 0\n")
    with pytest.raises(GlitchError, match="where the bisection asks"):
        glitch.read(setting(), job, "STEP a 0 0\nSTEP a 0.3 0.4\n")
    with pytest.raises(GlitchError, match="no extreme"):
        glitch.read(setting(), job, "STEP a 0 -1\n")
    with pytest.raises(GlitchError, match="no task of it"):
        glitch.read(setting(), job, "STEP z 0 0\n")


# FAKE DECKS: THE DECK'S CONTROL LOGIC OVER A FORMULA

def emulate(here, job, judge):
    """The lines a deck prints, with judge(table, width, load, height) in place of ngspice."""
    vdd, top = here.vdd, here.top
    end_high = job.table.end_high(here.stages)
    lines, points = [], {}

    def run(name, shown, width, load, height):
        went = judge(job.table, width, load, height)
        extreme = (0.0 if end_high else vdd) if went else (vdd if end_high else 0.0)
        lines.append(f"STEP {name} {shown:.6g} {extreme:.6g}")
        return went

    def bisect(task):
        tops = [points[item][1] if isinstance(item, str) else item for item in task.tops]
        bottoms = [points[item][0] if isinstance(item, str) else item for item in task.bottoms]
        hi = min([top] + [value + glitch.MARGIN for value in tops])
        lo = max([0.0] + [value - glitch.MARGIN for value in bottoms])
        whole = lo >= hi
        if not whole:
            if run(task.name, lo, task.width, task.load, lo):
                whole = True
            elif not run(task.name, hi, task.width, task.load, hi):
                if hi >= top:
                    return top, top, 2, 0
                whole = True
        if whole:
            lo, hi = 0.0, top
            if run(task.name, lo, task.width, task.load, lo):
                return lo, hi, 3, 1
            if not run(task.name, hi, task.width, task.load, hi):
                return top, top, 2, 1
        while hi - lo > glitch.resolution(vdd):
            mid = (lo + hi) / 2
            if run(task.name, mid, task.width, task.load, mid):
                hi = mid
            else:
                lo = mid
        return lo, hi, 0, int(whole)

    stages = {}
    for task in job.tasks:
        if isinstance(task, Bisect) and task.stage is not None:
            stages.setdefault(task.stage, []).append(task)
    for task in job.tasks:
        if isinstance(task, Bisect):
            lo, hi, flag, whole = bisect(task)
            points[task.name] = (lo, hi)
            lines.append(f"POINT {task.name} {lo:.6g} {hi:.6g} {flag} {whole}")
            members = stages.get(task.stage, [])
            if job.dc is not None and members and members[-1] is task:
                if all(abs(sum(points[member.name]) / 2 - job.dc) <= glitch.NEAR for member in members):
                    lines.append(f"STOPPED {task.name}")
                    break
        elif isinstance(task, Check):
            for height in (task.value - glitch.PROBE_TOLERANCE, task.value + glitch.PROBE_TOLERANCE):
                if 0 < height < vdd:
                    run(task.name, height, task.width, task.load, height)
        else:
            lo, hi = (span * here.fo4 for span in glitch.START_SPAN)
            run(task.name, lo, lo, task.load, vdd)
            run(task.name, hi, hi, task.load, vdd)
            for _ in range(glitch.WIDTH_STEPS):
                mid = math.sqrt(lo * hi)
                if run(task.name, mid, mid, task.load, vdd):
                    hi = mid
                else:
                    lo = mid
            lines.append(f"START {task.name} {lo:.6g} {hi:.6g} 0")
    return "\n".join(lines) + "\n"


class FakeDecks:
    def __init__(self, judge):
        self.setting = setting()
        self.judge = judge
        self.jobs = []

    def run(self, jobs):
        self.jobs += jobs
        return [glitch.read(self.setting, job, emulate(self.setting, job, self.judge)) for job in jobs]


def threshold(value):
    return lambda table, width, load, bump: bump >= value


@pytest.mark.parametrize("name", ["noise_immunity_low", "noise_immunity_high"])
def test_neighbour_bracket_within_the_margin_bisects_normally(name):
    # the true height is 0.2 V; a borrowed end 4 mV on the wrong side still brackets it, 6 mV does not
    decks = FakeDecks(threshold(0.2))
    job = Job(table(name), [Bisect("near_top", 1e-5, 1e-15, tops=(0.196,)),
                            Bisect("near_bottom", 1e-5, 1e-15, bottoms=(0.204,)),
                            Bisect("far_top", 1e-5, 1e-15, tops=(0.194,)),
                            Bisect("far_bottom", 1e-5, 1e-15, bottoms=(0.206,))])
    result = decks.run([job])[0]
    assert not result["near_top"].whole and not result["near_bottom"].whole
    assert result["far_top"].whole and result["far_bottom"].whole
    for point in result.values():
        assert point.lo < 0.2 <= point.hi and abs(point.value - 0.2) <= VDD / 4096


def test_whole_range_that_does_not_bracket_fails_naming_the_point():
    decks = FakeDecks(threshold(-1.0))
    with pytest.raises(GlitchError, match=r"point at width 2e-05 s, load 3 fF: a bump of zero height propagates"):
        decks.run([Job(table(), [Bisect("a", 2e-5, 3e-15, tops=(0.3,))])])
    with pytest.raises(GlitchError, match=r"point at width 2e-05 s, load 3 fF: the whole range .* does not bracket"):
        decks.run([Job(table(), [Bisect("a", 2e-5, 3e-15, bottoms=(0.1,))])])


def test_direct_height_is_the_middle_of_the_final_bracket():
    # whole range 0 to 0.8 V, twelve halvings to VDD/2048
    lo, hi = 0.0, 2 * VDD
    while hi - lo > VDD / 2048 * glitch.SLACK:
        mid = (lo + hi) / 2
        if mid >= 0.1234567:
            hi = mid
        else:
            lo = mid
    found = glitch.direct_heights(FakeDecks(threshold(0.1234567)), table(), [(1e-5, 1e-15)])
    assert found == [(lo + hi) / 2]
    assert lo < found[0] < hi


def test_dc_value_less_the_margin_is_the_bottom_without_wider_or_lighter_points():
    one = table()
    grid = Grid([one], {one: 0.17}, widths=[10e-6, 20e-6], loads=[1e-15, 2e-15])
    tasks = glitch.grid_tasks(grid, one, [(20e-6, 1e-15)])
    assert tasks[0].tops == () and tasks[0].bottoms == (0.17,)
    assert glitch.bracket(tasks[0].tops, tasks[0].bottoms, VDD) == (pytest.approx(0.165, abs=1e-12), 2 * VDD)

    # known neighbours: the narrower and heavier give the top, the lighter the bottom
    grid.points[one] = {glitch.key(10e-6, 1e-15): glitch.Point(0.30, 0.299, 0.301),
                        glitch.key(20e-6, 2e-15): glitch.Point(0.26, 0.259, 0.262)}
    tasks = glitch.grid_tasks(grid, one, [(20e-6, 1e-15), (10e-6, 2e-15)])
    by_width = {task.width: task for task in tasks}
    assert by_width[20e-6].tops == (0.301, 0.262) and by_width[20e-6].bottoms == (0.17,)
    assert by_width[10e-6].tops == () and by_width[10e-6].bottoms == (0.259, 0.299, 0.17)
    assert glitch.bracket((0.301, 0.262), (0.17,), VDD) == (pytest.approx(0.165), pytest.approx(0.267))


def test_deck_borrows_from_an_earlier_point_of_the_same_deck():
    one = table()
    grid = Grid([one], {one: 0.17}, widths=[10e-6, 20e-6], loads=[1e-15, 2e-15])
    tasks = glitch.grid_tasks(grid, one, [(10e-6, 1e-15), (10e-6, 2e-15), (20e-6, 1e-15), (20e-6, 2e-15)])
    assert [(task.tops, task.bottoms) for task in tasks] == [
        ((), (0.17,)), ((), ("p0", 0.17)), (("p0",), (0.17,)), (("p1",), ("p2", 0.17))]
    deck = glitch.render(setting(), Job(one, tasks))
    assert "let cand = hi_p1 + 0.005" in deck and "let cand = lo_p2 - 0.005" in deck


LOADS = [1e-15, 10e-15, 40e-15, 160e-15]
NARROWEST = 20e-6


def narrowest(load):
    return NARROWEST * (1 + 14 * (load - LOADS[0]) / (LOADS[-1] - LOADS[0]))


def height(dc, width, load, rate=0.5):
    """Falls toward dc from VDD at the load's narrowest width, and rises above VDD at narrower widths."""
    return dc + (VDD - dc) * (narrowest(load) / width) ** rate


def judge_of(dc, rates=None, scales=None):
    rates, scales = rates or {}, scales or {}
    return lambda table, width, load, bump: bump >= height(dc, width / scales.get(table.when, 1.0), load,
                                                           rates.get(table.when, 0.5))


def test_width_axis_starts_at_the_lightest_loads_narrowest_width(monkeypatch):
    monkeypatch.setattr(glitch, "PROBE_ROUNDS", 0)
    # the heaviest load's narrowest width is 15 times the lightest's
    assert narrowest(LOADS[-1]) == pytest.approx(15 * narrowest(LOADS[0]))
    one = table()
    grid = Grid([one], {one: 0.17}, loads=list(LOADS))
    glitch.solve(FakeDecks(judge_of(0.17)), setting(), grid)
    assert NARROWEST <= grid.widths[0] <= NARROWEST * 1.01
    values = grid.array(one)
    assert values[0, 0] < VDD
    assert VDD < values[0, 1] < 2 * VDD
    assert values[0, -1] == 2 * VDD
    assert abs(values[-1] - 0.17).max() <= glitch.NEAR
    assert abs(values[-2] - 0.17).max() > glitch.NEAR


@pytest.mark.parametrize("order", [1, -1])
def test_width_axis_starts_at_the_narrowest_width_over_the_side_states(monkeypatch, order):
    monkeypatch.setattr(glitch, "PROBE_ROUNDS", 0)
    # the state B&!C needs bumps three times as wide
    states = [table(when="B&C"), table(when="B&!C")][::order]
    grid = Grid(states, {state: 0.17 for state in states}, loads=list(LOADS))
    glitch.solve(FakeDecks(judge_of(0.17, scales={"B&!C": 3.0})), setting(), grid)
    assert NARROWEST <= grid.widths[0] <= NARROWEST * 1.01


def test_side_states_share_one_grid_ending_where_the_slowest_is_near(monkeypatch):
    monkeypatch.setattr(glitch, "PROBE_ROUNDS", 0)
    fast, slow = table(when="B&C"), table(when="B&!C")
    grid = Grid([fast, slow], {fast: 0.17, slow: 0.17}, loads=list(LOADS))
    decks = FakeDecks(judge_of(0.17, {"B&C": 0.8, "B&!C": 0.5}))
    glitch.solve(decks, setting(), grid)
    assert grid.array(fast).shape == grid.array(slow).shape
    assert abs(grid.array(slow)[-1] - 0.17).max() <= glitch.NEAR
    assert abs(grid.array(slow)[-2] - 0.17).max() > glitch.NEAR
    assert grid.transients[fast] > 0 and grid.transients[slow] > 0


def cut_grid():
    """Three widths by three loads: the cell of the narrow widths and heavy loads lies above VDD at all
    four corners, and the cell of the wide widths and light loads crosses VDD."""
    one = table()
    widths, loads = [10e-6, 20e-6, 40e-6], [1e-15, 2e-15, 4e-15]
    heights = [[0.42, 0.55, 0.75],
               [0.36, 0.46, 0.62],
               [0.30, 0.38, 0.52]]
    grid = Grid([one], {one: 0.17}, widths=widths, loads=loads)
    grid.points[one] = {glitch.key(width, load): glitch.Point(heights[row][column], 0, 0)
                        for row, width in enumerate(widths) for column, load in enumerate(loads)}
    return one, grid


def test_probe_values_are_cut_at_vdd():
    one, grid = cut_grid()
    decks = FakeDecks(lambda table, width, load, bump: True)
    glitch.check_round(decks, grid, VDD)
    probes = {(round(task.width * 1e6, 6), round(task.load * 1e15, 6)): task for task in decks.jobs[0].tasks}
    # centre of the crossing cell: (0.36 + 0.46 + 0.30 + 0.38) / 4 = 0.375, below VDD
    assert probes[(30, 1.5)].value == pytest.approx(0.375)
    # centre of the light narrow cell: (0.42 + 0.55 + 0.36 + 0.46) / 4 = 0.4475, cut to VDD
    assert probes[(15, 1.5)].value == VDD
    # edge at 20 us from 0.36 to 0.46: 0.41, cut to VDD
    assert probes[(20, 1.5)].value == VDD


def test_refinement_leaves_a_cell_above_vdd_alone_and_splits_one_that_crosses_it():
    one, grid = cut_grid()
    # the true height at the crossing cell's centre is 6 mV above the lookup of 0.375 V; elsewhere
    # it follows the lookup cut at VDD
    def judge(table, width, load, bump):
        value = bilinear(grid.widths, grid.loads, grid.array(one), width, load)
        if math.isclose(width, 30e-6) and math.isclose(load, 1.5e-15):
            value += 0.006
        return bump >= min(value, VDD) - 1e-9

    decks = FakeDecks(judge)
    failed = glitch.check_round(decks, grid, VDD)
    asked = {(round(task.width * 1e6, 6), round(task.load * 1e15, 6)) for job in decks.jobs for task in job.tasks}
    # every corner of the cell from 10 to 20 us and 2 to 4 fF lies above VDD: its centre and its two
    # inner edges are left alone
    assert (15, 3) not in asked and (15, 4) not in asked and (10, 3) not in asked
    assert (30, 1.5) in asked and (15, 1.5) in asked
    assert [(round(width * 1e6, 6), round(load * 1e15, 6), axis) for width, load, axis in failed[one]] == \
        [(30, 1.5, "both")]
    assert glitch.splits(grid, failed[one]) == ({1}, {0})


def ridge_judge(table, width, load, bump):
    """A 30 mV ridge in load at 4.5 fF, between grid loads 1 and 8 fF, that the first grid cannot see."""
    ridge = 0.03 * max(0.0, 1 - abs(load - 4.5e-15) / 3.5e-15)
    return bump >= height(0.17, width, load) + ridge


def test_table_past_the_largest_transient_count_is_left_out_naming_its_count(monkeypatch):
    monkeypatch.setattr(glitch, "MOST_TRANSIENTS", 300)
    one = table()
    grid = Grid([one], {one: 0.17}, loads=list(LOADS))
    with pytest.raises(GlitchError, match=r"when B noise_immunity_low: (\d+) transients at .*, past the largest "
                                          r"count of 300 a table$") as raised:
        glitch.solve(FakeDecks(judge_of(0.17)), setting(), grid)
    assert int(re.search(r"(\d+) transients", str(raised.value)).group(1)) == grid.transients[one] > 300


def test_left_out_entry_records_the_transients_of_each_state(monkeypatch):
    monkeypatch.setattr(glitch, "MOST_TRANSIENTS", 300)
    one, two = table(), table(when="!B")
    grid = Grid([one, two], {one: 0.17, two: 0.18}, loads=list(LOADS))
    with pytest.raises(GlitchError) as raised:
        glitch.solve(FakeDecks(judge_of(0.17, scales={"!B": 2.0})), setting(), grid)
    entry = glitch.left_entry(grid, raised.value)
    counts = [grid.transients[one], grid.transients[two]]
    assert counts[0] != counts[1]
    assert entry["states"] == [{"when": "B", "transients": counts[0]}, {"when": "!B", "transients": counts[1]}]
    assert entry["transients"] == sum(counts)
    assert (entry["pin"], entry["table"], entry["reason"]) == ("A", "noise_immunity_low", str(raised.value))


def test_table_past_the_count_after_a_probe_round_names_its_worst_midpoint(monkeypatch):
    # round 1 on 16 widths and 4 loads ends at 947 transients with 41 probes off; its refinement
    # passes 1500
    monkeypatch.setattr(glitch, "MOST_TRANSIENTS", 1500)
    one = table()
    grid = Grid([one], {one: 0.17}, loads=[1e-15, 8e-15, 40e-15, 160e-15])
    with pytest.raises(GlitchError, match=r"past the largest count of 1500 a table; .* midpoints still off in round "
                                          r"1, on 16 widths and 4 loads; the worst at width .* off by (\S+) mV"):
        glitch.solve(FakeDecks(ridge_judge), setting(), grid)


def test_refinement_adds_the_interval_whose_midpoint_is_off(monkeypatch):
    # rounds and points enough for the fake's immune edge as well
    monkeypatch.setattr(glitch, "PROBE_ROUNDS", 8)
    monkeypatch.setattr(glitch, "GRID_POINTS", 100000)
    one = table()
    grid = Grid([one], {one: 0.17}, loads=[1e-15, 8e-15, 40e-15, 160e-15])
    glitch.solve(FakeDecks(ridge_judge), setting(), grid)
    assert grid.refinements >= 1
    assert min(abs(load - 4.5e-15) for load in grid.loads) < 1e-24


def test_table_still_off_after_the_last_round_names_its_worst_midpoint(monkeypatch):
    # one probe round and no refinement, on heights that fall steeply from the narrow end
    monkeypatch.setattr(glitch, "PROBE_ROUNDS", 1)
    one = table()
    grid = Grid([one], {one: 0.17}, loads=list(LOADS))
    with pytest.raises(GlitchError, match=r"midpoints still off after 0 refinements; the worst at width .* off by"):
        glitch.solve(FakeDecks(judge_of(0.17)), setting(), grid)


@pytest.mark.parametrize("limit, passes", [(70, True), (69, False)])
def test_refinement_past_the_grid_point_limit_fails(monkeypatch, limit, passes):
    # every load propagates from 20 us; a ridge at 24 fF and the fall along the width take one
    # refinement from 12 widths and 4 loads to 14 and 5
    monkeypatch.setattr(glitch, "GRID_POINTS", limit)

    def judge(table, width, load, bump):
        if width < 20e-6:
            return False
        ridge = 0.03 * max(0.0, 1 - abs(load - 24e-15) / 16e-15) * min(1.0, 200e-6 / width)
        return bump >= 0.17 + 0.2 * math.sqrt(20e-6 / width) + ridge

    one = table()
    grid = Grid([one], {one: 0.17}, loads=[1e-15, 8e-15, 40e-15, 160e-15])
    if passes:
        glitch.solve(FakeDecks(judge), setting(), grid)
        assert (len(grid.widths), len(grid.loads), grid.refinements) == (14, 5, 1)
    else:
        with pytest.raises(GlitchError, match="at 12 widths and 4 loads, where refinement 1 would take the grid "
                                              "to 70 points, past 69"):
            glitch.solve(FakeDecks(judge), setting(), grid)


def test_width_axis_that_never_nears_the_dc_value_fails():
    one = table()
    grid = Grid([one], {one: 0.10}, loads=list(LOADS))
    with pytest.raises(GlitchError, match=r"still .* mV from the DC chain value 100.00 mV"):
        glitch.solve(FakeDecks(judge_of(0.17)), setting(), grid)


def test_load_axis_has_seven_geometric_loads_from_one_inverter_input_to_the_kits_largest():
    kit_loads = [0.5e-15, 1.31655e-15, 3.46659e-15, 9.12787e-15, 24.0345e-15, 63.2852e-15, 166.636e-15]
    loads = glitch.load_axis(kit_loads, 1.3906525e-15)
    assert len(loads) == 7
    assert loads[0] == 1.3906525e-15 and loads[-1] == 166.636e-15
    # (166.636 / 1.3906525) ** (1 / 6) = 119.824 ** (1 / 6) = 2.2204
    ratios = [second / first for first, second in zip(loads, loads[1:])]
    assert ratios == pytest.approx([2.2204] * 6, abs=1e-4)
    with pytest.raises(GlitchError, match="is not above one inverter input"):
        glitch.load_axis([0.5e-15, 1.4e-15], 1.39e-15)


def test_dc_value_of_each_table():
    record = {"chain": {"low_to_high": 0.166, "high_to_low": 0.171}}
    assert glitch.dc_value(record, "noise_immunity_low", VDD) == 0.166
    assert glitch.dc_value(record, "noise_immunity_high", VDD) == pytest.approx(VDD - 0.171)
    with pytest.raises(GlitchError, match="no DC chain value"):
        glitch.dc_value({"chain_refused": "stage 5 moves it"}, "noise_immunity_low", VDD)


def test_deck_steps_at_a_hundredth_of_the_bump_width():
    here = setting()
    deck = glitch.render(here, Job(table(), [Bisect("a", 30e-6, 5e-15)]))
    assert "tran 3e-07 " in deck
    assert "alterparam cl=4e-15" in deck or "alterparam cl=4.000000000000001e-15" in deck


def test_bilinear_lookup_off_the_grid_in_both_axes_and_in_the_last_interval():
    # corners all differ; at (1.25, 1.75): rows 1 + 0.75 * (2 - 1) = 1.75 and 3 + 0.75 * (7 - 3) = 6,
    # then 1.75 + 0.25 * (6 - 1.75) = 2.8125
    values = np.array([[1.0, 2.0, 2.5], [3.0, 7.0, 8.0]])
    assert bilinear([1, 2], [1, 2, 4], values, 1.25, 1.75) == pytest.approx(2.8125, abs=1e-12)
    # last load interval at (1.5, 3): rows 2 + 0.5 * 0.5 = 2.25 and 7 + 0.5 * 1 = 7.5, then 4.875
    assert bilinear([1, 2], [1, 2, 4], values, 1.5, 3.0) == pytest.approx(4.875, abs=1e-12)


def test_deck_at_0v30_takes_the_inverter_input_from_the_fo4_run(tmp_path):
    # sky130 inv_1 has no timing view at 0.3 V; its input capacitance comes from the corner's FO4 run
    kit = kits.load("sky130hd")
    corner = kits.parse_corner("tt_025C_0v30")
    build = tmp_path / "sky130hd" / "tt_025C_0v30"
    build.mkdir(parents=True)
    source = Path(__file__).parents[1] / "lib" / "sky130hd" / "tt_025C_0v30" / "fo4.json"
    (build / "fo4.json").write_text(source.read_text())
    here = glitch.setting_of(kit, corner, build, ["A1_N", "A2_N", "B1", "B2"], ["X"])
    assert here.inverter_capacitance == 1.3871100000000002e-15
    b1 = Table("sky130_fd_sc_hd__a2bb2o_1", "B1", "X", "!A1_N&!A2_N&B2",
               (("A1_N", False), ("A2_N", False), ("B2", True)), "positive_unate", "noise_immunity_low")
    deck = glitch.render(here, Job(b1, [Bisect("a", 1e-3, 9.12787e-15)]))
    assert "* from " + str(build / "fo4.json") + ", Generated by ovmargin from ngspice runs " \
           "(make KIT=sky130hd CORNER=tt_025C_0v30 views)" in deck
    assert "first inverter's input, 1.38711e-15 F" in deck
    assert f"alterparam cl={9.12787e-15 - 1.3871100000000002e-15}" in deck
    assert "cload c_x 0 {cl}" in deck


# PLAYBACK'S STATES

def playback_group(*whens, name="noise_immunity_low"):
    from ovmargin.noise.playback import Table as ViewTable
    return [ViewTable("sky130_fd_sc_hd__fa_1", "A", "COUT", when, name, None, None, None, VDD) for when in whens]


def test_playback_maps_view_groups_onto_side_states():
    from ovmargin.noise.transfer import Sweep
    direct = object.__new__(glitch.Playback)
    sweeps = [Sweep(0, "A", "COUT", (("B", False), ("CIN", True)), "!B&CIN", "positive_unate"),
              Sweep(1, "A", "COUT", (("B", True), ("CIN", False)), "B&!CIN", "positive_unate"),
              Sweep(2, "B", "COUT", (("A", False), ("CIN", True)), "!A&CIN", "positive_unate")]
    direct.cells = {"sky130_fd_sc_hd__fa_1": (setting(), sweeps)}

    _, tables = direct.states(playback_group("B&!CIN", "!B&CIN"))
    assert [table.sides for table in tables] == [(("B", True), ("CIN", False)), (("B", False), ("CIN", True))]
    assert {table.name for table in tables} == {"noise_immunity_low"}

    # a group without when stands for the pin's one state only
    with pytest.raises(GlitchError, match="without when stands for one state, but the cell has 2"):
        direct.states(playback_group(None))
    with pytest.raises(GlitchError, match="when B&CIN is no side state"):
        direct.states(playback_group("B&CIN"))
