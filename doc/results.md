# Results

The figures below come from one build of both corners on 8 cores (`make KIT=sky130hd CORNER=tt_025C_1v80 views lib`, then the same for tt_025C_0v40) and from `signoff run signoff/sky130hd.toml` on the committed views, which ended SIGNOFF OPEN with every failed item on the pending list.

## Sign-off

| check | tt_025C_1v80 | tt_025C_0v40 |
| --- | --- | --- |
| liberty (OpenSTA and Yosys read, pins, senses, conditions) | pass for the three cells | pass for the three cells |
| logic | 3 of 3 cells | 3 of 3 cells |
| arcs, delay and slew items | 152 of 152, worst 2.1% | 152 of 152, worst 3.5% |
| arcs, median error | 0.37% | 0.22% |
| reference, kit median error (plain netlist, bound 25%) | 13.2% over 6580 entries | not applicable, the kit ships no 0.4 V table |
| rebuilt (nand2_1 cell file at 0.4 V) | | pass |

The arc errors compare each table value with `signoff`'s own ngspice run at the same point, on a grid point and between grid points. Where a default group covers several side states, the comparison is with the slowest state. The worst item at 0.4 V is the fall slew of a2bb2o_1 from B2 (A1_N, A2_N and B1 high) between grid points. Of the three cells, a2bb2o_1 lies furthest from the kit's tables, with a median of 16.7%.

## Grids

Rows are slew points by load points after refinement, starting from the kit's 7 by 7 grid.

| cell | pin | tt_025C_1v80 | tt_025C_0v40 |
| --- | --- | --- | --- |
| inv_1 | A | 14 x 16 | 21 x 22 |
| nand2_1 | A | 12 x 17 | 18 x 20 |
| nand2_1 | B | 13 x 13 | 17 x 18 |
| a2bb2o_1 | A1_N | 8 x 10 | 7 x 7 |
| a2bb2o_1 | A2_N | 8 x 7 | 7 x 7 |
| a2bb2o_1 | B1 | 9 x 7 | 11 x 9 |
| a2bb2o_1 | B2 | 9 x 7 | 11 x 10 |

The FO4 delay of inv_1 is 58.6 ps at 1.8 V and 8.80 us at 0.4 V, so the 0.4 V slew index is the kit's scaled by 1.50e5. The build ran 23, 37 and 84 decks for the three cells at 1.8 V and 46, 66 and 96 at 0.4 V. Of these, 5 and 34 decks at 1.8 V and all 46 of inv_1 at 0.4 V came from the cache of an interrupted run of the same decks.
