from pathlib import Path

import pytest

from ovmargin import kits, liberty
from ovmargin.cli import main
from ovmargin.paths.mapping import MappingError, check_cells, instances, library_cells, map_design

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = sorted((ROOT / "designs").glob("*.v"))
LIBRARIES = sorted(path for path in (ROOT / "lib").glob("*/*/*_ovmargin_*.lib")
                   if not path.name.endswith("_noise.lib"))
SKY130 = "sky130_fd_sc_hd__"

# written libraries that ABC can't map onto, by kit and corner
MISSES = {
    ("sky130hd", "tt_025C_0v30"): "the library holds only a2bb2o_1 and buf_1 because inv_1, nand2_1 and nor2_1 "
                                  "are left out at 0.3 V, so ABC has no inverter (signoff/pending, "
                                  "ovmargin:paths:mapping:sky130hd/tt_025C_0v30)",
}


def written(kit, corner):
    return ROOT / "lib" / kit / corner / f"{kit}_ovmargin_{corner}.lib"


def cases():
    params = []
    for path in LIBRARIES:
        kit, corner = path.parent.parent.name, path.parent.name
        for design in DESIGNS:
            marks = [pytest.mark.slow]
            if (kit, corner) in MISSES:
                marks.append(pytest.mark.xfail(strict=True, raises=MappingError, reason=MISSES[kit, corner]))
            params.append(pytest.param(kit, path, design, id=f"{kit}-{corner}-{design.stem}", marks=marks))
    return params


# WRITTEN LIBRARIES
def test_every_kit_has_libraries_and_designs():
    assert {path.parent.parent.name for path in LIBRARIES} == set(kits.kit_names())
    assert {"c17", "chain"} <= {design.stem for design in DESIGNS}
    assert all((kit, corner) in {(path.parent.parent.name, path.parent.name) for path in LIBRARIES}
               for kit, corner in MISSES)


@pytest.mark.parametrize("kit_name, path, design", cases())
def test_design_maps_onto_kit_cells(kit_name, path, design, tmp_path):
    kit = kits.load(kit_name)
    mapped = map_design(kit, path, design, tmp_path / f"{design.stem}.v")
    assert mapped.top == design.stem and mapped.library == path
    assert mapped.cells and set(mapped.cells) <= set(kit.cells)
    assert sum(mapped.cells.values()) == len(instances(mapped.netlist.read_text()))


@pytest.mark.slow
def test_library_cells_follow_the_kit_order():
    kit = kits.load("sky130hd")
    assert library_cells(kit, liberty.read(written("sky130hd", "tt_025C_0v30"))) == [
        f"{SKY130}a2bb2o_1", f"{SKY130}buf_1"]


@pytest.mark.slow
def test_chain_keeps_eight_path_stages(tmp_path):
    mapped = map_design(kits.load("sky130hd"), written("sky130hd", "tt_025C_0v40"), ROOT / "designs" / "chain.v",
                        tmp_path / "chain.v")
    cells = instances(mapped.netlist.read_text())
    driver = {cell.pins["Y"]: cell for cell in cells}

    # walk back from y, taking the input that a cell drives
    path, net = [], "y"
    while net != "a":
        stage = driver[net]
        path.insert(0, stage)
        (net,) = [value for pin, value in stage.pins.items() if pin != "Y" and (value in driver or value == "a")]
    assert [stage.cell for stage in path] == [f"{SKY130}nand2_1", f"{SKY130}nor2_1"] * 4

    # one tap on every stage output, each with one pin on the path
    path_nets = {"a"} | {stage.pins["Y"] for stage in path}
    taps = [cell for cell in cells if cell.name not in {stage.name for stage in path}]
    tapped = []
    for tap in taps:
        inputs = [value for pin, value in tap.pins.items() if pin != "Y" and value in path_nets]
        assert len(inputs) == 1, tap
        tapped += inputs
    assert sorted(tapped) == sorted(stage.pins["Y"] for stage in path)


# FAILURES
@pytest.mark.slow
def test_library_without_inverter_names_the_library(tmp_path):
    library = liberty.read(written("sky130hd", "tt_025C_0v40"))
    path = tmp_path / "no_inverter.lib"
    path.write_text(liberty.write(liberty.subset(library, [f"{SKY130}buf_1", f"{SKY130}a2bb2o_1"])))
    with pytest.raises(MappingError, match="ABC") as error:
        map_design(kits.load("sky130hd"), path, ROOT / "designs" / "c17.v", tmp_path / "c17.v")
    assert str(path) in str(error.value)


@pytest.mark.slow
def test_syntax_error_names_library_and_design(tmp_path):
    design = tmp_path / "broken.v"
    design.write_text("module broken (a, y);\n  input a output y;\nendmodule\n")
    library = written("asap7", "tt_025C_0v40")
    with pytest.raises(MappingError, match="syntax error") as error:
        map_design(kits.load("asap7"), library, design, tmp_path / "broken_mapped.v")
    assert str(library) in str(error.value) and str(design) in str(error.value)


def test_missing_library_fails(tmp_path):
    library = tmp_path / "missing.lib"
    with pytest.raises(MappingError, match="missing.lib"):
        map_design(kits.load("asap7"), library, ROOT / "designs" / "c17.v", tmp_path / "c17.v")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on the path"):
        map_design(kits.load("asap7"), written("asap7", "tt_025C_0v40"), ROOT / "designs" / "c17.v",
                   tmp_path / "c17.v")


@pytest.mark.parametrize("cell, name", [("\\$_AND_", "$_AND_"), ("unknown_cell", "unknown_cell")])
def test_cell_check_refuses_cells_outside_the_library(cell, name):
    netlist = f"""module top(a, b, y);
  input a;
  input b;
  output y;
  wire n;
  INVx1_ASAP7_75t_R _1_ (
    .A(n),
    .Y(y)
  );
  {cell} _2_ (
    .A(a),
    .B(b),
    .Y(n)
  );
endmodule
"""
    assert check_cells(netlist.replace(cell, "INVx1_ASAP7_75t_R"), ["INVx1_ASAP7_75t_R"]) == {"INVx1_ASAP7_75t_R": 2}
    with pytest.raises(MappingError) as error:
        check_cells(netlist, ["INVx1_ASAP7_75t_R"])
    assert f"{name} (1)" in str(error.value)


# COMMAND
@pytest.mark.slow
def test_map_command_prints_counts_and_names_a_failing_library(tmp_path, capsys):
    design = str(ROOT / "designs" / "c17.v")
    main(["map", "--kit", "asap7", "--lib", str(written("asap7", "tt_025C_0v40")), "--design", design,
          "--out", str(tmp_path / "c17.v")])
    assert "NAND2xp33_ASAP7_75t_R 6" in capsys.readouterr().out

    library = str(written("sky130hd", "tt_025C_0v30"))
    with pytest.raises(SystemExit) as exit_info:
        main(["map", "--kit", "sky130hd", "--lib", library, "--design", design, "--out", str(tmp_path / "c17_0v30.v")])
    assert exit_info.value.code not in (0, None) and library in str(exit_info.value.code)
