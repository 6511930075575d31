import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import lark

from ovmargin.liberty import parse, write
from ovmargin.liberty.reader import load

LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
COMMAND = ".venv/bin/python tools/bench_parse.py"


def sta_run(lines: str) -> tuple[float, str]:
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as script:
        script.write(lines)
    try:
        start = time.perf_counter()
        result = subprocess.run(["sta", "-no_init", "-exit", script.name], capture_output=True, text=True)
        seconds = time.perf_counter() - start
    finally:
        os.unlink(script.name)
    if result.returncode or "Error" in result.stdout + result.stderr:
        sys.exit(f"sta failed:\n{result.stdout}{result.stderr}")
    return seconds, result.stdout


def main():
    root = os.environ.get("PDK_ROOT") or sys.exit("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        sys.exit(f"missing {path}")

    # ovmargin
    start = time.perf_counter()
    library = parse(load(path), str(path))
    ours = time.perf_counter() - start
    start = time.perf_counter()
    again = parse(write(library), "written")
    trip = time.perf_counter() - start
    if again != library:
        sys.exit("round trip changed the tree")
    cells = len(library.cells())

    # OpenSTA
    startup, _ = sta_run("exit\n")
    sta_read, said = sta_run(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    if f"cells {cells}" not in said:
        sys.exit(f"sta did not read {cells} cells:\n{said}")
    version = subprocess.run(["sta", "-version"], capture_output=True, text=True).stdout.strip()
    size = path.stat().st_size / 1e6
    doc = f"""# Liberty parse time

The sky130 HD typical library ($PDK_ROOT/{LIBRARY}, {size:.1f} MB, {cells} cells),
read once by each tool on a machine with {os.cpu_count()} cores.

| tool | what | seconds |
| --- | --- | ---: |
| ovmargin (lark {lark.__version__}, LALR, Python {sys.version.split()[0]}) | read and parse | {ours:.1f} |
| ovmargin | write, then parse the written text | {trip:.1f} |
| OpenSTA {version} | `sta -no_init -exit` with `read_liberty`, whole process | {sta_read:.1f} |
| OpenSTA {version} | the same without `read_liberty` (start-up) | {startup:.1f} |

Made by `{COMMAND}`. Our parser is single-threaded; the figures are wall-clock times of one run.
"""
    target = Path(__file__).resolve().parent.parent / "doc" / "liberty_parse_time.md"
    target.write_text(doc)
    print(doc)


if __name__ == "__main__":
    main()
