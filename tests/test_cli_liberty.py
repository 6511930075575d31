import gzip
from pathlib import Path

import pytest

from ovmargin.cli import main
from ovmargin.liberty import read, write, write_cell_file

CASES = Path(__file__).parent / "cases" / "liberty"
SMALL = CASES / "small.lib"
EVERY_KIND = CASES / "scale_every_kind.lib"


def fails(argv) -> str:
    """The message of a command that must exit non-zero."""
    with pytest.raises(SystemExit) as exit_info:
        main(argv)
    assert exit_info.value.code not in (0, None)
    return str(exit_info.value.code)


@pytest.fixture
def small_gz(tmp_path):
    path = tmp_path / "small.lib.gz"
    path.write_bytes(gzip.compress(SMALL.read_bytes()))
    return path


def test_subset_keeps_the_named_cells_from_gzip_input(tmp_path, small_gz):
    out = tmp_path / "nand2.lib"
    main(["subset", "-o", str(out), str(small_gz), "nand2"])
    library = read(out)
    assert [cell.name for cell in library.cells()] == ["nand2"]
    assert library.cell("nand2") == read(SMALL).cell("nand2")

    assert "no cell (buf) in library (small)" in fails(["subset", "-o", str(out), str(small_gz), "buf"])


def test_merge_joins_per_cell_files_in_order(tmp_path):
    library = read(SMALL)
    inputs = []
    for name in ("inv", "nand2"):
        inputs.append(tmp_path / f"{name}.lib")
        inputs[-1].write_text(write_cell_file(library, name))
    out = tmp_path / "merged.lib"
    main(["merge", "-o", str(out)] + [str(path) for path in inputs])
    assert read(out) == library

    assert "missing.lib" in fails(["merge", "-o", str(out), str(inputs[0]), str(tmp_path / "missing.lib")])


def test_edit_sets_and_deletes_by_path_in_order(tmp_path, small_gz):
    out = tmp_path / "edited.lib"
    main(["edit", "-o", str(out), str(small_gz),
          "--set", "cell[inv]/pin[Y]/max_capacitance=0.2",
          "--set", "cell[nand2]/pin[Y]/timing[related_pin=A,when=B]/when=B&A",
          "--delete", "cell[inv]/leakage_power[when=!A]",
          "--set", "cell[inv]/area=4.0"])
    library = read(out)
    assert library.find("cell[inv]/pin[Y]")[0].attr("max_capacitance").text == "0.2"
    when = library.find("cell[nand2]/pin[Y]/timing[related_pin=A,when=B&A]/when")
    assert len(when) == 1 and when[0].value.quoted
    assert [group.attr("when").text for group in library.cell("inv").groups("leakage_power")] == ["A"]
    assert library.cell("inv").attr("area").text == "4.0"

    assert "no group at 'cell[buf]/pin[Y]'" in fails(
        ["edit", "-o", str(out), str(small_gz), "--set", "cell[buf]/pin[Y]/max_capacitance=0.2"])
    assert "nothing at" in fails(["edit", "-o", str(out), str(small_gz), "--delete", "cell[inv]/pin[Z]"])


def test_scale_changes_only_the_units_named(tmp_path):
    out = tmp_path / "scaled.lib"
    main(["scale", "-o", str(out), str(EVERY_KIND), "--time", "1ps", "--capacitance", "1ff"])
    library = read(out)
    assert library.attr("time_unit").text == "1ps"
    assert [value.text for value in library.complexes("capacitive_load_unit")[0].values] == ["1.0000000000", "ff"]
    assert library.attr("voltage_unit").text == "1V" and library.attr("nom_voltage").text == "1.8"
    assert library.find("cell[inv]/pin[A]")[0].attr("capacitance").text == "2.4"
    assert library.find("cell[inv]/pin[A]")[0].attr("max_transition").text == "1500"

    back = tmp_path / "back.lib"
    main(["scale", "-o", str(back), str(out), "--time", "1ns", "--capacitance", "1pf"])
    assert back.read_text() == write(read(EVERY_KIND))

    assert "time_unit: unknown unit '1parsec'" in fails(
        ["scale", "-o", str(out), str(EVERY_KIND), "--time", "1parsec"])


def test_help_lists_every_command(capsys):
    with pytest.raises(SystemExit) as caught:
        main(["--help"])
    assert caught.value.code == 0
    assert "timed-path" in capsys.readouterr().out
