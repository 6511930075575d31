"""Round trip of the shipped sky130 HD typical library, read from $PDK_ROOT."""
import os
from pathlib import Path

import pytest

from ovmargin.liberty import facts, parse, write
from ovmargin.liberty.reader import load
from ovmargin.liberty.tokens import first_difference

LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def kit_file(rel: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / rel
    assert path.is_file(), f"missing kit file {path}"
    return path


@pytest.mark.slow
def test_sky130_round_trip():
    path = kit_file(LIB)
    src = load(path)
    lib = parse(src, str(path))
    assert len(lib.cells()) == 428
    assert facts(lib, str(path)).time_unit.scale == 1e-9
    out = write(lib)
    assert parse(out, "written") == lib
    assert first_difference(src, out) is None
