import json

import numpy as np
import pytest

from ovmargin import cli, kits
from ovmargin.noise import margins

VDD = 0.4
KIT = kits.load("sky130hd")
CORNER = kits.parse_corner("tt_025C_0v40")


def tanh_curve(switch, gain=4.0):
    x = np.linspace(0, VDD, 2001)
    return x, VDD / 2 - VDD / 2 * np.tanh(gain * (x - switch) / (VDD / 2))


def write_cell(folder, cell, curves):
    """A cell's JSON and npz as the transfer step writes them, from {(pin, when): curve}."""
    records, arrays = [], {}
    for index, ((pin, when), (x, y)) in enumerate(curves.items()):
        records.append({"pin": pin, "output": "Y", "when": when, "sense": "negative_unate", "figures": {}})
        arrays[f"VIN_{index}"], arrays[f"VOUT_{index}"] = x, y
    (folder / f"{cell}.json").write_text(json.dumps({"cell": cell, "curves": records, "excluded": []}))
    np.savez(folder / f"{cell}.npz", **arrays)


def benchmark_folder(tmp_path, nand_switches=(0.2, 0.19), nor_switches=(0.21, 0.17)):
    folder = tmp_path / "noise"
    folder.mkdir(parents=True)
    write_cell(folder, KIT.benchmark["nand2"], {("A", "B"): tanh_curve(nand_switches[0]),
                                                ("B", "A"): tanh_curve(nand_switches[1])})
    write_cell(folder, KIT.benchmark["nor2"], {("A", "!B"): tanh_curve(nor_switches[0]),
                                               ("B", "!A"): tanh_curve(nor_switches[1])})
    return folder


def test_benchmark_writes_every_pairing_and_the_least(tmp_path):
    folder = benchmark_folder(tmp_path)
    record = margins.benchmark(KIT, CORNER, tmp_path)
    assert json.loads((folder / "benchmark.json").read_text())["least"] == record["least"]
    assert [(entry["nand"], entry["nor"]) for entry in record["pairings"]] == [
        ("A", "A"), ("A", "B"), ("B", "A"), ("B", "B")]
    sides = {(entry["nand"], entry["nor"], lobe): entry[lobe] for entry in record["pairings"] for lobe in ("high", "low")}
    least = min(sides, key=sides.get)
    assert (record["least"]["nand"], record["least"]["nor"], record["least"]["lobe"]) == least


def test_benchmark_least_follows_the_pins_when_they_are_exchanged(tmp_path):
    record = margins.benchmark(KIT, CORNER, benchmark_folder(tmp_path / "one", (0.2, 0.19), (0.21, 0.17)).parent)
    swapped = margins.benchmark(KIT, CORNER, benchmark_folder(tmp_path / "two", (0.19, 0.2), (0.17, 0.21)).parent)
    exchanged = {"A": "B", "B": "A"}
    assert (record["least"]["nand"], record["least"]["nor"], record["least"]["lobe"]) == ("A", "B", "low")
    assert (swapped["least"]["nand"], swapped["least"]["nor"]) == (
        exchanged[record["least"]["nand"]], exchanged[record["least"]["nor"]])
    assert swapped["least"]["side"] == pytest.approx(record["least"]["side"], abs=1e-12)


def test_benchmark_without_the_nor2_curves_names_the_cell(tmp_path):
    folder = benchmark_folder(tmp_path)
    (folder / f"{KIT.benchmark['nor2']}.json").unlink()
    (folder / f"{KIT.benchmark['nor2']}.missing").write_text("sky130_fd_sc_hd__nor2_1: ngspice failed\n")
    with pytest.raises(margins.MarginError, match="sky130_fd_sc_hd__nor2_1: .*ngspice failed"):
        margins.benchmark(KIT, CORNER, tmp_path)


def test_benchmark_with_a_refused_curve_names_the_pin(tmp_path):
    folder = benchmark_folder(tmp_path)
    path = folder / f"{KIT.benchmark['nand2']}.json"
    summary = json.loads(path.read_text())
    summary["curves"][1] = {**summary["curves"][1], "refused": "VOH falls short"}
    del summary["curves"][1]["figures"]
    path.write_text(json.dumps(summary))
    with pytest.raises(margins.MarginError, match="sky130_fd_sc_hd__nand2_1 B: VOH falls short"):
        margins.benchmark(KIT, CORNER, tmp_path)


def test_side_pins_of_a_loop_gate_come_from_the_when_string():
    assert list(margins.parse_when("!A1_N&A2_N&B2")) == [("A1_N", False), ("A2_N", True), ("B2", True)]
    assert list(margins.parse_when("")) == []


def test_loop_check_without_fo4_fails(tmp_path):
    benchmark_folder(tmp_path)
    with pytest.raises(margins.MarginError, match="fo4.json is missing"):
        margins.loop_checks(KIT, CORNER, tmp_path, [("sky130_fd_sc_hd__nand2_1", "A")])


@pytest.mark.parametrize("oks, code", [((True, True), None), ((True, False), 1)])
def test_loopcheck_command_exits_on_a_miss(monkeypatch, capsys, oks, code):
    rows = [{"loop": "nand2_1 A", "state": state, "ok": ok, "text": "square, loop"}
            for state, ok in zip(("high", "low"), oks)]
    monkeypatch.setattr(margins, "loop_checks", lambda *args: rows)
    argv = ["loopcheck", "--kit", "sky130hd", "--corner", "tt_025C_0v40", "--build", "nowhere"]
    if code is None:
        cli.main(argv)
    else:
        with pytest.raises(SystemExit, match="1 of 2 loops miss the largest square"):
            cli.main(argv)
    assert capsys.readouterr().out.count("nand2_1 A, state") == 2
