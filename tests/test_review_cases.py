from pathlib import Path
from string import Template

import pytest

from ovmargin import kits
from ovmargin.noise import glitch, transfer
from ovmargin.spice import deck as spice_deck
from ovmargin.spice.run import Runner, parse_points

CASES = Path(__file__).parent / "cases" / "spice"


@pytest.mark.slow
def test_far_rail_rule_is_optimistic_for_wide_glitches(tmp_path):
    """Second review, case 1: a DC input 10 mV below VX flips a chain of six inv_1 at 0.4 V."""
    kit = kits.load("sky130hd")
    corner = kits.parse_corner("tt_025C_0v40")
    netlist = spice_deck.netlist_path(kit, tmp_path)
    stages = [spice_deck.instance(kit, netlist, kit.inverter, {"A": f"n{number}", "Y": f"n{number + 1}"},
                                  f"x{number}") for number in range(6)]
    deck = Template((CASES / "chain_dc.sp").read_text()).substitute(
        title="six inv_1 at 0.4 V, DC input sweep", stages="\n".join(stages),
        step=corner.vdd / 2000, far_rail=transfer.far_rail(corner.vdd, corner.vdd),
        near_rail=transfer.far_rail(0.0, corner.vdd),
        **spice_deck.header_fields(kit, corner, netlist))
    values = parse_points(Runner(tmp_path, kit, 1).run(deck), ["vx", "vflip", "first", "last"])["chain"]

    # the chain flips well below VX, so a bump the first output calls safe reaches the end; the first
    # output rests high and the sixth low
    assert values["vflip"] < values["vx"] - 0.01
    assert not glitch.propagates(values["first"], True, corner.vdd)
    assert glitch.propagates(values["last"], False, corner.vdd)
