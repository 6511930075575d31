# Liberty parse time

The sky130 HD typical library ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, 12.8 MB, 428 cells),
read once by each tool on a machine with 8 cores.

| tool | what | seconds |
| --- | --- | ---: |
| ovmargin (lark 1.3.1, LALR, Python 3.11.7) | read and parse | 8.6 |
| ovmargin | write, then parse the written text | 9.1 |
| OpenSTA 3.1.0 | `sta -no_init -exit` with `read_liberty`, whole process | 0.7 |
| OpenSTA 3.1.0 | the same without `read_liberty` (start-up) | 0.1 |

Made by `.venv/bin/python tools/bench_parse.py`. Our parser is single-threaded; the figures are wall-clock times of one run.
