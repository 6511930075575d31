import dataclasses
import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ovmargin import kits, liberty
from ovmargin.timing.characterise import TABLES, ArcTables, CellTables, cell_arcs
from ovmargin.timing.flow import FlowError, cell_header, extract, generator_line
from ovmargin.timing.view import cell_library, corner_header

CASES = Path(__file__).parent / "cases" / "timing"
ROOT = Path(__file__).parent.parent
CORNER = kits.parse_corner("tt_025C_0v40")
GENERATOR = "test header"


def comments(library):
    """Every comment of a library's tree, outside its top group too."""
    found = [comment.text for comment in library.before + library.after]

    def walk(group):
        for child in group.children:
            if type(child) is liberty.Comment:
                found.append(child.text)
            elif type(child) is liberty.Group:
                walk(child)
    walk(library)
    return found


def levels_header(corner=CORNER, edit=None):
    kit_library = liberty.read(CASES / "header_levels.lib")
    if edit:
        edit(kit_library)
    header = corner_header(kit_library, "nokit_ovmargin", corner, 1000.0, GENERATOR)
    return liberty.parse(liberty.write(header))


def level(header, group, name):
    return header.groups(group)[0].attr(name)


# COMMENTS

def test_header_keeps_only_the_generator_comment():
    header = levels_header()

    assert comments(header) == [f"/* {GENERATOR} */"]
    assert header.attr("comment") is None
    assert header.group("wire_load", "small").attr("slope").number() == 1


def test_header_drops_the_kit_files_date_and_revision():
    kit_library = liberty.read(CASES / "header_levels.lib")
    assert kit_library.attr("date") is not None and kit_library.attr("revision") is not None

    header = levels_header()
    assert header.attr("date") is None
    assert header.attr("revision") is None


# LEVELS

@pytest.mark.parametrize("group, name, expected", [
    ("input_voltage", "vih", 0.4),  # at nominal
    ("input_voltage", "vil", 0.0),  # zero
    ("output_voltage", "vol", 0.2),  # between the rails, 0.35 of 0.7 V
    ("input_voltage", "vimax", 0.41),  # 10 mV past the nominal supply
    ("input_voltage", "vimin", -0.01),  # 10 mV below ground
])
def test_numeric_level_follows_the_corner(group, name, expected):
    assert level(levels_header(), group, name).number() == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("name, text", [("voh", "0.7 * VDD"), ("vomin", "VSS"), ("vomax", "VDD + 0.01")])
def test_expression_level_stays(name, text):
    assert level(levels_header(), "output_voltage", name).text == text


def test_nominal_corner_keeps_the_levels():
    header = levels_header(kits.parse_corner("tt_025C_0v70"))
    assert [level(header, "input_voltage", name).number() for name in ("vil", "vih", "vimin", "vimax")] == \
        pytest.approx([0, 0.7, -0.01, 0.71])
    assert level(header, "output_voltage", "vol").number() == pytest.approx(0.35)


@pytest.mark.parametrize("text", ["0.7V", "VDX * 0.5", "0.5 +", "0.5 ** VDD", "0.2 + 0.3", "nan", "VDD.real", ""])
def test_garbled_level_fails_with_its_path(text):
    def garble(library):
        library.groups("input_voltage")[0].set_attr("vih", text, quoted=True)

    with pytest.raises(liberty.LibertyError, match=r"input_voltage\[levels_input\]/vih"):
        levels_header(edit=garble)


def test_level_without_a_nominal_supply_fails():
    with pytest.raises(liberty.LibertyError, match=r"input_voltage\[levels_input\]/vil: .* no positive nom_voltage"):
        levels_header(edit=lambda library: library.delete("nom_voltage"))


# OWN DEFAULTS OF EACH KIT FILE

def two_file_kit(order):
    files = {"first": CASES / "header_first.lib", "second": CASES / "header_second.lib"}
    return SimpleNamespace(name="nokit", liberty=[str(files[name]) for name in order],
                           cells=("nokit_nand2", "nokit_inv"))


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_each_cell_header_takes_its_own_files_default(tmp_path, order):
    kit = two_file_kit(order)
    extract(kit, tmp_path / "kit.lib")
    kit_library = liberty.read(tmp_path / "kit.lib")

    slews = {name: cell_header(kit, CORNER, kit_library, kit_library.cell(name), 4.0)
             .attr("default_max_transition").number() for name in kit.cells}
    assert slews == {"nokit_nand2": 16000, "nokit_inv": 1280}

    # a Liberty reader of the kit file sees each output's own limit
    for name, limit in (("nokit_nand2", 4000), ("nokit_inv", 320)):
        written = kit_library.cell(name).group("pin", "Y").attr("max_transition")
        assert (written or kit_library.attr("default_max_transition")).number() == limit


def test_cell_header_leaves_out_the_kit_files_declarations(tmp_path):
    kit = two_file_kit(("first", "second"))
    extract(kit, tmp_path / "kit.lib")
    kit_library = liberty.read(tmp_path / "kit.lib")
    assert kit_library.complexes("define")

    header = cell_header(kit, CORNER, kit_library, kit_library.cell("nokit_nand2"), 4.0)
    assert not header.complexes("define")
    assert header.attr("default_fanout_load").number() == 1


def second_without_output_cap(tmp_path, pin_sets_it):
    second = liberty.read(CASES / "header_second.lib")
    second.delete("default_output_pin_cap")
    if pin_sets_it:
        second.cell("nokit_nand2").group("pin", "Y").set_attr("capacitance", "0.1")
    (tmp_path / "second.lib").write_text(liberty.write(second))
    return SimpleNamespace(name="nokit", liberty=[str(CASES / "header_first.lib"), str(tmp_path / "second.lib")],
                           cells=("nokit_nand2", "nokit_inv"))


def test_later_file_without_a_default_of_the_first_fails(tmp_path):
    with pytest.raises(FlowError, match="nokit_second sets no default_output_pin_cap, which nokit_first sets"):
        extract(second_without_output_cap(tmp_path, pin_sets_it=True), tmp_path / "kit.lib")


def test_later_cell_that_would_inherit_the_first_files_default_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="nokit_second.* lacks default_output_pin_cap"):
        extract(second_without_output_cap(tmp_path, pin_sets_it=False), tmp_path / "kit.lib")


def test_cell_in_no_kit_file_fails(tmp_path):
    kit = SimpleNamespace(name="nokit", liberty=[str(CASES / "header_first.lib")], cells=("nokit_nand2",))
    with pytest.raises(FlowError, match="nokit_nand2 in none of"):
        extract(kit, tmp_path / "kit.lib")


# REHEADER

def reheader_module():
    spec = importlib.util.spec_from_file_location("reheader", ROOT / "tools" / "reheader.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def inverter_file(header, kit_library):
    arcs = cell_arcs("(!A)", ["A"], "Y")["A"]
    tables = {name: np.arange(6, dtype=float).reshape(2, 3) * 1e-12 + 1e-11 for name in TABLES}
    result = CellTables("nokit_inv", [ArcTables("A", "Y", [1e-11, 2e-11], [1e-15, 2e-15, 4e-15], arcs,
                                                {0: tables}, 5e-16, 6e-16)])
    return liberty.write(cell_library(header, kit_library.cell("nokit_inv"), result, 1e-12, 1e-15))


def test_reheader_gives_the_file_that_the_flow_writes(tmp_path):
    kit = two_file_kit(("second", "first"))
    extract(kit, tmp_path / "kit.lib")
    kit_library = liberty.read(tmp_path / "kit.lib")
    old_header = corner_header(kit_library, "nokit_ovmargin_tt_025C_0v40", CORNER, 4000 * 4.0, "old")
    path = tmp_path / "nokit_inv.lib"
    path.write_text(inverter_file(old_header, kit_library))

    reheader_module().reheader_cell(path, kit, CORNER, kit_library, 4.0)
    new_header = cell_header(kit, CORNER, kit_library, kit_library.cell("nokit_inv"), 4.0)
    assert path.read_text() == inverter_file(new_header, kit_library)


def test_reheader_with_another_ratio_fails(tmp_path):
    kit = two_file_kit(("first", "second"))
    extract(kit, tmp_path / "kit.lib")
    kit_library = liberty.read(tmp_path / "kit.lib")
    path = tmp_path / "nokit_inv.lib"
    path.write_text(inverter_file(corner_header(kit_library, "nokit", CORNER, 320 * 4.0, "old"), kit_library))

    with pytest.raises(FlowError, match="FO4 ratio 4.01 did not make it"):
        reheader_module().reheader_cell(path, kit, CORNER, kit_library, 4.01)
    assert "default_max_transition : 1280;" in path.read_text()


# SHIPPED KIT FILES

@pytest.mark.slow
@pytest.mark.parametrize("kit_name", ["sky130hd", "ihp-sg13g2", "asap7"])
def test_no_comment_of_a_shipped_kit_file_survives(tmp_path, kit_name):
    kit = kits.load(kit_name)
    extract(kit, tmp_path / "kit.lib")
    kit_library = liberty.read(tmp_path / "kit.lib")
    assert any(comments(liberty.read(kits.expand(path))) for path in kit.liberty)

    for name in kit.cells:
        header = liberty.parse(liberty.write(cell_header(kit, CORNER, kit_library, kit_library.cell(name), 2.0)))
        assert comments(header) == [f"/* {generator_line(kit, CORNER)} */"], name
        assert header.attr("comment") is None
        assert header.attr("date") is None and header.attr("revision") is None, name
        for group in header.groups("input_voltage") + header.groups("output_voltage"):
            highest = max(value.number() for value in group.attrs("vih") + group.attrs("vimax")
                          + group.attrs("voh") + group.attrs("vomax"))
            assert highest == pytest.approx(CORNER.vdd), (name, group.name)


@pytest.mark.slow
@pytest.mark.parametrize("reverse", [False, True])
def test_asap7_cells_take_their_own_files_default_max_transition(tmp_path, reverse):
    kit = kits.load("asap7")
    if reverse:
        kit = dataclasses.replace(kit, liberty=tuple(reversed(kit.liberty)))
    extract(kit, tmp_path / "kit.lib")
    kit_library = liberty.read(tmp_path / "kit.lib")
    ratio = 4.174

    def slew(name):
        return cell_header(kit, CORNER, kit_library, kit_library.cell(name), ratio).attr("default_max_transition")

    assert slew("NAND2xp33_ASAP7_75t_R").number() == pytest.approx(4000 * ratio)
    assert slew("NOR2xp33_ASAP7_75t_R").number() == pytest.approx(4000 * ratio)
    assert slew("INVx1_ASAP7_75t_R").number() == pytest.approx(320 * ratio)
    assert slew("BUFx2_ASAP7_75t_R").number() == pytest.approx(320 * ratio)


@pytest.mark.parametrize("text", [None, "{", '{"corner": "tt_025C_0v40"}'])
def test_reheader_without_a_readable_fo4_ratio_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "fo4.json").write_text(text)
    with pytest.raises(FlowError, match="no FO4 ratio"):
        reheader_module().fo4_ratio(tmp_path)


def test_reheader_reads_the_ratio_beside_the_view(tmp_path):
    (tmp_path / "fo4.json").write_text('{"ratio": 150230.9}')
    assert reheader_module().fo4_ratio(tmp_path) == 150230.9
