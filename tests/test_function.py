import dataclasses
import itertools
import re

import numpy as np
import pytest

from ovmargin.timing.function import (
    Arc, arcs, parse_function, pin_sense, sense, side_states, slowest, slowest_key, when_string)

A2BB2O = "(B1&B2) | (!A1_N&!A2_N)"
A2BB2O_INPUTS = ["A1_N", "A2_N", "B1", "B2"]


def truth_table(expr, inputs):
    return [expr.evaluate(dict(zip(inputs, bits)))
            for bits in itertools.product((False, True), repeat=len(inputs))]


def reference_table(rule, inputs):
    return [bool(rule(*bits)) for bits in itertools.product((False, True), repeat=len(inputs))]


# kit functions against hand-written logic
@pytest.mark.parametrize("text, inputs, rule", [
    ("(!A)", ["A"], lambda a: not a),
    ("(!A) | (!B)", ["A", "B"], lambda a, b: not (a and b)),
    ("((A1*A2)+B1)", ["A1", "A2", "B1"], lambda a1, a2, b1: (a1 and a2) or b1),
    ("!((A1*A2)+(B1*B2)+C1)", ["A1", "A2", "B1", "B2", "C1"],
     lambda a1, a2, b1, b2, c1: not ((a1 and a2) or (b1 and b2) or c1)),
    ("(A * B)", ["A", "B"], lambda a, b: a and b),
    ("(!A1_N&B1) | (!A2_N&B1) | (!A1_N&B2) | (!A2_N&B2)", A2BB2O_INPUTS,
     lambda a1, a2, b1, b2: (not a1 or not a2) and (b1 or b2)),
    ("(A&B) | (A&CIN) | (B&CIN)", ["A", "B", "CIN"], lambda a, b, c: a + b + c >= 2),
    ("(!A0&!S) | (!A1&S)", ["A0", "A1", "S"], lambda a0, a1, s: not (a1 if s else a0)),
    (A2BB2O, A2BB2O_INPUTS, lambda a1, a2, b1, b2: (b1 and b2) or (not a1 and not a2)),
])
def test_kit_functions(text, inputs, rule):
    assert truth_table(parse_function(text), inputs) == reference_table(rule, inputs)


@pytest.mark.parametrize("text, inputs, rule", [
    ("A'", ["A"], lambda a: not a),
    ("(A&B)'", ["A", "B"], lambda a, b: not (a and b)),
    ("A B", ["A", "B"], lambda a, b: a and b),
    ("A B + C", ["A", "B", "C"], lambda a, b, c: (a and b) or c),
    ("(A)(B)", ["A", "B"], lambda a, b: a and b),
    ("A !B", ["A", "B"], lambda a, b: a and not b),
    ("A | B & C", ["A", "B", "C"], lambda a, b, c: a or (b and c)),
    ("A ^ B & C", ["A", "B", "C"], lambda a, b, c: a != (b and c)),
    ("A | B ^ C", ["A", "B", "C"], lambda a, b, c: a or (b != c)),
    ("A ^ B | C", ["A", "B", "C"], lambda a, b, c: (a != b) or c),
    ("!A & B", ["A", "B"], lambda a, b: (not a) and b),
    ("!A'", ["A"], lambda a: a),
    ("A * B'", ["A", "B"], lambda a, b: a and not b),
    ("A & 1", ["A"], lambda a: a),
    ("A | 1", ["A"], lambda a: True),
    ("A & 0", ["A"], lambda a: False),
])
def test_operators_and_precedence(text, inputs, rule):
    assert truth_table(parse_function(text), inputs) == reference_table(rule, inputs)


def test_variables_in_order_of_first_appearance():
    expr = parse_function("(!A1_N&B1) | (!A2_N&B1) | (!A1_N&B2) | (!A2_N&B2)")
    assert expr.variables() == ["A1_N", "B1", "A2_N", "B2"]
    assert parse_function("(A & 1) | 0").variables() == ["A"]


def test_evaluate_needs_every_pin():
    with pytest.raises(ValueError, match="B"):
        parse_function("A | B").evaluate({"A": True})


@pytest.mark.parametrize("text, position", [
    ("", 0),
    ("   ", 3),
    ("(A&B", 4),
    ("A&B)", 3),
    ("A&", 2),
    ("&A", 0),
    ("A||B", 2),
    ("A & & B", 4),
    ("()", 1),
    ("A $ B", 2),
    ("A & 2", 4),
    ("!", 1),
    ("A ^", 3),
    ("'A", 0),
])
def test_garbled_functions_fail(text, position):
    with pytest.raises(ValueError, match=re.escape(repr(text)) + rf".*position {position}\b"):
        parse_function(text)


def test_function_text_must_be_a_string():
    with pytest.raises(ValueError):
        parse_function(None)


# sky130_fd_sc_hd__a2bb2o_1
def test_a2bb2o_side_states():
    expr = parse_function(A2BB2O)
    for pin in A2BB2O_INPUTS:
        assert len(side_states(expr, pin, A2BB2O_INPUTS)) == 3

    states = side_states(expr, "B1", A2BB2O_INPUTS)
    assert states == [
        {"A1_N": False, "A2_N": True, "B2": True},
        {"A1_N": True, "A2_N": False, "B2": True},
        {"A1_N": True, "A2_N": True, "B2": True},
    ]
    assert [when_string(state, A2BB2O_INPUTS) for state in states] == [
        "!A1_N&A2_N&B2", "A1_N&!A2_N&B2", "A1_N&A2_N&B2"]

    states = side_states(expr, "A1_N", A2BB2O_INPUTS)
    assert [when_string(state, A2BB2O_INPUTS) for state in states] == [
        "!A2_N&!B1&!B2", "!A2_N&!B1&B2", "!A2_N&B1&!B2"]


def test_a2bb2o_senses():
    expr = parse_function(A2BB2O)
    assert pin_sense(expr, "B1", A2BB2O_INPUTS) == "positive_unate"
    assert pin_sense(expr, "B2", A2BB2O_INPUTS) == "positive_unate"
    assert pin_sense(expr, "A1_N", A2BB2O_INPUTS) == "negative_unate"
    assert pin_sense(expr, "A2_N", A2BB2O_INPUTS) == "negative_unate"

    found = arcs(expr, A2BB2O_INPUTS, "X")
    assert len(found) == 12
    assert [arc.pin for arc in found] == [pin for pin in A2BB2O_INPUTS for _ in range(3)]
    assert {arc.sense for arc in found if arc.pin.startswith("B")} == {"positive_unate"}
    assert {arc.sense for arc in found if arc.pin.startswith("A")} == {"negative_unate"}
    assert found[6] == Arc("B1", "X", (("A1_N", False), ("A2_N", True), ("B2", True)),
                           "!A1_N&A2_N&B2", "positive_unate")


def test_nand2():
    expr = parse_function("(!A) | (!B)")
    assert side_states(expr, "A", ["A", "B"]) == [{"B": True}]
    assert side_states(expr, "B", ["A", "B"]) == [{"A": True}]
    assert sense(expr, "A", {"B": True}) == "negative_unate"
    assert pin_sense(expr, "B", ["A", "B"]) == "negative_unate"
    assert arcs(expr, ["A", "B"], "Y") == [
        Arc("A", "Y", (("B", True),), "B", "negative_unate"),
        Arc("B", "Y", (("A", True),), "A", "negative_unate"),
    ]


def test_inv():
    expr = parse_function("(!A)")
    assert side_states(expr, "A", ["A"]) == [{}]
    assert when_string({}, ["A"]) == ""
    assert pin_sense(expr, "A", ["A"]) == "negative_unate"
    assert arcs(expr, ["A"], "Y") == [Arc("A", "Y", (), "", "negative_unate")]


def test_xor_is_non_unate():
    expr = parse_function("(A^B)")
    states = side_states(expr, "A", ["A", "B"])
    assert states == [{"B": False}, {"B": True}]
    assert [sense(expr, "A", state) for state in states] == ["positive_unate", "negative_unate"]
    assert len(side_states(expr, "B", ["A", "B"])) == 2
    assert pin_sense(expr, "A", ["A", "B"]) == "non_unate"
    assert pin_sense(expr, "B", ["A", "B"]) == "non_unate"


def test_mux_select_is_non_unate():
    expr = parse_function("(!A0&!S) | (!A1&S)")
    inputs = ["A0", "A1", "S"]
    assert [when_string(state, inputs) for state in side_states(expr, "S", inputs)] == [
        "!A0&A1", "A0&!A1"]
    assert pin_sense(expr, "S", inputs) == "non_unate"
    assert pin_sense(expr, "A0", inputs) == "negative_unate"


def test_arc_is_frozen():
    arc = arcs(parse_function("(!A)"), ["A"], "Y")[0]
    with pytest.raises(dataclasses.FrozenInstanceError):
        arc.sense = "positive_unate"


def test_bad_pins_fail():
    expr = parse_function("(!A) | (!B)")
    with pytest.raises(ValueError, match="C"):
        side_states(expr, "C", ["A", "B"])
    with pytest.raises(ValueError, match="B"):
        side_states(expr, "A", ["A"])
    with pytest.raises(ValueError, match="repeated"):
        side_states(expr, "A", ["A", "B", "A"])
    with pytest.raises(ValueError, match="does not switch"):
        sense(expr, "A", {"B": False})
    with pytest.raises(ValueError, match="B"):
        sense(expr, "A", {})
    with pytest.raises(ValueError):
        sense(expr, "A", {"A": True, "B": True})
    with pytest.raises(ValueError, match="nokit_pin"):
        when_string({"nokit_pin": True}, ["A", "B"])
    with pytest.raises(ValueError, match="never switches"):
        pin_sense(parse_function("A | 1"), "A", ["A"])


# slowest state for the default timing group
def test_slowest_key_takes_the_larger_value_in_either_order():
    assert slowest_key({"A1_N&A2_N&B2": 0.12, "!A1_N&A2_N&B2": 0.31}) == "!A1_N&A2_N&B2"
    assert slowest_key({"!A1_N&A2_N&B2": 0.31, "A1_N&A2_N&B2": 0.12}) == "!A1_N&A2_N&B2"


def test_slowest_key_tie_goes_to_the_first_key():
    assert slowest_key({"first": 0.2, "second": 0.2, "third": 0.1}) == "first"
    assert slowest_key({"second": 0.2, "first": 0.2}) == "second"


def test_slowest_key_fails_on_empty_or_nan():
    with pytest.raises(ValueError):
        slowest_key({})
    with pytest.raises(ValueError, match="b"):
        slowest_key({"a": 0.1, "b": float("nan")})


def test_slowest_is_elementwise():
    fast_corner = np.array([[1.0, 5.0, 2.0], [3.0, 2.0, 7.0]])
    slow_corner = np.array([[4.0, 1.0, 2.5], [3.0, 6.0, 0.5]])
    expected = np.array([[4.0, 5.0, 2.5], [3.0, 6.0, 7.0]])
    np.testing.assert_array_equal(slowest({"x": fast_corner, "y": slow_corner}), expected)
    np.testing.assert_array_equal(slowest({"y": slow_corner, "x": fast_corner}), expected)
    np.testing.assert_array_equal(slowest({"x": fast_corner}), fast_corner)


def test_slowest_fails_on_bad_tables():
    with pytest.raises(ValueError, match="shape"):
        slowest({"a": np.zeros((2, 3)), "b": np.zeros((3, 2))})
    with pytest.raises(ValueError, match="NaN"):
        slowest({"a": np.zeros((2, 2)), "b": np.array([[0.0, np.nan], [1.0, 1.0]])})
    with pytest.raises(ValueError):
        slowest({})
