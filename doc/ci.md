# CI

`.ci/run` makes a virtual environment, installs the package with its test extras, checks that ngspice, sta, yosys and signoff are on the path and that `$PDK_ROOT` and `$FLOW_HOME` are set, and runs `make ci`. That target runs pytest, rebuilds the CI sample (sky130_fd_sc_hd__nand2_1 at tt_025C_0v40 with its transfer deck, loop check and noise views, sg13g2_inv_1 at tt_025C_1v20 and INVx1_ASAP7_75t_R at tt_025C_0v40) from ngspice on cores 0 and 1 within each kit's counts of simulated decks and points, runs the path checks (`make paths-check`), runs `signoff run` on `signoff/sky130hd.toml`, `signoff/ihp-sg13g2.toml` and `signoff/asap7.toml`, and prints `signoff/pending`.

| run | cores | pytest | sample | whole `.ci/run` | verdict |
| --- | --- | --- | --- | --- | --- |
| clean clone, empty HOME, 2026-12-19, sky130 sample only | 8 (sample on 2) | 136 passed in 47 s | 68 ngspice runs, 388 s | 455 s | SIGNOFF OPEN |
| clean clone, empty HOME, 2026-12-20, both samples, whole run under `taskset -c 0,1` | 2 | 140 passed in 53 s | 95 ngspice runs, 702 s | 817 s for `make ci`, plus the install | SIGNOFF OPEN on both kits |
| clean clone, empty HOME, 2026-12-20, counted sample and OpenSTA proofs, whole run under `taskset -c 0,1` | 2 | 285 passed in 102 s | 95 decks and 3508 points simulated, 641 s | 814 s for `make ci`, plus the install | SIGNOFF OPEN on both kits |
| clean clone, empty HOME, 2026-12-20, with the tri-state and 0.3 V tests and the asap7 configuration, whole run under `taskset -c 0,1` | 2 | 374 passed and 1 listed miss (xfail) in 253 s | 105 decks and 3794 points simulated, 753 s | 1070 s for `make ci`, plus the install | SIGNOFF OPEN on all three kits |
| clean clone of e98e159, empty HOME, 2026-12-20, with the ASAP7 sample, whole run under `taskset -c 0,1` while other runs shared the machine | 2 | 426 passed and 1 listed miss (xfail) in 359 s | 119 decks and 4226 points simulated, 895 s | 1349 s for `make ci`, plus the install | SIGNOFF OPEN on sky130hd, SIGNOFF PASS on ihp-sg13g2 and asap7 |
| clean clone of 53b780c, empty HOME, 2026-12-20, with the three-state leakage and the finer step, whole run under `taskset -c 0,1` | 2 | 473 passed | 119 decks and 4226 points simulated, 877 s | 1465 s for `.ci/run` | SIGNOFF OPEN on sky130hd, SIGNOFF PASS on ihp-sg13g2 and asap7 |
| clean clone of 18fb0a6, empty HOME, 2026-12-21, with the deck count, whole run under `taskset -c 0,1` | 2 | 482 passed in 315 s | 119 decks and 4226 points simulated, 563 s | 978 s for `.ci/run` | SIGNOFF OPEN on sky130hd, SIGNOFF PASS on ihp-sg13g2 and asap7 |
| clean clone of 127599b, empty HOME, 2026-12-21, with the transfer deck and closed-loop check of nand2_1, whole run under `taskset -c 0,1` | 2 | 648 passed in 550 s | 122 decks and 4265 points simulated, 909 s; loop check of nand2_1 A within 0.005 mV in both states | 1529 s for `.ci/run` | SIGNOFF OPEN on sky130hd, SIGNOFF PASS on ihp-sg13g2 and asap7 |
| clean clone of b821e16, empty HOME, 2026-12-21, with the noise sample (views of nand2_1 and fa_1 B to COUT, played back), whole run under `taskset -c 0,1` while glitch runs used cores 2 to 7 | 2 | 728 passed in 468 s | 129 decks and 4518 points simulated, 569 s; playback of 21 points within 10 mV; both noise faults caught | 1111 s for `.ci/run` | SIGNOFF OPEN on sky130hd, SIGNOFF PASS on ihp-sg13g2 and asap7 |
| clean clone of 772defa, empty HOME, 2026-12-21, with the noise sample, the rebuilt noise view of nand2_1 and three noise faults, whole run under `taskset -c 0,1` while a glitch run used cores 2 to 7 | 2 | 728 passed in 433 s | 129 decks and 4518 points simulated, 760 s; playback of 21 points within 10 mV; the four faults caught | 1279 s for `.ci/run` | SIGNOFF OPEN on sky130hd, SIGNOFF PASS on ihp-sg13g2 and asap7 |
| clean clone of e40fbaa, empty HOME, 2026-12-21, after playback's direct bisection went through `direct_heights`, whole run under `taskset -c 0,1` | 2 | 728 passed in 416 s | 129 decks and 4518 points simulated, 749 s; playback of 21 points within 10 mV; the four faults caught | 1253 s for `.ci/run` | SIGNOFF OPEN on sky130hd, SIGNOFF PASS on ihp-sg13g2 and asap7 |
| clean clone of a0dd19b, empty HOME, 2026-12-21, with the glitch bisection from 0 to 2 VDD and the rebuild of nand2_1 A's tables, whole run under `taskset -c 0,1` while a glitch run used other cores | 2 | 785 passed in 595 s | 108 decks and 7058 points simulated, 1560 s; playback of 24 points within 10 mV; rebuilt 3 of 3; the four faults caught | 2296 s for `.ci/run` | SIGNOFF OPEN on sky130hd, SIGNOFF PASS on ihp-sg13g2 and asap7 |
| clean clone of 0148113, empty HOME, 2026-12-21, with the left-out states' transients and the fa_1 rows, whole run under `taskset -c 0,1` | 2 | 792 passed in 527 s | 108 decks and 7058 points simulated, 1470 s; playback of 24 points within 10 mV; rebuilt 3 of 3; the four faults caught | 2099 s for `.ci/run` | SIGNOFF OPEN on sky130hd, SIGNOFF PASS on ihp-sg13g2 and asap7 |
| clean clone of 746adf8, empty HOME, 2026-12-22, with the path checks, under `taskset -c 0,1` while the clone of d9e6d64 ran on cores 2 and 3 | 2 | 894 passed and 2 listed misses (xfail) in 509 s | 108 decks and 7058 points simulated, 2448 s; playback of 24 points within 10 mV; path checks 5, 2 and 2 decks in 145 s, c17 within +3.11, +4.72 and +6.18% at worst, the glitch cases passed; rebuilt 3 of 3; the four faults caught | 3308 s for `make ci`, plus the install | SIGNOFF OPEN on sky130hd, SIGNOFF PASS on ihp-sg13g2 and asap7 |
| clean clone of d9e6d64, empty HOME, 2026-12-22, the path decks on the timing decks' thresholds, under `taskset -c 2,3` beside the run above | 2 | 894 passed and 2 listed misses (xfail) in 558 s | the same counts, 2530 s; path checks the same counts in 86 s; rebuilt 3 of 3; the four faults caught | 3295 s for `make ci`, plus the install | SIGNOFF OPEN on sky130hd, SIGNOFF PASS on ihp-sg13g2 and asap7 |
| clean clone of 030e782, empty HOME, 2026-12-22, with the planted fault of the path glitch, whole run under `taskset -c 0,1` | 2 | 894 passed and 2 listed misses (xfail) in 537 s | 108 decks and 7058 points simulated, 1327 s; playback of 24 points within 10 mV; path checks 5, 2 and 2 decks in 68 s; rebuilt 3 of 3; the five faults caught | 2096 s for `make ci`, plus the install | SIGNOFF OPEN on sky130hd, SIGNOFF PASS on ihp-sg13g2 and asap7 |

Against the first run, which rebuilt nand2_1 alone in 388 s, sg13g2_inv_1 adds about 300 s.

## Sample counts

The sample is held to counts and not to seconds, because the machines are shared and a wall time moves from run to run. `make sample` removes the sampled corners and each sampled kit's `build/KIT/cache` and `build/KIT/run` first, so every deck is simulated and none is replayed from the cache. Note that this drops the cached runs of the kit's other corners as well. The runner logs each deck that ngspice ran in `build/KIT/run/simulated.tsv`, with its number of analyses. A point is one analysis: a timing grid point or probe, an FO4 window, and later a bisection step. `python -m ovmargin.budget` fails when a kit simulated more decks or more points than its row (`SAMPLE_COUNTS_KIT` in the Makefile, decks then points), and prints the wall time beside the counts as a figure only.

A deck costs its model load plus its points, so each count comes from its kit's cost per point. The model loads were measured before this run. The cost per point is the ngspice time of the run below, less the loads, over its points.

| kit | model load per deck | cost per point | cells |
| --- | --- | --- | --- |
| sky130hd | 6 s | 0.35 s | nand2_1 at tt_025C_0v40 |
| ihp-sg13g2 | 0.2 s | 0.27 s | sg13g2_inv_1 at tt_025C_1v20 |
| asap7 | under 3 s | 0.48 s, loads included | INVx1_ASAP7_75t_R at tt_025C_0v40 |

| kit | simulated (decks, points) | counts (decks, points) | margin | ngspice time at the counts |
| --- | --- | --- | --- | --- |
| sky130hd | 68, 2538 | 85, 3100 | 25%, 22% | 85 x 6 s + 3100 x 0.35 s = 1595 s |
| ihp-sg13g2 | 27, 970 | 36, 1220 | 33%, 26% | 36 x 0.2 s + 1220 x 0.27 s = 337 s |
| asap7 | 14, 432 | 18, 540 | 29%, 25% | 540 x 0.48 s = 259 s |

The decks include the FO4 decks (two on sky130 and ASAP7, and one on IHP, whose corner is its nominal one). At the counts the sample may use about 2190 s of ngspice time, 18 minutes on two cores, which is about the sample's row of the CI budget. The counts of a given flow and ngspice are the same on every run, and the margin leaves room for a grid that gains a refinement or a point that needs a wider window. The quarter-step rerun of a probe that misses the refinement bound and the DC level at the end of each deck later raised the sample to 74 decks and 2710 points on sky130 and 31 decks and 1057 points on IHP (rebuilds of both sample cells from empty build folders, byte-identical to the committed files), so the counts were raised to keep the margin. The ASAP7 sample (INVx1_ASAP7_75t_R at tt_025C_0v40) joined with the finer step for short delays and the ASAP7 abstol setting. From an empty cache it simulated 14 decks and 432 points, 206 s of ngspice time on one core that other runs shared, and its cell file equalled the committed one byte for byte (`python -m ovmargin.budget --kit build/asap7 999 99999 -- make KIT=asap7 CORNER=tt_025C_0v40 CELLS=INVx1_ASAP7_75t_R views` in a clean clone, 2026-12-20). Its cost per point above is that time over the points, because the deck times of a shared core do not separate the model load from the points. The FO4 decks of four and five windows took 3 to 5 s, which bounds the load.

The noise sample adds a fixed count to sky130: the transfer deck of nand2_1 (one deck of five DC sweeps) and the closed-loop check of its pin A in both loop states (two decks of 17 transients each, the bracket and 15 bisection steps). The counts rose by those 3 decks and 39 points to 88 and 3140, which keeps the margin they had. A loop transient costs more than a timing point. The six loop decks of `make noise-dc` at sky130 tt_025C_0v40 on 2026-12-21 took 28 to 80 s each on cores that other runs shared, so the two loop decks of the sample may take up to about 160 s of ngspice time.

## Noise sample

`make noise-sample` rebuilds nand2_1 A's two glitch tables from ngspice (`ovmargin glitch --arc A:Y`, into `build/sky130hd/tt_025C_0v40/noise/sample/`), and a `[[rebuilt]]` entry compares the file with the committed `lib/sky130hd/tt_025C_0v40/noise/sample/sky130_fd_sc_hd__nand2_1.json` byte for byte. It then writes the noise views of nand2_1 (both pins, one side state each) and of fa_1 B to COUT (positive unate, two side states) from the committed glitch files, with this run's transfer figures, this run's nand2_1 timing view and the committed fa_1 timing view, and plays them back. The committed nand2_1 file holds the same A tables as the sample's file (`tests/test_noise_lib.py`), so the view of nand2_1 carries the tables that CI rebuilt. Playback bisects every table and state directly at three points off its grid, and fa_1's tables at one fixed point more, and its misses fail CI.

The other tables of the sample come from committed files. nand2_1 B's two tables cost 3253 transients more, and fa_1 B to COUT's four tables 12272 (3430 for the `noise_immunity_high` table that passed, and 8842 for the `noise_immunity_low` table that was left out, `signoff/pending`). At the cost per transient below for nand2_1, and 1.9 times that for fa_1 (0.40 against 0.21 s a transient in the runs of the earlier method), they would add about 32 minutes on two cores. That is past the sample's row of the CI budget, so `ovmargin:noise:ci-rebuild` stands in `signoff/pending` for them.

A glitch table costs its transients. A rebuild of the sky130 sample from an empty cache in a clean clone of d979210 simulated 108 decks and 7058 points on cores 0 and 1, in 944 s of wall time while glitch runs loaded the other six cores (`make check` with the sky130 count raised, 2026-12-21). Its 30 glitch decks ran 4254 transients in 616 s of ngspice time, 0.145 s a transient with each deck's model load included. Of those, the rebuild of nand2_1 A's tables took 24 decks and 3974 transients (2342 and 1632, the same as the committed file), and playback 6 decks and 280 transients. The rest of the sample took 78 decks and 2804 points as before. The counts rose to 124 decks and 8050 points, which keeps a margin of 14% on both, and at 0.145 s a transient the glitch part takes about 10 minutes of ngspice time, 5 minutes on two cores.

fa_1 B to COUT was chosen by measurement, on heights cut at VDD (design review R26). In its `noise_immunity_high` table the two states differ by at least 35.4 mV at all four corners of the cell from 4.64 to 9.28 ms and from 1.39 to 3.06 fF, where both lie below VDD (252.1 against 216.3 mV at 4.64 ms and 1.39 fF), and playback's fixed point sits inside that cell at 6.03 ms and 1.89 fF. Of the other multi-state tables that passed, mux2i_2 A0 and A1 differ by at most 14.5 mV in such a cell, a2bb2o_1 B1 and B2 by 0.1 mV, and mux2i_2 S by 41.0 mV, but S changes sense between its two states. Its `noise_immunity_low` table did not pass, so the sample view holds only the high table of B to COUT, which its cell attribute `ovm_noise_arcs` names.

The run behind these figures was `make sample PYTHON=.venv/bin/python` on 2026-12-20, from an empty cache. It took 854 s of wall time on cores 0 and 1 while other jobs shared the machine (the run of 2026-12-20 in the table above took 702 s for the same decks). The rebuilt sky130_fd_sc_hd__nand2_1.lib and sg13g2_inv_1.lib equal the committed cell files byte for byte.

A fresh clone of 3c653fe with no build folder ran `signoff run signoff/sky130hd.toml --only faults -v` under `taskset -c 0,1`, after the README's install of the virtual environment, and passed 4 of 4 in 2046 s (2026-12-21): each fault's build and command made what they read.

The clones had no `../shared` beside them, so `signoff` judged the lock not applicable there. In CI a copy of `shared/` stands beside the clone and the lock is compared.

## Path checks

`make paths-check` runs after the sample, on the same two cores and under `python -m ovmargin.budget`. It times the worst path of `designs/c17.v` on each kit at tt_025C_0v40 (two decks a kit, one transient each) and runs the three coupled-glitch cases of `designs/paths.toml` on the sky130 chain (one deck a case, three bisections of 14 transients each). Both are accuracy gates and exit non-zero on a miss. `tests/test_paths_mapping.py` maps both designs onto every written timing view in pytest.

| kit | simulated (decks, points) | counts (decks, points) |
| --- | --- | --- |
| sky130hd | 5, 128 | 7, 160 |
| ihp-sg13g2 | 2, 2 | 3, 3 |
| asap7 | 2, 2 | 3, 3 |

The simulated figures are those of `make paths-check PYTHON=.venv/bin/python SAMPLE_CORES=2,3` in the work tree on 2026-12-22, with none of its decks in the cache, which took 75 s of wall time. The three glitch decks ran 126 transients. The counts keep a margin of at least 25% over that run, and its 75 s lie within the 5 minutes of the path checks' row of the CI budget.
