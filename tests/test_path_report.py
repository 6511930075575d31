import json
from pathlib import Path

import pytest

from ovmargin.report.paths import BEGIN, END, main

CASES = Path(__file__).parent / "cases" / "paths_report"
TIMED = CASES / "timed_ihp-sg13g2_tt_025C_0v40_c17.json"
GLITCH = CASES / "glitch_sky130hd_tt_025C_0v40_chain.json"
TIMED_RUN = "ovmargin timed-path --kit ihp-sg13g2 --corner tt_025C_0v40 --design designs/c17.v --json rec.json"
GLITCH_RUN = "ovmargin path-glitch --cases designs/chain_glitch.toml --build build --json glitch.json"
DAY = "2025-12-22"


def report(out, timed=TIMED, glitch=GLITCH, date=DAY):
    argv = ["path-report", "--out", str(out), "--timed", f"{timed}={TIMED_RUN}", "--glitch", f"{glitch}={GLITCH_RUN}"]
    main(argv + (["--date", date] if date else []))
    return Path(out).read_text()


def failure(argv):
    with pytest.raises(SystemExit) as caught:
        main(argv)
    assert isinstance(caught.value.code, str)
    return caught.value.code


def edited(tmp_path, source, edit):
    data = json.loads(source.read_text())
    edit(data)
    path = tmp_path / source.name
    path.write_text(json.dumps(data))
    return path


# ROWS

def test_report_holds_the_rows_of_both_records(tmp_path):
    text = report(tmp_path / "paths.md")
    lines = text.splitlines()
    assert lines[0] == BEGIN and lines[-1] == END

    # 53.214 ns against 50.814 ns is +4.72%
    assert "| ihp-sg13g2 | tt_025C_0v40 | c17 | `N6` to `N22`, 3 gates | rise | 53.21 | 50.81 | +4.72 | pass |" in lines
    assert "| ihp-sg13g2 | tt_025C_0v40 | c17 | `N6` to `N22`, 3 gates | fall | 44.63 | 40.73 | +9.57 | pass |" in lines

    # first gate: delay 20.810 ns against 17.944 ns, slew 19.304 ns against 15.689 ns
    assert ("| ihp-sg13g2 | tt_025C_0v40 | c17 | rise | `_4_/Y` | sg13g2_nand2_1 | fall | 20.81 | 17.94 | +15.97 | "
            "19.30 | 15.69 | +23.05 |") in lines
    stages = [line for line in lines if line.startswith("| ihp-sg13g2 | tt_025C_0v40 | c17 | rise | `")]
    assert len(stages) == 3
    assert not any("`N22` |" in line for line in lines)

    # threshold mean 245.958 mV against 246.129 mV; widths 35668 us and 39578 us
    assert ("| nor2_1 B, 30 ms ramp | gated | `_10__B` | `_10_` | sky130_fd_sc_hd__nor2_1 | `B` | noise_immunity_high | "
            "1 | 2.634 | 5 | 245.88 to 246.03 | 246.13 | -0.17 | 236.07 | 35670 | 246.22 | dies | 256.05 | 39580 | "
            "246.02 | reaches | 0.95 | 0.987 | 0.976 | 42 |") in lines
    assert ("| nand2_1 B, 100 us ramp, steep table | finding | `_09__B` | `_09_` | sky130_fd_sc_hd__nand2_1 | `B` | "
            "noise_immunity_low | 1 | 2.704 | 6 | 295.19 to 295.29 | 291.78 |") in text

    assert f"from `{TIMED_RUN}` on {DAY}." in text
    assert f"Coupled glitch cases on the worst path of chain (sky130hd, tt_025C_0v40), from `{GLITCH_RUN}` on {DAY}." \
           in lines


def test_report_without_a_date_names_only_the_runs(tmp_path):
    text = report(tmp_path / "paths.md", date=None)
    assert f"from `{TIMED_RUN}`." in text
    assert DAY not in text


# MARKERS

def test_marked_part_is_replaced_and_the_rest_kept(tmp_path):
    out = tmp_path / "paths.md"
    before, after = "# Paths\n\nThe worst path of each design.\n\n", "\n## Method\n\nWritten by hand.\n"
    out.write_text(f"{before}{BEGIN}\nstale table\n{END}\n{after}")
    text = report(out)
    assert text.startswith(before + BEGIN + "\n")
    assert text.endswith(END + "\n" + after)
    assert "stale table" not in text
    assert report(out) == text


def test_out_file_without_markers_fails_and_is_kept(tmp_path):
    out = tmp_path / "paths.md"
    out.write_text(f"# Paths\n\n{BEGIN}\nno end marker\n")
    with pytest.raises(SystemExit) as caught:
        report(out)
    assert str(out) in caught.value.code
    assert out.read_text() == f"# Paths\n\n{BEGIN}\nno end marker\n"


# FAILURES

def without_slew(data):
    del data["edges"][0]["stages"][1]["spice_slew"]


def without_edges(data):
    del data["edges"]


def without_shape(data):
    del data["cases"][0]["searches"]["above"][1]["shape"]


def without_when(data):
    del data["cases"][1]["when"]


@pytest.mark.parametrize("source, edit, key", [(TIMED, without_slew, "spice_slew"), (TIMED, without_edges, "edges"),
                                               (GLITCH, without_shape, "shape"), (GLITCH, without_when, "when")])
def test_record_missing_a_key_fails_naming_the_file(tmp_path, source, edit, key):
    path = edited(tmp_path, source, edit)
    records = {"timed": path, "glitch": GLITCH} if source == TIMED else {"timed": TIMED, "glitch": path}
    with pytest.raises(SystemExit) as caught:
        report(tmp_path / "paths.md", **records)
    assert str(path) in caught.value.code and repr(key) in caught.value.code
    assert not (tmp_path / "paths.md").exists()


def test_missing_and_garbled_records_fail_naming_the_file(tmp_path):
    missing = tmp_path / "absent.json"
    with pytest.raises(SystemExit) as caught:
        report(tmp_path / "paths.md", timed=missing)
    assert str(missing) in caught.value.code

    garbled = tmp_path / "garbled.json"
    garbled.write_text(TIMED.read_text()[:300])
    with pytest.raises(SystemExit) as caught:
        report(tmp_path / "paths.md", glitch=garbled)
    assert str(garbled) in caught.value.code and "not JSON" in caught.value.code


def test_threshold_search_must_end_on_a_glitch_that_dies(tmp_path):
    def reaching(data):
        data["cases"][0]["searches"]["threshold"][0]["reaches"] = True

    path = edited(tmp_path, GLITCH, reaching)
    with pytest.raises(SystemExit) as caught:
        report(tmp_path / "paths.md", glitch=path)
    assert str(path) in caught.value.code and "threshold" in caught.value.code


def test_item_without_its_command_fails(tmp_path):
    message = failure(["path-report", "--out", str(tmp_path / "paths.md"), "--timed", str(TIMED),
                       "--glitch", f"{GLITCH}={GLITCH_RUN}"])
    assert str(TIMED) in message and "RECORD=COMMAND" in message

    message = failure(["path-report", "--out", str(tmp_path / "paths.md"), "--timed", f"{TIMED}={TIMED_RUN}",
                       "--glitch", f"{GLITCH}="])
    assert str(GLITCH) in message
    assert not (tmp_path / "paths.md").exists()


def test_date_must_be_a_day(tmp_path):
    message = failure(["path-report", "--out", str(tmp_path / "paths.md"), "--timed", f"{TIMED}={TIMED_RUN}",
                       "--glitch", f"{GLITCH}={GLITCH_RUN}", "--date", "22.12.2025"])
    assert "22.12.2025" in message
