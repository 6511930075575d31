# Results

The views in `lib/` were built with `make KIT=... CORNER=... views lib`, each run pinned to two or three cores with `taskset`, and judged by `signoff run` on the committed files of each configuration (`signoff/sky130hd.toml`, `signoff/ihp-sg13g2.toml` and `signoff/asap7.toml`). Where a corner gained a cell, the cell files already committed there were copied into the build folder and merged again with the new one. The figures below are from those runs on 2026-12-20. The asap7 run ended SIGNOFF PASS. The sky130 and IHP runs with `--only liberty,logic,arcs,reference` failed only items on the pending list (sky130) or none (IHP).

The headers of the 52 files in `lib/` were rewritten without simulation by `taskset -c 7 .venv/bin/python tools/reheader.py`, which gives each cell file the header that `ovmargin cell` writes now (no kit comments, ASAP7 input and output levels at the corner's supply, SIMPLE's `default_max_transition` for NAND2xp33 and NOR2xp33) and merges each view again from its cell files. A rebuild from an empty cache of sky130_fd_sc_hd__nand2_1, INVx1_ASAP7_75t_R and NAND2xp33_ASAP7_75t_R at tt_025C_0v40 on one core gave files equal byte for byte to the rewritten ones. The ASAP7 views were then built again at every corner with the start-up file's `abstol` of 10 pA. The cells built at new corners were written by the new header code. sky130_fd_sc_hd__buf_1 at tt_025C_0v30, rebuilt from an empty cache with the finer step for short delays, equals its committed file byte for byte. sky130_fd_sc_hd__a2bb2o_1 at tt_025C_0v30 was rebuilt with the DC-level settle rule, the quarter-step rerun and the finer step (`make KIT=sky130hd CORNER=tt_025C_0v30 views` on two cores, 359 decks simulated and none taken from the cache). Its cell file equals the committed one byte for byte, so none of those rules moved a value of that cell. The headers were then rewritten once more by `taskset -c 0,1 .venv/bin/python tools/reheader.py` when the kit's `date` and `revision` were dropped from them, and that run changed no other line.

## Sign-off

| kit | corner | cells in the view | delay and slew items | worst arc error | kit median error |
| --- | --- | --- | --- | --- | --- |
| sky130hd | tt_025C_1v80 | a2bb2o_1, mux2i_2, fa_1, inv_1, buf_1, nand2_1, nor2_1 | 440, all pass | 3.9% (mux2i_2 A0 to Y rise slew, A1 and S low, on a grid point) | 17.2% over 19996 entries, bound 25% |
| sky130hd | tt_025C_0v50 | a2bb2o_1, mux2i_2, fa_1, inv_1, buf_1, nand2_1, nor2_1 | 440, all pass | 3.2% (buf_1 fall slew, between points) | the kit has no table |
| sky130hd | tt_025C_0v40 | a2bb2o_1, mux2i_2, fa_1, inv_1, buf_1, nand2_1, nor2_1 | 440, all pass | 3.5% (a2bb2o_1 B2 fall slew, between points) | the kit has no table |
| sky130hd | tt_025C_0v30 | a2bb2o_1, buf_1 | 136, all pass | 3.1% (a2bb2o_1 A1_N fall slew, on a grid point) | the kit has no table |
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
| sky130hd | tt_025C_0v30 | inv_1 | cell_fall at slew 1.567 ms and load 1.074 fF, near where the delay crosses zero, moves from -9.51 ns by 0.242 ns (2.54%) at a quarter of a step already divided by 64, over its bound of 2.5%; 360 decks |
| sky130hd | tt_025C_0v30 | nand2_1 | still off after five refinements (428 decks); the worst probe, B cell_fall when A at slew 3.162 ms and load 3.399 fF, is 199.6 ns direct against 105.0 ns interpolated (47.4%) |
| sky130hd | tt_025C_0v30 | nor2_1 | A cell_fall when B is low, at slew 2.247 ms and load 2.281 fF, near where the delay crosses zero, moves from -2.894 ns by 0.157 ns (5.42%) at a quarter of the time step, over its bound of 2.5%; 740 decks |
| sky130hd | tt_025C_0v30 | mux2i_2 | stopped at the deck count of 800, with 592 decks planned by the end of its fourth round and 628 more asked for in its fifth; the worst probe, A0 cell_fall when A1&!S at slew 2.158 ms and load 9.348 fF, is -79.83 ns direct against -618.5 ns interpolated (675% of the direct value), and A1 and S miss by 275% and 102%, each at a negative cell_fall near 2 ms slew |
| sky130hd | tt_025C_0v30 | fa_1 | the COUT arcs came through refinement in 219 decks, and the SUM arcs of CIN were still off after five refinements (763 decks); the worst probe, CIN to SUM cell_rise when !A&!B at slew 3.192 ms and load 0.5501 fF, is -69.61 ns direct against -148.4 ns interpolated (113%) |
| sky130hd | tt_025C_0v50 | ebufn_4 | three_state_disable cell_fall, which crosses zero inside the slew index, moves from 43.16 ns to 44.44 ns at a quarter of the time step (2.97%) at slew 1.464 us and 5.595 fF; 68 decks |
| sky130hd | tt_025C_0v40 | ebufn_4 | the same arc moves from 130.6 ns to 125.5 ns (3.93%) at slew 24.4 us and 7.794 fF; 64 decks |
| sky130hd | tt_025C_0v30 | ebufn_4 | A to Z fall_transition moves from 517.2 us to 500.8 us (3.18%) at slew 2.394 ms and 151.7 fF; the three-state arcs run alone also miss |

These cells are left out of their views and stand in `signoff/pending`. ebufn_4 at tt_025C_1v80 is built and left out by a row whose reason starts with 'tool:'. At 0.3 V the inverting sky130 cells switch well below the delay threshold, so their cell_fall tables cross zero at slow slews. There the refinement bound of 2.5% of the direct value shrinks toward the 1 ps floor, and both the grid and the time step would have to become ever finer near the zero line. The finer step for short delays brought inv_1's first miss, a 3.9% move at a quarter step at 2.394 ms slew, within its bound, and the arc then failed nearer the zero line. mux2i_2 and fa_1 at tt_025C_0v30 were built on 2026-12-21 from an empty cache, with the deck count of 800 in force (`make PYTHON=.venv/bin/python KIT=sky130hd CORNER=tt_025C_0v30 build/sky130hd/tt_025C_0v30/cells/CELL.done` on four to eight cores). Every worst probe of both cells is a negative delay at a slew between 1.8 and 3.2 ms.

## Cost

| kit | corner | FO4 delay of the kit's inverter | slew scale | decks for the cells, in the order of the table above |
| --- | --- | --- | --- | --- |
| sky130hd | tt_025C_1v80 | 58.6 ps | 1 | 84, 84, 140, 23, 8, 37, 39 |
| sky130hd | tt_025C_0v50 | 753 ns | 1.29e4 | 72, 128, 172, 42, 11, 50, 63 |
| sky130hd | tt_025C_0v40 | 8.80 us | 1.50e5 | 96, 138, 225, 46, 13, 66, 75 |
| sky130hd | tt_025C_0v30 | 130 us | 2.23e6 | 359, 25 |
| ihp-sg13g2 | tt_025C_1v20 | 46.6 ps | 1 | 137, 52, 26, 11, 50, 40 |
| ihp-sg13g2 | tt_025C_0v50 | 1.35 ns | 28.9 | 154, 75, 29, 14, 46, 49 |
| ihp-sg13g2 | tt_025C_0v40 | 8.72 ns | 187 | 135, 64, 37, 12, 49, 47 |
| ihp-sg13g2 | tt_025C_0v30 | 98.6 ns | 2116 | 178, 84, 48, 18, 89, 56 |
| asap7 | tt_025C_0v70 | 11.5 ps | 1 | 20, 20, 11, 5 |
| asap7 | tt_025C_0v50 | 21.9 ps | 1.90 | 10, 14, 9, 5 |
| asap7 | tt_025C_0v40 | 48.1 ps | 4.17 | 10, 14, 12, 5 |
| asap7 | tt_025C_0v30 | 272 ps | 23.6 | 21, 20, 14, 7 |

In the builds before this round, refinement grew the kit's 7 by 7 grids to between 7 by 7 (a2bb2o_1 A1_N at 0.4 V) and 23 by 15 (sg13g2_a21oi_2 B1 at 1.2 V). The counts include decks taken from the cache of interrupted runs of the same decks. The rows of sky130 at 1.8 V, IHP at 1.2 and 0.4 V, and the sky130 cells other than fa_1 at 0.5 and 0.4 V, are from the builds before this round. The sky130 misses at 0.3 V took 360 decks (inv_1), 428 (nand2_1), 740 (nor2_1), 592 (mux2i_2, stopped at the deck count) and 982 (fa_1, 219 for COUT and 763 for SUM) before they were left out.
