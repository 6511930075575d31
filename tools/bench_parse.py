"""Time our parse of the sky130 HD typical library beside OpenSTA's read_liberty.

Run from the repo root: .venv/bin/python tools/bench_parse.py
Writes doc/liberty_parse_time.md. A benchmark, not a test."""
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import lark

from ovmargin.liberty import parse, write
from ovmargin.liberty.reader import load

REL = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
COMMAND = ".venv/bin/python tools/bench_parse.py"


def sta_run(lines: str) -> tuple[float, str]:
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as f:
        f.write(lines)
    try:
        t = time.perf_counter()
        r = subprocess.run(["sta", "-no_init", "-exit", f.name], capture_output=True, text=True)
        dt = time.perf_counter() - t
    finally:
        os.unlink(f.name)
    if r.returncode or "Error" in r.stdout + r.stderr:
        sys.exit(f"sta failed:\n{r.stdout}{r.stderr}")
    return dt, r.stdout


def main():
    root = os.environ.get("PDK_ROOT") or sys.exit("PDK_ROOT is not set")
    path = Path(root) / REL
    if not path.is_file():
        sys.exit(f"missing {path}")
    t = time.perf_counter()
    src = load(path)
    lib = parse(src, str(path))
    ours = time.perf_counter() - t
    t = time.perf_counter()
    again = parse(write(lib), "written")
    trip = time.perf_counter() - t
    if again != lib:
        sys.exit("round trip changed the tree")
    start, _ = sta_run("exit\n")
    sta, said = sta_run(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    if f"cells {len(lib.cells())}" not in said:
        sys.exit(f"sta did not read {len(lib.cells())} cells:\n{said}")
    version = subprocess.run(["sta", "-version"], capture_output=True, text=True).stdout.strip()
    size = path.stat().st_size / 1e6
    doc = f"""# Liberty parse time

The sky130 HD typical library ($PDK_ROOT/{REL}, {size:.1f} MB, {len(lib.cells())} cells),
read once by each tool on a machine with {os.cpu_count()} cores.

| tool | what | seconds |
| --- | --- | ---: |
| ovmargin (lark {lark.__version__}, LALR, Python {sys.version.split()[0]}) | read and parse | {ours:.1f} |
| ovmargin | write, then parse the written text | {trip:.1f} |
| OpenSTA {version} | `sta -no_init -exit` with `read_liberty`, whole process | {sta:.1f} |
| OpenSTA {version} | the same without `read_liberty` (start-up) | {start:.1f} |

Made by `{COMMAND}`. Our parser is single-threaded; the figures are wall-clock times of one run.
"""
    out = Path(__file__).resolve().parent.parent / "doc" / "liberty_parse_time.md"
    out.write_text(doc)
    print(doc)


if __name__ == "__main__":
    main()
