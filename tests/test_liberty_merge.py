"""Merge of per-cell libraries and subset of a library."""
from pathlib import Path

import pytest

from ovmargin.liberty import LibertyError, Value, merge, parse, read, subset, write_cell_file

SMALL = Path(__file__).parent / "cases" / "liberty" / "small.lib"


@pytest.fixture
def lib():
    return read(SMALL)


@pytest.fixture
def parts(lib):
    """One library file per cell, as a characterisation run writes them."""
    return parse(write_cell_file(lib, "inv")), parse(write_cell_file(lib, "nand2"))


def test_merged_cells_equal_inputs_in_given_order(lib, parts):
    a, b = parts
    m = merge([a, b])
    assert [c.name for c in m.cells()] == ["inv", "nand2"]
    assert m.cell("inv") == a.cell("inv") and m.cell("nand2") == b.cell("nand2")
    assert m == lib
    assert [c.name for c in merge([a, b], ["nand2", "inv"]).cells()] == ["nand2", "inv"]
    with pytest.raises(LibertyError, match="leaves out cells: inv"):
        merge([a, b], ["nand2"])


def test_two_cells_with_one_name_are_refused(parts):
    a, _ = parts
    with pytest.raises(LibertyError, match="cell inv is in input 1 .* and in input 2"):
        merge([a, a.copy()])


def test_different_threshold_is_refused(parts):
    a, b = parts
    b.set_attr("slew_lower_threshold_pct_rise", "30")
    with pytest.raises(LibertyError, match="input 2 .*slew_lower_threshold_pct_rise 30.0 differs"):
        merge([a, b])


def test_different_unit_is_refused(parts):
    a, b = parts
    b.complexes("capacitive_load_unit")[0].values[1] = Value("ff")
    with pytest.raises(LibertyError, match="capacitive_load_unit"):
        merge([a, b])


def test_different_derate_is_refused(parts):
    a, b = parts
    b.set_attr("slew_derate_from_library", "0.5")
    with pytest.raises(LibertyError, match="slew_derate_from_library differently"):
        merge([a, b])
    b.delete("slew_derate_from_library")
    with pytest.raises(LibertyError, match="slew_derate_from_library"):
        merge([a, b])


def test_inherited_default_differing_is_refused(parts):
    a, b = parts
    b.set_attr("default_max_transition", "1.5")
    with pytest.raises(LibertyError, match="sets default_max_transition, which input 1 .* lacks"):
        merge([a, b])


def test_same_named_template_that_differs_is_refused(parts):
    a, b = parts
    t = b.group("lu_table_template", "delay_2x2")
    t.set_attr("variable_1", "total_output_net_capacitance")
    t.children[1].value = Value("input_net_transition")
    with pytest.raises(LibertyError, match=r"defines lu_table_template \(delay_2x2\) differently"):
        merge([a, b])


def test_same_template_spelt_otherwise_is_accepted(parts):
    a, b = parts
    b.group("lu_table_template", "delay_2x2").complexes("index_1")[0].values[0] = Value("0.010, 0.10", True)
    assert [c.name for c in merge([a, b]).cells()] == ["inv", "nand2"]


def test_template_only_in_second_input_is_carried_over(lib, parts):
    a = subset(lib, ["inv"])
    b = parts[1]
    b.group("lu_table_template", "unused_3").names[0] = Value("only_b")
    assert not a.groups("lu_table_template")[1:] and a.group("power_lut_template", "power_2")
    m = merge([a, b])
    assert m.group("lu_table_template", "only_b") == b.group("lu_table_template", "only_b")
    assert len(m.groups("operating_conditions")) == 1 and len(m.complexes("voltage_map")) == 2


def test_subset_keeps_used_templates(lib):
    s = subset(lib, ["nand2"])
    assert [c.name for c in s.cells()] == ["nand2"] and s.cell("nand2") == lib.cell("nand2")
    assert [t.name for t in s.groups("lu_table_template")] == ["delay_2x2"]
    assert not s.groups("power_lut_template")
    assert s.group("operating_conditions", "tt") == lib.group("operating_conditions", "tt")
    with pytest.raises(LibertyError):
        subset(lib, ["nokit"])
