import json
import subprocess
from pathlib import Path

import pytest

from ovmargin import liberty
from ovmargin.liberty.arcdump import cell_pins, compare, run, stimulus
from ovmargin.noise.playback import PlaybackError, read_tables
from ovmargin.noise.view import (LOWEST_NOTE, TABLES, LeftOut, NoiseViewError, cell_view, main, merge_views,
                                 range_note, write_cell)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise_view"
CELLS = ROOT / "lib" / "sky130hd" / "tt_025C_0v40" / "cells"
KIT, CORNER, VDD = "sky130hd", "tt_025C_0v40", 0.4
NAND, FA = "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__fa_1"


def inputs(cell):
    return CELLS / f"{cell}.lib", CASES / "glitch" / f"{cell}.json", CASES / f"{cell}.json"


def view(cell, timing=None, glitch=None, transfer=None):
    timing_path, glitch_path, transfer_path = inputs(cell)
    return cell_view(timing or timing_path, glitch or glitch_path, transfer or transfer_path, KIT, CORNER)


def edited(path, folder, edit):
    data = json.loads(path.read_text())
    edit(data)
    out = folder / path.name
    out.write_text(json.dumps(data))
    return out


def timing_group(library, output, pin, when=None):
    found = [group for group in library.cells()[0].group("pin", output).groups("timing")
             if group.attr("related_pin").text == pin and (group.attr("when") and group.attr("when").text) == when]
    assert len(found) == 1
    return found[0]


def values(group, kind):
    return [row.floats() for row in group.groups(kind)[0].complexes("values")[0].values]


def figures(group):
    return {child.name: child.value.text for child in group.children
            if type(child) is liberty.Attr and child.name.startswith("ovm_")}


def comments(group):
    return [child.text for child in group.children if type(child) is liberty.Comment]


# TABLES

def test_single_state_pin_in_library_units():
    library = liberty.parse(liberty.write(view(NAND)))
    group = timing_group(library, "Y", "A")
    low = group.groups("noise_immunity_low")[0]

    # seconds to ns, farads to pF
    assert low.name == "ovm_noise_3x4"
    assert low.complexes("index_1")[0].values[0].floats() == [15000, 40000, 120000]
    assert low.complexes("index_2")[0].values[0].floats() == [0.00139, 0.00556, 0.02224, 0.08896]

    # every corner its own, the immune one at twice vdd
    table = values(group, "noise_immunity_low")
    assert [table[0][0], table[0][-1], table[-1][0], table[-1][-1]] == [0.214, 2 * VDD, 0.122, 0.158]
    assert values(group, "noise_immunity_high")[-1] == [0.163, 0.174, 0.185, 0.196]
    assert values(timing_group(library, "Y", "B"), "noise_immunity_low")[0][-1] == 0.247

    assert figures(group)["ovm_vil"] == "0.1243667" and figures(group)["ovm_chain_high_to_low"] == "0.1666121"
    assert len(figures(group)) == 10
    templates = library.groups("noise_lut_template")
    assert [template.name for template in templates] == ["ovm_noise_3x4"]
    assert templates[0].attr("variable_1").text == "input_noise_width"
    assert library.children.index(templates[0]) < next(index for index, child in enumerate(library.children)
                                                       if type(child) is liberty.Complex
                                                       and child.name == "library_features")


@pytest.mark.parametrize("reverse", [False, True])
def test_states_and_the_lowest_over_them(reverse, tmp_path):
    def order(data):
        for group in data["groups"]:
            group["states"].reverse()
    glitch = edited(inputs(FA)[1], tmp_path, order) if reverse else None
    library = view(FA, glitch=glitch)
    first, second, default = (timing_group(library, "COUT", "A", when) for when in ("!B&CIN", "B&!CIN", None))

    assert values(first, "noise_immunity_low") == [[0.2, 0.25, 0.31], [0.15, 0.19, 0.24]]
    assert values(second, "noise_immunity_low") == [[0.22, 0.24, 0.33], [0.14, 0.21, 0.23]]
    assert values(default, "noise_immunity_low") == [[0.2, 0.24, 0.31], [0.14, 0.19, 0.23]]
    assert values(first, "noise_immunity_high")[0] == [0.26, 0.29, 2 * VDD]
    assert values(default, "noise_immunity_high") == [[0.26, 0.28, 0.52], [0.17, 0.2, 0.26]]
    assert figures(first)["ovm_av"] == "33.585" and figures(second)["ovm_av"] == "36.265"
    assert figures(default) == {} and LOWEST_NOTE in comments(default)

    # outside the sample
    assert not timing_group(library, "COUT", "B", "!A&CIN").groups("noise_immunity_low")
    assert "/* noise tables and figures of the sample arcs only: A:COUT */" in comments(library.cells()[0])


def test_immune_point_in_millivolts(tmp_path):
    timing = tmp_path / f"{NAND}.lib"
    timing.write_text(liberty.write(liberty.scale(liberty.read(inputs(NAND)[0]), {"voltage": "1mV"})))
    library = liberty.parse(liberty.write(view(NAND, timing=timing)))
    scale = liberty.facts(library, str(timing)).voltage_unit.scale
    group = timing_group(library, "Y", "A")

    assert values(group, "noise_immunity_low")[0] == [214, 226, 238, 800]
    assert values(group, "noise_immunity_low")[0][-1] * scale == pytest.approx(2 * VDD, rel=1e-12)
    assert figures(group)["ovm_vil"] == "124.3667" and figures(group)["ovm_av"] == "7.395"


def test_refused_curve_and_chain_leave_comments(tmp_path):
    def refuse(data):
        data["curves"][0] = {key: data["curves"][0][key] for key in ("pin", "output", "when", "sense")}
        data["curves"][0]["refused"] = "the output steps 9.1 mV against the arc's sense"
        data["curves"][1]["figures"].update(NM=None, no_square="the curve crosses its mirror once")
        del data["curves"][1]["chain"]
        data["curves"][1]["chain_refused"] = "stage 5 moves the chain limit by 2 mV"
    library = view(FA, transfer=edited(inputs(FA)[2], tmp_path, refuse))
    first, second = (timing_group(library, "COUT", "A", when) for when in ("!B&CIN", "B&!CIN"))

    assert figures(first) == {}
    assert comments(first) == ["/* transfer figures left out: the output steps 9.1 mV against the arc's sense */"]
    assert "ovm_nm" not in figures(second) and "ovm_chain_low_to_high" not in figures(second)
    assert len(figures(second)) == 7
    assert comments(second) == ["/* ovm_nm left out: the curve crosses its mirror once */",
                                "/* chain limits left out: stage 5 moves the chain limit by 2 mV */"]


# REFUSALS

def drop_state(data):
    data["groups"][1]["states"].pop()


def own_grid(data):
    data["groups"][1]["states"][1]["loads"] = [1.39e-15, 1.2e-14, 8.896e-14]


def left_out(data):
    data["left_out"] = [{"pin": "A", "output": "Y", "table": "noise_immunity_low",
                         "reason": "the bump never settles"}]


def no_groups(data):
    del data["groups"]


def only_pin_a(data):
    data["groups"] = data["groups"][:2]


def no_curve(data):
    data["curves"].pop()


def above_twice_vdd(data):
    data["groups"][1]["states"][1]["values"][1][2] = 0.8001


def negative(data):
    data["groups"][0]["states"][0]["values"][0][0] = -0.001


def range_of_vdd(data):
    data["range"] = data["vdd"]


@pytest.mark.parametrize("cell, file, edit, message", [
    (FA, 1, drop_state, "pin A when B&!CIN of output COUT has no state"),
    (FA, 1, own_grid, "states of A:COUT noise_immunity_low lie on different grids"),
    (NAND, 1, left_out, "A:Y noise_immunity_low \\(the bump never settles\\)"),
    (NAND, 1, no_groups, "has no 'groups'"),
    (NAND, 1, only_pin_a, "pin B to Y has no noise_immunity_high"),
    (FA, 2, no_curve, "pin A when B&!CIN of output COUT has no transfer curve"),
    (FA, 1, above_twice_vdd, "a value of A:COUT noise_immunity_low when B&!CIN lies outside 0 to twice vdd = 0.8 V"),
    (NAND, 1, negative, "a value of A:Y noise_immunity_high when B lies outside 0 to twice vdd"),
    (NAND, 1, range_of_vdd, "range of .* is 0.4 V, not twice vdd = 0.8 V"),
])
def test_refusals_name_the_cell(cell, file, edit, message, tmp_path):
    changed = list(inputs(cell))
    changed[file] = edited(changed[file], tmp_path, edit)
    with pytest.raises(NoiseViewError, match=f"^{cell}: .*{message}"):
        cell_view(*changed, KIT, CORNER)


def test_glitch_file_without_range_gives_the_same_view(tmp_path):
    def older(data):
        del data["range"]
        data.update(runs=24, points=96, cached=0)
    assert liberty.write(view(NAND, glitch=edited(inputs(NAND)[1], tmp_path, older))) == liberty.write(view(NAND))


# FILES

# side states that differ at every point, with heights above VDD and immune points at twice VDD
WRITTEN = {
    "noise_immunity_low": {"!B&CIN": [[0.31, 0.52, 0.8], [0.22, 0.27, 0.61], [0.17, 0.19, 0.24]],
                           "B&!CIN": [[0.29, 0.55, 0.74], [0.23, 0.26, 0.8], [0.16, 0.2, 0.23]]},
    "noise_immunity_high": {"!B&CIN": [[0.47, 0.66, 0.77], [0.3, 0.34, 0.47], [0.25, 0.26, 0.28]],
                            "B&!CIN": [[0.43, 0.71, 0.8], [0.32, 0.33, 0.5], [0.24, 0.27, 0.29]]},
}


def flat(rows):
    return [value for row in rows for value in row]


def apart(first, second):
    return all(one != other for one, other in zip(flat(first), flat(second)))


def test_written_view_holds_each_state_under_its_own_when(tmp_path):
    first, second = "!B&CIN", "B&!CIN"
    expected = {when: {kind: states[when] for kind, states in WRITTEN.items()} for when in (first, second)}
    expected[None] = {kind: [[min(pair) for pair in zip(*rows)] for rows in zip(states[first], states[second])]
                      for kind, states in WRITTEN.items()}

    # a fault that moves a table must change what is read back
    for kind, states in WRITTEN.items():
        assert apart(states[first], states[second])
        assert all(expected[None][kind] != states[when] for when in (first, second))
        assert max(flat(expected[None][kind])) > VDD and 2 * VDD in flat(states[first] + states[second])
    high, low = TABLES
    for when in expected:
        assert apart(expected[when][low], expected[when][high])

    glitch = {"kit": KIT, "corner": CORNER, "vdd": VDD, "range": 2 * VDD, "cell": FA, "arcs": ["A:COUT"],
              "groups": [{"pin": "A", "output": "COUT", "table": kind, "widths": [2e-05, 9e-05, 4e-04],
                          "loads": [1.39e-15, 1.112e-14, 8.896e-14], "refinements": 0, "probes": 0,
                          "states": [{"when": when, "sense": "positive_unate", "dc": 0.17, "values": rows,
                                      "transients": 800, "fallbacks": 0} for when, rows in states.items()]}
                         for kind, states in WRITTEN.items()],
              "left_out": []}
    glitch_path = tmp_path / "glitch" / f"{FA}.json"
    glitch_path.parent.mkdir()
    glitch_path.write_text(json.dumps(glitch))
    written = write_cell(inputs(FA)[0], glitch_path, inputs(FA)[2], KIT, CORNER, tmp_path / f"{FA}.lib")

    library = liberty.read(written)
    for when, tables in expected.items():
        group = timing_group(library, "COUT", "A", when)
        for kind in TABLES:
            assert len(group.groups(kind)) == 1, (when, kind)
            assert values(group, kind) == tables[kind], (when, kind)
    assert written.read_text().count(range_note(VDD).text) == 1


def noise_node(node):
    kind = type(node)
    return (kind is liberty.Comment
            or kind is liberty.Group and node.kind in TABLES + ("noise_lut_template",)
            or kind is liberty.Attr and node.name.startswith("ovm_")
            or kind is liberty.Complex and node.name == "define" and node.values[0].text.startswith("ovm_"))


def timing_part(library):
    def strip(group):
        group.children = [child for child in group.children if not noise_node(child)]
        for child in group.groups():
            strip(child)
    library = library.copy()
    library.before = []
    strip(library)
    return library


@pytest.mark.parametrize("cell", [NAND, FA])
def test_timing_part_is_unchanged(cell, tmp_path):
    timing = tmp_path / "timing" / f"{cell}.lib"
    timing.parent.mkdir()
    timing.write_bytes(inputs(cell)[0].read_bytes())
    written = liberty.read(write_cell(timing, *inputs(cell)[1:], KIT, CORNER, tmp_path / f"{cell}.lib"))
    assert liberty.write(timing_part(written)) == liberty.write(timing_part(liberty.read(inputs(cell)[0])))

    # the noise step leaves the timing view byte for byte as it was
    assert timing.read_bytes() == inputs(cell)[0].read_bytes()


def test_merged_view_reads_in_opensta_and_yosys(tmp_path):
    cells = [NAND, FA]
    paths = [write_cell(*inputs(cell), KIT, CORNER, tmp_path / f"{cell}.lib") for cell in cells]
    merged = tmp_path / f"{KIT}_ovmargin_{CORNER}_noise.lib"
    absent = tmp_path / "sky130_fd_sc_hd__inv_1.lib"
    assert merge_views(paths + [absent], merged) == (cells, ["sky130_fd_sc_hd__inv_1: no noise view written"])
    library = liberty.read(merged)
    assert liberty.parse(liberty.write(library)) == library
    assert library.before == [liberty.Comment(
        f"/* Generated by ovmargin from ngspice runs (make KIT={KIT} CORNER={CORNER} noise); "
        f"edit the flow, not this file */"), range_note(VDD)]
    assert merged.read_text().count("twice VDD (VDD = 0.4 V)") == 1

    # OpenSTA sees the timing view's edges and no warning
    slews, loads = stimulus(library, cells)
    pins = {cell: cell_pins(library, cell) for cell in cells}
    timing = run([CELLS / f"{cell}.lib" for cell in cells], pins, slews, loads, tmp_path / "timing")
    noise = run([merged], pins, slews, loads, tmp_path / "noise")
    assert compare(timing, noise) == [] and noise.warnings == []

    yosys = subprocess.run(["yosys", "-p", f"read_liberty -lib {merged}"], capture_output=True, text=True,
                           timeout=300)
    log = yosys.stdout + yosys.stderr
    assert yosys.returncode == 0 and "warning" not in log.lower(), log


def test_command_line(tmp_path, capsys):
    timing, glitch, transfer = inputs(NAND)
    out = tmp_path / f"{NAND}.lib"
    refused = tmp_path / "refused" / f"{NAND}.lib"
    merged = tmp_path / "merged.lib"
    arguments = ["--timing", str(timing), "--transfer", str(transfer), "--kit", KIT, "--corner", CORNER]
    main(["noise-view", *arguments, "--glitch", str(glitch), "--out", str(out)])
    # a measured reason leaves the cell out and lists it; the merge takes the reason from CELL.missing
    main([*arguments, "--glitch", str(edited(glitch, tmp_path, left_out)), "--out", str(refused)])
    main(["--merge", str(merged), str(out), str(refused)])

    reason = f"{NAND}: no noise view, arcs left out of the glitch tables: A:Y noise_immunity_low (the bump never settles)"
    assert capsys.readouterr().out.splitlines() == [
        f"{NAND}: noise view {out}", f"left out: {reason}", f"{merged}: {NAND}", f"left out of {merged}: {reason}"]
    assert not refused.exists()

    # a garbled input fails
    with pytest.raises(SystemExit) as refusal:
        main([*arguments, "--glitch", str(edited(glitch, tmp_path, no_groups)), "--out", str(refused)])
    assert refusal.value.code.startswith(f"ovmargin noise-view: {NAND}: ") and "has no 'groups'" in refusal.value.code


def test_cell_without_timing_view_is_left_out_with_its_reason(tmp_path):
    timing = tmp_path / f"{NAND}.lib"
    timing.with_suffix(".missing").write_text("A cell_fall at slew 1 ms misses by 3%\n")
    with pytest.raises(LeftOut, match="the timing view is left out: A cell_fall at slew 1 ms misses by 3%"):
        view(NAND, timing=timing)


def playback_record(path, rows):
    path.with_suffix(".playback.json").write_text(json.dumps({"rows": rows, "unread": []}))


def test_merge_of_played_views_leaves_out_a_miss_and_an_unplayed_cell(tmp_path):
    paths = [write_cell(*inputs(cell), KIT, CORNER, tmp_path / f"{cell}.lib") for cell in (NAND, FA)]
    row = {"arc": "A to Y", "when": "1", "table": "noise_immunity_low", "width": 3e-5, "load": 2e-15}
    merged = tmp_path / "merged.lib"
    with pytest.raises(NoiseViewError, match="no noise view of a cell was written"):
        merge_views(paths, merged, require_playback=True)

    playback_record(paths[0], [dict(row, error=0.0099, ok=True), dict(row, error=-0.0101, ok=False)])
    playback_record(paths[1], [dict(row, error=0.0099, ok=True)])
    copies = tmp_path / "lib"
    cells, left = merge_views(paths, merged, require_playback=True, copy=copies)
    assert cells == [FA]
    assert left == [f"{NAND}: playback missed 1 of 2 checks, the worst A to Y when 1 noise_immunity_low at width "
                    f"3e-05 s, load 2 fF: off by 10.1 mV"]

    playback_record(paths[0], [dict(row, error=0.0099, ok=True)])
    playback_record(paths[1], [dict(row, error=None, ok=False)])
    (tmp_path / "glitch").mkdir()
    for cell in (NAND, FA):
        (tmp_path / "glitch" / f"{cell}.json").write_text(cell)
    # an earlier copy of the cell that now misses goes
    (tmp_path / "again" / "glitch").mkdir(parents=True)
    (tmp_path / "again" / f"{FA}.lib").write_text("earlier")
    (tmp_path / "again" / "glitch" / f"{FA}.json").write_text("earlier")
    cells, left = merge_views(paths, merged, require_playback=True, copy=tmp_path / "again")
    assert [path.name for path in (tmp_path / "again" / "glitch").iterdir()] == [f"{NAND}.json"]
    assert cells == [NAND] and left == [f"{FA}: playback missed 1 of 1 checks, the worst A to Y when 1 "
                                        f"noise_immunity_low at width 3e-05 s, load 2 fF: no direct height"]
    assert sorted(path.name for path in (tmp_path / "again").iterdir()) == ["glitch", f"{NAND}.lib"]


def test_playback_reads_the_sample_arcs_of_a_partial_view(tmp_path):
    path = write_cell(*inputs(FA), KIT, CORNER, tmp_path / f"{FA}.lib")
    text = path.read_text()
    assert 'ovm_noise_arcs : "A:COUT";' in text and "define(ovm_noise_arcs, cell, string);" in text
    tables = read_tables(path)
    assert {(table.arc, table.when) for table in tables} == {("A to COUT", "!B&CIN"), ("A to COUT", "B&!CIN"),
                                                             ("A to COUT", None)}
    assert len(tables) == 6

    # without the attribute every arc needs its tables; with an arc that the cell lacks, it fails
    for old, new, message in (('ovm_noise_arcs : "A:COUT";', "", "combinational timing group has no"),
                              ('"A:COUT";', '"A:COUT D:COUT";', "arcs D:COUT of ovm_noise_arcs have no")):
        edited_view = tmp_path / "edited.lib"
        edited_view.write_text(text.replace(old, new))
        with pytest.raises(PlaybackError, match=message):
            read_tables(edited_view)


def test_sample_keeps_the_table_that_passed_and_names_it(tmp_path):
    def drop_low(data):
        data["groups"] = [group for group in data["groups"] if group["table"] != "noise_immunity_low"]
        data["left_out"] = [{"pin": "A", "output": "COUT", "table": "noise_immunity_low",
                             "reason": "midpoints still off at 37 widths and 22 loads"}]
    path = tmp_path / f"{FA}.lib"
    path.write_text(liberty.write(view(FA, glitch=edited(inputs(FA)[1], tmp_path, drop_low))))
    text = path.read_text()
    assert 'ovm_noise_arcs : "A:COUT:noise_immunity_high";' in text
    assert "/* A:COUT noise_immunity_low left out: midpoints still off at 37 widths and 22 loads */" in text
    tables = read_tables(path)
    assert {table.table for table in tables} == {"noise_immunity_high"} and len(tables) == 3

    # a table named but absent, or present but not named, fails
    for old, new, message in (('"A:COUT:noise_immunity_high"', '"A:COUT"', "has no noise_immunity_low"),
                              ('"A:COUT:noise_immunity_high"', '"A:COUT:noise_immunity_low"',
                               "holds noise_immunity_high, which ovm_noise_arcs does not name"),
                              ('"A:COUT:noise_immunity_high"', '"A:COUT:high"', "neither PIN:OUTPUT nor"),
                              ('"A:COUT:noise_immunity_high"',
                               '"A:COUT:noise_immunity_high A:COUT:noise_immunity_high"', "names a table of A:COUT twice")):
        changed = tmp_path / "changed.lib"
        changed.write_text(text.replace(old, new))
        with pytest.raises(PlaybackError, match=message):
            read_tables(changed)


def test_left_out_table_outside_the_sample_fails(tmp_path):
    def foreign(data):
        data["left_out"] = [{"pin": "B", "output": "COUT", "table": "noise_immunity_low", "reason": "off"}]
    with pytest.raises(NoiseViewError, match="left-out table B:COUT noise_immunity_low .* is no table of the sample"):
        view(FA, glitch=edited(inputs(FA)[1], tmp_path, foreign))
