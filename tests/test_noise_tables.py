import json

import pytest

from ovmargin.report.noise_tables import ReportError, main, render

CELL = "sky130_fd_sc_hd__fa_1"
RUN, KIT, CORNER = "make noise", "sky130hd", "tt_025C_0v40"


def files(tmp_path, rows, edit=None):
    glitch = {"cell": CELL, "left_out": [{"pin": "B", "output": "COUT", "table": "noise_immunity_low",
                                          "reason": "midpoints still off"}],
              "groups": [{"pin": "A", "output": "COUT", "table": "noise_immunity_low", "refinements": 2,
                          "widths": [14e-6, 28e-6, 0.5], "loads": [1.39e-15, 166.6e-15],
                          "states": [{"when": "!B&CIN", "dc": 0.166, "values": [[0.8, 0.8], [0.35, 0.52],
                                                                                 [0.1671, 0.1622]],
                                      "transients": 1830, "fallbacks": 0},
                                     {"when": "B&!CIN", "dc": 0.170, "values": [[0.8, 0.8], [0.33, 0.47],
                                                                                 [0.171, 0.1734]],
                                      "transients": 2210, "fallbacks": 1}]}]}
    if edit:
        edit(glitch)
    record = {"rows": rows}
    (tmp_path / "glitch.json").write_text(json.dumps(glitch))
    (tmp_path / "playback.json").write_text(json.dumps(record))
    return [(tmp_path / "glitch.json", tmp_path / "playback.json")]


def row(when, error):
    return {"cell": CELL, "arc": "A to COUT", "table": "noise_immunity_low", "when": when, "error": error}


def test_rows_give_the_wide_end_farthest_from_dc_and_the_worst_playback(tmp_path):
    text = render(files(tmp_path, [row("!B&CIN", 0.002), row("!B&CIN", -0.0071), row("B&!CIN", 0.001),
                                   row("1", None)]), RUN, KIT, CORNER)
    lines = text.splitlines()
    # the second load is 3.8 mV below the DC value, the first 1.1 mV above
    assert f"| {CELL} | A to COUT | noise_immunity_low | !B&CIN | 3 x 2 | 2 | 1830 | 14.00 | 500 | 162.2 | 166.0 | " \
           f"-3.8 | 7.1 | 2 |" in lines
    assert f"| {CELL} | A to COUT | noise_immunity_low | B&!CIN | 3 x 2 | 2 | 2210 | 14.00 | 500 | 173.4 | 170.0 | " \
           f"+3.4 | 1.0 | 1 |" in lines
    assert f"| {CELL} | A to COUT | noise_immunity_low | lowest over the states | 3 x 2 | 2 | 4040 | 14.00 | 500 " \
           f"|  |  |  | no direct height | 1 |" in lines
    assert ("The 2 tables of a side state that were written took a median of 2020 transients a table and at most "
            "2210. 1 left-out table records no transients of its side states, and the median leaves it out. The target "
            "of a median of 2000 transients a table is missed (2020).") in lines

    # a left-out entry of an older file has no transients
    assert "| cell | arc | table | reason | transients |" in lines
    assert f"| {CELL} | B to COUT | noise_immunity_low | midpoints still off |  |" in lines
    assert "## Benchmark" not in lines


def test_table_without_playback_points_fails(tmp_path):
    with pytest.raises(ReportError, match="no point of .* A to COUT when B&!CIN noise_immunity_low"):
        render(files(tmp_path, [row("!B&CIN", 0.002), row("1", 0.0)]), RUN, KIT, CORNER)


def test_cell_without_a_view_has_no_playback_column(tmp_path):
    glitch, _ = files(tmp_path, [])[0]
    lines = render([(glitch, "none")], RUN, KIT, CORNER).splitlines()
    assert sum(line.endswith("| no view | 0 |") for line in lines) == 3


# TRANSIENTS

def without_transients(glitch):
    del glitch["groups"][0]["states"][1]["transients"]


def garbled_transients(value):
    def edit(glitch):
        glitch["groups"][0]["states"][1]["transients"] = value
    return edit


def garbled_left_out(glitch):
    glitch["left_out"][0]["transients"] = "many"


def without_groups(glitch):
    del glitch["groups"]


@pytest.mark.parametrize("edit, message", [
    (without_transients, "A to COUT noise_immunity_low when B&!CIN has no transients"),
    (garbled_transients("2210"), "A to COUT noise_immunity_low when B&!CIN has transients '2210', not a count"),
    (garbled_transients(-1), "A to COUT noise_immunity_low when B&!CIN has transients -1, not a count"),
    (garbled_transients(2210.5), "A to COUT noise_immunity_low when B&!CIN has transients 2210.5, not a count"),
    (garbled_transients(True), "A to COUT noise_immunity_low when B&!CIN has transients True, not a count"),
    (garbled_left_out, "left-out B to COUT noise_immunity_low has transients 'many', not a count"),
    (without_groups, "the glitch file .* is garbled \\(KeyError: 'groups'\\)"),
])
def test_missing_or_garbled_transients_name_the_cell(edit, message, tmp_path):
    with pytest.raises(ReportError, match=f"^{CELL}: {message}"):
        render([(files(tmp_path, [], edit)[0][0], "none")], RUN, KIT, CORNER)


@pytest.mark.parametrize("counts", [(3950, 1830, 2210), (2210, 3950, 1830)])
def test_median_and_largest_over_unequal_counts(counts, tmp_path):
    def three(glitch):
        states = glitch["groups"][0]["states"]
        states[0]["transients"], states[1]["transients"] = counts[:2]
        glitch["groups"].append(dict(glitch["groups"][0], table="noise_immunity_high",
                                     states=[dict(states[0], transients=counts[2])]))
    lines = render([(files(tmp_path, [], three)[0][0], "none")], RUN, KIT, CORNER).splitlines()

    # the lowest over the states is left out of the median
    assert any(line.startswith(f"| {CELL} | A to COUT | noise_immunity_low | lowest over the states | 3 x 2 | 2 | "
                               f"{counts[0] + counts[1]} |") for line in lines)
    assert any(line.startswith("The 3 tables of a side state that were written took a median of 2210 transients a "
                               "table and at most 3950.") for line in lines)


def test_median_of_an_even_count_keeps_its_half(tmp_path):
    def odd(glitch):
        glitch["groups"][0]["states"][1]["transients"] = 2211
    lines = render([(files(tmp_path, [], odd)[0][0], "none")], RUN, KIT, CORNER).splitlines()
    assert any(line.startswith("The 2 tables of a side state that were written took a median of 2020.5 transients a "
                               "table and at most 2211.") for line in lines)


def left_states(*counts):
    def edit(glitch):
        glitch["left_out"][0]["transients"] = sum(counts)
        glitch["left_out"][0]["states"] = [{"when": when, "transients": count}
                                           for when, count in zip(("!A&CIN", "A&!CIN"), counts)]
    return edit


@pytest.mark.parametrize("counts", [(4447, 4395), (4395, 4447)])
def test_left_out_states_count_in_the_median_at_their_transients(counts, tmp_path):
    lines = render([(files(tmp_path, [], left_states(*counts))[0][0], "none")], RUN, KIT, CORNER).splitlines()
    # 1830, 2210, 4395 and 4447: the median is (2210 + 4395) / 2
    assert ("The 2 tables of a side state that were written took a median of 2020 transients a table and at most "
            "2210. With the 2 tables of a side state that were left out, each counted at the transients it took until "
            "it stopped, the 4 took a median of 3302.5 and at most 4447. The target of a median of 2000 transients a "
            "table is missed (3302.5).") in lines


@pytest.mark.parametrize("first, verdict", [(1790, "met (2000)"), (1791, "missed (2000.5)")])
def test_target_is_met_at_a_median_of_2000_and_missed_just_past(first, verdict, tmp_path):
    def counts(glitch):
        glitch["groups"][0]["states"][0]["transients"] = first
        glitch["left_out"] = []
    lines = render([(files(tmp_path, [], counts)[0][0], "none")], RUN, KIT, CORNER).splitlines()
    assert any(line.endswith(f"The target of a median of 2000 transients a table is {verdict}.") for line in lines)


def test_left_out_states_that_disagree_with_their_sum_fail(tmp_path):
    def edit(glitch):
        left_states(4447, 4395)(glitch)
        glitch["left_out"][0]["transients"] = 8841
    with pytest.raises(ReportError, match=f"^{CELL}: left-out B to COUT noise_immunity_low records 8841 transients, "
                                          f"and its states 8842"):
        render([(files(tmp_path, [], edit)[0][0], "none")], RUN, KIT, CORNER)


def test_garbled_left_out_state_fails(tmp_path):
    def edit(glitch):
        left_states(4447, 4395)(glitch)
        glitch["left_out"][0]["states"][1]["transients"] = "4395"
    with pytest.raises(ReportError, match=f"^{CELL}: left-out B to COUT noise_immunity_low when A&!CIN has "
                                          f"transients '4395', not a count"):
        render([(files(tmp_path, [], edit)[0][0], "none")], RUN, KIT, CORNER)


# BENCHMARK

def arguments(tmp_path, glitch, benchmark):
    return ["noise-tables", "--out", str(tmp_path / "noise_tables.md"), "--run", RUN, "--kit", KIT,
            "--corner", CORNER, "--cell", str(glitch), "none", "--benchmark", *benchmark]


def test_benchmark_row_sums_a_cells_states(tmp_path):
    def left_cost(glitch):
        glitch["left_out"][0]["transients"] = 4000
    glitch = files(tmp_path, [], left_cost)[0][0]
    main(arguments(tmp_path, glitch, [CELL, "31081", "3093", "412.5", "4", "make noise at 772defa and now"]))
    lines = (tmp_path / "noise_tables.md").read_text().splitlines()

    # 1830 and 2210 of the two states, 4000 of the left-out table
    assert f"| {CELL} | B to COUT | noise_immunity_low | midpoints still off | 4000 |" in lines
    assert lines[lines.index("## Benchmark") + 4:] == [
        "| cell | tables | transients before | seconds before | transients after | seconds after | cores | runs |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
        f"| {CELL} | 2 (1 left out) | 31081 | 3093 | 8040 | 412.5 | 4 | make noise at 772defa and now |"]


@pytest.mark.parametrize("benchmark, message", [
    (["sky130_fd_sc_hd__nand2_1", "23166", "1195", "300", "4", "runs"],
     "sky130_fd_sc_hd__nand2_1: --benchmark names a cell whose glitch file is not given with --cell"),
    ([CELL, "31k", "3093", "412.5", "4", "runs"], f"{CELL}: --benchmark BEFORE_TRANSIENTS is '31k'"),
    ([CELL, "31081", "nan", "412.5", "4", "runs"], f"{CELL}: --benchmark BEFORE_SECONDS is 'nan'"),
    ([CELL, "31081", "3093", "-1", "4", "runs"], f"{CELL}: --benchmark AFTER_SECONDS is '-1'"),
    ([CELL, "31081", "3093", "412.5", "0", "runs"], f"{CELL}: --benchmark CORES is '0'"),
    ([CELL, "31081", "3093", "412.5", "4", " "], f"{CELL}: --benchmark NOTE is empty"),
])
def test_garbled_benchmark_names_the_cell(benchmark, message, tmp_path):
    glitch = files(tmp_path, [])[0][0]
    with pytest.raises(SystemExit) as refusal:
        main(arguments(tmp_path, glitch, benchmark))
    assert str(refusal.value.code).startswith(f"ovmargin noise-tables: {message}")
    assert not (tmp_path / "noise_tables.md").exists()
