import dataclasses
import math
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

@pytest.mark.parametrize("name, expected", [("noise_immunity_low", 0.13), ("noise_immunity_high", VDD - 0.13)])
def test_bisection_finds_the_receivers_threshold(tmp_path, name, expected):
    result = run_deck(tmp_path, Job(table(name), [Bisect("a", 10e-6, 1e-15, VDD)]))
    value, top = result["a"]
    assert abs(value - expected) <= VDD / 4096
    assert top >= value


def test_seeded_bracket_that_does_not_hold_fails_naming_the_point(tmp_path):
    job = Job(table(cell="glitch_and_drift"), [Bisect("a", 10e-6, 1e-15, VDD), Bisect("b", 100e-6, 1e-15, "a")])
    with pytest.raises(GlitchError, match=r"width 0\.0001 s, load 1 fF: the bracket does not hold"):
        run_deck(tmp_path, job)


def test_zero_height_that_propagates_fails(tmp_path):
    with pytest.raises(GlitchError, match="zero height propagates"):
        run_deck(tmp_path, Job(table(cell="glitch_and_stuck"), [Bisect("a", 10e-6, 1e-15, VDD)]))


def test_immune_point_holds_vdd(tmp_path):
    result = run_deck(tmp_path, Job(table(cell="glitch_and_immune"), [Bisect("a", 10e-6, 1e-15, VDD)]))
    assert result["a"] == (VDD, VDD)


def test_width_search_and_check_in_ngspice(tmp_path):
    # the ideal receiver switches at any width, so the narrow end of the search already propagates
    with pytest.raises(GlitchError, match="propagates, at the narrow end"):
        run_deck(tmp_path, Job(table(), [Start("s", 1e-15)]))
    result = run_deck(tmp_path, Job(table(), [Check("in", 10e-6, 1e-15, 0.132), Check("off", 10e-6, 1e-15, 0.124)]))
    assert result == {"in": True, "off": False}


# REPLAY OF PRINTED LINES

def test_garbled_or_missing_lines_fail():
    job = Job(table(), [Bisect("a", 10e-6, 1e-15, VDD)])
    with pytest.raises(GlitchError, match="unparsed line"):
        glitch.read(setting(), job, "STEP a 0 x\n")
    with pytest.raises(GlitchError, match="printed no STEP line"):
        glitch.read(setting(), job, "STEP a 0 0\n")
    with pytest.raises(GlitchError, match="where the bisection asks"):
        glitch.read(setting(), job, "STEP a 0 0\nSTEP a 0.3 0.4\n")
    with pytest.raises(GlitchError, match="no extreme"):
        glitch.read(setting(), job, "STEP a 0 -1\n")


# FAKE DECKS: THE DECK'S CONTROL LOGIC OVER A FORMULA

def emulate(here, job, judge):
    """The lines a deck prints, with judge(table, width, load, height) in place of ngspice."""
    vdd = here.vdd
    end_high = job.table.end_high(here.stages)
    lines, tops, values = [], {}, {}

    def run(name, shown, width, load, height):
        went = judge(job.table, width, load, height)
        extreme = (0.0 if end_high else vdd) if went else (vdd if end_high else 0.0)
        lines.append(f"STEP {name} {shown:.6g} {extreme:.6g}")
        return went

    stages = {}
    for task in job.tasks:
        if isinstance(task, Bisect) and task.stage is not None:
            stages.setdefault(task.stage, []).append(task)
    for task in job.tasks:
        if isinstance(task, Bisect):
            lo, hi = 0.0, tops[task.seed] if isinstance(task.seed, str) else task.seed
            values[task.name] = -1.0
            if not run(task.name, 0.0, task.width, task.load, 0.0):
                if not run(task.name, hi, task.width, task.load, hi):
                    values[task.name] = vdd if hi >= vdd * (1 - 1e-9) else -1.0
                else:
                    for _ in range(glitch.HEIGHT_STEPS):
                        mid = (lo + hi) / 2
                        if run(task.name, mid, task.width, task.load, mid):
                            hi = mid
                        else:
                            lo = mid
                    values[task.name] = (lo + hi) / 2
            tops[task.name] = hi
            lines.append(f"POINT {task.name} {lo:.6g} {hi:.6g} 0")
            members = stages.get(task.stage, [])
            if job.dc is not None and members and members[-1] is task:
                if all(abs(values[member.name] - job.dc) <= glitch.NEAR for member in members):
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


LOADS = [1e-15, 10e-15, 40e-15, 160e-15]
NARROWEST = 20e-6


def narrowest(load):
    return NARROWEST * (1 + 14 * (load - LOADS[0]) / (LOADS[-1] - LOADS[0]))


def height(dc, width, load, rate=0.5):
    """Falls from VDD at the load's narrowest width toward dc."""
    if width < narrowest(load):
        return math.inf
    return dc + (VDD - dc) * (narrowest(load) / width) ** rate


def judge_of(dc, rates=None):
    rates = rates or {}
    return lambda table, width, load, bump: bump >= height(dc, width, load, rates.get(table.when, 0.5))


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
    assert values[0, -1] == VDD
    assert abs(values[-1] - 0.17).max() <= glitch.NEAR
    assert abs(values[-2] - 0.17).max() > glitch.NEAR


def test_side_states_share_one_grid_ending_where_the_slowest_is_near(monkeypatch):
    monkeypatch.setattr(glitch, "PROBE_ROUNDS", 0)
    fast, slow = table(when="B&C"), table(when="B&!C")
    grid = Grid([fast, slow], {fast: 0.17, slow: 0.17}, loads=list(LOADS))
    decks = FakeDecks(judge_of(0.17, {"B&C": 0.8, "B&!C": 0.5}))
    glitch.solve(decks, setting(), grid)
    assert grid.array(fast).shape == grid.array(slow).shape
    assert abs(grid.array(slow)[-1] - 0.17).max() <= glitch.NEAR
    assert abs(grid.array(slow)[-2] - 0.17).max() > glitch.NEAR


def test_immune_points_count_as_vdd_in_the_midpoint_check():
    one = table()
    grid = Grid([one], {one: 0.17}, widths=[10e-6, 20e-6], loads=[1e-15, 2e-15])
    grid.values[one] = {glitch.key(10e-6, 1e-15): 0.30, glitch.key(10e-6, 2e-15): VDD,
                        glitch.key(20e-6, 1e-15): 0.20, glitch.key(20e-6, 2e-15): 0.25}
    decks = FakeDecks(lambda table, width, load, bump: True)
    glitch.check_round(decks, grid)
    probes = {(round(task.width * 1e6, 6), round(task.load * 1e15, 6)): task for task in decks.jobs[0].tasks}
    centre = probes[(15, 1.5)]
    assert centre.value == pytest.approx((0.30 + VDD + 0.20 + 0.25) / 4)
    along = probes[(10, 1.5)]
    assert along.value == pytest.approx((0.30 + VDD) / 2)


def test_refinement_adds_the_interval_whose_midpoint_is_off(monkeypatch):
    # rounds and points enough for the fake's immune edge as well
    monkeypatch.setattr(glitch, "PROBE_ROUNDS", 8)
    monkeypatch.setattr(glitch, "GRID_POINTS", 100000)
    # a 30 mV ridge in load at 4.5 fF, between grid loads 1 and 8 fF, that the first grid cannot see
    def judge(table, width, load, bump):
        ridge = 0.03 * max(0.0, 1 - abs(load - 4.5e-15) / 3.5e-15)
        return bump >= height(0.17, width, load) + ridge

    one = table()
    grid = Grid([one], {one: 0.17}, loads=[1e-15, 8e-15, 40e-15, 160e-15])
    glitch.solve(FakeDecks(judge), setting(), grid)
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


def test_load_axis_from_one_inverter_input_to_the_kits_largest():
    kit_loads = [0.5e-15, 1.31655e-15, 3.46659e-15, 9.12787e-15, 24.0345e-15, 63.2852e-15, 166.636e-15]
    loads = glitch.load_axis(kit_loads, 1.3906525e-15)
    assert loads == [1.3906525e-15, 9.12787e-15, 24.0345e-15, 166.636e-15]
    with pytest.raises(GlitchError, match="fewer than three loads"):
        glitch.load_axis([0.5e-15, 2e-15, 3e-15], 1.39e-15)


def test_dc_value_of_each_table():
    record = {"chain": {"low_to_high": 0.166, "high_to_low": 0.171}}
    assert glitch.dc_value(record, "noise_immunity_low", VDD) == 0.166
    assert glitch.dc_value(record, "noise_immunity_high", VDD) == pytest.approx(VDD - 0.171)
    with pytest.raises(GlitchError, match="no DC chain value"):
        glitch.dc_value({"chain_refused": "stage 5 moves it"}, "noise_immunity_low", VDD)


def test_deck_steps_at_a_hundredth_of_the_bump_width():
    here = setting()
    deck = glitch.render(here, Job(table(), [Bisect("a", 30e-6, 5e-15, VDD)]))
    assert "tran 3e-07 " in deck
    assert "alterparam cl=4e-15" in deck or "alterparam cl=4.000000000000001e-15" in deck
    assert bilinear([1, 2], [1, 2], np.array([[1, 2], [3, 4]]), 1.5, 1.5) == 2.5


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
    deck = glitch.render(here, Job(b1, [Bisect("a", 1e-3, 9.12787e-15, corner.vdd)]))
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
