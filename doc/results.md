# Results

The views in `lib/` were built with `make KIT=... CORNER=... views lib`, each run pinned to two or three cores with `taskset`, and judged by `signoff run` on the committed files of each configuration (`signoff/sky130hd.toml`, `signoff/ihp-sg13g2.toml` and `signoff/asap7.toml`). Where a corner gained a cell, the cell files already committed there were copied into the build folder and merged again with the new one. The figures below are from those runs on 2026-12-20. The asap7 run ended SIGNOFF PASS. The sky130 and IHP runs with `--only liberty,logic,arcs,reference` failed only items on the pending list.

The headers of the 52 files in `lib/` were rewritten without simulation by `taskset -c 7 .venv/bin/python tools/reheader.py`, which gives each cell file the header that `ovmargin cell` writes now (no kit comments, ASAP7 input and output levels at the corner's supply, SIMPLE's `default_max_transition` for NAND2xp33 and NOR2xp33) and merges each view again from its cell files. A rebuild from an empty cache of sky130_fd_sc_hd__nand2_1, INVx1_ASAP7_75t_R and NAND2xp33_ASAP7_75t_R at tt_025C_0v40 on one core gave files equal byte for byte to the rewritten ones. The ASAP7 views were then built again at every corner with the start-up file's `abstol` of 10 pA. The cells built at new corners were written by the new header code. sky130_fd_sc_hd__buf_1 at tt_025C_0v30, rebuilt from an empty cache with the finer step for short delays, equals its committed file byte for byte. sky130_fd_sc_hd__a2bb2o_1 at tt_025C_0v30 was not rebuilt, so its tables are from the code before the DC-level settle rule, the quarter-step rerun and the finer step.

## Sign-off

| kit | corner | cells in the view | delay and slew items | worst arc error | kit median error |
| --- | --- | --- | --- | --- | --- |
| sky130hd | tt_025C_1v80 | a2bb2o_1, mux2i_2, fa_1, inv_1, buf_1, nand2_1, nor2_1 | 440, all pass | 3.9% (mux2i_2 A0 to Y rise slew, A1 and S low, on a grid point) | 17.2% over 19996 entries, bound 25% |
| sky130hd | tt_025C_0v50 | a2bb2o_1, mux2i_2, fa_1, inv_1, buf_1, nand2_1, nor2_1 | 440, all pass | 3.2% (buf_1 fall slew, between points) | the kit has no table |
| sky130hd | tt_025C_0v40 | a2bb2o_1, mux2i_2, fa_1, inv_1, buf_1, nand2_1, nor2_1 | 440, all pass | 3.5% (a2bb2o_1 B2 fall slew, between points) | the kit has no table |
SKY0V30
| ihp-sg13g2 | tt_025C_1v20 | a21oi_2, xor2_1, inv_1, buf_1, nand2_1, nor2_1 | 144, all pass | 3.9% (nor2_1 A rise delay, between points) | 4.5% over 14428 entries, bound 25% |
| ihp-sg13g2 | tt_025C_0v50 | a21oi_2, xor2_1, inv_1, buf_1, nand2_1, nor2_1 | 144, all pass | 3.9% (xor2_1 A to X rise slew, B high, on a grid point) | the kit has no table |
| ihp-sg13g2 | tt_025C_0v40 | a21oi_2, xor2_1, inv_1, buf_1, nand2_1, nor2_1 | 144, all pass | 4.0% (a21oi_2 A1 rise slew, between points) | the kit has no table |
| ihp-sg13g2 | tt_025C_0v30 | a21oi_2, xor2_1, inv_1, buf_1, nand2_1, nor2_1 | 144, all pass | 1.9% (nor2_1 B fall slew, between points) | the kit has no table |
| asap7 | tt_025C_0v70 | NAND2xp33, NOR2xp33, INVx1, BUFx2 | 48, all pass | 2.2% (INVx1 rise slew, between points) | 2.76% over 1960 entries, bound 25% |
| asap7 | tt_025C_0v50 | NAND2xp33, NOR2xp33, INVx1, BUFx2 | 48, all pass | 2.4% (NAND2xp33 A rise slew, between points) | the kit has no table |
| asap7 | tt_025C_0v40 | NAND2xp33, NOR2xp33, INVx1, BUFx2 | 48, all pass | 2.3% (INVx1 fall slew, on a grid point) | the kit has no table |
| asap7 | tt_025C_0v30 | NAND2xp33, NOR2xp33, INVx1, BUFx2 | 48, all pass | 1.0% (BUFx2 fall delay, between points) | the kit has no table |

An arc error compares a table value with `signoff`'s own ngspice run at the same point, on a grid point and between grid points, against the nearer end of the range that `signoff` gives where several side states apply. Over the items that give a single simulated value, the median arc error is 0.19% to 0.39% at the sky130 and IHP corners and 0.30% to 0.55% at the ASAP7 corners. Logic and liberty (OpenSTA and Yosys read the views, pins, senses and conditions agree) pass. The rebuilt cell files of the CI sample and the planted fault `merge_drops_when` are judged in CI (see CI).

Against the kits' own tables, the sky130 cell furthest off is fa_1 (20.4% median) and the sg13g2 cell furthest off is inv_1 (6.1%). The ASAP7 cell furthest off at tt_025C_0v70 is NAND2xp33 (2.82%). We did not look into why the sky130 tables differ more.

## Misses

| kit | corner | cell | what was measured |
| --- | --- | --- | --- |
| sky130hd | tt_025C_0v30 | mux2i_2 | 169 points of A0 (A1 and S low) did not settle within 2% of VDD of the rail in three windows; its rerun with settling judged against its DC level was stopped unfinished |
| sky130hd | tt_025C_0v30 | inv_1 | cell_fall at slew 2.394 ms and load 2.032 fF moves by 3.91% at a quarter of the time step, over its bound of 2.5% |
| sky130hd | tt_025C_0v30 | nand2_1 | B cell_fall at slew 1.321 ms and load 0.704 fF moves by 10.2% at a quarter of the time step, over its bound of 2.5% |
| asap7 | tt_025C_0v70 | BUFx2 | not finished; its four decks that ended took 9.3 s a point (2.0 s at 0.4 V), and its fifth, which holds the three slowest slews, was stopped after 75 minutes |
| asap7 | tt_025C_0v50 | BUFx2 | not finished; its four decks that ended took 31 s a point, and its fifth was stopped after 45 minutes |

These cells are left out of their views and stand in `signoff/pending`, with the cells and corners that were not run.

## Cost

| kit | corner | FO4 delay of the kit's inverter | slew scale | decks for the cells, in the order of the table above |
| --- | --- | --- | --- | --- |
| sky130hd | tt_025C_1v80 | 58.6 ps | 1 | 84, 84, 140, 23, 8, 37, 39 |
| sky130hd | tt_025C_0v50 | 753 ns | 1.29e4 | 72, 128, 42, 11, 50, 63 |
| sky130hd | tt_025C_0v40 | 8.80 us | 1.50e5 | 96, 138, 46, 13, 66, 75 |
| sky130hd | tt_025C_0v30 | 130 us | 2.23e6 | 327, 22 |
| ihp-sg13g2 | tt_025C_1v20 | 46.6 ps | 1 | 137, 52, 26, 11, 50, 40 |
| ihp-sg13g2 | tt_025C_0v40 | 8.72 ns | 187 | 135, 64, 37, 12, 49, 47 |
| asap7 | tt_025C_0v70 | 11.5 ps | 1 | 18, 18, 10 |
| asap7 | tt_025C_0v50 | 21.9 ps | 1.90 | 10, 13, 8 |
| asap7 | tt_025C_0v40 | 48.1 ps | 4.17 | 10, 13, 11, 5 |

Refinement grows the kit's 7 by 7 grids to between 7 by 7 (a2bb2o_1 A1_N at 0.4 V) and 23 by 15 (sg13g2_a21oi_2 B1 at 1.2 V). The counts include decks taken from the cache of interrupted runs of the same decks.
