import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from ovmargin import kits, liberty
from ovmargin.noise import playback
from ovmargin.paths import coupled, export, flow, mapping, timed
from ovmargin.paths.deck import node, read_written
from ovmargin.paths.export import PathError, Point, Report
from ovmargin.spice.deck import netlist_path
from ovmargin.spice.run import Runner
from ovmargin.timing.measure import Thresholds

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "paths"
STA_OUT = CASES / "chain_sta.out"
LIBRARY = ROOT / "lib" / "sky130hd" / "tt_025C_0v40" / "sky130hd_ovmargin_tt_025C_0v40.lib"
CORNER = kits.parse_corner("tt_025C_0v40")
VDD = CORNER.vdd
INPUT_SLEW = 1.502309e-6     # s
LOAD = 1.39e-15              # F


def bare_kit():
    """sky130hd without models or spiceinit lines, for decks of sources only."""
    return dataclasses.replace(kits.load("sky130hd"), models=(), spiceinit=())


def run_deck(tmp_path, text):
    return Runner(tmp_path, bare_kit(), 1).run(text)


def pwl(points):
    return "pwl(" + " ".join(f"{time!r} {value!r}" for time, value in points) + ")"


# PORT-ORDER FILE

NETLIST = """* two cells and one left out
.subckt inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB nfet w=650000u l=150000u
X1 Y A VPWR VPB pfet w=1e+06u l=150000u
.ends
.SUBCKT nand2_1 A B VGND VNB
+ VPB VPWR Y
X0 a_1 A VGND VNB nfet w=650000u l=150000u
X1 Y B a_1 VNB nfet w=650000u l=150000u
X2 Y A VPWR VPB pfet w=1e+06u l=150000u
X3 Y B VPWR VPB pfet w=1e+06u l=150000u
.ENDS
.subckt nor2_1 A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB nfet w=650000u l=150000u
.ends
"""


def test_port_file_keeps_subckt_lines_and_ends_only(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    out = export.port_file(netlist, ["nand2_1", "inv_1"], tmp_path / "ports.sp")
    assert out.read_text().splitlines() == [
        ".SUBCKT nand2_1 A B VGND VNB", "+ VPB VPWR Y", ".ends",
        ".subckt inv_1 A VGND VNB VPB VPWR Y", ".ends"]


def test_port_file_names_the_netlist_of_a_missing_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(PathError, match="xor2_1") as error:
        export.port_file(netlist, ["inv_1", "xor2_1"], tmp_path / "ports.sp")
    assert str(netlist) in str(error.value)


# OPENSTA ON A MAPPED DESIGN

@pytest.fixture(scope="module")
def c17(tmp_path_factory):
    folder = tmp_path_factory.mktemp("c17")
    kit = kits.load("sky130hd")
    mapped = mapping.map_design(kit, LIBRARY, ROOT / "designs" / "c17.v", folder / "c17.v")
    netlist = netlist_path(kit, folder)
    found = export.export(kit, LIBRARY, mapped.netlist, mapped.top, INPUT_SLEW, LOAD, folder / "sta", netlist)
    return kit, netlist, found


@pytest.mark.slow
def test_sta_accepts_the_port_file_and_writes_both_edges(c17):
    _, _, found = c17
    assert set(found.decks) == set(export.EDGES)
    assert all(deck.is_file() for deck in found.decks.values())
    for edge, report in found.reports.items():
        assert report.edge == edge == report.start.edge
        assert (report.start.pin, report.end.pin) == (found.start, found.end)
        assert report.stages


@pytest.mark.slow
def test_timed_deck_includes_the_kit_netlist_and_loads_the_endpoint(c17):
    kit, netlist, found = c17
    header = liberty.facts(liberty.read(LIBRARY), str(LIBRARY))
    texts = timed.decks(found, kit, CORNER, netlist, Thresholds.from_header(header), LOAD)
    assert set(texts) == set(export.EDGES)
    for text in texts.values():
        lines = text.splitlines()
        assert f".include {netlist}" in lines
        assert not any(line.startswith(".include") and ("models.sp" in line or ".subckt" in line) for line in lines)
        assert ".temp 25" in lines
        assert any(line.startswith(f"cload_{node(found.end)} {node(found.end)} 0 ") for line in lines)
        assert "1.000e-04" not in text


# GLITCH MEASUREMENT

# (time, height) corners of a rising glitch from 0 V, and the hand widths above half, two thirds and 90%
SHAPES = {
    "triangle": ([(0.0, 0.0), (1e-3, 0.0), (2e-3, 0.2), (3e-3, 0.0), (4e-3, 0.0)], (1e-3, 2e-3 / 3, 0.2e-3)),
    "flat_top": ([(0.0, 0.0), (1e-3, 0.0), (1.5e-3, 0.2), (2.5e-3, 0.2), (3e-3, 0.0), (4e-3, 0.0)],
                 (1.5e-3, 4e-3 / 3, 1.1e-3)),
}


def glitch_deck(points, rising):
    if not rising:
        points = [(time, VDD - value) for time, value in points]
    declared = [f"let {name} = 0" for name in coupled.measure_vectors()]
    return "\n".join(["* glitch measurement", f"vx x 0 {pwl(points)}", "rx x 0 1k", ".control", *declared,
                      "tran 1u 4m 0 1u", *coupled.measure_lines("x", rising),
                      "echo GLITCH $&gq $&gh $&g_half $&g_two_thirds $&g_ninety", ".endc", ".end", ""])


def glitch_values(output):
    (line,) = [line for line in output.splitlines() if line.startswith("GLITCH ")]
    return [float(word) for word in line.split()[1:]]


@pytest.mark.slow
@pytest.mark.parametrize("shape", sorted(SHAPES))
@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_glitch_height_and_widths_by_hand(tmp_path, shape, rising):
    points, widths = SHAPES[shape]
    quiet, height, *measured = glitch_values(run_deck(tmp_path, glitch_deck(points, rising)))
    assert quiet == pytest.approx(0.0 if rising else VDD, abs=1e-9)
    assert height == pytest.approx(0.2, rel=1e-3)
    assert measured == pytest.approx(list(widths), rel=1e-3)


@pytest.mark.slow
def test_triangle_has_the_shape_of_a_triangle(tmp_path):
    quiet, height, *measured = glitch_values(run_deck(tmp_path, glitch_deck(SHAPES["triangle"][0], True)))
    glitch = coupled.Glitch(1e-15, quiet, height, dict(zip((name for name, _ in coupled.LEVELS), measured)),
                            0.0, 0.2)
    for name, _ in coupled.LEVELS:
        assert glitch.shape(name) == pytest.approx(1.0, rel=1e-3)


# GLITCH CASES

def case(name="nand2_1 B", gated=True):
    return coupled.Case(name, 3, 1e-4, (1e-15, 1e-12), gated)


def receiver(net="_09__B", after=4, quiet_high=False, sides=None):
    return coupled.Receiver("_09_", "sky130_fd_sc_hd__nand2_1", "B", "Y", net, sides or {"A": True}, quiet_high,
                            2.7e-15, after)


def glitch(width=1e-6, extreme=0.0, table=0.2, coupling=1e-13):
    return coupled.Glitch(coupling, 0.0, 0.15, {"half": width, "two_thirds": 2 / 3 * width, "ninety": 0.2 * width},
                          extreme, table)


# REACHING THE ENDPOINT

@pytest.mark.parametrize("end_high", [True, False], ids=["end_high", "end_low"])
def test_endpoint_within_a_tenth_of_vdd_of_its_far_rail_reaches(end_high):
    result = coupled.Result(case(), receiver(), end_high, VDD)
    far, toward = (0.0, 1) if end_high else (VDD, -1)
    assert coupled.reaches(result, glitch(extreme=far + toward * 0.099 * VDD))
    assert not coupled.reaches(result, glitch(extreme=far + toward * 0.101 * VDD))


# READING A GLITCH DECK

def noise_table(values=None, name="noise_immunity_low", when=None):
    values = np.array([[0.55, 0.63, 0.78], [0.24, 0.29, 0.36], [0.13, 0.17, 0.22]]) if values is None else values
    return playback.Table("sky130_fd_sc_hd__nand2_1", "B", "Y", when, name, np.array([1e-6, 2e-6, 4e-6]),
                          np.array([1e-15, 3e-15, 7e-15]), np.asarray(values, dtype=float), VDD)


def step_line(search, table, load, coupling, width, extreme):
    value = playback.lookup(table, width, load)
    return (f"STEP {search} {coupling!r} 0.0 0.15 {width!r} {2 / 3 * width!r} {0.2 * width!r} {extreme!r} "
            f"{value!r} {int(extreme < 0.2)}")


@pytest.mark.parametrize("flag, sides", [(1, "low end"), (2, "high end"), (3, "low and high ends")])
def test_bracket_that_does_not_hold_names_the_net_and_its_end(flag, sides):
    table, result = noise_table(), coupled.Result(case(), receiver(net="_09__B"), True, VDD)
    low, high = result.case.coupling
    load = result.receiver.load
    output = "\n".join([step_line("threshold", table, load, low, 2e-6, VDD),
                        step_line("threshold", table, load, high, 3e-6, 0.0),
                        f"ENDS threshold {low!r} {high!r} 0",
                        step_line("below", table, load, low, 2e-6, VDD),
                        step_line("below", table, load, high, 3e-6, VDD),
                        f"ENDS below {low!r} {high!r} {flag}"])
    with pytest.raises(PathError, match=f"below bracket .* at its {sides}$") as error:
        coupled.read(output, result, table)
    assert "net _09__B" in str(error.value)


# TIMED GATE

def timed_row(ratio, spice=1e-6):
    return timed.Timed("rise", ratio * spice, spice, [])


def test_timed_gate_at_ten_percent_either_way():
    assert timed.judge([timed_row(1.099), timed_row(0.901)]) == []
    misses = timed.judge([timed_row(1.101), timed_row(0.899)])
    assert len(misses) == 2 and "+10.1%" in misses[0] and "-10.1%" in misses[1]


@pytest.mark.parametrize("spice", [0.0, -1e-6])
def test_non_positive_ngspice_delay_fails(spice):
    (miss,) = timed.judge([timed.Timed("fall", 1e-6, spice, [])])
    assert "not positive" in miss


# GLITCH GATE

def gated(net, width=1e-6, after=4, below=VDD, above=0.0, flatness=1e-3, table=0.2, gated=True):
    """A case whose below glitch dies and whose above glitch reaches an endpoint quiet high."""
    result = coupled.Result(case(net, gated), receiver(net, after), True, VDD, flatness=flatness)
    result.searches = {"threshold": (glitch(width, VDD, table), glitch(width, 0.0, table)),
                       "below": (glitch(width, below, table), glitch(width, 0.0, table)),
                       "above": (glitch(width, VDD, table), glitch(width, above, table))}
    return result


def test_two_gated_cases_pass():
    assert coupled.judge([gated("n1"), gated("n2", width=4e-6)], 4) == []


@pytest.mark.parametrize("change, message", [
    ({"above": VDD}, "dies before the endpoint"),
    ({"below": 0.0}, "reaches the endpoint"),
    ({"flatness": 0.0051}, "table changes by 5.1 mV"),
    ({"table": VDD - 0.0199}, "within 20 mV of VDD"),
    ({"after": 3}, "3 gates after the receiver, fewer than 4"),
])
def test_gated_case_miss_names_its_net(change, message):
    misses = coupled.judge([gated("n1"), gated("n2", width=4e-6, **change)], 4)
    assert misses and all("net n2 " in miss and message in miss for miss in misses)


@pytest.mark.parametrize("change", [{"flatness": 0.0049}, {"table": VDD - 0.0201}, {"after": 5}])
def test_gated_case_inside_its_limits_passes(change):
    assert coupled.judge([gated("n1"), gated("n2", width=4e-6, **change)], 4) == []


@pytest.mark.parametrize("ratio, passes", [(2.9, False), (3.1, True)])
@pytest.mark.parametrize("order", [1, -1], ids=["narrow_first", "wide_first"])
def test_gated_widths_differ_three_times(ratio, passes, order):
    results = [gated("n1", width=1e-6), gated("n2", width=ratio * 1e-6)][::order]
    misses = coupled.judge(results, 4)
    assert misses == [] if passes else len(misses) == 1 and "less than 3 times" in misses[0]


def test_fewer_than_two_gated_cases_fail():
    assert coupled.judge([gated("n1"), gated("n2", width=4e-6, gated=False)], 4) == [
        "1 gated glitch cases, fewer than two"]


# EMBEDDED TABLE

@pytest.mark.slow
def test_table_lines_follow_the_lookup(tmp_path):
    table, load = noise_table(), 4.2e-15

    # first interval cut and not, a grid line, last interval, both ends beyond the grid
    widths = [1.3e-6, 1.8e-6, 2e-6, 3.1e-6, 5e-6, 0.9e-6]
    lines = ["* table function", "v1 n 0 0", "r1 n 0 1", ".control", "op", "set numdgt=15"]
    for width in widths:
        lines += [f"let gw = {width!r}", *coupled._table_lines(table, load, VDD), "print tv"]
    output = run_deck(tmp_path, "\n".join(lines + [".endc", ".end", ""]))
    values = [float(value) for value in re.findall(r"^tv\s*=\s*(\S+)", output, re.MULTILINE)]
    expected = [playback.lookup(table, width, load) for width in widths]
    assert expected[0] == VDD and playback.raw_lookup(table, 1.3e-6, load) > VDD
    assert expected[1] < VDD
    assert values == pytest.approx(expected, abs=1e-9, rel=0)


# LIBRARY SLEW

HEADER = """library (slews) {
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1, pf) ;
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    slew_upper_threshold_pct_fall : 80 ;
    slew_derate_from_library : 1.0 ;
    lu_table_template (delay_2x2) {
        variable_1 : %s ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1, 2") ;
        index_2 ("1, 2") ;
    }
"""

CELL = """    cell (%s) {
        pin (A) { direction : input ; capacitance : 0.002 ; }
        pin (Y) {
            direction : output ;
            function : "(!A)" ;
            timing () {
                related_pin : "A" ;
                cell_rise (delay_2x2) { index_1 ("%s") ; index_2 ("0.001, 0.01") ; values ("1, 2", "3, 4") ; }
                fall_transition (delay_2x2) { index_1 ("%s") ; index_2 ("0.001, 0.01") ; values ("1, 2", "3, 4") ; }
            }
        }
    }
"""

BARE_CELL = """    cell (bare) {
        pin (A) { direction : input ; capacitance : 0.002 ; }
    }
"""


def slew_library(cells, variable="input_net_transition"):
    text = HEADER % variable + "".join(cells) + "}\n"
    library = liberty.parse(text, "slews.lib")
    return library, liberty.facts(library, "slews.lib")


@pytest.mark.parametrize("order", [1, -1], ids=["first", "second"])
def test_smallest_slew_is_the_least_index_of_any_cell(order):
    cells = [CELL % ("wide", "0.05, 0.5", "0.07, 0.5"), CELL % ("narrow", "0.09, 0.9", "0.02, 0.9")][::order]
    assert flow.smallest_slew(*slew_library(cells), "slews.lib") == pytest.approx(0.02e-9, rel=1e-12)


def test_smallest_slew_refuses_a_load_first_template():
    library, header = slew_library([CELL % ("wide", "0.05, 0.5", "0.07, 0.5")], "total_output_net_capacitance")
    with pytest.raises(PathError, match="slews.lib: wide cell_rise template delay_2x2"):
        flow.smallest_slew(library, header, "slews.lib")


def test_smallest_slew_without_delay_tables_fails():
    with pytest.raises(PathError, match="slews.lib: no delay table"):
        flow.smallest_slew(*slew_library([BARE_CELL]), "slews.lib")


# PATH REPORT

def rise_block(text):
    return text.split("OVM_EDGE rise\n")[1].split("OVM_EDGE fall\n")[0]


def chain_export():
    return export.Export("e[0]", "t[7]", ["y"] + [f"t[{bit}]" for bit in range(7, -1, -1)])


def test_chain_report_reads_in_seconds_and_farads():
    found = export.parse_reports(STA_OUT.read_text(), chain_export())
    assert set(found.reports) == set(export.EDGES)
    report = found.reports["rise"]
    assert len(report.points) == 11 and len(report.stages) == 9
    first = report.stages[0]
    assert (first.pin, first.edge, first.cell) == ("_07_/Y", "fall", "sky130_fd_sc_hd__nand2_1")
    assert first.delay == pytest.approx(3965.42334e-9, rel=1e-9)
    assert first.slew == pytest.approx(3355.148193e-9, rel=1e-9)
    assert first.load == pytest.approx(0.002704e-12, rel=1e-9)
    assert report.arrival == pytest.approx(159739.0625e-9, rel=1e-9)


def test_unparsed_line_inside_the_path_fails():
    text = rise_block(STA_OUT.read_text()).replace("nand2_1)\n", "nand2_1)\n   garbled line\n", 1)
    with pytest.raises(PathError, match="unparsed line of the path report: 'garbled line'"):
        export.parse_report(text)


def test_report_without_dashed_block_fails():
    text = "\n".join(line for line in rise_block(STA_OUT.read_text()).splitlines() if not line.startswith("-----"))
    with pytest.raises(PathError, match="no complete path"):
        export.parse_report(text)


def test_rise_path_that_starts_falling_fails():
    text = STA_OUT.read_text().replace("^ e[0] (in)", "v e[0] (in)", 1)
    with pytest.raises(PathError, match="the rise path starts with a fall edge"):
        export.parse_reports(text, chain_export())


# WRITTEN DECK

WRITTEN = """* Path from a ^ to y v
.include "models.sp"
.include "path.rise_1.subckt"
.tran 1e-13 2e-05

.print tran v(a) v(u1/Y)

v1 a 0 pwl(
+0.000e+00 0.000e+00
+2.504e-06 4.000e-01
+)

xstage1 a u1/A stage1
xstage2 u1/A u1/Y y stage2

.subckt stage1 a u1/A
R1 a u1/A 1.000e-04
.ends

.subckt stage2 u1/A u1/Y y
* Gate u1 A -> Y
xu1 u1/A u1/VGND u1/VNB u1/VPB u1/VPWR u1/Y sky130_fd_sc_hd__inv_1
v1 u1/VGND 0 0.000
R1 u1/Y y 1.000e-04
.ends
"""


def test_written_deck_splits_into_its_parts(tmp_path):
    path = tmp_path / "path.rise_1.sp"
    path.write_text(WRITTEN)
    written = read_written(path)
    assert written.stop == 2e-5 and len(written.source) == 4 and len(written.stages) == 2
    assert [name for name, _ in written.subckts] == ["stage1", "stage2"]


@pytest.mark.parametrize("cut", [".tran 1e-13 2e-05\n", WRITTEN[WRITTEN.index(".subckt"):]],
                         ids=["no_tran", "no_subckt"])
def test_written_deck_without_tran_or_subckt_fails(tmp_path, cut):
    path = tmp_path / "path.rise_1.sp"
    path.write_text(WRITTEN.replace(cut, ""))
    with pytest.raises(PathError, match="misses its .tran, input source, stages or subcircuits") as error:
        read_written(path)
    assert str(path) in str(error.value)


# TIMED MEASUREMENT

THRESHOLDS = Thresholds(input_rise=0.5, input_fall=0.45, output_rise=0.55, output_fall=0.4, lower_rise=0.1,
                        lower_fall=0.2, upper_rise=0.9, upper_fall=0.8, derate=0.5)

# a rises over 1 to 3 us, u1/Y falls over 4 to 8 us and y over 5 to 9 us
WAVES = {"a": [(0.0, 0.0), (1e-6, 0.0), (3e-6, VDD), (1e-5, VDD)],
         "u1/Y": [(0.0, VDD), (4e-6, VDD), (8e-6, 0.0), (1e-5, 0.0)],
         "y": [(0.0, VDD), (5e-6, VDD), (9e-6, 0.0), (1e-5, 0.0)]}


def path_report(gate_edge="fall"):
    return Report("rise", [Point("a", "rise", 0.0, 0.0, 2e-6, 1e-15, None),
                           Point("u1/Y", gate_edge, 4e-6, 4e-6, 1e-6, 2e-15, "sky130_fd_sc_hd__inv_1"),
                           Point("y", "fall", 5e-6, 1e-6, 1e-6, None, None)])


def timed_output(tmp_path, report):
    lines = ["* timed measurement"]
    for index, (pin, points) in enumerate(WAVES.items()):
        lines += [f"v{index} {node(pin)} 0 {pwl(points)}", f"r{index} {node(pin)} 0 1k"]
    return run_deck(tmp_path, "\n".join(lines + [timed.control(report, VDD, THRESHOLDS, 1e-8, 1e-5), ""]))


@pytest.mark.slow
def test_stage_delays_and_slews_by_hand(tmp_path):
    report = path_report()
    row = timed.measure(report, timed_output(tmp_path, report), THRESHOLDS)

    # a at 50% of its rise: 2 us
    # u1/Y at 40% (6.4 us), 20% (7.2 us) and 80% (4.8 us) of its fall
    # y at 40% (7.4 us), 20% (8.2 us) and 80% (5.8 us) of its fall
    assert [stage.pin for stage in row.stages] == ["u1/Y", "y"]
    assert [stage.spice_delay for stage in row.stages] == pytest.approx([4.4e-6, 1.0e-6], rel=1e-4)
    assert [stage.spice_slew for stage in row.stages] == pytest.approx([1.2e-6, 1.2e-6], rel=1e-4)
    assert row.spice == pytest.approx(5.4e-6, rel=1e-4)
    assert row.sta == 5e-6


@pytest.mark.slow
def test_wrong_report_edge_fails_the_crossings(tmp_path):
    report = path_report(gate_edge="rise")
    with pytest.raises(PathError, match=r"\[1\]"):
        timed.crossings(timed_output(tmp_path, report), len(report.points))


# NOISE TABLE OF A RECEIVER

def test_when_expression_follows_the_side_levels():
    assert coupled._holds("B&!C", {"B": True, "C": False})
    assert not coupled._holds("!B|C", {"B": True, "C": False})


@pytest.mark.parametrize("level, when", [(True, "B"), (False, "!B")])
def test_table_of_picks_the_state_that_holds(level, when):
    tables = [noise_table(when="!B"), noise_table(when="B")]
    assert coupled.table_of(tables, receiver(sides={"B": level})).when == when


@pytest.mark.parametrize("whens, count", [(("B", "!A"), 2), (("!B", "B&A"), 0)])
def test_table_of_needs_exactly_one_state(whens, count):
    tables = [noise_table(when=when) for when in whens]
    with pytest.raises(PathError, match=f"{count} side states hold"):
        coupled.table_of(tables, receiver(sides={"A": False, "B": True}))


def test_table_of_without_the_table_kind_fails():
    tables = [noise_table(name="noise_immunity_high", when="B")]
    with pytest.raises(PathError, match="no noise_immunity_low for sky130_fd_sc_hd__nand2_1 B to Y"):
        coupled.table_of(tables, receiver(quiet_high=False, sides={"B": True}))


# CASES FILE

CASES_TEXT = """[glitch]
kit = "sky130hd"
corner = "tt_025C_0v40"
design = "chain"

[[glitch.case]]
name = "nand2_1 B"
stage = 3
ramp = 1e-4
coupling = [1e-15, 1e-12]
gated = true
"""


def test_cases_file_reads_its_case(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text(CASES_TEXT)
    entry, cases = flow.read_cases(path)
    assert entry["design"] == "chain"
    assert cases == [coupled.Case("nand2_1 B", 3, 1e-4, (1e-15, 1e-12), True)]


@pytest.mark.parametrize("text, message", [
    (CASES_TEXT.replace("coupling = [1e-15, 1e-12]\n", ""), "glitch case nand2_1 B: 'coupling'"),
    (CASES_TEXT.replace("[1e-15, 1e-12]", "[1e-12, 1e-12]"), "is not a positive bracket"),
    (CASES_TEXT.replace("[1e-15, 1e-12]", "[1e-12, 1e-15]"), "is not a positive bracket"),
], ids=["no_coupling", "equal_ends", "reversed"])
def test_cases_file_refuses_a_bad_case(tmp_path, text, message):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(PathError, match=re.escape(message)) as error:
        flow.read_cases(path)
    assert str(path) in str(error.value)


def test_missing_cases_file_fails(tmp_path):
    with pytest.raises(PathError, match="missing.toml"):
        flow.read_cases(tmp_path / "missing.toml")
