import dataclasses
import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ovmargin import kits, liberty
from ovmargin.liberty import merge, read, write
from ovmargin.liberty.arcdump import cell_pins, compare, run, stimulus
from ovmargin.noise import glitch
from ovmargin.noise import playback
from ovmargin.noise import view as noise_view
from ovmargin.noise.playback import fixed_cell, lookup, read_tables, wide_end
from ovmargin.spice.run import Runner

ROOT = Path(__file__).resolve().parents[1]
VIEWS = sorted((ROOT / "lib").glob("*/*/*_ovmargin_*_noise.lib"))
IDS = [view.parent.parent.name + "/" + view.parent.name for view in VIEWS]
SAMPLE = ROOT / "lib" / "sky130hd" / "tt_025C_0v40"
NAND = "sky130_fd_sc_hd__nand2_1"
MULTI = "sky130_fd_sc_hd__fa_1"


def test_the_sample_corner_has_a_noise_view():
    assert SAMPLE / "sky130hd_ovmargin_tt_025C_0v40_noise.lib" in VIEWS


@pytest.mark.parametrize("view", VIEWS, ids=IDS)
def test_noise_view_reads_clean_and_times_as_its_timing_cells(view, tmp_path):
    committed = read(view)
    cells = [cell.name for cell in committed.cells()]
    noise_files = sorted((view.parent / "noise").glob("*.lib"))
    assert sorted(cells) == sorted(path.stem for path in noise_files)

    # the merge of today's code gives the committed file
    assert write(merge([read(path) for path in noise_files], cells)) == view.read_text()

    # OpenSTA: the same edges as the timing cell files, and no warning
    slews, loads = stimulus(committed, cells)
    pins = {cell: cell_pins(committed, cell) for cell in cells}
    timing = run([view.parent / "cells" / f"{cell}.lib" for cell in cells], pins, slews, loads, tmp_path / "timing")
    noise = run([view], pins, slews, loads, tmp_path / "noise")
    assert compare(timing, noise) == []
    assert noise.warnings == []

    yosys = subprocess.run(["yosys", "-p", f"read_liberty -lib {view}"], capture_output=True, text=True,
                           timeout=300)
    log = yosys.stdout + yosys.stderr
    assert yosys.returncode == 0 and "warning" not in log.lower(), log


# WIDE END (design review R5 and R18)

@pytest.mark.parametrize("view", VIEWS, ids=IDS)
def test_wide_end_of_every_table_within_5_mv_of_its_dc_chain_value(view):
    rows = wide_end(read_tables(view))
    assert rows and all(row["ok"] for row in rows), [row for row in rows if not row["ok"]]


def test_exchanged_tables_fail_both_wide_end_comparisons():
    tables = [table for table in read_tables(SAMPLE / "noise" / f"{NAND}.lib") if table.pin == "A"]
    low, high = (next(table for table in tables if table.table == name)
                 for name in ("noise_immunity_low", "noise_immunity_high"))
    low.values, high.values = high.values, low.values
    rows = wide_end([low, high])
    assert not any(row["ok"] for row in rows)

    # each misses by about VDD less both chain limits
    low_to_high, high_to_low = low.chain
    for row in rows:
        assert abs(row["error"]) == pytest.approx(abs(low.vdd - low_to_high - high_to_low), abs=0.010)


# ONE POINT AGAINST A SECOND SIMULATION

def plain_deck(setting, table, width, load, height):
    """The glitch deck of `table` with one transient at `height` and no bisection: the control
    block is replaced by a plain .tran that prints the chain end's extremes."""
    deck = glitch.render(setting, glitch.Job(table, []))
    head = deck[:deck.index(".control")]
    head, count = re.subn(r"^\.param vdd=\S+ h=0 w=\S+ cl=0$",
                          f".param vdd={setting.vdd} h={height!r} w={width!r} cl={setting.extra(load)!r}", head,
                          flags=re.MULTILINE)
    assert count == 1
    end = f"h_{table.output.lower()}_{setting.stages}"
    return (head + ".control\nset num_threads=1\n"
            f"tran {setting.step(width)!r} {setting.window(width, load)!r}\n"
            f"let low = vecmin(v({end}))\nlet high = vecmax(v({end}))\n"
            'echo "EXTREMES $&low $&high"\n.endc\n.end\n')


def extremes(output):
    found = re.findall(r"^EXTREMES (\S+) (\S+)$", output, flags=re.MULTILINE)
    assert len(found) == 1, output[-2000:]
    return tuple(float(value) for value in found[0])


def test_sample_point_dies_1_mv_below_and_propagates_1_mv_above(tmp_path):
    # nand2_1 A to Y with B high, noise_immunity_low: A rests low, so Y rests high, and the end of
    # the four-inverter chain rests high too. A bump propagates when the chain's end falls within
    # 10% of VDD of ground, 0.04 V at 0.4 V.
    kit = kits.load("sky130hd")
    corner = kits.parse_corner("tt_025C_0v40")
    view = next(table for table in read_tables(SAMPLE / "noise" / f"{NAND}.lib")
                if table.pin == "A" and table.table == "noise_immunity_low")
    width, load = float(view.widths[6]), float(view.loads[2])
    height = float(view.values[6, 2])
    assert 0.2 < height < 0.39

    setting = glitch.setting_of(kit, corner, SAMPLE, ["A", "B"], ["Y"])
    assert setting.stages == 4
    table = glitch.Table(NAND, "A", "Y", "B", (("B", True),), "negative_unate", "noise_immunity_low")
    runner = Runner(tmp_path, kit, 1)
    below = extremes(runner.run(plain_deck(setting, table, width, load, height - 0.001)))
    above = extremes(runner.run(plain_deck(setting, table, width, load, height + 0.001)))
    assert below[0] > 0.04, f"a bump 1 mV below the table height propagated: chain end down to {below[0]} V"
    assert above[0] <= 0.04, f"a bump 1 mV above the table height died: chain end down to {above[0]} V"
    assert min(below[1], above[1]) > 0.36


# SAMPLE FILES

def test_sample_glitch_file_holds_the_a_tables_of_the_whole_cell():
    # CI rebuilds the sample's file and signoff compares it; the noise view is written from the whole file
    sample = json.loads((SAMPLE / "noise" / "sample" / f"{NAND}.json").read_text())
    whole = json.loads((SAMPLE / "noise" / "glitch" / f"{NAND}.json").read_text())
    assert sample["arcs"] == ["A:Y"]
    assert [group["table"] for group in sample["groups"]] == ["noise_immunity_low", "noise_immunity_high"]
    assert sample["groups"] == [group for group in whole["groups"] if group["pin"] == "A"]
    assert {key: value for key, value in sample.items() if key not in ("arcs", "groups")} == \
        {key: value for key, value in whole.items() if key not in ("arcs", "groups")}


def multi_state_tables():
    """Playback tables of the committed sample file of the multi-state pin, with their default groups,
    read and taken lowest over the states as the noise view's writer does."""
    found, _, _, vdd = noise_view.glitch_tables(SAMPLE / "noise" / "sample" / f"{MULTI}.json", MULTI, "sky130hd",
                                                "tt_025C_0v40")
    view = []
    for noise in found.values():
        axes = (np.array(noise.widths), np.array(noise.loads))
        view += [playback.Table(MULTI, noise.pin, noise.output, when, noise.kind, *axes, np.array(values), vdd)
                 for when, values in noise.states.items()]
        view.append(playback.Table(MULTI, noise.pin, noise.output, None, noise.kind, *axes,
                                   np.array(noise.lowest()), vdd, tuple(noise.states)))
    states = [table for table in view if table.when is not None]
    assert states and len({(table.pin, table.output) for table in view}) == 1
    return view, states


def test_multi_state_pin_has_states_20_mv_apart_below_vdd_in_one_cell():
    # design review R26, on each table of the committed sample file
    _, states = multi_state_tables()
    for name in sorted({table.table for table in states}):
        tables = [table for table in states if table.table == name]
        assert len(tables) >= 2
        cell = fixed_cell(tables)
        assert cell is not None and cell.spread > 0.020, name


def test_states_moved_to_another_when_miss_at_the_fixed_point():
    view, _ = multi_state_tables()
    truth = {(table.when, table.table): table for table in view}

    def direct(group, points):
        return {member.when: [lookup(truth[(member.when, member.table)], *point) for point in points]
                for member in group}

    # each state's tables under the when of the next state, as the planted fault writes them
    moved = []
    for name in sorted({table.table for table in view}):
        group = [table for table in view if table.table == name and table.when is not None]
        for table, other in zip(group, group[1:] + group[:1]):
            moved.append(dataclasses.replace(table, values=other.values))
        moved += [table for table in view if table.table == name and table.when is None]
    _, failures = playback.compare(moved, direct)
    missed = {(row["when"], row["table"]) for row in failures if row["point"] == "fixed"}
    assert {(table.when, table.table) for table in moved if table.when is not None} <= missed
