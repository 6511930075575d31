# ovmargin

ovmargin characterises static CMOS standard cells at ultra-low voltage (0.3 to 0.5 V) and at each kit's nominal supply, and writes Liberty views that OpenSTA and Yosys read. Every table comes from our own ngspice runs on the kit's netlist and models. The kits' shipped Liberty files give the header (units, thresholds, derate), the cell interfaces and the reference tables that our results are compared against.

Set up and build the 0.4 V timing view of the sky130 cells, then run the tests and sign-off:

    python3 -m venv .venv && .venv/bin/pip install -e '.[test]' && make PYTHON=.venv/bin/python KIT=sky130hd CORNER=tt_025C_0v40 views
    make ci PYTHON=.venv/bin/python

## Tools

| tool | used for |
| --- | --- |
| ngspice 45 | every measurement |
| OpenSTA (`sta`) | reading the views, the arc dump (`tcl/arc_delays.tcl`) that proves round trip, subset, merge and scale, parse-time benchmark, the worst path of a mapped design and its SPICE deck (`tcl/path_spice.tcl`, `tcl/path_case.tcl`) |
| Yosys | reading the views (through `signoff`), mapping `designs/` onto the written views |
| `signoff` | sign-off of the timing views against fresh ngspice runs and the kits' tables |

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints. The kits are found through `$PDK_ROOT` and `$FLOW_HOME`.

## Flow

| target | what it does |
| --- | --- |
| `make KIT=sky130hd CORNER=tt_025C_0v40 views` | FO4 ratio, per-cell views under `build/KIT/CORNER/cells/`, merged view `build/KIT/CORNER/KIT_ovmargin_CORNER.lib` |
| `make KIT=sky130hd CORNER=tt_025C_0v40 noise-dc` | transfer curves of every studied and mapping cell with their figures and chain limits (`build/KIT/CORNER/noise/CELL.json`), the NAND2/NOR2 benchmark, and at tt_025C_0v40 the closed-loop check of the largest square, which fails on a miss of more than 2 mV |
| `make KIT=sky130hd CORNER=tt_025C_0v40 noise` | glitch tables of each cell (`build/KIT/CORNER/noise/glitch/CELL.json`), its noise view (`build/KIT/CORNER/noise/CELL.lib`, the timing view with the `noise_immunity_high` and `noise_immunity_low` tables and the transfer figures added) and their merge `KIT_ovmargin_CORNER_noise.lib`; a cell whose timing view or a table is left out is listed with the reason |
| `make KIT=... CORNER=... lib` | copies the merged view and the per-cell files into `lib/KIT/CORNER/` |
| `make KIT=... CORNER=... noise-lib` | plays back every table of each cell's noise view against direct bisection (`ovmargin playback`), copies the views and glitch tables of the cells that pass into `lib/KIT/CORNER/noise/`, lists the others, and merges the committed cell views |
| `make test` | pytest |
| `make sample` | rebuilds the CI sample (sky130_fd_sc_hd__nand2_1 at tt_025C_0v40 with its transfer deck, closed-loop check and pin A's two glitch tables, the noise views of nand2_1 and of fa_1 B to COUT written from the committed glitch tables and played back, sg13g2_inv_1 at tt_025C_1v20, INVx1_ASAP7_75t_R at tt_025C_0v40) on the cores of `SAMPLE_CORES` (default 0,1), from an empty cache, against its counts of simulated decks and points per kit |
| `make paths-check` | the timed path of `designs/c17.v` on each kit at tt_025C_0v40 and the coupled glitches of `designs/paths.toml` on sky130, both accuracy gates, on the cores of `SAMPLE_CORES` against each kit's counts of decks and points |
| `make paths` | timed paths of both designs at tt_025C_0v40 and at each kit's nominal corner, the glitch cases, and the tables of `doc/paths.md` (a user's run) |
| `make check` | the sample and `make paths-check`, then `signoff run` on `signoff/sky130hd.toml`, `signoff/ihp-sg13g2.toml` and `signoff/asap7.toml` |
| `make ci` | `test` and `check`, then prints `signoff/pending` |
| `make roundtrip` | parses, writes and reparses every shipped Liberty file of the three kits and writes `doc/liberty_round_trip.md` (a user's run, not CI's) |

A cell whose run or measurement fails is left out of the merged view, and the merge step prints it with its reason. The committed views are in `lib/`, the method and the measured results in `doc/`, and what is not built or not met yet in `signoff/pending`.

## Library commands

The `ovmargin` command subsets, merges, edits and scales Liberty files. Each reads plain or gzip input and writes plain text to the file given with `-o`:

    ovmargin subset -o inv_nand2.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1
    ovmargin merge -o cells.lib inv_nand2.lib nor2.lib
    ovmargin edit -o edited.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --set 'cell[sky130_fd_sc_hd__inv_1]/pin[Y]/max_capacitance=0.1' --delete 'cell[sky130_fd_sc_hd__inv_1]/leakage_power[when=A]'
    ovmargin scale -o sky130_ps_ff.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --time 1ps --capacitance 1ff

Subset keeps the templates that the named cells use. Merge keeps the header of its first input and the cells in input order (here two subsets of the same file, the second holding sky130_fd_sc_hd__nor2_1). Edits apply in the order given, and a path selects groups by name or by attributes (`timing[related_pin=A,when=B]`). Scale changes only the units named (`--time`, `--capacitance`, `--voltage`, `--current`, `--resistance`, `--power`) and rescales every value that carries them in decimal arithmetic. It refuses any value whose unit it cannot tell. Internal power follows capacitance times voltage squared. A number that plain notation cannot carry back exactly, such as 1.0 scaled by 1000, is written with an exponent (`1.0e3`), so that scaling back gives the source text again. OpenSTA reads `voltage_map` and `operating_conditions` voltages as volts whatever `voltage_unit` says, so a library meant for power analysis in OpenSTA should stay in volts.

## Noise reports

After `make noise-dc` at each corner of a kit, `ovmargin noise-report` writes the tables of `doc/noise_margins.md` from the build folders, and `ovmargin butterfly` draws a corner's NAND2/NOR2 butterfly:

    ovmargin noise-report --out doc/noise_margins.md --run build/sky130hd/tt_025C_0v40="make KIT=sky130hd CORNER=tt_025C_0v40 noise-dc" build/sky130hd/tt_025C_0v40
    ovmargin butterfly --build build/sky130hd/tt_025C_0v40 --out doc/figures/butterfly_sky130hd_tt_025C_0v40.png

The method is in `doc/noise_method.md`.

## Paths

`ovmargin map` maps a design onto the kit's cells of a written view with Yosys. `ovmargin timed-path` maps it, has OpenSTA write its worst path with `write_path_spice` for both launch edges, runs the decks in ngspice and exits 1 when the OpenSTA arrival lies more than 10% from the ngspice delay. `ovmargin path-glitch` couples an aggressor onto the nets that `designs/paths.toml` names and exits 1 when a glitch 10 mV below the receiver's table limit reaches the endpoint or one 10 mV above dies:

    ovmargin timed-path --kit asap7 --corner tt_025C_0v40 --design designs/c17.v --build build
    ovmargin path-glitch --cases designs/paths.toml --build build --json build/paths/records/glitch.json

The method and the figures are in `doc/paths.md`.

`ovmargin glitch` bisects each table between 0 and twice VDD and prints the transients that each table and side state cost. `ovmargin playback` reads written noise views, bisects each table directly in ngspice at three points off its grid (and at one fixed point of a pin with several side states), cuts both sides at VDD, and exits 1 when a point is more than 10 mV off or a table's widest row lies more than 5 mV from its DC chain value. `ovmargin noise-tables` writes `doc/noise_tables.md` from the glitch files and playback records, with `--benchmark` for a cell's cost before and after a change of method:

    ovmargin playback --view build/sky130hd/tt_025C_0v40/noise/sky130_fd_sc_hd__nand2_1.lib --kit sky130hd --corner tt_025C_0v40 --build build/sky130hd/tt_025C_0v40 --kit-lib build/sky130hd/kit.lib
