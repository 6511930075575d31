# CI

`.ci/run` makes a virtual environment, installs the package with its test extras, checks that ngspice, sta, yosys and signoff are on the path and that `$PDK_ROOT` and `$FLOW_HOME` are set, and runs `make ci`. That target runs pytest, rebuilds the CI sample (sky130_fd_sc_hd__nand2_1 at tt_025C_0v40 with its transfer deck, loop check and noise views, sg13g2_inv_1 at tt_025C_1v20 and INVx1_ASAP7_75t_R at tt_025C_0v40) from ngspice on cores 0 and 1 within each kit's counts of simulated decks and points, runs `signoff run` on `signoff/sky130hd.toml`, `signoff/ihp-sg13g2.toml` and `signoff/asap7.toml`, and prints `signoff/pending`.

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

`make noise-sample` writes the noise views of nand2_1 (both pins, one side state each) and of fa_1 B to COUT (positive unate, two side states) at tt_025C_0v40 and plays them back. It runs the transfer deck of fa_1 (nand2_1's runs already for the loop check), and the views take this run's transfer figures, this run's nand2_1 timing view and the committed fa_1 timing view. The glitch tables come from the committed files `lib/sky130hd/tt_025C_0v40/noise/glitch/sky130_fd_sc_hd__nand2_1.json` and `lib/sky130hd/tt_025C_0v40/noise/sample/sky130_fd_sc_hd__fa_1.json`, because one table costs thousands of transients. nand2_1's four tables took 250 decks and 23166 transients, 1195 s on four cores, and fa_1 B to COUT took 262 decks and 31081 transients, 3093 s on four cores (2026-12-21). That is several times the CI budget, so the rebuild of the glitch tables in CI stands in `signoff/pending` (`ovmargin:noise:ci-rebuild`). The playback then bisects every table and state directly at three points off its grid, and its misses fail CI.

The noise sample adds seven decks and 253 points to sky130: the transfer deck of fa_1 (37 points) and six playback decks, one per table and state (four of nand2_1 with 30 points each and two of fa_1 with 42 each). A rebuild of the sky130 sample from an empty cache in a clean clone simulated 84 decks and 3020 points in 638 s of wall time on cores 6 and 7 while other runs shared the machine (`python -m ovmargin.budget --kit build/sky130hd 999 99999` over the sky130 steps of `make sample`, 2026-12-21), and played back 21 points within 2.5 mV. The counts rose to 96 decks and 3440 points, which keeps a margin of 14% on both.

fa_1 B to COUT was chosen by measurement. Its two side states have DC chain values 33.8 mV apart in both directions (167.4 and 201.2 mV low to high, `make KIT=sky130hd CORNER=tt_025C_0v40 noise-dc`), against 11.2 mV for A to COUT and 22.5 mV for CIN to COUT. In its bisected `noise_immunity_high` table the states differ by up to 35.7 mV, at 4.64 ms and 1.39 fF (252.0 mV when !A&CIN against 216.3 mV when A&!CIN). In the `noise_immunity_high` table measured for A to COUT the states differ by at most 12.1 mV, at 5.24 ms and 1.39 fF. The `noise_immunity_low` table of B to COUT did not pass: after four refinements it stood at 37 widths and 22 loads, and a fifth would have taken it past 1000 points with one midpoint 9.6 mV off at the immune edge. The sample view therefore holds only the high table of B to COUT, which its cell attribute `ovm_noise_arcs` names, and the low table stands in `signoff/pending`.

The run behind these figures was `make sample PYTHON=.venv/bin/python` on 2026-12-20, from an empty cache. It took 854 s of wall time on cores 0 and 1 while other jobs shared the machine (the run of 2026-12-20 in the table above took 702 s for the same decks). The rebuilt sky130_fd_sc_hd__nand2_1.lib and sg13g2_inv_1.lib equal the committed cell files byte for byte.

The clones had no `../shared` beside them, so `signoff` judged the lock not applicable there. In CI a copy of `shared/` stands beside the clone and the lock is compared.
