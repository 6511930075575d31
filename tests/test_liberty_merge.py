from pathlib import Path

import pytest

from ovmargin.liberty import LibertyError, Value, merge, parse, read, subset, write_cell_file

SMALL = Path(__file__).parent / "cases" / "liberty" / "small.lib"


@pytest.fixture
def lib():
    return read(SMALL)


@pytest.fixture
def parts(lib):
    # one library per cell, as a characterisation run writes them
    return parse(write_cell_file(lib, "inv")), parse(write_cell_file(lib, "nand2"))


def test_merged_cells_equal_inputs_in_given_order(lib, parts):
    first, second = parts
    merged = merge([first, second])
    assert [cell.name for cell in merged.cells()] == ["inv", "nand2"]
    assert merged.cell("inv") == first.cell("inv") and merged.cell("nand2") == second.cell("nand2")
    assert merged == lib
    assert [cell.name for cell in merge([first, second], ["nand2", "inv"]).cells()] == ["nand2", "inv"]
    with pytest.raises(LibertyError, match="leaves out cells: inv"):
        merge([first, second], ["nand2"])


def test_two_cells_with_one_name_are_refused(parts):
    first, _ = parts
    with pytest.raises(LibertyError, match="cell inv is in input 1 .* and in input 2"):
        merge([first, first.copy()])


def test_different_threshold_is_refused(parts):
    first, second = parts
    second.set_attr("slew_lower_threshold_pct_rise", "30")
    with pytest.raises(LibertyError, match="input 2 .*slew_lower_threshold_pct_rise 30.0 differs"):
        merge([first, second])


def test_different_unit_is_refused(parts):
    first, second = parts
    second.complexes("capacitive_load_unit")[0].values[1] = Value("ff")
    with pytest.raises(LibertyError, match="capacitive_load_unit"):
        merge([first, second])


def test_different_derate_is_refused(parts):
    first, second = parts
    second.set_attr("slew_derate_from_library", "0.5")
    with pytest.raises(LibertyError, match="slew_derate_from_library differently"):
        merge([first, second])
    second.delete("slew_derate_from_library")
    with pytest.raises(LibertyError, match="slew_derate_from_library"):
        merge([first, second])


def test_inherited_default_differing_is_refused(parts):
    first, second = parts
    second.set_attr("default_max_transition", "1.5")
    with pytest.raises(LibertyError, match="sets default_max_transition, which input 1 .* lacks"):
        merge([first, second])


def test_same_named_template_that_differs_is_refused(parts):
    first, second = parts
    template = second.group("lu_table_template", "delay_2x2")
    template.set_attr("variable_1", "total_output_net_capacitance")
    template.children[1].value = Value("input_net_transition")
    with pytest.raises(LibertyError, match=r"defines lu_table_template \(delay_2x2\) differently"):
        merge([first, second])


def test_same_template_spelt_otherwise_is_accepted(parts):
    first, second = parts
    second.group("lu_table_template", "delay_2x2").complexes("index_1")[0].values[0] = Value("0.010, 0.10", True)
    assert [cell.name for cell in merge([first, second]).cells()] == ["inv", "nand2"]


def test_template_only_in_second_input_is_carried_over(lib, parts):
    first = subset(lib, ["inv"])
    second = parts[1]
    second.group("lu_table_template", "unused_3").names[0] = Value("only_b")
    assert not first.groups("lu_table_template")[1:] and first.group("power_lut_template", "power_2")
    merged = merge([first, second])
    assert merged.group("lu_table_template", "only_b") == second.group("lu_table_template", "only_b")
    assert len(merged.groups("operating_conditions")) == 1 and len(merged.complexes("voltage_map")) == 2


def test_subset_keeps_used_templates(lib):
    part = subset(lib, ["nand2"])
    assert [cell.name for cell in part.cells()] == ["nand2"] and part.cell("nand2") == lib.cell("nand2")
    assert [template.name for template in part.groups("lu_table_template")] == ["delay_2x2"]
    assert not part.groups("power_lut_template")
    assert part.group("operating_conditions", "tt") == lib.group("operating_conditions", "tt")
    with pytest.raises(LibertyError):
        subset(lib, ["nokit"])
