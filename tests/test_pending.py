import fnmatch
from pathlib import Path

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"

# CI's accuracy gates, which fail CI when missed and never stand in the list
GATES = ["*:playback*", "*:median*", "ovmargin:paths:glitch*", "ovmargin:paths:timed:*/tt_025C_0v40/c17"]


def keys(text):
    return [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")]


def gated(key):
    return [pattern for pattern in GATES if fnmatch.fnmatchcase(key, pattern)]


def test_pending_holds_no_accuracy_gate():
    rows = keys(PENDING.read_text())
    assert rows, "signoff/pending is empty or missing"
    assert [key for key in rows if gated(key)] == []


def test_gate_rows_are_recognised():
    assert gated("ovmargin:paths:timed:asap7/tt_025C_0v40/c17")
    assert gated("ovmargin:paths:glitch:sky130hd")
    assert gated("ovmargin:noise:playback:sky130hd")
    assert not gated("ovmargin:paths:timed:asap7/tt_025C_0v70/c17")
    assert not gated("ovmargin:paths:timed:asap7/tt_025C_0v40/chain")
