import json
import math

import numpy as np
import pytest

from ovmargin import kits
from ovmargin.noise import curves, margins
from ovmargin.noise.curves import CurveError
from ovmargin.report import noise_margins
from ovmargin.report.noise_margins import FIGURES, ReportError, butterfly, main, placed, write_report

FALLING = "negative_unate"
RISING = "positive_unate"
CORNER = "tt_025C_0v40"
SKY = {
    "sky130_fd_sc_hd__a2bb2o_1": [("B1", "X", "A1_N&!A2_N&B2", RISING, 8.0, 0.48)],
    "sky130_fd_sc_hd__mux2i_2": [("A0", "Y", "A1&!S", FALLING, 6.0, 0.47)],
    "sky130_fd_sc_hd__fa_1": [("A", "COUT", "!B&CIN", RISING, 5.0, 0.46)],
    "sky130_fd_sc_hd__ebufn_4": [("A", "Z", "!TE_B", RISING, 9.0, 0.42)],
    "sky130_fd_sc_hd__inv_1": [("A", "Y", "", FALLING, 8.0, 0.45)],
    "sky130_fd_sc_hd__buf_1": [("A", "X", "", RISING, 10.0, 0.44)],
    "sky130_fd_sc_hd__nand2_1": [("A", "Y", "B", FALLING, 7.0, 0.475), ("B", "Y", "A", FALLING, 8.5, 0.47)],
    "sky130_fd_sc_hd__nor2_1": [("A", "Y", "!B", FALLING, 8.6, 0.45), ("B", "Y", "!A", FALLING, 7.5, 0.455)],
}
ASAP7 = {
    "NAND2xp33_ASAP7_75t_R": [("A", "Y", "B", FALLING, 6.0, 0.5), ("B", "Y", "A", FALLING, 6.5, 0.49)],
    "NOR2xp33_ASAP7_75t_R": [("A", "Y", "!B", FALLING, 6.0, 0.44), ("B", "Y", "!A", FALLING, 5.5, 0.45)],
    "INVx1_ASAP7_75t_R": [("A", "Y", "", FALLING, 7.0, 0.47)],
    "BUFx2_ASAP7_75t_R": [("A", "Y", "", RISING, 12.0, 0.46)],
}
SPECS = {"sky130hd": SKY, "asap7": ASAP7}
ENABLE = "enable pin: a disabled output floats at a leakage level, not a logic level, so it has no transfer curve"
EXCLUDED = {"sky130_fd_sc_hd__ebufn_4": [{"pin": "TE_B", "reason": ENABLE}]}


# SYNTHETIC CURVES

def tanh_curve(vdd, gain, sense, middle=0.5, swing=None):
    """A tanh transfer curve of the given peak gain, switching at middle times VDD."""
    swing = vdd / 2 if swing is None else swing
    x = np.linspace(0.0, vdd, 2001)
    sign = -1 if sense == FALLING else 1
    return x, vdd / 2 + sign * swing * np.tanh(gain * (x - middle * vdd) / swing)


def linear_curve(vdd):
    """A falling line of gain 0.97 that stays within 10% of both rails, so it has no square."""
    x = np.linspace(0.0, vdd, 2001)
    return x, 0.985 * vdd - 0.97 * x


def sweep(vdd, pin, output, when, sense, gain, middle):
    return pin, output, when, sense, tanh_curve(vdd, gain, sense, middle)


def measured(pin, output, when, sense, curve, vdd):
    record = {"pin": pin, "output": output, "when": when, "sense": sense}
    try:
        record["figures"] = curves.figures(*curve, vdd, sense)
    except CurveError as error:
        record["refused"] = str(error)
        return record
    vx = record["figures"]["VX"]
    record["chain"] = {"low_to_high": vx - 0.011, "high_to_low": vx - 0.013, "stages": 4, "stage_shift": 1e-6,
                       "swept_low_to_high": vx - 0.011, "swept_high_to_low": vx - 0.013}
    return record


def write_cell(noise, kit, corner, cell, sweeps, excluded=()):
    records = [measured(*entry, corner.vdd) for entry in sweeps]
    summary = {"generator": "synthetic tanh curves", "kit": kit.name, "corner": corner.name, "vdd": corner.vdd,
               "cell": cell, "step": corner.vdd / 2000, "chain_stages": 4, "inverter": kit.inverter, "runs": 1,
               "points": len(records), "cached": 0, "curves": records, "excluded": list(excluded)}
    (noise / f"{cell}.json").write_text(json.dumps(summary, indent=2) + "\n")
    arrays = {}
    for index, entry in enumerate(sweeps):
        arrays[f"VIN_{index}"], arrays[f"VOUT_{index}"] = entry[4]
    np.savez_compressed(noise / f"{cell}.npz", **arrays)
    return summary


def build_corner(root, kit_name="sky130hd", corner_name=CORNER, cells=None, benchmark=True):
    """build/KIT/CORNER/noise under root with every cell of the kit; cells replaces the sweeps of
    some cells, and a text in place of the sweeps writes CELL.missing."""
    kit, corner = kits.load(kit_name), kits.parse_corner(corner_name)
    folder = root / "build" / kit_name / corner_name
    noise = folder / "noise"
    noise.mkdir(parents=True)
    chosen = {cell: [sweep(corner.vdd, *spec) for spec in specs] for cell, specs in SPECS[kit_name].items()}
    chosen.update(cells or {})
    for cell in kit.cells:
        if isinstance(chosen[cell], str):
            (noise / f"{cell}.missing").write_text(chosen[cell] + "\n")
        else:
            write_cell(noise, kit, corner, cell, chosen[cell], EXCLUDED.get(cell, ()))
    if benchmark:
        margins.benchmark(kit, corner, folder)
    return folder


def report(root, folders, **options):
    out = root / "doc" / "noise_margins.md"
    runs = {folder: f"make KIT={folder.parent.name} CORNER={folder.name} noise-dc, test" for folder in folders}
    write_report(folders, out, runs, **options)
    return out.read_text()


def table_after(text, heading):
    """The rows of the first table after a heading, as dicts of column to text."""
    lines = text.splitlines()
    start = lines.index(heading)
    while not lines[start].startswith("|"):
        start += 1
    split = lambda line: [cell.strip() for cell in line.strip()[1:-1].split("|")]
    columns = split(lines[start])
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append(dict(zip(columns, split(line))))
    return columns, rows


def corner_rows(text, corner=CORNER):
    vdd = kits.parse_corner(corner).vdd
    return table_after(text, f"### Transfer curves at {corner} (VDD {vdd:.2f} V)")


def row_of(rows, cell, pin, output=None):
    found = [row for row in rows if row["cell"] == cell and row["pin"] == pin
             and (output is None or row["output"] == output)]
    assert len(found) == 1, found
    return found[0]


def sky(name):
    return f"sky130_fd_sc_hd__{name}"


# CORNER TABLE

def test_columns_hold_known_figures_in_millivolts(tmp_path):
    gain, middle, vdd = 8.0, 0.475, 0.4
    folder = build_corner(tmp_path, cells={sky("inv_1"): [sweep(vdd, "A", "Y", "", FALLING, gain, middle)],
                                           sky("buf_1"): [sweep(vdd, "A", "X", "", RISING, gain, 0.5)]})
    columns, rows = corner_rows(report(tmp_path, [folder]))
    assert columns == ["cell", "pin", "output", "worst when", "states", "sense", "VOH (mV)", "VOL (mV)", "VX (mV)",
                       "VIL (mV)", "VIH (mV)", "AV", "NML (mV)", "NMH (mV)", "NM (mV)", "chain low to high (mV)",
                       "chain high to low (mV)", "note"]
    row = row_of(rows, sky("inv_1"), "A")

    # Unity gain of a tanh of swing VDD/2 lies acosh(sqrt(gain)) * swing / gain either side of its middle.
    # The square matches the gain formula only for a curve centred on VDD/2, as buf_1's is.
    offset = math.acosh(math.sqrt(gain)) * (vdd / 2) / gain
    root = math.sqrt(1 - 1 / gain)
    square = (vdd / 2) * (root - math.atanh(root) / gain)
    assert float(row["VIL (mV)"]) == pytest.approx((middle * vdd - offset) * 1e3, abs=0.5)
    assert float(row["VIH (mV)"]) == pytest.approx((middle * vdd + offset) * 1e3, abs=0.5)
    assert float(row["NML (mV)"]) == pytest.approx((middle * vdd - offset) * 1e3, abs=0.5)
    assert float(row["NMH (mV)"]) == pytest.approx((vdd - middle * vdd - offset) * 1e3, abs=0.5)
    assert float(row["VOH (mV)"]) == pytest.approx(400.0, abs=0.5)
    assert float(row["AV"]) == pytest.approx(gain, rel=5e-3)
    assert float(row_of(rows, sky("buf_1"), "A")["NM (mV)"]) == pytest.approx(square * 1e3, abs=0.5)

    summary = json.loads((folder / "noise" / f"{sky('inv_1')}.json").read_text())
    figures = summary["curves"][0]["figures"]
    assert figures["NML"] != pytest.approx(figures["NMH"], abs=1e-3)
    for name in FIGURES:
        if name == "AV":
            assert row["AV"] == f"{figures['AV']:#.3g}"
        else:
            assert float(row[f"{name} (mV)"]) == round(figures[name] * 1000, 1), name
    chain = summary["curves"][0]["chain"]
    assert float(row["chain low to high (mV)"]) == round(chain["low_to_high"] * 1000, 1)
    assert float(row["chain high to low (mV)"]) == round(chain["high_to_low"] * 1000, 1)
    assert row["worst when"] == "1" and row["states"] == "1" and row["note"] == ""


@pytest.mark.parametrize("reverse", [False, True])
def test_row_takes_the_state_with_least_margin(tmp_path, reverse):
    vdd = 0.4
    states = [sweep(vdd, "B1", "X", "A1_N&!A2_N&B2", RISING, 9.0, 0.48),
              sweep(vdd, "B1", "X", "!A1_N&A2_N&B2", RISING, 3.5, 0.48),
              sweep(vdd, "B1", "X", "A1_N&A2_N&B2", RISING, 6.0, 0.48)]
    if reverse:
        states.reverse()
    folder = build_corner(tmp_path, cells={sky("a2bb2o_1"): states})
    _, rows = corner_rows(report(tmp_path, [folder]))
    row = row_of(rows, sky("a2bb2o_1"), "B1")
    assert row["worst when"] == "!A1_N&A2_N&B2"
    assert row["states"] == "3"

    summary = json.loads((folder / "noise" / f"{sky('a2bb2o_1')}.json").read_text())
    margins_by_state = {record["when"]: record["figures"]["NM"] for record in summary["curves"]}
    assert margins_by_state["!A1_N&A2_N&B2"] == min(margins_by_state.values())
    assert float(row["NM (mV)"]) == round(margins_by_state["!A1_N&A2_N&B2"] * 1000, 1)


@pytest.mark.parametrize("reverse", [False, True])
def test_state_without_square_is_the_worst_and_says_why(tmp_path, reverse):
    vdd = 0.4
    states = [sweep(vdd, "A0", "Y", "A1&!S", FALLING, 6.0, 0.47), ("A0", "Y", "!A1&S", FALLING, linear_curve(vdd))]
    if reverse:
        states.reverse()
    folder = build_corner(tmp_path, cells={sky("mux2i_2"): states})
    _, rows = corner_rows(report(tmp_path, [folder]))
    row = row_of(rows, sky("mux2i_2"), "A0")
    assert row["worst when"] == "!A1&S"
    assert row["states"] == "2"
    assert row["NM (mV)"] == "" and row["VIL (mV)"] == ""
    assert row["AV"] == "0.970"
    assert "never reaches 1" in row["note"]


def test_refused_excluded_and_missing_rows_are_words(tmp_path):
    vdd = 0.4
    short = ("A", "Y", "", FALLING, tanh_curve(vdd, 8.0, FALLING, swing=0.15))
    folder = build_corner(tmp_path, cells={sky("inv_1"): [short], sky("fa_1"): "fa_1: ngspice failed in run/x: "
                                                                              "Timestep too small"})
    _, rows = corner_rows(report(tmp_path, [folder]))

    refused = row_of(rows, sky("inv_1"), "A")
    assert refused["note"].startswith("refused: VOH = ") and "not a logic transfer" in refused["note"]
    assert all(refused[f"{name} (mV)"] == "" for name in FIGURES if name != "AV") and refused["AV"] == ""

    excluded = row_of(rows, sky("ebufn_4"), "TE_B")
    assert excluded["note"] == f"no curve: {ENABLE}"
    assert excluded["NM (mV)"] == ""

    missing = [row for row in rows if row["cell"] == sky("fa_1")]
    assert len(missing) == 1
    assert missing[0]["note"] == "not measured: fa_1: ngspice failed in run/x: Timestep too small"
    assert missing[0]["NM (mV)"] == ""


def test_refused_state_beside_measured_ones(tmp_path):
    vdd = 0.4
    states = [sweep(vdd, "A", "Z", "!TE_B", RISING, 9.0, 0.42),
              ("A", "Z", "TE_B", RISING, tanh_curve(vdd, 9.0, RISING, swing=0.1))]
    folder = build_corner(tmp_path, cells={sky("ebufn_4"): states})
    _, rows = corner_rows(report(tmp_path, [folder]))
    measured_row, refused_row = [row for row in rows if row["cell"] == sky("ebufn_4") and row["pin"] == "A"]
    assert measured_row["worst when"] == "!TE_B" and measured_row["NM (mV)"] != ""
    assert refused_row["worst when"] == "TE_B" and refused_row["note"].startswith("refused: ")


def test_order_of_kits_corners_and_cells(tmp_path):
    folders = [build_corner(tmp_path, "asap7", "tt_025C_0v40"), build_corner(tmp_path, "sky130hd", "tt_025C_0v40"),
               build_corner(tmp_path, "sky130hd", "tt_025C_0v30")]
    text = report(tmp_path, folders)
    headings = [line for line in text.splitlines() if line.startswith("##")]
    assert headings[:4] == ["## sky130hd", "### Transfer curves at tt_025C_0v30 (VDD 0.30 V)",
                            "### Transfer curves at tt_025C_0v40 (VDD 0.40 V)", "### NAND2/NOR2 benchmark"]
    assert headings.index("## asap7") > headings.index("### NAND2/NOR2 benchmark")

    _, rows = corner_rows(text, "tt_025C_0v30")
    cells = list(dict.fromkeys(row["cell"] for row in rows))
    assert cells == list(kits.load("sky130hd").cells)
    lines = text.splitlines()
    table_end = lines.index("### Transfer curves at tt_025C_0v40 (VDD 0.40 V)") - 2
    assert lines[table_end] == "Run: make KIT=sky130hd CORNER=tt_025C_0v30 noise-dc, test"


def test_same_input_gives_same_report(tmp_path):
    folder = build_corner(tmp_path)
    assert report(tmp_path, [folder]) == report(tmp_path, [folder])


# BAD INPUTS

def test_garbled_json_names_file_and_cell(tmp_path):
    folder = build_corner(tmp_path)
    path = folder / "noise" / f"{sky('nand2_1')}.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(ReportError, match=rf"{path}: cell {sky('nand2_1')}: not valid JSON"):
        report(tmp_path, [folder])


def test_json_without_curves_names_file_and_cell(tmp_path):
    folder = build_corner(tmp_path)
    path = folder / "noise" / f"{sky('nor2_1')}.json"
    summary = json.loads(path.read_text())
    del summary["curves"]
    path.write_text(json.dumps(summary))
    with pytest.raises(ReportError, match=rf"{path}: cell {sky('nor2_1')}: the file has no curves"):
        report(tmp_path, [folder])


def test_missing_npz_names_file_and_cell(tmp_path):
    folder = build_corner(tmp_path)
    path = folder / "noise" / f"{sky('buf_1')}.npz"
    path.unlink()
    with pytest.raises(ReportError, match=rf"{path}: cell {sky('buf_1')}: the file is missing"):
        report(tmp_path, [folder])


def test_short_curve_names_file_and_cell(tmp_path):
    folder = build_corner(tmp_path)
    path = folder / "noise" / f"{sky('inv_1')}.npz"
    x, y = tanh_curve(0.4, 8.0, FALLING)
    np.savez_compressed(path, VIN_0=x[:1000], VOUT_0=y[:1000])
    with pytest.raises(ReportError, match=rf"{path}: cell {sky('inv_1')}: VIN_0 holds 1000 samples"):
        report(tmp_path, [folder])


def test_cell_with_no_file_at_all_fails(tmp_path):
    folder = build_corner(tmp_path)
    for suffix in (".json", ".npz"):
        (folder / "noise" / f"{sky('mux2i_2')}{suffix}").unlink()
    with pytest.raises(ReportError, match=rf"{sky('mux2i_2')}.json: cell {sky('mux2i_2')}: the file is missing"):
        report(tmp_path, [folder])


@pytest.mark.parametrize("change, message", [
    (lambda record: record["figures"].pop("VIH"), "has no VIH"),
    (lambda record: record["figures"].update(NM=None), "NM is None, not a finite number"),
    (lambda record: record.pop("chain"), "must hold either chain or chain_refused"),
    (lambda record: record.update(refused="off the rail"), "either figures or refused"),
])
def test_short_record_fails(tmp_path, change, message):
    folder = build_corner(tmp_path)
    path = folder / "noise" / f"{sky('inv_1')}.json"
    summary = json.loads(path.read_text())
    change(summary["curves"][0])
    path.write_text(json.dumps(summary))
    with pytest.raises(ReportError, match=rf"{path}: cell {sky('inv_1')}: curve 0 .*{message}"):
        report(tmp_path, [folder])


def test_missing_file_with_two_lines_fails(tmp_path):
    folder = build_corner(tmp_path, cells={sky("fa_1"): "first line\nsecond line"})
    with pytest.raises(ReportError, match=rf"{sky('fa_1')}.missing: cell {sky('fa_1')}: holds 2 lines"):
        report(tmp_path, [folder])


def test_every_folder_needs_its_run(tmp_path):
    folder = build_corner(tmp_path)
    with pytest.raises(ReportError, match="no run is named"):
        write_report([folder], tmp_path / "doc" / "noise_margins.md", {})


def test_cell_outside_the_kit_table_fails(tmp_path):
    folder = build_corner(tmp_path)
    (folder / "noise" / "sky130_fd_sc_hd__xor2_1.missing").write_text("not in the table\n")
    with pytest.raises(ReportError, match="cell sky130_fd_sc_hd__xor2_1 is not in the sky130hd table"):
        report(tmp_path, [folder])


# BENCHMARK

def write_pairings(folder, sides, least):
    path = folder / "noise" / "benchmark.json"
    data = json.loads(path.read_text())
    data["pairings"] = [{"nand": nand, "nor": nor, "high": high, "low": low} for (nand, nor), (high, low) in sides]
    data["least"] = least
    path.write_text(json.dumps(data, indent=2))


SIDES = [(("A", "A"), (0.1309, 0.1242)), (("A", "B"), (0.1329, 0.1227)),
         (("B", "A"), (0.1279, 0.1244)), (("B", "B"), (0.1299, 0.1228))]


@pytest.mark.parametrize("reverse", [False, True])
def test_benchmark_takes_least_over_pairings(tmp_path, reverse):
    folder = build_corner(tmp_path)
    write_pairings(folder, SIDES[::-1] if reverse else SIDES, {"nand": "A", "nor": "B", "lobe": "low", "side": 0.1227})
    columns, rows = table_after(report(tmp_path, [folder]), "### NAND2/NOR2 benchmark")
    assert columns[6:] == ["NAND2 A with NOR2 A (mV)", "NAND2 A with NOR2 B (mV)", "NAND2 B with NOR2 A (mV)",
                           "NAND2 B with NOR2 B (mV)"]
    assert rows == [{"corner": CORNER, "VDD (V)": "0.40", "margin (mV)": "122.7", "margin (% of VDD)": "30.7",
                     "least pairing": "NAND2 A with NOR2 B", "lobe": "low", "NAND2 A with NOR2 A (mV)": "124.2",
                     "NAND2 A with NOR2 B (mV)": "122.7", "NAND2 B with NOR2 A (mV)": "124.4",
                     "NAND2 B with NOR2 B (mV)": "122.8"}]


def test_benchmark_high_lobe_can_be_least(tmp_path):
    sides = [(("A", "A"), (0.1309, 0.1242)), (("A", "B"), (0.1329, 0.1227)),
             (("B", "A"), (0.1201, 0.1244)), (("B", "B"), (0.1299, 0.1228))]
    folder = build_corner(tmp_path)
    write_pairings(folder, sides, {"nand": "B", "nor": "A", "lobe": "high", "side": 0.1201})
    _, rows = table_after(report(tmp_path, [folder]), "### NAND2/NOR2 benchmark")
    assert (rows[0]["least pairing"], rows[0]["lobe"], rows[0]["margin (mV)"]) == ("NAND2 B with NOR2 A", "high",
                                                                                   "120.1")
    assert rows[0]["NAND2 B with NOR2 A (mV)"] == "120.1"


def test_benchmark_with_wrong_least_fails(tmp_path):
    folder = build_corner(tmp_path)
    write_pairings(folder, SIDES, {"nand": "A", "nor": "A", "lobe": "low", "side": 0.1242})
    with pytest.raises(ReportError, match=r"benchmark.json: sky130hd tt_025C_0v40 benchmark: least gives NAND2 A "
                                          r"with NOR2 A"):
        report(tmp_path, [folder])


def test_benchmark_missing_a_pairing_fails(tmp_path):
    folder = build_corner(tmp_path)
    write_pairings(folder, SIDES[:3], {"nand": "A", "nor": "B", "lobe": "low", "side": 0.1227})
    with pytest.raises(ReportError, match="has no pairing NAND2 B with NOR2 B"):
        report(tmp_path, [folder])


def test_corner_without_benchmark_fails_unless_left_out(tmp_path):
    folder = build_corner(tmp_path, benchmark=False)
    with pytest.raises(ReportError, match=r"noise/benchmark.json: sky130hd tt_025C_0v40 benchmark: the file is "
                                          r"missing"):
        report(tmp_path, [folder])
    _, rows = table_after(report(tmp_path, [folder], no_benchmark=[folder]), "### NAND2/NOR2 benchmark")
    assert rows[0]["margin (mV)"] == "left out of this report"


def test_benchmark_of_real_writer_matches_curves(tmp_path):
    folder = build_corner(tmp_path)
    data = json.loads((folder / "noise" / "benchmark.json").read_text())
    _, rows = table_after(report(tmp_path, [folder]), "### NAND2/NOR2 benchmark")
    assert float(rows[0]["margin (mV)"]) == round(data["least"]["side"] * 1000, 1)
    for pairing in data["pairings"]:
        column = f"NAND2 {pairing['nand']} with NOR2 {pairing['nor']} (mV)"
        assert float(rows[0][column]) == round(min(pairing["high"], pairing["low"]) * 1000, 1)


# LOOP CHECK

def write_loopcheck(folder, rows):
    data = {"kit": "sky130hd", "corner": CORNER, "time_scale": 8.8e-6, "limit": 0.002, "runs": 4, "points": 60,
            "cached": 0, "rows": rows}
    (folder / "noise" / "loopcheck.json").write_text(json.dumps(data, indent=2))


def loop_row(name, state, square, figure):
    return {"loop": name, "state": state, "square": square, "loop_margin": figure,
            "ok": abs(square - figure) <= 0.002, "text": "as the loop check prints it"}


def test_loop_table(tmp_path):
    folder = build_corner(tmp_path)
    write_loopcheck(folder, [loop_row(f"{sky('nand2_1')} A when B", "high", 0.1296517, 0.1290301),
                             loop_row(f"{sky('nand2_1')} A when B", "low", 0.1296517, 0.1321004)])
    columns, rows = table_after(report(tmp_path, [folder]), "### Closed-loop check")
    assert columns == ["corner", "loop", "state", "square (mV)", "loop figure (mV)", "difference (mV)", "limit (mV)",
                       "result"]
    assert [list(row.values())[2:] for row in rows] == [["high", "129.652", "129.030", "0.622", "2.000", "pass"],
                                                        ["low", "129.652", "132.100", "2.449", "2.000", "miss"]]


def test_no_loop_table_without_loopcheck(tmp_path):
    assert "### Closed-loop check" not in report(tmp_path, [build_corner(tmp_path)])


def test_loop_row_marked_ok_over_the_limit_fails(tmp_path):
    folder = build_corner(tmp_path)
    row = loop_row("loop", "high", 0.1296, 0.1330)
    row["ok"] = True
    write_loopcheck(folder, [row])
    with pytest.raises(ReportError, match=r"loopcheck.json: sky130hd tt_025C_0v40 loop check: row 0 is marked ok"):
        report(tmp_path, [folder])


# BUTTERFLY

def test_butterfly_writes_png_and_report_links_it(tmp_path):
    folder = build_corner(tmp_path)
    png = tmp_path / "doc" / "figures" / f"butterfly_sky130hd_{CORNER}.png"
    butterfly(folder, png)
    data = png.read_bytes()
    assert data.startswith(b"\x89PNG\r\n\x1a\n") and len(data) > 5000

    text = report(tmp_path, [folder])
    assert f"](figures/butterfly_sky130hd_{CORNER}.png)" in text
    caption = [line for line in text.splitlines() if line.startswith("Butterfly of")]
    assert len(caption) == 1 and f"butterfly --build {folder.as_posix()} --out {png.as_posix()}`" in caption[0]


def test_report_without_png_has_no_figure(tmp_path):
    assert "### Butterflies" not in report(tmp_path, [build_corner(tmp_path)])


def test_butterfly_squares_are_placed_as_the_square_code_finds_them():
    vdd = 0.4
    nand = tanh_curve(vdd, 7.0, FALLING, 0.475)
    nor = tanh_curve(vdd, 8.6, FALLING, 0.45)
    lobes = curves.squares(nand, nor, FALLING)
    found = placed(nand, nor)
    for lobe in curves.LOBES:
        assert found[lobe][2] == pytest.approx(lobes[lobe], abs=1e-12)
    high_x, high_y, high_side = found["high"]
    low_x, low_y, _ = found["low"]
    assert high_y > high_x and low_x > low_y

    # the high square spans from the mirrored NOR2 curve at its lower left to the NAND2 curve at its upper right
    assert high_x == pytest.approx(np.interp(high_y, *nor), abs=1e-6)
    assert high_y + high_side == pytest.approx(np.interp(high_x + high_side, *nand), abs=1e-6)


def test_butterfly_fails_when_benchmark_is_older_than_curves(tmp_path):
    folder = build_corner(tmp_path)
    path = folder / "noise" / "benchmark.json"
    data = json.loads(path.read_text())
    data["pairings"] = [{**pairing, "high": pairing["high"] + 0.001} for pairing in data["pairings"]]
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match="the benchmark is older than the curves"):
        butterfly(folder, tmp_path / "butterfly.png")


def test_butterfly_of_failed_nand2_names_its_missing_file(tmp_path):
    folder = build_corner(tmp_path)
    noise = folder / "noise"
    for suffix in (".json", ".npz"):
        (noise / f"{sky('nand2_1')}{suffix}").unlink()
    (noise / f"{sky('nand2_1')}.missing").write_text("nand2_1: ngspice failed\n")
    with pytest.raises(ReportError, match=rf"{sky('nand2_1')}.missing: cell {sky('nand2_1')}: no curves for the "
                                          r"benchmark \(nand2_1: ngspice failed\)"):
        butterfly(folder, tmp_path / "butterfly.png")


# COMMAND LINE

def test_command_line_report_and_butterfly(tmp_path, capsys):
    folder = build_corner(tmp_path)
    out = tmp_path / "doc" / "noise_margins.md"
    main(["butterfly", "--build", str(folder), "--out", str(tmp_path / "doc" / "figures" / "b.png")])
    main(["noise-report", "--out", str(out), "--run", f"{folder}=make noise-dc, test", str(folder)])
    assert "Run: make noise-dc, test" in out.read_text()
    assert capsys.readouterr().out.count("wrote ") == 2


@pytest.mark.parametrize("arguments", [
    ["noise-report", "--out", "OUT", "FOLDER"],
    ["noise-report", "--out", "OUT", "--run", "FOLDER", "FOLDER"],
    ["butterfly", "--build", "FOLDER", "--out", "OUT"],
    ["noise-report", "--out", "OUT"],
])
def test_command_line_error_is_one_line(tmp_path, arguments):
    folder = build_corner(tmp_path, benchmark=False)
    names = {"FOLDER": str(folder), "OUT": str(tmp_path / "out")}
    with pytest.raises(SystemExit) as exit:
        main([names.get(word, word) for word in arguments])
    assert isinstance(exit.value.code, str) and "\n" not in exit.value.code
    assert exit.value.code.startswith(noise_margins.PROGRAM)
