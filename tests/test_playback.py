import json
from pathlib import Path

import numpy as np
import pytest

from ovmargin.noise.playback import (PlaybackError, Table, compare, lookup, main, pick_points, read_tables,
                                     report, table_seed, wide_end)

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
    immune = table([[VDD, VDD, VDD], [0.30, VDD, VDD], [0.20, 0.30, VDD]])
    assert lookup(immune, 1e-6, 1e-15) == VDD
    assert lookup(immune, 1.3e-6, 5e-15) == pytest.approx(VDD, abs=1e-12)

    # halfway between an immune row and 0.30 and VDD
    assert lookup(immune, 1.5e-6, 2e-15) == pytest.approx((3 * VDD + 0.30) / 4, abs=1e-12)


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


def test_immune_on_both_sides_passes():
    immune = table(np.full((3, 3), VDD))
    rows, failures = compare([immune], lambda group, points: {None: [VDD] * len(points)})
    assert not failures and all(row["error"] == pytest.approx(0.0, abs=1e-12) for row in rows)


def test_default_group_takes_the_lowest_state():
    states = [table(when="!B"), table(when="B")]
    default = table(states=("!B", "B"))
    calls = []

    def direct(group, points):
        calls.append([member.when for member in group])
        return {"!B": [0.20, 0.30, 0.25], "B": [0.30, 0.20, 0.24]}

    rows, _ = compare(states + [default], direct)
    assert calls == [["!B", "B"]]
    assert [row["direct"] for row in rows if row["when"] == "1"] == [0.20, 0.20, 0.24]
    assert [row["direct"] for row in rows if row["when"] == "B"] == [0.30, 0.20, 0.24]


# VIEWS

def test_view_reads_units_states_and_template_indices():
    tables = read_tables(CASES / "good.lib")
    assert [(member.when, member.table) for member in tables] == [
        (when, name) for when in ("!B", "B", None) for name in ("noise_immunity_low", "noise_immunity_high")]
    default = tables[-2]
    assert default.states == ("!B", "B") and default.vdd == VDD
    assert default.widths == pytest.approx([2e-6, 5e-6, 12e-6], rel=1e-12)
    assert default.loads == pytest.approx([1e-15, 4e-15, 12e-15], rel=1e-12)
    assert default.values[0] == pytest.approx([0.26, 0.32, 0.37])


def test_good_view_passes_and_writes_every_row(tmp_path, capsys):
    out = tmp_path / "playback.json"
    assert main(["--view", str(CASES / "good.lib"), "--json", str(out)],
                truth_direct(CASES / "good.lib")) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(json.loads(out.read_text())["rows"]) == 18
    assert "us, load" in lines[0] and "fF" in lines[0] and lines[0].endswith(" ok")
    assert "xor2 A to Y when 1 noise_immunity_low: worst error 0.0 mV over 3 points, 0 miss" in lines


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


def test_garbled_table_names_cell_pin_when_and_table(capsys):
    with pytest.raises(PlaybackError, match="xor2 A to Y when B noise_immunity_low: values hold 2 rows"):
        read_tables(CASES / "garbled.lib")
    assert main(["--view", str(CASES / "garbled.lib")], offset_direct(0.0)) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("cannot read")


@pytest.mark.parametrize("old, new, reason", [
    ('"0.17, 0.21, 0.25");', '"0.17, x, 0.25");', "not a list of numbers"),
    ('index_2("0.001, 0.004, 0.012");\n                    values("0.26', 'values("0.26', "no index_2"),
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
