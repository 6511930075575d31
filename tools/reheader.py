# Rewrites the headers of the view files in lib/ after a change to the header code alone: first
# when the header dropped the kit's comments, set the input and output levels to the corner's
# supply and took each cell's defaults from its own kit file, then when it dropped the kit's date
# and revision. Nothing is simulated; the FO4 ratio is the one that `make lib` copied beside the
# view. Each cell file keeps its
# table templates and cell group and gets the header that `ovmargin cell` writes now, and each
# merged view is made again from its cell files as `ovmargin view` makes it.
import argparse
import json
import sys
import tempfile
from pathlib import Path

from ovmargin import cli, kits, liberty
from ovmargin.timing.flow import FlowError, cell_header, extract
from ovmargin.timing.view import assemble, fmt

ROOT = Path(__file__).resolve().parent.parent


def fo4_ratio(folder):
    """The FO4 ratio that the corner's build recorded, as `make lib` copied it."""
    path = folder / "fo4.json"
    try:
        return json.loads(path.read_text())["ratio"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"{path}: no FO4 ratio ({error})") from None


def reheader_cell(path, kit, corner, kit_library, ratio):
    old = liberty.read(path)
    if len(old.cells()) != 1:
        raise FlowError(f"{path}: holds {len(old.cells())} cells, not one")
    cell = old.cells()[0]
    header = cell_header(kit, corner, kit_library, kit_library.cell(cell.name), ratio)

    # The old header's limit must come from this ratio, from the kit header's default as the
    # old code took it or from the cell's own (a file already rewritten).
    written = old.attr("default_max_transition")
    expected = {fmt(kit_library.attr("default_max_transition").number() * ratio),
                header.attr("default_max_transition").text}
    if written is None or written.text not in expected:
        raise FlowError(f"{path}: default_max_transition {written} is none of {', '.join(sorted(expected))}, "
                        f"so the FO4 ratio {ratio} did not make it")

    path.write_text(liberty.write(assemble(header, old.groups("lu_table_template"), cell)))


def remerge(folder, kit, corner):
    view = folder / f"{kit.name}_ovmargin_{corner.name}.lib"
    order = [cell.name for cell in liberty.read(view).cells()]
    files = sorted(path.stem for path in (folder / "cells").glob("*.lib"))
    if sorted(order) != files:
        raise FlowError(f"{view} holds {', '.join(order)} but {folder / 'cells'} holds {', '.join(files)}")
    cli.main(["view", "--build", str(folder), "--out", str(view), *order])


def main():
    parser = argparse.ArgumentParser(description="rewrite the headers of the committed views")
    parser.add_argument("--lib", type=Path, default=ROOT / "lib")
    args = parser.parse_args()

    kit_folders = sorted(path for path in args.lib.iterdir() if path.is_dir())
    with tempfile.TemporaryDirectory() as scratch:
        for kit_folder in kit_folders:
            kit = kits.load(kit_folder.name)
            kit_path = Path(scratch) / kit.name / "kit.lib"
            extract(kit, kit_path)
            kit_library = liberty.read(kit_path)
            for folder in sorted(path for path in kit_folder.iterdir() if path.is_dir()):
                corner = kits.parse_corner(folder.name)
                ratio = fo4_ratio(folder)
                cells = sorted((folder / "cells").glob("*.lib"))
                for path in cells:
                    reheader_cell(path, kit, corner, kit_library, ratio)
                remerge(folder, kit, corner)
                print(f"{folder.relative_to(args.lib)}: {len(cells)} cell files and the merged view, "
                      f"FO4 ratio {ratio:.7g}")


if __name__ == "__main__":
    try:
        main()
    except (kits.KitError, liberty.LibertyError, FlowError) as error:
        sys.exit(f"reheader: {error}")
