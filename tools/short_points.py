"""Grid points of the committed views whose shortest delay or slew is near or under the deck's largest step.

    python tools/short_points.py

Needs build/KIT/CORNER/fo4.json of each committed corner (`make KIT=... CORNER=... build/KIT/CORNER/fo4.json`).
"""
import glob
import json
import sys
from pathlib import Path

from ovmargin import liberty
from ovmargin.timing.characterise import STEP_FLOOR, Window
from ovmargin.timing.measure import Thresholds


NAMES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def table(timing, name):
    found = timing.groups(name)
    if not found:
        return None
    group = found[0]
    slews = group.complexes("index_1")[0].values[0].floats()
    loads = group.complexes("index_2")[0].values[0].floats()
    return slews, loads, [row.floats() for row in group.complexes("values")[0].values]


def main():
    missing = []
    for folder in sorted(glob.glob("lib/*/*")):
        kit, corner = Path(folder).parts[-2:]
        fo4_path = Path("build") / kit / corner / "fo4.json"
        if not fo4_path.exists():
            missing.append(str(fo4_path))
            continue
        fo4 = json.loads(fo4_path.read_text())["corner_fo4"]
        for path in sorted(glob.glob(f"{folder}/cells/*.lib")):
            library = liberty.read(path)
            facts = liberty.facts(library, path)
            window = Window(fo4, Thresholds.from_header(facts))
            time_unit, cap_unit = facts.time_unit.scale, facts.capacitive_load_unit.scale
            nearest, points, over = None, 0, 0
            for cell in library.cells():
                for pin in cell.groups("pin"):
                    for timing in pin.groups("timing"):
                        tables = [table(timing, name) for name in NAMES]
                        if None in tables:
                            continue
                        slews, loads, _ = tables[0]
                        for row, slew in enumerate(slews):
                            for column, load in enumerate(loads):
                                delay = min(abs(values[row][column]) for _, _, values in tables) * time_unit
                                step = window.step(slew * time_unit, load * cap_unit)
                                points += 1
                                over += step > max(delay, STEP_FLOOR)
                                if nearest is None or step / delay > nearest[0]:
                                    nearest = (step / delay, delay, step)
            print(f"{kit} {corner} {Path(path).stem}: {over} of {points} points with the step over the shortest value "
                  f"and the floor; nearest {nearest[1]:.3g} s value against {nearest[2]:.3g} s step")
    if missing:
        sys.exit("no FO4 record: " + ", ".join(missing))


if __name__ == "__main__":
    main()
