import dataclasses
import json
import re
from pathlib import Path
from string import Template

import numpy as np
import pytest
from scipy.optimize import brentq

from ovmargin import kits, liberty
from ovmargin.noise import transfer
from ovmargin.spice import deck as spice_deck
from ovmargin.spice.run import Runner, parse_points

CASES = Path(__file__).parent / "cases"
VDD = 0.4
STEP = VDD / transfer.STEPS


def kit_cell(name, path):
    return liberty.read(CASES / "timing" / path).cell(name)


def linear_inverter(gain, vdd=VDD, points=transfer.STEPS + 1):
    x = np.linspace(0, vdd, points)
    return x, np.clip(vdd / 2 - gain * (x - vdd / 2), 0, vdd)


def printed(vectors, count=None):
    """Deck output as ngspice prints it, for the parser."""
    lines = []
    for index, kinds in vectors.items():
        for kind, values in kinds.items():
            lines.append(f"{kind} {index} {len(values) if count is None else count} " + " ".join(map(str, values)))
    return "\n".join(lines) + "\n"


def sweep(index=0, sense="negative_unate"):
    return transfer.Sweep(index, "A", "Y", (("B", True),), "B", sense)


def whole_output():
    x, y = linear_inverter(4)
    return {"inverter": {"VIN": x, "VOUT": y}, 0: {"VIN": x, "VOUT": y, "END": y, "BEYOND": y}}


# SWEEPS OF A CELL

def test_nand2_sweeps_each_pin_with_the_other_high():
    inputs, outputs, sweeps, excluded = transfer.cell_sweeps(kit_cell("sky130_fd_sc_hd__nand2_1", "kit_nand2.lib"))
    assert (inputs, outputs, excluded) == (["A", "B"], ["Y"], [])
    assert [(item.pin, item.when, item.sense) for item in sweeps] == [
        ("A", "B", "negative_unate"), ("B", "A", "negative_unate")]


def test_three_state_data_pin_is_swept_enabled_and_the_enable_pin_gets_no_curve():
    inputs, outputs, sweeps, excluded = transfer.cell_sweeps(
        kit_cell("sky130_fd_sc_hd__ebufn_4", "tristate_kit_ebufn.lib"))
    assert [(item.pin, item.state, item.when, item.sense) for item in sweeps] == [
        ("A", (("TE_B", False),), "!TE_B", "positive_unate")]
    assert [entry["pin"] for entry in excluded] == ["TE_B"]
    assert "leakage level" in excluded[0]["reason"]


@pytest.mark.slow
def test_deck_drives_each_instance_from_its_own_sources(tmp_path):
    """ASAP7 aborted with six instances on one swept source, and ran clean with one each."""
    kit = kits.load("asap7")
    corner = kits.parse_corner("tt_025C_0v40")
    netlist = spice_deck.netlist_path(kit, tmp_path)
    cell = "NAND2xp33_ASAP7_75t_R"
    sweeps = [transfer.Sweep(0, "A", "Y", (("B", True),), "B", "negative_unate"),
              transfer.Sweep(1, "B", "Y", (("A", True),), "A", "negative_unate")]
    deck = transfer.render(kit, corner, netlist, cell, ["A", "B"], ["Y"], sweeps, 4)
    sources = re.findall(r"^(v\S+) (\S+) 0 0$", deck, re.MULTILINE)
    assert len(sources) == 5
    for name, source_node in sources:
        driven = [line for line in deck.splitlines()
                  if line.startswith("x") and source_node in line.split()[1:-1]]
        assert len(driven) == 1, (name, driven)
    swept = re.findall(r"^dc (\S+) ", deck, re.MULTILINE)
    assert swept == ["vi_in", "vc_a", "vh_a", "vc_b", "vh_b"]


# PARSING THE DECK'S OUTPUT

def test_whole_output_parses():
    vectors = transfer.parse(printed(whole_output()), "nokit_nand2", [sweep()])
    assert len(vectors[0]["VOUT"]) == transfer.STEPS + 1


def test_truncated_sweep_fails_with_the_cell_name():
    vectors = whole_output()
    vectors[0]["VOUT"] = vectors[0]["VOUT"][:-1]
    with pytest.raises(transfer.TransferError, match=r"nokit_nand2: sweep A to Y when B returned 2000 points of VOUT"):
        transfer.parse(printed(vectors), "nokit_nand2", [sweep()])


def test_a_line_shorter_than_its_count_fails():
    vectors = whole_output()
    with pytest.raises(transfer.TransferError, match="nokit_nand2: .* holds 2001 values, ngspice gave 2002"):
        transfer.parse(printed(vectors, count=2002), "nokit_nand2", [sweep()])


def test_a_non_number_fails_with_the_cell_name():
    text = printed(whole_output()).replace("VOUT 0 2001 0.4 ", "VOUT 0 2001 nan ", 1)
    with pytest.raises(transfer.TransferError, match="nokit_nand2: VOUT of sweep 0 holds a non-number"):
        transfer.parse(text, "nokit_nand2", [sweep()])


def test_a_garbled_value_fails_with_the_cell_name():
    text = printed(whole_output()).replace("VOUT 0 2001 0.4 ", "VOUT 0 2001 0.4Note: ", 1)
    with pytest.raises(transfer.TransferError, match="nokit_nand2: unparsed VOUT line of sweep 0"):
        transfer.parse(text, "nokit_nand2", [sweep()])


def test_a_sweep_that_printed_nothing_fails():
    vectors = whole_output()
    del vectors[0]["END"]
    with pytest.raises(transfer.TransferError, match="nokit_nand2: sweep A to Y when B printed no END vector"):
        transfer.parse(printed(vectors), "nokit_nand2", [sweep()])
    del vectors["inverter"]
    with pytest.raises(transfer.TransferError, match="printed no VIN vector"):
        transfer.parse(printed(vectors), "nokit_nand2", [sweep()])


@pytest.mark.slow
def test_failed_dc_run_leaves_the_cell_out_with_its_name(tmp_path, capsys):
    kit = dataclasses.replace(kits.load("sky130hd"), models=(".lib /nonexistent/nokit.lib.spice tt",))
    build = tmp_path / "tt_025C_0v40"
    result = transfer.measure_cell(kit, kits.parse_corner("tt_025C_0v40"), "sky130_fd_sc_hd__nand2_1",
                                   CASES / "timing" / "kit_nand2.lib", build, 1)
    assert result is None
    reason = (build / "noise" / "sky130_fd_sc_hd__nand2_1.missing").read_text()
    assert reason.startswith("sky130_fd_sc_hd__nand2_1: ngspice failed")
    assert not (build / "noise" / "sky130_fd_sc_hd__nand2_1.json").exists()
    assert "left out: sky130_fd_sc_hd__nand2_1" in capsys.readouterr().out


# CHAIN LIMITS

def test_composed_limit_of_a_linear_inverter_chain_against_a_hand_calculation():
    # Five inverses of y = 0.2 - 4 (x - 0.2) from the end's band edge: the cell's input lies
    # (t - 0.2) (-1/4)^5 from 0.2, with t = 0.04 from a quiet low input and 0.36 from a high one.
    inverter = linear_inverter(4)
    limits = transfer.composed_limits(inverter, inverter, VDD, 4)
    assert limits["low_to_high"] == pytest.approx(0.2 + 0.16 / 1024, abs=1e-9)
    assert limits["high_to_low"] == pytest.approx(0.2 - 0.16 / 1024, abs=1e-9)


def test_composed_limit_of_a_rising_cell_flips_the_end_rails():
    x, y = linear_inverter(4)
    limits = transfer.composed_limits((x, VDD - y), (x, y), VDD, 4)
    assert limits["low_to_high"] == pytest.approx(0.2 + 0.16 / 1024, abs=1e-9)
    assert limits["high_to_low"] == pytest.approx(0.2 - 0.16 / 1024, abs=1e-9)


def shift_of(gain):
    inverter = linear_inverter(gain)
    four = transfer.composed_limits(inverter, inverter, VDD, 4)
    five = transfer.composed_limits(inverter, inverter, VDD, 5)
    return max(abs(four[key] - five[key]) for key in four)


def chain_vectors(gain, end_shift=0.0):
    x, y = linear_inverter(gain)
    ends = {}
    for count, name in ((4, "END"), (5, "BEYOND")):
        value = np.interp(x - end_shift, x, y)
        for _ in range(count):
            value = np.interp(value, x, y)
        ends[name] = value
    return {"VIN": x, "VOUT": y, **ends}, (x, y)


@pytest.mark.parametrize("shift, fails", [(0.99e-3, False), (1.01e-3, True)])
def test_one_more_stage_may_move_the_limit_by_less_than_1_mV(shift, fails):
    gain = brentq(lambda value: shift_of(value) - shift, 1.5, 4)
    vectors, inverter = chain_vectors(gain)
    record = transfer.measure_sweep(sweep(), vectors, inverter, VDD, 4)
    assert "figures" in record
    if fails:
        assert "chain" not in record
        assert record["chain_refused"].startswith("stage 5 moves the chain limit by 1.010 mV")
    else:
        assert "chain_refused" not in record
        assert record["chain"]["stage_shift"] == pytest.approx(0.99e-3, rel=1e-6)


@pytest.mark.parametrize("steps, fails", [(1.95, False), (2.05, True)])
def test_swept_chain_must_flip_within_two_steps_of_the_composed_limit(steps, fails):
    vectors, inverter = chain_vectors(8, end_shift=steps * STEP)
    record = transfer.measure_sweep(sweep(), vectors, inverter, VDD, 4)
    if fails:
        assert "chain" not in record
        assert "more than 2 sweep steps (0.4 mV)" in record["chain_refused"]
    else:
        assert record["chain"]["swept_low_to_high"] - record["chain"]["low_to_high"] == pytest.approx(
            steps * STEP, abs=0.1 * STEP)


def test_a_chain_end_that_never_reaches_a_far_rail_fails():
    x, y = linear_inverter(8)
    with pytest.raises(transfer.TransferError, match="never reaches both far rails"):
        transfer.swept_limits(x, np.full_like(x, 0.3), VDD)


def test_a_refused_curve_is_kept_with_its_reason_and_no_chain():
    x, y = linear_inverter(8)
    vectors = {"VIN": x, "VOUT": np.clip(y, 0, 0.35), "END": y, "BEYOND": y}
    record = transfer.measure_sweep(sweep(), vectors, (x, y), VDD, 4)
    assert "figures" not in record and "chain" not in record
    assert "12.50% of VDD" in record["refused"]


@pytest.mark.parametrize("size, refused", [(0.0039, False), (0.0041, True)])
def test_a_curve_that_steps_against_its_sense_is_refused(size, refused):
    x, y = linear_inverter(8)
    vectors = {"VIN": x, "VOUT": y.copy(), "END": y, "BEYOND": y}
    vectors["VOUT"][1900] += size
    record = transfer.measure_sweep(sweep(), vectors, (x, y), VDD, 4)
    if refused:
        assert record["refused"].startswith("the output steps 4.1 mV against the arc's sense at 0.3798 V")
    else:
        assert "refused" not in record or "steps" not in record["refused"]


# MEASURED ON THE KIT

@pytest.fixture(scope="module")
def inverter_at_0v40(tmp_path_factory):
    build = tmp_path_factory.mktemp("sky130hd") / "tt_025C_0v40"
    kit = kits.load("sky130hd")
    summary = transfer.measure_cell(kit, kits.parse_corner("tt_025C_0v40"), "sky130_fd_sc_hd__inv_1",
                                    CASES / "timing" / "kit_inv.lib", build, 1)
    assert summary is not None
    return build, summary


@pytest.mark.slow
def test_chain_limit_of_inv_1_at_0v40_lies_below_vx(inverter_at_0v40):
    """Second review, case 1: a chain of inv_1 at 0.4 V flips from 0.162 V, and VX is 0.181 V."""
    _, summary = inverter_at_0v40
    record = summary["curves"][0]
    chain, vx = record["chain"], record["figures"]["VX"]
    assert chain["low_to_high"] < vx - 0.015
    assert chain["low_to_high"] == pytest.approx(0.162, abs=0.001)
    assert vx == pytest.approx(0.181, abs=0.001)
    assert chain["stage_shift"] < 1e-4
    assert json.loads((inverter_at_0v40[0] / "noise" / "sky130_fd_sc_hd__inv_1.json").read_text())["curves"] == \
        summary["curves"]


@pytest.mark.slow
def test_gain_and_unity_points_against_ngspice_small_signal_transfer(inverter_at_0v40, tmp_path):
    """AV, VIL and VIH of the sampled curve against .tf at those inputs, a second simulation."""
    build, summary = inverter_at_0v40
    figures = summary["curves"][0]["figures"]
    _, found = transfer.load_curves(build / "noise", "sky130_fd_sc_hd__inv_1")
    x, y = found[("A", "Y", "")]
    middle = (x[1:] + x[:-1]) / 2
    peak = float(middle[np.argmax(np.abs(np.diff(y)))])

    kit = kits.load("sky130hd")
    corner = kits.parse_corner("tt_025C_0v40")
    netlist = spice_deck.netlist_path(kit, tmp_path)
    points = []
    for name, bias in (("peak", peak), ("vil", figures["VIL"]), ("vih", figures["VIH"])):
        points += [f"alter vin dc = {bias:.9g}", "tf v(y) vin", f'echo "POINT {name} $&transfer_function"']
    deck = Template((CASES / "spice" / "transfer_tf.sp").read_text()).substitute(
        title="inv_1 small-signal gain at three inputs", instance=spice_deck.instance(kit, netlist, kit.inverter, {"A": "a", "Y": "y"}),
                             points="\n".join(points), **spice_deck.header_fields(kit, corner, netlist))
    values = parse_points(Runner(tmp_path, kit, 1).run(deck), ["gain"])
    assert abs(values["peak"]["gain"]) == pytest.approx(figures["AV"], rel=0.01)
    assert abs(values["vil"]["gain"]) == pytest.approx(1, abs=0.02)
    assert abs(values["vih"]["gain"]) == pytest.approx(1, abs=0.02)


@pytest.mark.slow
def test_enable_sweep_of_ebufn_4_at_1v80_is_refused(tmp_path):
    """Design review R3: TE_B swept with A high runs from 1.80 V to a floating 1.34 V."""
    kit = kits.load("sky130hd")
    corner = kits.parse_corner("tt_025C_1v80")
    netlist = spice_deck.netlist_path(kit, tmp_path)
    enable = transfer.Sweep(0, "TE_B", "Z", (("A", True),), "A", "negative_unate")
    deck = transfer.render(kit, corner, netlist, "sky130_fd_sc_hd__ebufn_4", ["A", "TE_B"], ["Z"], [enable], 4)
    vectors = transfer.parse(Runner(tmp_path, kit, 1).run(deck), "sky130_fd_sc_hd__ebufn_4", [enable])
    inverter = (vectors["inverter"]["VIN"], vectors["inverter"]["VOUT"])
    record = transfer.measure_sweep(enable, vectors[0], inverter, corner.vdd, 4)
    assert vectors[0]["VOUT"][0] == pytest.approx(1.8, abs=0.01)
    assert vectors[0]["VOUT"][-1] == pytest.approx(1.34, abs=0.02)
    assert "VOL" in record["refused"] and "not a logic transfer" in record["refused"]
    assert "figures" not in record


@pytest.mark.parametrize("stages", [3, 4.0, True, None])
def test_a_chain_shorter_than_four_stages_or_not_a_count_is_refused(stages):
    entry = {key: value for key, value in kits.table()["sky130hd"].items() if key != "chain_stages"}
    if stages is not None:
        entry["chain_stages"] = stages
    with pytest.raises(kits.KitError, match="chain_stages must be a whole number of at least 4"):
        kits.from_entry("sky130hd", entry)
    assert kits.from_entry("sky130hd", dict(entry, chain_stages=4)).chain_stages == 4
