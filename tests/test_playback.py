import json
from pathlib import Path

import numpy as np
import pytest

from ovmargin.noise.playback import (PlaybackError, Table, compare, fixed_cell, fixed_point, lookup, main,
                                     pick_points, raw_lookup, read_tables, report, table_seed, wide_end)

CASES = Path(__file__).parent / "cases" / "playback"
VDD = 0.4
WIDTHS = np.array([1e-6, 2e-6, 4e-6])
LOADS = np.array([1e-15, 3e-15, 7e-15])
VALUES = np.array([[0.20, 0.26, 0.35],
                   [0.15, 0.19, 0.27],
                   [0.12, 0.16, 0.22]])


def table(values=VALUES, when=None, name="noise_immunity_low", states=()):
    return Table("xor2", "A", "Y", when, name, WIDTHS, LOADS, np.asarray(values, dtype=float), VDD, states)


def offset_direct(offset, missing=()):
    """Direct heights that sit `offset` below the table, None at the points in `missing`."""
    def direct(group, points):
        return {member.when: [None if index in missing else lookup(member, *point) - offset
                              for index, point in enumerate(points)] for member in group}
    return direct


def truth_direct(path):
    """Direct heights that follow the tables of the view at `path`."""
    truth = {(member.when, member.table): member for member in read_tables(path)}

    def direct(group, points):
        return {member.when: [lookup(truth[(member.when, member.table)], *point) for point in points]
                for member in group}
    return direct


# LOOKUP

def test_lookup_by_hand_inside_and_in_the_last_intervals():
    # quarter of the way along both first intervals
    #   at 1 us: 0.20 + 0.25 * (0.26 - 0.20) = 0.215
    #   at 2 us: 0.15 + 0.25 * (0.19 - 0.15) = 0.160
    #   0.215 + 0.25 * (0.160 - 0.215) = 0.20125
    assert lookup(table(), 1.25e-6, 1.5e-15) == pytest.approx(0.20125, abs=1e-12)

    # three quarters along both last intervals
    #   at 2 us: 0.19 + 0.75 * (0.27 - 0.19) = 0.250
    #   at 4 us: 0.16 + 0.75 * (0.22 - 0.16) = 0.205
    #   0.250 + 0.75 * (0.205 - 0.250) = 0.21625
    assert lookup(table(), 3.5e-6, 6e-15) == pytest.approx(0.21625, abs=1e-12)

    # last width interval, halfway along both: (0.15 + 0.19 + 0.12 + 0.16) / 4
    assert lookup(table(), 3e-6, 2e-15) == pytest.approx(0.155, abs=1e-12)

    # last load interval, halfway along both: (0.26 + 0.35 + 0.19 + 0.27) / 4
    assert lookup(table(), 1.5e-6, 5e-15) == pytest.approx(0.2675, abs=1e-12)


def test_immune_entry_counts_as_vdd():
    immune = table([[2 * VDD, 2 * VDD, 2 * VDD], [0.30, 0.50, 2 * VDD], [0.20, 0.30, 0.45]])
    assert lookup(immune, 1e-6, 1e-15) == VDD
    assert lookup(immune, 1.3e-6, 5e-15) == VDD

    # halfway in the first cell: (0.80 + 0.80 + 0.30 + 0.50) / 4 = 0.60, cut to VDD
    assert raw_lookup(immune, 1.5e-6, 2e-15) == pytest.approx(0.60, abs=1e-12)
    assert lookup(immune, 1.5e-6, 2e-15) == VDD


def test_lookup_interpolates_stored_heights_then_cuts():
    # halfway in the cell of widths 2 to 4 us and loads 1 to 3 fF
    #   stored: (0.30 + 0.50 + 0.20 + 0.30) / 4 = 0.325
    #   cut first would give (0.30 + 0.40 + 0.20 + 0.30) / 4 = 0.300
    above = table([[2 * VDD, 2 * VDD, 2 * VDD], [0.30, 0.50, 2 * VDD], [0.20, 0.30, 0.45]])
    assert lookup(above, 3e-6, 2e-15) == pytest.approx(0.325, abs=1e-12)


# POINTS

def test_points_stay_off_grid_lines_and_midpoints():
    for seed in range(300):
        points = pick_points(WIDTHS, LOADS, seed)
        assert points == pick_points(WIDTHS, LOADS, seed)
        for axis, values in ((WIDTHS, [width for width, _ in points]), (LOADS, [load for _, load in points])):
            for value in values:
                interval = int(np.searchsorted(axis, value)) - 1
                assert 0 <= interval < axis.size - 1 and axis[interval] < value < axis[interval + 1]
                fraction = (value - axis[interval]) / (axis[interval + 1] - axis[interval])
                assert not 0.40 <= fraction <= 0.60
        assert any(width > WIDTHS[-2] for width, _ in points)
        assert any(load > LOADS[-2] for _, load in points)


def test_points_follow_the_table_and_not_the_state():
    low, high = table(), table(name="noise_immunity_high")
    state = table(when="B")
    assert table_seed(low) == table_seed(state) != table_seed(high)
    assert pick_points(WIDTHS, LOADS, table_seed(low)) != pick_points(WIDTHS, LOADS, table_seed(high))


def test_points_of_a_fixed_seed_are_written_out():
    # sha256 of "xor2/A/Y/noise_immunity_low", first eight bytes; Python's hash() differs per run
    seed = table_seed(table())
    assert seed == 323720931550405344
    points = pick_points(WIDTHS, LOADS, seed)
    assert points == [pytest.approx((3.460971484603335e-06, 1.6302573371240864e-15), rel=1e-12),
                      pytest.approx((1.6494886011389559e-06, 4.157098052656448e-15), rel=1e-12),
                      pytest.approx((2.624228954792545e-06, 5.660356069255734e-15), rel=1e-12)]


def test_one_point_axis_is_refused():
    with pytest.raises(PlaybackError, match="two or more"):
        pick_points([1e-6], LOADS, 1)


# COMPARISON

@pytest.mark.parametrize("offset, ok", [(0.0101, False), (-0.0101, False), (0.0099, True), (-0.0099, True)])
def test_limit_is_10_mv_either_way(offset, ok):
    rows, failures = compare([table()], offset_direct(offset))
    assert len(rows) == 3
    assert all(row["ok"] is ok and row["error"] == pytest.approx(offset, abs=1e-12) for row in rows)
    assert len(failures) == (0 if ok else 3)


def test_missing_direct_height_fails():
    rows, failures = compare([table()], offset_direct(0.0, missing={1}))
    assert failures == [rows[1]]
    assert rows[1]["direct"] is None and rows[1]["error"] is None
    assert (rows[1]["width"], rows[1]["load"]) == pick_points(WIDTHS, LOADS, table_seed(table()))[1]

    # a state the simulator left out fails at every point
    rows, failures = compare([table()], lambda group, points: {})
    assert len(failures) == 3


@pytest.mark.parametrize("immune", [VDD, 2 * VDD])
def test_immune_on_both_sides_passes(immune):
    rows, failures = compare([table(np.full((3, 3), immune))],
                             lambda group, points: {None: [immune] * len(points)})
    assert not failures and all(row["error"] == pytest.approx(0.0, abs=1e-12) for row in rows)


@pytest.mark.parametrize("stored, height, error, ok, printed", [
    (0.450, 2 * VDD, 0.0, True,  # 400 - 400
     "table 400.0 mV (cut from 450.0 mV), direct 400.0 mV (cut from 800.0 mV), error +0.0 mV ok"),
    (0.395, 0.420, -0.005, True,  # 395 - 400
     "table 395.0 mV, direct 400.0 mV (cut from 420.0 mV), error -5.0 mV ok"),
    (0.380, 0.392, -0.012, False,  # 380 - 392
     "table 380.0 mV, direct 392.0 mV, error -12.0 mV MISS"),
])
def test_cut_at_vdd_on_both_sides(stored, height, error, ok, printed):
    rows, failures = compare([table(np.full((3, 3), stored))],
                             lambda group, points: {None: [height] * len(points)})
    assert len(rows) == 3 and len(failures) == (0 if ok else 3)
    for row in rows:
        assert row["ok"] is ok and row["error"] == pytest.approx(error, abs=1e-12)
        assert row["table_value"] == pytest.approx(min(stored, VDD), abs=1e-12)
        assert row["direct"] == min(height, VDD) and row["direct_raw"] == height

    assert report(rows)[0].endswith(printed)


def test_default_group_takes_the_lowest_state():
    states = [table(when="!B"), table(when="B")]
    default = table(states=("!B", "B"))
    calls = []

    def direct(group, points):
        calls.append(([member.when for member in group], len(points)))
        return {"!B": [0.20, 0.30, 0.25, 0.22], "B": [0.30, 0.20, 0.24, 0.23]}

    # equal states spread nowhere, so the fixed point falls in the first cell
    rows, _ = compare(states + [default], direct)
    assert calls == [(["!B", "B"], 4)]
    assert [row["direct"] for row in rows if row["when"] == "1"] == [0.20, 0.20, 0.24, 0.22]
    assert [row["direct"] for row in rows if row["when"] == "B"] == [0.30, 0.20, 0.24, 0.23]
    assert [row["point"] for row in rows if row["when"] == "1"] == ["seeded"] * 3 + ["fixed"]


def test_default_group_misses_where_a_state_has_no_height():
    states = [table(when="!B"), table(when="B")]
    default = table(states=("!B", "B"))

    def direct(group, points):
        heights = {member.when: [lookup(member, *point) for point in points] for member in group}
        heights["B"][1] = None
        return heights

    rows, failures = compare(states + [default], direct)
    second = pick_points(WIDTHS, LOADS, table_seed(default))[1]
    assert [(row["when"], row["width"], row["load"]) for row in failures] == [("B", *second), ("1", *second)]
    assert [row["direct"] for row in failures] == [None, None]

    # a state left out altogether leaves the default group without a height anywhere
    def without_b(group, points):
        return {"!B": [lookup(group[0], *point) for point in points]}

    rows, failures = compare(states + [default], without_b)
    assert {row["when"] for row in failures} == {"B", "1"}
    assert all(row["direct"] is None for row in rows if row["when"] == "1")


# FIXED POINT

def spread_states(spread, corner=None):
    """Two states, the second `spread` above VALUES at each grid point, with `corner` of
    the second set to 0.45 V."""
    second = VALUES + np.asarray(spread)
    if corner is not None:
        second[corner] = 0.45
    return [table(when="!B"), table(second, when="B")]


LEFT = [[0.03, 0.05, 0.02], [0.03, 0.05, 0.02], [0.01, 0.01, 0.01]]
RIGHT = [row[::-1] for row in LEFT]


@pytest.mark.parametrize("spread, cell, point", [
    # least spread over the corners of LEFT's top cells: min(0.03, 0.05) = 0.03 and min(0.05, 0.02) = 0.02,
    # of its bottom cells 0.01; RIGHT mirrors LEFT along the loads
    (LEFT, (0, 0, 0.03), (1.3e-6, 1.6e-15)),  # 1 + 0.3 * (2 - 1) us, 1 + 0.3 * (3 - 1) fF
    (RIGHT, (0, 1, 0.03), (1.3e-6, 4.2e-15)),  # 3 + 0.3 * (7 - 3) fF
])
def test_fixed_cell_follows_the_larger_spread(spread, cell, point):
    states = spread_states(spread)
    found = fixed_cell(states)
    assert (found.width, found.load) == cell[:2] and found.spread == pytest.approx(cell[2], abs=1e-12)
    assert fixed_point(WIDTHS, LOADS, found) == pytest.approx(point, rel=1e-12)

    rows, _ = compare(states + [table(states=("!B", "B"))], offset_direct(0.0))
    fixed = [row for row in rows if row["point"] == "fixed"]
    assert [row["when"] for row in fixed] == ["!B", "B", "1"]
    assert all((row["width"], row["load"]) == pytest.approx(point, rel=1e-12) for row in fixed)


def test_fixed_cell_never_has_a_corner_above_vdd():
    # 0.45 V at the first corner would give the left cell a spread of 0.25 V
    found = fixed_cell(spread_states(LEFT, corner=(0, 0)))
    assert (found.width, found.load) == (0, 1) and found.spread == pytest.approx(0.02, abs=1e-12)


def test_no_fixed_point_when_every_cell_reaches_vdd():
    # the middle grid point is a corner of every cell
    states = spread_states(LEFT, corner=(1, 1))
    assert fixed_cell(states) is None
    rows, failures = compare(states + [table(states=("!B", "B"))], offset_direct(0.0))
    assert len(rows) == 9 and not failures
    assert {row["point"] for row in rows} == {"seeded"}


def test_single_state_has_no_fixed_point():
    assert fixed_cell([table()]) is None
    assert fixed_cell([table(when="B")]) is None


# VIEWS

def test_view_reads_units_states_and_template_indices():
    tables = read_tables(CASES / "good.lib")
    assert [(member.when, member.table) for member in tables] == [
        (when, name) for when in ("!B", "B", None) for name in ("noise_immunity_low", "noise_immunity_high")]
    default = tables[-2]
    assert default.states == ("!B", "B") and default.vdd == VDD
    assert default.widths == pytest.approx([2e-6, 5e-6, 12e-6], rel=1e-12)
    assert default.loads == pytest.approx([1e-15, 4e-15, 12e-15], rel=1e-12)
    assert default.values[0] == pytest.approx([0.30, 0.37, 0.47])


def test_heights_up_to_2_vdd_are_read():
    tables = read_tables(CASES / "good.lib")
    assert tables[0].values[0, 2] == pytest.approx(0.55)  # !B noise_immunity_low
    assert tables[1].values[0, 2] == pytest.approx(2 * VDD)  # !B noise_immunity_high, immune


@pytest.mark.parametrize("old, new, value", [
    ('"0.20, 0.23, 0.28");', '"0.20, 0.23, 0.801");', "0.801"),
    ('"0.20, 0.23, 0.28");', '"-0.001, 0.23, 0.28");', "-0.001"),
])
def test_heights_outside_0_to_2_vdd_are_refused(tmp_path, old, new, value):
    text = (CASES / "good.lib").read_text()
    assert old in text
    view = tmp_path / "view.lib"
    view.write_text(text.replace(old, new, 1))
    with pytest.raises(PlaybackError, match=f"xor2 A to Y when B noise_immunity_low: value {value} V lies "
                                            r"outside 0 to 2 VDD \(0.8 V\)"):
        read_tables(view)


def test_fixed_cell_of_the_good_view():
    tables = read_tables(CASES / "good.lib")
    low = [member for member in tables if member.when and member.table == "noise_immunity_low"]

    # !B less B at the corners of the cell of 5 to 12 us and 4 to 12 fF: 0.04 at all four;
    # every other cell has a corner of !B at or above VDD or a spread of 0.02 or 0.03
    found = fixed_cell(low)
    assert (found.width, found.load) == (1, 1) and found.spread == pytest.approx(0.04, abs=1e-12)
    assert fixed_point(low[0].widths, low[0].loads, found) == pytest.approx((7.1e-6, 6.4e-15), rel=1e-12)


def test_good_view_passes_and_writes_every_row(tmp_path, capsys):
    out = tmp_path / "playback.json"
    assert main(["--view", str(CASES / "good.lib"), "--json", str(out)],
                truth_direct(CASES / "good.lib")) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = json.loads(out.read_text())["rows"]
    assert len(rows) == 24 and sum(row["point"] == "fixed" for row in rows) == 6
    assert "seeded point, width" in lines[0] and "us, load" in lines[0] and "fF" in lines[0]
    assert lines[0].endswith(" ok")
    assert any("fixed point, width 7.1 us, load 6.4 fF" in line for line in lines)
    assert "xor2 A to Y when 1 noise_immunity_low: worst error 0.0 mV over 4 points, 0 miss" in lines


@pytest.mark.parametrize("view, missed", [
    ("highest_default.lib", {("1", "noise_immunity_low"), ("1", "noise_immunity_high")}),
    ("swapped_states.lib", {("!B", "noise_immunity_low"), ("B", "noise_immunity_low")}),
])
def test_wrong_view_fails_naming_arc_when_and_table(view, missed, capsys):
    rows, failures = compare(read_tables(CASES / view), truth_direct(CASES / "good.lib"))
    assert {(row["when"], row["table"]) for row in failures} == missed
    assert all(row["arc"] == "A to Y" for row in failures)

    assert main(["--view", str(CASES / view)], truth_direct(CASES / "good.lib")) == 1
    last = capsys.readouterr().out.splitlines()[-len(missed):]
    for when, name in missed:
        assert any(f"MISS: xor2 A to Y when {when} {name}," in line for line in last)
    assert report(failures)[0].endswith("MISS")


def test_swapped_states_miss_at_the_fixed_point():
    rows, failures = compare(read_tables(CASES / "swapped_states.lib"), truth_direct(CASES / "good.lib"))
    fixed = [row for row in failures if row["point"] == "fixed"]
    assert {(row["arc"], row["when"], row["table"]) for row in fixed} == {
        ("A to Y", "!B", "noise_immunity_low"), ("A to Y", "B", "noise_immunity_low")}

    # 0.04 V apart at every corner of the cell, so 40 mV off at the point
    assert [round(row["error"], 6) for row in fixed] == [-0.04, 0.04]
    assert all(line.startswith("xor2 A to Y when ") and "fixed point" in line and line.endswith("MISS")
               for line in report(fixed)[:len(fixed)])


def test_garbled_table_names_cell_pin_when_and_table(capsys):
    with pytest.raises(PlaybackError, match="xor2 A to Y when B noise_immunity_low: values hold 2 rows"):
        read_tables(CASES / "garbled.lib")
    assert main(["--view", str(CASES / "garbled.lib")], offset_direct(0.0)) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("cannot read")


@pytest.mark.parametrize("old, new, reason", [
    ('"0.20, 0.23, 0.28");', '"0.20, x, 0.28");', "not a list of numbers"),
    ('index_2("0.001, 0.004, 0.012");\n                    values("0.30', 'values("0.30', "no index_2"),
])
def test_unreadable_table_names_cell_pin_when_and_table(tmp_path, old, new, reason):
    text = (CASES / "good.lib").read_text()
    assert old in text
    view = tmp_path / "view.lib"
    view.write_text(text.replace(old, new, 1))
    with pytest.raises(PlaybackError, match=f"xor2 A to Y when B noise_immunity_low: {reason}"):
        read_tables(view)


def test_view_without_noise_tables_is_refused():
    with pytest.raises(PlaybackError, match="no noise_immunity_low or noise_immunity_high table"):
        read_tables(CASES / "no_noise.lib")


# WIDE END

def chained(values, name, chain):
    return Table("xor2", "A", "Y", "B", name, WIDTHS, LOADS, np.asarray(values, dtype=float), VDD, chain=chain)


@pytest.mark.parametrize("off, ok", [(0.0049, True), (0.0051, False), (-0.0049, True), (-0.0051, False)])
def test_wide_end_just_inside_and_past_five_millivolts(off, ok):
    # low against the low_to_high limit, high against VDD less the high_to_low limit
    low = VALUES.copy()
    low[-1] = [0.166, 0.166 + off, 0.166]
    high = VALUES.copy()
    high[-1] = [0.233 + off, 0.233, 0.233]
    rows = wide_end([chained(low, "noise_immunity_low", (0.166, 0.167)),
                     chained(high, "noise_immunity_high", (0.166, 0.167))])
    assert [row["ok"] for row in rows] == [ok, ok]
    assert rows[0]["error"] == pytest.approx(off) and rows[0]["load"] == LOADS[1]
    assert rows[1]["error"] == pytest.approx(off) and rows[1]["load"] == LOADS[0]


def test_exchanged_tables_miss_both_wide_ends():
    low, high = VALUES.copy(), VALUES.copy()
    low[-1], high[-1] = 0.166, 0.233
    chain = (0.166, 0.167)
    rows = wide_end([chained(high, "noise_immunity_low", chain), chained(low, "noise_immunity_high", chain)])
    assert [round(row["error"], 6) for row in rows] == [0.067, -0.067]
    assert not any(row["ok"] for row in rows)


def test_default_group_without_chain_is_not_compared():
    assert wide_end([table()]) == []


def test_one_chain_limit_without_the_other_fails(tmp_path):
    text = (CASES / "good.lib").read_text()
    first = text.index("noise_immunity_low")
    view = tmp_path / "one_limit.lib"
    view.write_text(text[:first] + "ovm_chain_low_to_high : 0.166;\n" + text[first:])
    with pytest.raises(PlaybackError, match="without the other"):
        read_tables(view)
