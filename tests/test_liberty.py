"""Liberty reader, writer, tree edits, tokenizer and header facts on small inputs."""
import gzip
from pathlib import Path

import pytest

from ovmargin.liberty import (Attr, Complex, Group, LibertyError, Value, edit_delete, edit_set,
                              facts, header_only, parse, read, tokenize, write, write_cell_file)
from ovmargin.liberty.tokens import first_difference

CASES = Path(__file__).parent / "cases" / "liberty"
SMALL = CASES / "small.lib"


@pytest.fixture
def lib():
    return read(SMALL)


def test_round_trip_keeps_tree_and_tokens(lib):
    src = SMALL.read_text()
    out = write(lib)
    assert parse(out) == lib
    assert first_difference(src, out, semicolons=False) is None


def test_garbled_file_names_line_column_and_expected():
    with pytest.raises(LibertyError, match=r"garbled\.lib:6:23: unexpected 'input', expected '\(', ':'"):
        read(CASES / "garbled.lib")
    with pytest.raises(LibertyError, match=r"<string>:1:\d+: unexpected end of file"):
        parse("library (x) { a : 1 ;")


def test_gzip_input(tmp_path, lib):
    p = tmp_path / "small.lib.gz"
    p.write_bytes(gzip.compress(SMALL.read_bytes()))
    assert read(p) == lib


def test_comments_define_and_repeated_statements_survive(lib):
    out = write(lib)
    for text in ("/* A small library for the Liberty reader tests. */", "/* units */",
                 "// end of the small library", "define(my_attr, cell, string);",
                 "define_group(my_group, cell);"):
        assert text in out
    inv = lib.cell("inv")
    assert [g.attr("when").text for g in inv.groups("leakage_power")] == ["A", "!A"]
    assert len(lib.group("wire_load", "tiny").complexes("fanout_length")) == 2
    assert inv.attr("my_attr") == Value("x", True)  # statement without its semicolon


def test_line_continuations_are_kept(lib):
    timing = lib.find("cell[inv]/pin[Y]/timing")[0]
    rise = timing.group("cell_rise", "delay_2x2").complexes("values")[0]
    fall = timing.group("cell_fall", "delay_2x2").complexes("values")[0]
    assert [v.br for v in rise.values] == [True, False] and not rise.br
    assert [v.br for v in fall.values] == [True, True] and fall.br
    out = write(lib)
    assert 'values("0.02, 0.03", \\\n' in out
    assert 'values( \\\n' in out


def test_values_are_source_text_and_numbers_on_demand(lib):
    v = lib.attr("slew_derate_from_library")
    assert v == Value("1.0") and v.number() == 1.0 and str(v.decimal()) == "1.0"
    idx = lib.group("lu_table_template", "delay_2x2").complexes("index_1")[0].values[0]
    assert idx.quoted and idx.text == "0.01, 0.1" and idx.floats() == [0.01, 0.1]
    with pytest.raises(LibertyError):
        Value("table_lookup").number()


def test_tokens_catch_a_lost_statement(lib):
    src = SMALL.read_text()
    inv = lib.cell("inv")
    inv.children.remove(inv.groups("leakage_power")[1])  # a deliberately lossy parse
    out = write(lib)
    assert parse(out) == lib  # the tree round trip cannot see the loss
    assert "leakage_power" in first_difference(src, out, semicolons=False)


def test_tokenizer():
    text = 'a : "x,\\\ny" ; /* c */ values ("1", \\\n 2) ;'
    assert [(k, t) for k, t, _ in tokenize(text)] == [
        ("word", "a"), ("punct", ":"), ("string", '"x,y"'), ("punct", ";"), ("comment", "/* c */"),
        ("word", "values"), ("punct", "("), ("string", '"1"'), ("punct", ","), ("word", "2"),
        ("punct", ")"), ("punct", ";")]


def test_tree_queries_and_edits(lib):
    assert [c.name for c in lib.cells()] == ["inv", "nand2"]
    with pytest.raises(LibertyError, match="no cell \\(nokit\\)"):
        lib.cell("nokit")
    nand = lib.cell("nand2")
    nand.set_attr("area", "6.0")
    nand.set_attr("dont_use", "true")
    assert nand.attr("area").text == "6.0" and nand.children[-1] == Attr("dont_use", Value("true"))
    assert nand.delete("area") == 1 and nand.attr("area") is None
    copy = lib.copy()
    assert copy == lib and copy.cell("inv") is not lib.cell("inv")


def test_edit_by_path(lib):
    assert edit_set(lib, "cell[inv]/area", "4.0") == 1
    assert lib.cell("inv").attr("area").text == "4.0"
    path = "cell[nand2]/pin[Y]/timing[related_pin=A,when=!B]"
    assert edit_set(lib, path + "/timing_type", "combinational") == 1
    t1, t2 = lib.find("cell[nand2]/pin[Y]/timing")
    assert t1.attr("timing_type") is None and t2.attr("timing_type").text == "combinational"
    assert edit_delete(lib, path + "/cell_rise") == 1
    assert t1.groups("cell_rise") and not t2.groups("cell_rise")
    with pytest.raises(LibertyError):
        edit_delete(lib, "cell[nokit]/area")
    with pytest.raises(LibertyError):
        edit_set(lib, "cell[nokit]/area", "1")


def test_cell_file_and_header(lib):
    head = header_only(lib)
    assert not head.cells() and len(head.children) == len(lib.children) - 2
    one = parse(write_cell_file(lib, "nand2"))
    assert one.children[:-1] == head.children and one.cells() == [lib.cell("nand2")]


def test_header_facts(lib):
    h = facts(lib, "small.lib")
    assert h.time_unit.scale == 1e-9 and h.time_unit.text == "1ns"
    assert h.capacitive_load_unit.scale == 1e-12 and h.leakage_power_unit.scale == 1e-9
    assert h.current_unit.scale == 1e-3 and h.pulling_resistance_unit.scale == 1e3
    assert h.slew_lower_threshold_pct_rise == 20 and h.slew_upper_threshold_pct_fall == 80
    assert h.slew_derate_from_library == 1.0 and h.nom_voltage == 1.8
    assert h.default_operating_conditions == "tt" and h.voltage_map == {"VPWR": 1.8, "VGND": 0.0}
    lib.complexes("capacitive_load_unit")[0].values[1] = Value("ff")
    assert facts(lib, "small.lib").capacitive_load_unit.scale == 1e-15


@pytest.mark.parametrize("name", ["slew_lower_threshold_pct_rise", "slew_derate_from_library",
                                  "time_unit", "capacitive_load_unit"])
def test_header_missing_fact_is_an_error(lib, name):
    lib.delete(name)
    with pytest.raises(LibertyError, match=f"small.lib: library has no {name}"):
        facts(lib, "small.lib")
