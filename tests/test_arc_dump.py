from pathlib import Path

import pytest

from ovmargin.liberty import LibertyError, merge, read, write
from ovmargin.liberty.arcdump import (Dump, Units, _cell_at, _cell_lines, cell_pins, compare, compare_warnings,
                                      parse, run, stimulus, verilog)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
NS_PF = Units(1e-9, 1e-12, 1.0)
PS_FF = Units(1e-12, 1e-15, 1.0)

REPORT_NS = """Library: first
Cell: inv
Arc sense: negative_unate
Arc type: combinational
A ^ -> Y v
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.100000
|       total_output_net_capacitance = 0.005000
|        0.001000     0.010000
v      --------------------
0.050000 | 0.128362     0.167245
0.200000 | 0.149648     0.188506
Table value = {delay}
PVT scale factor = 1.000000
Delay = {delay}
"""

REPORT_PS = """Library: second
Cell: inv
Arc sense: negative_unate
Arc type: combinational
A ^ -> Y v
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 100.000000
|       total_output_net_capacitance = 5.000000
|        1.000000     10.000000
v      --------------------
50.000000 | 128.362000     167.245000
200.000000 | 149.648000     188.506000
Table value = {delay}
PVT scale factor = 1.000000
Delay = {delay}
"""


def output(edges, report="", warnings=(), done=True):
    lines = ["OpenSTA 3.1.0 GITDIR-NOT Copyright (c) 2026, Parallax Software, Inc.", *warnings,
             "POINT 0.1 0.005"]
    lines += [f"EDGE {edge}" for edge in edges]
    if report:
        lines += ["DCALC u0/A u0/Y", *report.splitlines(), "END"]
    if done:
        lines.append("DONE")
    return "\n".join(lines) + "\n"


def dump_of(edges, report="", warnings=(), cell_lines=None):
    dump = parse(output(edges, report, warnings), cell_lines)
    dump.cells = {"u0": "inv"}
    return dump


EDGES = ["u0/A -> u0/Y combinational | negative_unate | 0.154014000 | 0.305680000",
         "u0/A -> u0/Y combinational B | negative_unate | 0.150000000 | 0.300000000",
         "u0/A -> u0/Y combinational !B | negative_unate | 0.154014000 | 0.305680000"]


# READING THE DUMP

def test_parse_reads_edges_and_reports():
    dump = dump_of(EDGES, REPORT_NS.format(delay="0.154014"))
    assert dump.points == [("0.1", "0.005")]
    assert dump.edges[(("0.1", "0.005"), "u0/A", "u0/Y", "combinational", "B", 0)] == (
        "negative_unate", "0.150000000", "0.300000000")
    assert len(dump.edges) == 3
    assert dump.dcalc[(("0.1", "0.005"), "u0/A", "u0/Y")][4] == "A ^ -> Y v"


@pytest.mark.parametrize("text, message", [
    (output(EDGES[:1]) + "Error: no such cell\n", "sta: Error"),
    (output([]), "no timing edges"),
    (output(EDGES[:1], done=False), "before the dump finished"),
    (output(EDGES[:1]).replace("DONE", "Delay = 1\nDONE"), "does not know"),
    (output(["u0/A u0/Y | negative_unate | 1 | 2"]), "cannot read"),
    (output(EDGES[:1], REPORT_NS).replace("END\n", ""), "inside a report_dcalc block"),
    (output(EDGES[:1], warnings=["Warning 1212: other.lib line 3, timing group from output port."]),
     "not given"),
])
def test_parse_fails_on_broken_output(text, message):
    with pytest.raises(LibertyError, match=message):
        parse(text, {"a.lib": [(1, "inv")]})


def test_warnings_name_the_cell_of_their_line():
    warnings = ["Warning 1212: a.lib line 30, timing group from output port.",
                "Warning 1212: a.lib line 2, timing group from output port."]
    dump = parse(output(EDGES[:1], warnings=warnings), {"a.lib": [(10, "inv"), (25, "nand")]})
    assert dump.warnings == [("1212", "nand", "timing group from output port."),
                             ("1212", "library", "timing group from output port.")]


def test_cell_lines_of_a_file():
    assert _cell_lines(str(CASES / "dump_stimulus.lib")) == [(24, "inv")]
    assert _cell_at([(24, "inv"), (40, "nand")], 23) == "library"
    assert _cell_at([(24, "inv"), (40, "nand")], 39) == "inv"
    assert _cell_at([(24, "inv"), (40, "nand")], 40) == "nand"


def test_warning_comparison_in_both_orders():
    one = Dump(warnings=[("1212", "FAx1", "timing group from output port.")] * 2)
    two = Dump(warnings=[("1212", "FAx1", "timing group from output port.")])
    assert compare_warnings(one, one) == []
    assert compare_warnings(one, two) == ["warning 1212 on FAx1 (timing group from output port.) is gone"]
    assert compare_warnings(two, one) == ["new warning 1212 on FAx1 (timing group from output port.)"]


# COMPARING AS TEXT

def test_identical_dumps_have_no_difference():
    first = dump_of(EDGES, REPORT_NS.format(delay="0.154014"))
    second = dump_of(EDGES, REPORT_NS.format(delay="0.154014").replace("Library: first", "Library: merged"))
    assert compare(first, second) == []


def test_changed_delay_names_cell_pins_and_when():
    changed = EDGES[:1] + ["u0/A -> u0/Y combinational B | negative_unate | 0.150000001 | 0.300000000"] + EDGES[2:]
    differences = compare(dump_of(EDGES), dump_of(changed))
    assert len(differences) == 1
    assert differences == ["inv A -> Y combinational when B: delay_max_rise and delay_max_fall 0.150000000 "
                           "0.300000000 against 0.150000001 0.300000000 ns at slew 0.1 ns, load 0.005 pF "
                           "(1 of 1 points)"]


def test_dropped_when_names_the_arc():
    dropped = [edge.replace(" !B |", " |").replace(" B |", " |") for edge in EDGES]
    differences = compare(dump_of(EDGES), dump_of(dropped))
    assert differences == [
        "inv A -> Y combinational (no when) (repeat 1): only in the second dump (1 of 1 points)",
        "inv A -> Y combinational (no when) (repeat 2): only in the second dump (1 of 1 points)",
        "inv A -> Y combinational when !B: only in the first dump (1 of 1 points)",
        "inv A -> Y combinational when B: only in the first dump (1 of 1 points)"]


def test_changed_report_line_names_the_arc():
    first = dump_of(EDGES, REPORT_NS.format(delay="0.154014"))
    second = dump_of(EDGES, REPORT_NS.format(delay="0.154015"))
    differences = compare(first, second)
    assert differences == ["inv A -> Y at slew 0.1 ns, load 0.005 pF, arc A ^ -> Y v: report_dcalc "
                           "'Table value = 0.154014' against 'Table value = 0.154015'"]


def test_different_points_are_a_difference():
    second = dump_of(EDGES)
    second.points = [("0.2", "0.005")]
    assert compare(dump_of(EDGES), second)[0].startswith("the dumps were made at different points")


# COMPARING ACROSS UNITS

def test_ns_and_ps_reports_agree_as_numbers():
    first = dump_of(EDGES, REPORT_NS.format(delay="0.154014"))
    second = dump_of(EDGES, REPORT_PS.format(delay="154.014000"))
    assert compare(first, second) != []
    assert compare(first, second, NS_PF, PS_FF) == []
    assert compare(second, first, PS_FF, NS_PF) == []


@pytest.mark.parametrize("delay, same", [("154.014600", True), ("154.014700", False),
                                         ("154.013400", True), ("154.013300", False)])
def test_numeric_limit_is_half_a_printed_digit_and_float_resolution(delay, same):
    # 0.5e-6 ns + 0.5e-6 ps + 2^-20 of 0.154 ns is 0.00065 ps
    first = dump_of(EDGES, REPORT_NS.format(delay="0.154014"))
    second = dump_of(EDGES, REPORT_PS.format(delay=delay))
    assert (compare(first, second, NS_PF, PS_FF) == []) is same
    assert (compare(second, first, PS_FF, NS_PF) == []) is same


def test_driver_waveform_slew_is_read_in_command_units():
    first = dump_of(EDGES, REPORT_NS.format(delay="0.154014") + "Driver waveform slew = 0.065128\n")
    second = dump_of(EDGES, REPORT_PS.format(delay="154.014000") + "Driver waveform slew = 0.065128\n")
    assert compare(first, second, NS_PF, PS_FF) == []
    library_unit = dump_of(EDGES, REPORT_PS.format(delay="154.014000") + "Driver waveform slew = 65.128000\n")
    assert compare(first, library_unit, NS_PF, PS_FF) != []


def test_capacitance_axis_is_converted_by_its_own_unit():
    first = dump_of(EDGES, REPORT_NS.format(delay="0.154014"))

    # loads in pF on the ps side: right as times, wrong as capacitances
    wrong = REPORT_PS.format(delay="154.014000").replace("= 5.000000", "= 0.005000")
    assert compare(first, dump_of(EDGES, wrong), NS_PF, PS_FF) != []
    assert compare(first, dump_of(EDGES, wrong), NS_PF, Units(1e-12, 1e-12, 1.0)) != []
    assert compare(first, dump_of(EDGES, REPORT_PS.format(delay="154.014000")), NS_PF,
                   Units(1e-12, 1e-12, 1.0)) != []


def test_numeric_comparison_needs_both_units_and_known_axes():
    first = dump_of(EDGES, REPORT_NS.format(delay="0.154014"))
    with pytest.raises(LibertyError, match="units of both"):
        compare(first, first, NS_PF)
    odd = dump_of(EDGES, REPORT_NS.format(delay="0.154014").replace("input_net_transition", "output_net_length"))
    with pytest.raises(LibertyError, match="no known unit"):
        compare(odd, odd, NS_PF, NS_PF)


# NETLIST AND STIMULUS

def test_stimulus_spreads_over_both_axes_in_command_units():
    library = read(CASES / "dump_stimulus.lib")
    slews, loads = stimulus(library, ["inv"])
    assert [float(value) for value in slews] == pytest.approx([0.23, 0.57, 0.91])
    assert [float(value) for value in loads] == pytest.approx([0.00217, 0.00523, 0.00829])


def test_stimulus_needs_a_delay_index():
    library = read(CASES / "dump_stimulus.lib")
    for table in library.find("cell[inv]/pin[Y]/timing")[0].groups():
        table.kind = "rise_power"
    with pytest.raises(LibertyError, match="no slew and load index"):
        stimulus(library, ["inv"])


def test_verilog_gives_every_pin_a_port():
    library = read(CASES / "dump_stimulus.lib")
    text, names = verilog({"inv": cell_pins(library, "inv")})
    assert names == {"u0": "inv"}
    assert "module top (u0_A, u0_Y);" in text
    assert "  input u0_A;" in text and "  output u0_Y;" in text
    assert "  inv u0 (.A(u0_A), .Y(u0_Y));" in text


# OPENSTA ON THE COMMITTED VIEWS

# the timing views; the noise views hold the same cells with noise tables added (tests/test_noise_view.py)
VIEWS = sorted(path for path in (ROOT / "lib").glob("*/*/*_ovmargin_*.lib") if not path.stem.endswith("_noise"))


def view_dump(paths, library, cells, folder):
    slews, loads = stimulus(library, cells)
    return run(paths, {cell: cell_pins(library, cell) for cell in cells}, slews, loads, folder)


@pytest.mark.parametrize("view", VIEWS, ids=[view.parent.parent.name + "/" + view.parent.name for view in VIEWS])
def test_merged_view_dump_equals_its_cells(view, tmp_path):
    cell_files = sorted((view.parent / "cells").glob("*.lib"))
    committed = read(view)
    cells = [cell.name for cell in committed.cells()]
    assert sorted(cells) == sorted(path.stem for path in cell_files)

    # merge with today's code, in the committed view's cell order
    fresh = tmp_path / "merged.lib"
    fresh.write_text(write(merge([read(path) for path in cell_files], cells)))

    inputs = view_dump(cell_files, committed, cells, tmp_path / "cells")
    merged = view_dump([fresh], committed, cells, tmp_path / "merged")
    kept = view_dump([view], committed, cells, tmp_path / "committed")
    differences = compare(inputs, merged) + compare(inputs, kept)
    assert not differences, "\n".join(differences)
    assert merged.warnings == kept.warnings == []

    # The per-cell files share one library name, so each after the first draws 1140.
    assert [warning[0] for warning in inputs.warnings] == ["1140"] * (len(cell_files) - 1)


def test_dump_sees_a_changed_table_value(tmp_path):
    view = ROOT / "lib" / "sky130hd" / "tt_025C_1v80" / "cells" / "sky130_fd_sc_hd__nand2_1.lib"
    library = read(view)
    table = library.find("cell[sky130_fd_sc_hd__nand2_1]/pin[Y]/timing[related_pin=A]/cell_rise")[0]
    for row in table.complexes("values")[0].values:
        row.text = ", ".join(f"{number * 1.01:.10f}" for number in row.floats())
    changed = tmp_path / "changed.lib"
    changed.write_text(write(library))

    cells = ["sky130_fd_sc_hd__nand2_1"]
    first = view_dump([view], library, cells, tmp_path / "first")
    second = view_dump([changed], library, cells, tmp_path / "second")
    differences = compare(first, second)
    assert differences
    assert all(line.startswith("sky130_fd_sc_hd__nand2_1 A -> Y") for line in differences)


def test_dump_of_a_missing_library_fails(tmp_path):
    library = read(CASES / "dump_stimulus.lib")
    with pytest.raises(LibertyError, match="sta"):
        run([tmp_path / "none.lib"], {"inv": cell_pins(library, "inv")}, ["0.1"], ["0.001"], tmp_path)
