import os
from pathlib import Path

import pytest

from ovmargin import liberty

ROOT = Path(__file__).parent.parent
CELL = "sky130_fd_sc_hd__a2bb2o_1"


def kit_library():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return liberty.read(Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def axes(cell):
    """index_1 and index_2 of every table of every timing group, by related pin and when."""
    found = {}
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            for table in timing.groups("cell_rise"):
                key = (timing.attr("related_pin").text, timing.attr("when").text if timing.attr("when") else "")
                found[key] = (table.complexes("index_1")[0].values[0].floats(),
                              table.complexes("index_2")[0].values[0].floats())
    return found


@pytest.mark.slow
def test_ulv_load_axis_is_physical_and_only_slews_scale():
    """Design review R1, on the committed a2bb2o_1 view at tt_025C_0v40."""
    ours = liberty.read(ROOT / f"lib/sky130hd/tt_025C_0v40/cells/{CELL}.lib").cell(CELL)
    kit_cell = kit_library().cell(CELL)
    kit = {related: value for (related, _), value in axes(kit_cell).items()}
    pins = {pin.name: pin for pin in kit_cell.groups("pin") if pin.attr("direction").text == "input"}

    for (related, when), (slews, loads) in axes(ours).items():
        kit_slews, kit_loads = kit[related]

        # one and eight input pins of this cell, as the kit gives them, lie inside the load axis
        pin_load = pins[related].attr("capacitance").number()
        assert loads[0] <= pin_load and 8 * pin_load <= loads[-1], (related, when)

        # the kit's loads stand unscaled, and every kit slew is scaled by one ratio
        for load in kit_loads:
            assert min(abs(value - load) for value in loads) <= 1e-6 * load
        ratio = slews[0] / kit_slews[0]
        assert ratio > 1e4
        for slew in kit_slews:
            assert min(abs(value - slew * ratio) for value in slews) <= 1e-5 * slew * ratio
