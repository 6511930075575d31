import math

import pytest

from ovmargin import kits
from ovmargin.timing import characterise as char
from ovmargin.timing.measure import FIELDS, Thresholds

THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
FO4 = {"delay": 5e-11, "input_capacitance": 2e-15}
SLEWS = [1e-11, 1e-10, 1e-9]
LOADS = [1e-15, 1e-14, 1e-13]


class FakeRunner:
    """Answers each deck from a formula of slew and load instead of ngspice."""

    def __init__(self, delay):
        self.delay = delay
        self.decks = 0

    def run_all(self, decks):
        self.decks += len(decks)
        return [self.answer(deck) for deck in decks]

    def answer(self, deck):
        lines = []
        slew = load = None
        for line in deck.splitlines():
            if line.startswith("alterparam tr="):
                slew = float(line.split("=")[1]) * 0.6
            elif line.startswith("alterparam cl="):
                load = float(line.split("=")[1])
            elif line.startswith("echo POINT"):
                point = line.split()[2]
                delay = self.delay(slew, load)
                values = dict(d_rise=delay, s_rise=2 * delay, d_fall=1.5 * delay, s_fall=3 * delay,
                              q_rise=-2e-15 * 1.8, q_fall=2e-15 * 1.8, v_mid=0.0, v_end=1.8)
                lines.append(f"POINT {point} " + " ".join(f"{values[name]:.9e}" for name in FIELDS))
        return "\n".join(lines)


def run(delay):
    runner = FakeRunner(delay)
    kit = kits.load("sky130hd")
    result = char.characterise(runner, kit, kits.parse_corner("tt_025C_1v80"), "netlist.sp",
                               "sky130_fd_sc_hd__inv_1", ["A"], "Y", "(!A)",
                               {"A": (SLEWS, LOADS)}, THRESHOLDS, FO4)
    return result.pins[0], runner


@pytest.fixture(autouse=True)
def plain_instance(monkeypatch):
    monkeypatch.setattr(char.measure.spice_deck, "instance", lambda *args, **kwargs: "xdut in out cell")


def test_bilinear_surface_needs_no_refinement():
    arc, _ = run(lambda slew, load: 1e-11 + 0.3 * slew + 2e3 * load + 1e13 * slew * load)
    assert (len(arc.slews), len(arc.loads)) == (3, 3)
    assert arc.refinements == 0
    assert arc.worst_midpoint_pct == pytest.approx(0.0, abs=1e-6)


def test_curved_axis_gains_points_until_midpoints_hold():
    arc, _ = run(lambda slew, load: 1e-10 * math.sqrt(slew / 1e-11) + 2e3 * load)
    assert len(arc.slews) > 3 and len(arc.loads) == 3
    assert 0 < arc.refinements <= char.PROBE_ROUNDS - 1
    assert arc.worst_midpoint_pct <= 100 * char.REL_TOL

    # the tables that are written are exactly the formula at the grid
    table = arc.tables[0]["cell_fall"]
    assert table[1][2] == pytest.approx(1e-10 * math.sqrt(arc.slews[1] / 1e-11) + 2e3 * arc.loads[2])


def test_kink_that_never_settles_leaves_the_cell_out():
    with pytest.raises(char.CharacteriseError, match="midpoints still off"):
        run(lambda slew, load: 1e-10 if slew < 3.3e-10 else 1e-9 + 2e3 * load)


def test_midpoint_error_just_past_the_limit_splits():
    # a table of 1 at both ends and a direct midpoint of 1.0256: off by 2.56% against 2.5%
    probes = [(0.5, 0.0, 1.0256)]
    assert char.worst_error([0.0, 1.0], [0.0], [[1.0], [1.0]], probes) == pytest.approx(2.496, abs=1e-3)
    assert char.worst_error([0.0, 1.0], [0.0], [[1e-12], [1e-12]], [(0.5, 0.0, 1.9e-12)]) == 0.0
