import json

import pytest

from ovmargin.report.noise_tables import ReportError, render

CELL = "sky130_fd_sc_hd__fa_1"


def files(tmp_path, rows):
    glitch = {"cell": CELL, "left_out": [{"pin": "B", "output": "COUT", "table": "noise_immunity_low",
                                          "reason": "midpoints still off"}],
              "groups": [{"pin": "A", "output": "COUT", "table": "noise_immunity_low", "refinements": 2,
                          "widths": [14e-6, 28e-6, 0.5], "loads": [1.39e-15, 166.6e-15],
                          "states": [{"when": "!B&CIN", "dc": 0.166, "values": [[0.4, 0.4], [0.35, 0.4],
                                                                                 [0.1671, 0.1622]]},
                                     {"when": "B&!CIN", "dc": 0.170, "values": [[0.4, 0.4], [0.33, 0.4],
                                                                                 [0.171, 0.1734]]}]}]}
    record = {"rows": rows}
    (tmp_path / "glitch.json").write_text(json.dumps(glitch))
    (tmp_path / "playback.json").write_text(json.dumps(record))
    return [(tmp_path / "glitch.json", tmp_path / "playback.json")]


def row(when, error):
    return {"cell": CELL, "arc": "A to COUT", "table": "noise_immunity_low", "when": when, "error": error}


def test_rows_give_the_wide_end_farthest_from_dc_and_the_worst_playback(tmp_path):
    text = render(files(tmp_path, [row("!B&CIN", 0.002), row("!B&CIN", -0.0071), row("B&!CIN", 0.001),
                                   row("1", None)]), "make noise", "sky130hd", "tt_025C_0v40")
    lines = text.splitlines()
    # the second load is 3.8 mV below the DC value, the first 1.1 mV above
    assert f"| {CELL} | A to COUT | noise_immunity_low | !B&CIN | 3 x 2 | 2 | 14.00 | 500 | 162.2 | 166.0 | -3.8 | " \
           f"7.1 | 2 |" in lines
    assert f"| {CELL} | A to COUT | noise_immunity_low | B&!CIN | 3 x 2 | 2 | 14.00 | 500 | 173.4 | 170.0 | +3.4 | " \
           f"1.0 | 1 |" in lines
    assert any("lowest over the states" in line and "no direct height" in line for line in lines)
    assert f"| {CELL} | B to COUT | noise_immunity_low | midpoints still off |" in lines


def test_table_without_playback_points_fails(tmp_path):
    with pytest.raises(ReportError, match="no point of .* A to COUT when B&!CIN noise_immunity_low"):
        render(files(tmp_path, [row("!B&CIN", 0.002), row("1", 0.0)]), "make noise", "sky130hd", "tt_025C_0v40")


def test_cell_without_a_view_has_no_playback_column(tmp_path):
    glitch, _ = files(tmp_path, [])[0]
    lines = render([(glitch, "none")], "make noise", "sky130hd", "tt_025C_0v40").splitlines()
    assert sum(line.endswith("| no view | 0 |") for line in lines) == 3
