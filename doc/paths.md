# Path test

The noise view is judged in a real path. Yosys maps each design of `designs/` onto the kit's studied and mapping cells of a written timing view, OpenSTA reports the worst path and writes it as SPICE with `write_path_spice`, and ngspice runs that deck on the kit's netlist and models. Without an aggressor the deck gives the timed-path check. With an aggressor coupled onto one net of the path it gives the glitch check, where a glitch 10 mV below the receiver's table limit must die before the endpoint and one 10 mV above must reach it.

| design | path | used for |
| --- | --- | --- |
| `designs/c17.v` | ISCAS-85 c17, six NAND gates | timed path of each kit, the CI gate at tt_025C_0v40 |
| `designs/chain.v` | eight alternating NAND and NOR stages with a NAND tap on every stage output | timed path, and the coupled glitches, which need at least `chain_stages` gates after the receiver |

## Mapping

`ovmargin map` writes `ovmargin subset` of the view to the kit's studied and mapping cells, runs `synth -flatten`, `abc -liberty` and `opt_clean`, and writes the netlist with `write_verilog -noexpr`, so that a gate ABC left unmapped shows as a cell. A netlist that holds any cell outside the library fails, naming the library. `tests/test_paths_mapping.py` maps both designs onto every written timing view of the three kits. The sky130hd tt_025C_0v30 view holds only a2bb2o_1 and buf_1, because inv_1, nand2_1 and nor2_1 are left out at 0.3 V, and ABC fails on it. Those two cases are listed misses of the test and stand in `signoff/pending`.

## Path decks

OpenSTA runs twice on the mapped netlist (`tcl/path_spice.tcl`, then `tcl/path_case.tcl`). Every input is driven at the smallest slew of the library's index, and every output port is loaded with one input of the kit's inverter.

1. The first pass finds the worst path and writes it for a rising and a falling launch edge. `write_path_spice` reads a port-order file that holds only each used cell's `.subckt` line and `.ends`, generated from the kit netlist, because its scan of the kit's own cell bodies stops with error 1605.
2. The second pass reports the same path for each launch edge with `set_case_analysis` on the path gates' side inputs at the levels that the deck holds. Without the constants OpenSTA times each stage by its slowest side state. On c17 in sky130 at 0.4 V that put the rising launch 28% above ngspice, through a2bb2o_1 A1_N with three states, and with them 3.1% above.

The deck keeps OpenSTA's launch source, side-input sources and stage subcircuits, and we change the following:

- the kit's model lines and `.include` of the kit netlist replace the two generated includes (ASAP7's netlist has its M devices renamed to N);
- `.temp` is set from the corner;
- every output port gets the `set_load` capacitor, which is not written;
- the largest step is 2% of the least slew that OpenSTA reports on the path, in place of 0.1 ps;
- each 0.1 mohm resistor that joins the pins of a net is written as 1 ohm;
- ngspice runs with one thread, in its own folder.

The wire resistors are changed because their 10^4 S against the subthreshold currents of a 0.4 V path leave Newton at the limit of double precision. In a probe on the sky130 chain at 0.4 V (2026-12-22) the rising deck without endpoint loads took 8.6 iterations a point and rejected 426 of 8699 points, and the quiet deck of a glitch case took 30 iterations a point, five times the time of the same deck with 1 ohm. With 0.01, 1 or 100 ohm the rising deck took 2 iterations a point with no rejected point, and its path delay moved by 0.01% between them and by 0.11% from the 0.1 mohm deck.

## Timed paths

ngspice measures each path point at the library's delay and slew thresholds, and the path delay runs from the launch input to the endpoint. The gate is 10% between the OpenSTA arrival and the ngspice delay, for both launch edges. CI runs c17 on each kit at tt_025C_0v40 (`make paths-check`). The chain and the nominal corners are a user's run (`make paths`), and its figures are the tables below.

The stage table shows errors that cancel in a path's total. In the rising launch of the sky130 chain at 0.4 V the NOR2 stages are 3.5 to 9.2% slow in OpenSTA and the NAND2 stages after the first 4.3 to 7.5% fast, while the path lies within 1.8%. The ASAP7 chain misses at both corners (+12.0% rising at 0.4 V, +19.2% at 0.7 V), and c17 misses at 0.7 V by 10.5%. The middle stages of the ASAP7 chain are 9 to 16% slow in OpenSTA at 0.4 V, while the same cells pass signoff's arcs check. Most of that excess comes from the taps. `write_path_spice` holds each tap's side input low, so the tap's output stays high and its input draws less charge than the written pin capacitance, which is charge over swing with the output switching. In a probe on the rising decks of `make paths` with the taps' side sources set to VDD, so that the taps switch (ngspice, 2026-12-22), the ngspice delay rose from 0.6930 to 0.7631 ns at 0.4 V, which puts OpenSTA +1.7% off, and from 0.1310 to 0.1464 ns at 0.7 V, +6.5%. A single pin capacitance cannot hold both cases, so the written views stay as they are. These paths stand in `signoff/pending` with their errors.

## Coupled glitches

The glitch cases are in `designs/paths.toml`. The chain's rising-launch deck is used with its launch input held at its first level, so every net of the path sits at a rail. An aggressor ramps from the net's rail to the other one through a coupling capacitor onto the receiving pin of one path gate. ngspice measures the glitch there, which is its height from the quiet level and its time above half, two thirds and 90% of the height. It also measures the endpoint's farthest excursion. A glitch reaches the endpoint when the endpoint comes within 10% of VDD of its far rail, which is the rule of the glitch tables (`ovmargin.noise.glitch.propagates`).

The receiver's table is read from its written noise view (`lib/sky130hd/tt_025C_0v40/noise/`) at the receiver's output-net capacitance from OpenSTA's report, for the side state whose `when` holds. The deck carries the table row at that load as a piecewise-linear function of the width, so that each transient is judged against the table at its own half-height width. Python looks the table up again at the two ends of each search and fails on a difference of more than 1 uV.

Each case runs three bisections on the coupling capacitor, in log scale, of 12 steps each after both ends of the bracket are checked:

- the path threshold, where the endpoint first flips;
- the glitch at the table value less 10 mV;
- the glitch at the table value plus 10 mV.

A bracket whose end fails its check is an error that names the net. A glitch whose trailing edge stays past half height until the window ends counts as over its target, because it is wider than any that the bracket measured.

The gate holds two gated cases whose widths differ by at least three times. Each case's below glitch must die and its above glitch must reach the endpoint, at least `chain_stages` gates after the receiver. The table may change by at most 5 mV over a quarter of the width either side, and it must lie at least 20 mV below VDD. The third case sits on a steep part of nand2_1 B's table and is a finding, not gated. At the above glitches the time above two thirds of the height is 0.966 to 1.024 times a triangle's, and above 90% 0.929 to 1.075 times, so these coupled glitches are close to the table's triangle.

The planted fault `path_glitch_other_table` (`tests/faults/path_glitch_other_table.patch`, a `[[fault]]` of `signoff/sky130hd.toml`) makes the glitch check read the receiver's other table. In a copy of the project it failed both gated cases, the nand2_1 case by a below glitch that reached the endpoint against a limit of 252.7 mV and the nor2_1 case by an above glitch that died against 161.3 mV (`ovmargin path-glitch --cases designs/paths.toml --build build`, 2026-12-22).

At the two gated widths the path threshold lies 1.5 mV and 0.2 mV below the table value. On the steep part it lies 3.5 mV above, where the table changes by 12.2 mV over a quarter of the width.

## Results

<!-- path-report begin -->

OpenSTA arrival against the ngspice path delay of each worst path and launch edge, from `make paths` on 2026-12-22.

| kit | corner | design | path | launch | OpenSTA (ns) | ngspice (ns) | error (%) | within 10% |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130hd | tt_025C_0v40 | c17 | `N2` to `N23`, 2 gates | rise | 24090 | 23360 | +3.11 | pass |
| sky130hd | tt_025C_0v40 | c17 | `N2` to `N23`, 2 gates | fall | 27570 | 27370 | +0.72 | pass |
| sky130hd | tt_025C_0v40 | chain | `e[0]` to `t[7]`, 9 gates | rise | 159700 | 157000 | +1.77 | pass |
| sky130hd | tt_025C_0v40 | chain | `e[0]` to `t[7]`, 9 gates | fall | 81070 | 82820 | -2.10 | pass |
| sky130hd | tt_025C_1v80 | c17 | `N2` to `N23`, 2 gates | rise | 0.1775 | 0.1714 | +3.52 | pass |
| sky130hd | tt_025C_1v80 | c17 | `N2` to `N23`, 2 gates | fall | 0.1851 | 0.1853 | -0.11 | pass |
| sky130hd | tt_025C_1v80 | chain | `e[0]` to `t[7]`, 9 gates | rise | 0.6933 | 0.6847 | +1.26 | pass |
| sky130hd | tt_025C_1v80 | chain | `e[0]` to `t[7]`, 9 gates | fall | 0.4535 | 0.4467 | +1.52 | pass |
| ihp-sg13g2 | tt_025C_0v40 | c17 | `N6` to `N22`, 3 gates | rise | 53.21 | 50.81 | +4.72 | pass |
| ihp-sg13g2 | tt_025C_0v40 | c17 | `N6` to `N22`, 3 gates | fall | 44.63 | 40.73 | +9.57 | pass |
| ihp-sg13g2 | tt_025C_0v40 | chain | `e[0]` to `t[7]`, 9 gates | rise | 197.6 | 188.0 | +5.13 | pass |
| ihp-sg13g2 | tt_025C_0v40 | chain | `e[0]` to `t[7]`, 9 gates | fall | 82.32 | 84.95 | -3.10 | pass |
| ihp-sg13g2 | tt_025C_1v20 | c17 | `N6` to `N22`, 3 gates | rise | 0.1717 | 0.1620 | +6.01 | pass |
| ihp-sg13g2 | tt_025C_1v20 | c17 | `N6` to `N22`, 3 gates | fall | 0.1621 | 0.1484 | +9.23 | pass |
| ihp-sg13g2 | tt_025C_1v20 | chain | `e[0]` to `t[7]`, 9 gates | rise | 0.7277 | 0.6874 | +5.86 | pass |
| ihp-sg13g2 | tt_025C_1v20 | chain | `e[0]` to `t[7]`, 9 gates | fall | 0.4213 | 0.4070 | +3.52 | pass |
| asap7 | tt_025C_0v40 | c17 | `N3` to `N22`, 3 gates | rise | 0.2213 | 0.2086 | +6.07 | pass |
| asap7 | tt_025C_0v40 | c17 | `N3` to `N22`, 3 gates | fall | 0.2315 | 0.2180 | +6.18 | pass |
| asap7 | tt_025C_0v40 | chain | `a` to `t[7]`, 9 gates | rise | 0.7760 | 0.6930 | +11.97 | miss |
| asap7 | tt_025C_0v40 | chain | `a` to `t[7]`, 9 gates | fall | 0.7864 | 0.7367 | +6.74 | pass |
| asap7 | tt_025C_0v70 | c17 | `N3` to `N22`, 3 gates | rise | 0.04462 | 0.04039 | +10.46 | miss |
| asap7 | tt_025C_0v70 | c17 | `N3` to `N22`, 3 gates | fall | 0.05106 | 0.04628 | +10.33 | miss |
| asap7 | tt_025C_0v70 | chain | `a` to `t[7]`, 9 gates | rise | 0.1560 | 0.1310 | +19.16 | miss |
| asap7 | tt_025C_0v70 | chain | `a` to `t[7]`, 9 gates | fall | 0.1736 | 0.1503 | +15.51 | miss |

Delay and output slew of each gate on those paths, OpenSTA against ngspice, from `make paths` on 2026-12-22.

| kit | corner | design | launch | pin | cell | edge | delay OpenSTA (ns) | delay ngspice (ns) | delay error (%) | slew OpenSTA (ns) | slew ngspice (ns) | slew error (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130hd | tt_025C_0v40 | c17 | rise | `_7_/X` | sky130_fd_sc_hd__a2bb2o_1 | fall | 16830 | 16660 | +1.05 | 3996 | 2864 | +39.52 |
| sky130hd | tt_025C_0v40 | c17 | rise | `_8_/Y` | sky130_fd_sc_hd__inv_1 | rise | 7258 | 6707 | +8.21 | 5654 | 5790 | -2.36 |
| sky130hd | tt_025C_0v40 | c17 | fall | `_7_/X` | sky130_fd_sc_hd__a2bb2o_1 | rise | 22780 | 22240 | +2.46 | 6357 | 5390 | +17.94 |
| sky130hd | tt_025C_0v40 | c17 | fall | `_8_/Y` | sky130_fd_sc_hd__inv_1 | fall | 4786 | 5135 | -6.80 | 1381 | 2236 | -38.25 |
| sky130hd | tt_025C_0v40 | chain | rise | `_07_/Y` | sky130_fd_sc_hd__nand2_1 | fall | 3965 | 3679 | +7.77 | 3355 | 2917 | +15.01 |
| sky130hd | tt_025C_0v40 | chain | rise | `_08_/Y` | sky130_fd_sc_hd__nor2_1 | rise | 21180 | 19400 | +9.20 | 22820 | 21650 | +5.41 |
| sky130hd | tt_025C_0v40 | chain | rise | `_09_/Y` | sky130_fd_sc_hd__nand2_1 | fall | 17270 | 18050 | -4.32 | 5101 | 6012 | -15.15 |
| sky130hd | tt_025C_0v40 | chain | rise | `_10_/Y` | sky130_fd_sc_hd__nor2_1 | rise | 22130 | 20340 | +8.83 | 22820 | 21650 | +5.39 |
| sky130hd | tt_025C_0v40 | chain | rise | `_11_/Y` | sky130_fd_sc_hd__nand2_1 | fall | 17270 | 18050 | -4.32 | 5101 | 6012 | -15.16 |
| sky130hd | tt_025C_0v40 | chain | rise | `_12_/Y` | sky130_fd_sc_hd__nor2_1 | rise | 22130 | 20340 | +8.83 | 22820 | 21650 | +5.39 |
| sky130hd | tt_025C_0v40 | chain | rise | `_13_/Y` | sky130_fd_sc_hd__nand2_1 | fall | 17270 | 18060 | -4.33 | 5101 | 6014 | -15.18 |
| sky130hd | tt_025C_0v40 | chain | rise | `_14_/Y` | sky130_fd_sc_hd__nor2_1 | rise | 22500 | 21740 | +3.50 | 23290 | 23150 | +0.63 |
| sky130hd | tt_025C_0v40 | chain | rise | `_15_/Y` | sky130_fd_sc_hd__nand2_1 | fall | 16000 | 17300 | -7.50 | 4561 | 5668 | -19.53 |
| sky130hd | tt_025C_0v40 | chain | fall | `_07_/Y` | sky130_fd_sc_hd__nand2_1 | rise | 9642 | 8712 | +10.68 | 10940 | 9988 | +9.48 |
| sky130hd | tt_025C_0v40 | chain | fall | `_08_/Y` | sky130_fd_sc_hd__nor2_1 | fall | 8164 | 8672 | -5.86 | 2563 | 3666 | -30.10 |
| sky130hd | tt_025C_0v40 | chain | fall | `_09_/Y` | sky130_fd_sc_hd__nand2_1 | rise | 10340 | 10190 | +1.53 | 10940 | 10070 | +8.55 |
| sky130hd | tt_025C_0v40 | chain | fall | `_10_/Y` | sky130_fd_sc_hd__nor2_1 | fall | 8164 | 8710 | -6.27 | 2563 | 3680 | -30.37 |
| sky130hd | tt_025C_0v40 | chain | fall | `_11_/Y` | sky130_fd_sc_hd__nand2_1 | rise | 10340 | 10190 | +1.46 | 10940 | 10070 | +8.55 |
| sky130hd | tt_025C_0v40 | chain | fall | `_12_/Y` | sky130_fd_sc_hd__nor2_1 | fall | 8164 | 8710 | -6.27 | 2563 | 3680 | -30.37 |
| sky130hd | tt_025C_0v40 | chain | fall | `_13_/Y` | sky130_fd_sc_hd__nand2_1 | rise | 10340 | 10200 | +1.45 | 10940 | 10060 | +8.68 |
| sky130hd | tt_025C_0v40 | chain | fall | `_14_/Y` | sky130_fd_sc_hd__nor2_1 | fall | 8201 | 8863 | -7.48 | 2569 | 3784 | -32.13 |
| sky130hd | tt_025C_0v40 | chain | fall | `_15_/Y` | sky130_fd_sc_hd__nand2_1 | rise | 7710 | 8574 | -10.07 | 7144 | 7224 | -1.11 |
| sky130hd | tt_025C_1v80 | c17 | rise | `_7_/X` | sky130_fd_sc_hd__a2bb2o_1 | fall | 0.1363 | 0.1332 | +2.35 | 0.03616 | 0.02747 | +31.63 |
| sky130hd | tt_025C_1v80 | c17 | rise | `_8_/Y` | sky130_fd_sc_hd__inv_1 | rise | 0.04117 | 0.03826 | +7.61 | 0.02793 | 0.02910 | -4.02 |
| sky130hd | tt_025C_1v80 | c17 | fall | `_7_/X` | sky130_fd_sc_hd__a2bb2o_1 | rise | 0.1617 | 0.1613 | +0.22 | 0.03245 | 0.02896 | +12.05 |
| sky130hd | tt_025C_1v80 | c17 | fall | `_8_/Y` | sky130_fd_sc_hd__inv_1 | fall | 0.02341 | 0.02396 | -2.30 | 0.01393 | 0.01547 | -9.97 |
| sky130hd | tt_025C_1v80 | chain | rise | `_07_/Y` | sky130_fd_sc_hd__nand2_1 | fall | 0.03933 | 0.03474 | +13.19 | 0.03582 | 0.03153 | +13.61 |
| sky130hd | tt_025C_1v80 | chain | rise | `_08_/Y` | sky130_fd_sc_hd__nor2_1 | rise | 0.09955 | 0.1004 | -0.89 | 0.1063 | 0.1053 | +1.02 |
| sky130hd | tt_025C_1v80 | chain | rise | `_09_/Y` | sky130_fd_sc_hd__nand2_1 | fall | 0.06534 | 0.06180 | +5.72 | 0.04308 | 0.04175 | +3.19 |
| sky130hd | tt_025C_1v80 | chain | rise | `_10_/Y` | sky130_fd_sc_hd__nor2_1 | rise | 0.1022 | 0.1029 | -0.74 | 0.1063 | 0.1056 | +0.67 |
| sky130hd | tt_025C_1v80 | chain | rise | `_11_/Y` | sky130_fd_sc_hd__nand2_1 | fall | 0.06534 | 0.06181 | +5.71 | 0.04308 | 0.04177 | +3.15 |
| sky130hd | tt_025C_1v80 | chain | rise | `_12_/Y` | sky130_fd_sc_hd__nor2_1 | rise | 0.1022 | 0.1029 | -0.75 | 0.1063 | 0.1056 | +0.67 |
| sky130hd | tt_025C_1v80 | chain | rise | `_13_/Y` | sky130_fd_sc_hd__nand2_1 | fall | 0.06534 | 0.06181 | +5.71 | 0.04308 | 0.04176 | +3.16 |
| sky130hd | tt_025C_1v80 | chain | rise | `_14_/Y` | sky130_fd_sc_hd__nor2_1 | rise | 0.1027 | 0.1053 | -2.46 | 0.1071 | 0.1107 | -3.25 |
| sky130hd | tt_025C_1v80 | chain | rise | `_15_/Y` | sky130_fd_sc_hd__nand2_1 | fall | 0.05145 | 0.05298 | -2.89 | 0.03094 | 0.03255 | -4.93 |
| sky130hd | tt_025C_1v80 | chain | fall | `_07_/Y` | sky130_fd_sc_hd__nand2_1 | rise | 0.05583 | 0.05298 | +5.39 | 0.05833 | 0.05653 | +3.18 |
| sky130hd | tt_025C_1v80 | chain | fall | `_08_/Y` | sky130_fd_sc_hd__nor2_1 | fall | 0.04056 | 0.03819 | +6.21 | 0.02578 | 0.02715 | -5.03 |
| sky130hd | tt_025C_1v80 | chain | fall | `_09_/Y` | sky130_fd_sc_hd__nand2_1 | rise | 0.06264 | 0.06285 | -0.34 | 0.05833 | 0.05736 | +1.68 |
| sky130hd | tt_025C_1v80 | chain | fall | `_10_/Y` | sky130_fd_sc_hd__nor2_1 | fall | 0.04056 | 0.03825 | +6.03 | 0.02578 | 0.02722 | -5.29 |
| sky130hd | tt_025C_1v80 | chain | fall | `_11_/Y` | sky130_fd_sc_hd__nand2_1 | rise | 0.06264 | 0.06288 | -0.38 | 0.05833 | 0.05736 | +1.68 |
| sky130hd | tt_025C_1v80 | chain | fall | `_12_/Y` | sky130_fd_sc_hd__nor2_1 | fall | 0.04056 | 0.03825 | +6.03 | 0.02578 | 0.02722 | -5.29 |
| sky130hd | tt_025C_1v80 | chain | fall | `_13_/Y` | sky130_fd_sc_hd__nand2_1 | rise | 0.06264 | 0.06291 | -0.44 | 0.05833 | 0.05709 | +2.18 |
| sky130hd | tt_025C_1v80 | chain | fall | `_14_/Y` | sky130_fd_sc_hd__nor2_1 | fall | 0.04080 | 0.04019 | +1.53 | 0.02598 | 0.02792 | -6.96 |
| sky130hd | tt_025C_1v80 | chain | fall | `_15_/Y` | sky130_fd_sc_hd__nand2_1 | rise | 0.04732 | 0.05024 | -5.82 | 0.03707 | 0.03811 | -2.74 |
| ihp-sg13g2 | tt_025C_0v40 | c17 | rise | `_4_/Y` | sg13g2_nand2_1 | fall | 20.81 | 17.94 | +15.97 | 19.30 | 15.69 | +23.05 |
| ihp-sg13g2 | tt_025C_0v40 | c17 | rise | `_5_/Y` | sg13g2_nand2_1 | rise | 16.88 | 16.47 | +2.54 | 5.152 | 6.365 | -19.05 |
| ihp-sg13g2 | tt_025C_0v40 | c17 | rise | `_9_/Y` | sg13g2_nand2_1 | fall | 15.52 | 16.40 | -5.39 | 13.13 | 13.42 | -2.16 |
| ihp-sg13g2 | tt_025C_0v40 | c17 | fall | `_4_/Y` | sg13g2_nand2_1 | rise | 6.381 | 5.611 | +13.72 | 4.624 | 3.582 | +29.09 |
| ihp-sg13g2 | tt_025C_0v40 | c17 | fall | `_5_/Y` | sg13g2_nand2_1 | fall | 22.35 | 19.26 | +16.03 | 20.35 | 15.85 | +28.36 |
| ihp-sg13g2 | tt_025C_0v40 | c17 | fall | `_9_/Y` | sg13g2_nand2_1 | rise | 15.91 | 15.86 | +0.27 | 4.251 | 6.488 | -34.47 |
| ihp-sg13g2 | tt_025C_0v40 | chain | rise | `_07_/Y` | sg13g2_nand2_1 | fall | 21.21 | 17.91 | +18.40 | 19.83 | 15.63 | +26.83 |
| ihp-sg13g2 | tt_025C_0v40 | chain | rise | `_08_/Y` | sg13g2_nor2_1 | rise | 20.23 | 18.55 | +9.06 | 9.463 | 9.259 | +2.20 |
| ihp-sg13g2 | tt_025C_0v40 | chain | rise | `_09_/Y` | sg13g2_nand2_1 | fall | 25.12 | 23.88 | +5.20 | 19.83 | 16.01 | +23.86 |
| ihp-sg13g2 | tt_025C_0v40 | chain | rise | `_10_/Y` | sg13g2_nor2_1 | rise | 20.23 | 18.75 | +7.93 | 9.463 | 9.302 | +1.74 |
| ihp-sg13g2 | tt_025C_0v40 | chain | rise | `_11_/Y` | sg13g2_nand2_1 | fall | 25.12 | 23.89 | +5.14 | 19.83 | 16.01 | +23.85 |
| ihp-sg13g2 | tt_025C_0v40 | chain | rise | `_12_/Y` | sg13g2_nor2_1 | rise | 20.23 | 18.75 | +7.93 | 9.463 | 9.302 | +1.73 |
| ihp-sg13g2 | tt_025C_0v40 | chain | rise | `_13_/Y` | sg13g2_nand2_1 | fall | 25.12 | 23.91 | +5.08 | 19.83 | 16.00 | +23.93 |
| ihp-sg13g2 | tt_025C_0v40 | chain | rise | `_14_/Y` | sg13g2_nor2_1 | rise | 20.30 | 19.73 | +2.90 | 9.539 | 10.31 | -7.46 |
| ihp-sg13g2 | tt_025C_0v40 | chain | rise | `_15_/Y` | sg13g2_nand2_1 | fall | 20.05 | 22.61 | -11.33 | 13.13 | 13.52 | -2.85 |
| ihp-sg13g2 | tt_025C_0v40 | chain | fall | `_07_/Y` | sg13g2_nand2_1 | rise | 6.411 | 5.621 | +14.06 | 4.664 | 3.597 | +29.67 |
| ihp-sg13g2 | tt_025C_0v40 | chain | fall | `_08_/Y` | sg13g2_nor2_1 | fall | 9.404 | 9.017 | +4.28 | 8.616 | 7.038 | +22.43 |
| ihp-sg13g2 | tt_025C_0v40 | chain | fall | `_09_/Y` | sg13g2_nand2_1 | rise | 9.797 | 10.15 | -3.50 | 4.664 | 4.647 | +0.36 |
| ihp-sg13g2 | tt_025C_0v40 | chain | fall | `_10_/Y` | sg13g2_nor2_1 | fall | 9.404 | 9.536 | -1.39 | 8.616 | 7.055 | +22.12 |
| ihp-sg13g2 | tt_025C_0v40 | chain | fall | `_11_/Y` | sg13g2_nand2_1 | rise | 9.797 | 10.15 | -3.50 | 4.664 | 4.648 | +0.34 |
| ihp-sg13g2 | tt_025C_0v40 | chain | fall | `_12_/Y` | sg13g2_nor2_1 | fall | 9.404 | 9.536 | -1.39 | 8.616 | 7.055 | +22.12 |
| ihp-sg13g2 | tt_025C_0v40 | chain | fall | `_13_/Y` | sg13g2_nand2_1 | rise | 9.797 | 10.16 | -3.54 | 4.664 | 4.653 | +0.24 |
| ihp-sg13g2 | tt_025C_0v40 | chain | fall | `_14_/Y` | sg13g2_nor2_1 | fall | 9.556 | 10.24 | -6.67 | 8.842 | 8.095 | +9.23 |
| ihp-sg13g2 | tt_025C_0v40 | chain | fall | `_15_/Y` | sg13g2_nand2_1 | rise | 8.757 | 10.55 | -16.96 | 3.120 | 4.326 | -27.88 |
| ihp-sg13g2 | tt_025C_1v20 | c17 | rise | `_4_/Y` | sg13g2_nand2_1 | fall | 0.06121 | 0.05351 | +14.40 | 0.05305 | 0.04517 | +17.45 |
| ihp-sg13g2 | tt_025C_1v20 | c17 | rise | `_5_/Y` | sg13g2_nand2_1 | rise | 0.05959 | 0.05563 | +7.13 | 0.04531 | 0.04217 | +7.45 |
| ihp-sg13g2 | tt_025C_1v20 | c17 | rise | `_9_/Y` | sg13g2_nand2_1 | fall | 0.05090 | 0.05283 | -3.65 | 0.03508 | 0.03906 | -10.18 |
| ihp-sg13g2 | tt_025C_1v20 | c17 | fall | `_4_/Y` | sg13g2_nand2_1 | rise | 0.04469 | 0.03882 | +15.13 | 0.04387 | 0.03999 | +9.69 |
| ihp-sg13g2 | tt_025C_1v20 | c17 | fall | `_5_/Y` | sg13g2_nand2_1 | fall | 0.07211 | 0.06350 | +13.55 | 0.05468 | 0.04655 | +17.48 |
| ihp-sg13g2 | tt_025C_1v20 | c17 | fall | `_9_/Y` | sg13g2_nand2_1 | rise | 0.04532 | 0.04609 | -1.67 | 0.02961 | 0.03388 | -12.60 |
| ihp-sg13g2 | tt_025C_1v20 | chain | rise | `_07_/Y` | sg13g2_nand2_1 | fall | 0.06183 | 0.05323 | +16.16 | 0.05386 | 0.04372 | +23.20 |
| ihp-sg13g2 | tt_025C_1v20 | chain | rise | `_08_/Y` | sg13g2_nor2_1 | rise | 0.08521 | 0.07564 | +12.66 | 0.08008 | 0.07756 | +3.25 |
| ihp-sg13g2 | tt_025C_1v20 | chain | rise | `_09_/Y` | sg13g2_nand2_1 | fall | 0.08462 | 0.08173 | +3.53 | 0.05525 | 0.05123 | +7.83 |
| ihp-sg13g2 | tt_025C_1v20 | chain | rise | `_10_/Y` | sg13g2_nor2_1 | rise | 0.08569 | 0.07716 | +11.04 | 0.08008 | 0.07817 | +2.44 |
| ihp-sg13g2 | tt_025C_1v20 | chain | rise | `_11_/Y` | sg13g2_nand2_1 | fall | 0.08462 | 0.08180 | +3.44 | 0.05525 | 0.05126 | +7.79 |
| ihp-sg13g2 | tt_025C_1v20 | chain | rise | `_12_/Y` | sg13g2_nor2_1 | rise | 0.08569 | 0.07717 | +11.04 | 0.08008 | 0.07817 | +2.44 |
| ihp-sg13g2 | tt_025C_1v20 | chain | rise | `_13_/Y` | sg13g2_nand2_1 | fall | 0.08462 | 0.08181 | +3.43 | 0.05525 | 0.05114 | +8.03 |
| ihp-sg13g2 | tt_025C_1v20 | chain | rise | `_14_/Y` | sg13g2_nor2_1 | rise | 0.08601 | 0.08351 | +2.99 | 0.08053 | 0.08427 | -4.45 |
| ihp-sg13g2 | tt_025C_1v20 | chain | rise | `_15_/Y` | sg13g2_nand2_1 | fall | 0.06938 | 0.07531 | -7.88 | 0.03721 | 0.04302 | -13.49 |
| ihp-sg13g2 | tt_025C_1v20 | chain | fall | `_07_/Y` | sg13g2_nand2_1 | rise | 0.04485 | 0.03861 | +16.15 | 0.04409 | 0.03878 | +13.71 |
| ihp-sg13g2 | tt_025C_1v20 | chain | fall | `_08_/Y` | sg13g2_nor2_1 | fall | 0.04586 | 0.04486 | +2.24 | 0.03266 | 0.03083 | +5.96 |
| ihp-sg13g2 | tt_025C_1v20 | chain | fall | `_09_/Y` | sg13g2_nand2_1 | rise | 0.05076 | 0.04695 | +8.12 | 0.04410 | 0.04154 | +6.17 |
| ihp-sg13g2 | tt_025C_1v20 | chain | fall | `_10_/Y` | sg13g2_nor2_1 | fall | 0.04587 | 0.04537 | +1.10 | 0.03266 | 0.03106 | +5.15 |
| ihp-sg13g2 | tt_025C_1v20 | chain | fall | `_11_/Y` | sg13g2_nand2_1 | rise | 0.05076 | 0.04700 | +8.00 | 0.04410 | 0.04155 | +6.14 |
| ihp-sg13g2 | tt_025C_1v20 | chain | fall | `_12_/Y` | sg13g2_nor2_1 | fall | 0.04587 | 0.04537 | +1.10 | 0.03266 | 0.03106 | +5.15 |
| ihp-sg13g2 | tt_025C_1v20 | chain | fall | `_13_/Y` | sg13g2_nand2_1 | rise | 0.05076 | 0.04704 | +7.91 | 0.04410 | 0.04133 | +6.73 |
| ihp-sg13g2 | tt_025C_1v20 | chain | fall | `_14_/Y` | sg13g2_nor2_1 | fall | 0.04621 | 0.04816 | -4.06 | 0.03311 | 0.03355 | -1.31 |
| ihp-sg13g2 | tt_025C_1v20 | chain | fall | `_15_/Y` | sg13g2_nand2_1 | rise | 0.04035 | 0.04359 | -7.45 | 0.02960 | 0.03267 | -9.38 |
| asap7 | tt_025C_0v40 | c17 | rise | `_4_/Y` | NAND2xp33_ASAP7_75t_R | fall | 0.05580 | 0.04470 | +24.81 | 0.06877 | 0.05105 | +34.72 |
| asap7 | tt_025C_0v40 | c17 | rise | `_5_/Y` | NAND2xp33_ASAP7_75t_R | rise | 0.08419 | 0.07572 | +11.20 | 0.08883 | 0.08489 | +4.64 |
| asap7 | tt_025C_0v40 | c17 | rise | `_9_/Y` | NAND2xp33_ASAP7_75t_R | fall | 0.08126 | 0.08816 | -7.83 | 0.06137 | 0.06688 | -8.24 |
| asap7 | tt_025C_0v40 | c17 | fall | `_4_/Y` | NAND2xp33_ASAP7_75t_R | rise | 0.06726 | 0.05433 | +23.79 | 0.09385 | 0.07062 | +32.90 |
| asap7 | tt_025C_0v40 | c17 | fall | `_5_/Y` | NAND2xp33_ASAP7_75t_R | fall | 0.08337 | 0.07660 | +8.84 | 0.06421 | 0.06352 | +1.08 |
| asap7 | tt_025C_0v40 | c17 | fall | `_9_/Y` | NAND2xp33_ASAP7_75t_R | rise | 0.08088 | 0.08709 | -7.14 | 0.08360 | 0.08947 | -6.56 |
| asap7 | tt_025C_0v40 | chain | rise | `_07_/Y` | NAND2xp33_ASAP7_75t_R | fall | 0.05591 | 0.04416 | +26.60 | 0.06896 | 0.05072 | +35.98 |
| asap7 | tt_025C_0v40 | chain | rise | `_08_/Y` | NOR2xp33_ASAP7_75t_R | rise | 0.08836 | 0.07321 | +20.69 | 0.09317 | 0.07572 | +23.05 |
| asap7 | tt_025C_0v40 | chain | rise | `_09_/Y` | NAND2xp33_ASAP7_75t_R | fall | 0.08650 | 0.07464 | +15.88 | 0.06984 | 0.06250 | +11.75 |
| asap7 | tt_025C_0v40 | chain | rise | `_10_/Y` | NOR2xp33_ASAP7_75t_R | rise | 0.08870 | 0.07661 | +15.78 | 0.09317 | 0.07642 | +21.93 |
| asap7 | tt_025C_0v40 | chain | rise | `_11_/Y` | NAND2xp33_ASAP7_75t_R | fall | 0.08650 | 0.07470 | +15.79 | 0.06984 | 0.06252 | +11.71 |
| asap7 | tt_025C_0v40 | chain | rise | `_12_/Y` | NOR2xp33_ASAP7_75t_R | rise | 0.08870 | 0.07661 | +15.78 | 0.09317 | 0.07641 | +21.94 |
| asap7 | tt_025C_0v40 | chain | rise | `_13_/Y` | NAND2xp33_ASAP7_75t_R | fall | 0.08650 | 0.07485 | +15.55 | 0.06984 | 0.06218 | +12.32 |
| asap7 | tt_025C_0v40 | chain | rise | `_14_/Y` | NOR2xp33_ASAP7_75t_R | rise | 0.1024 | 0.09820 | +4.29 | 0.1179 | 0.1149 | +2.63 |
| asap7 | tt_025C_0v40 | chain | rise | `_15_/Y` | NAND2xp33_ASAP7_75t_R | fall | 0.09240 | 0.1000 | -7.64 | 0.06416 | 0.07708 | -16.76 |
| asap7 | tt_025C_0v40 | chain | fall | `_07_/Y` | NAND2xp33_ASAP7_75t_R | rise | 0.06739 | 0.05515 | +22.20 | 0.09411 | 0.07128 | +32.02 |
| asap7 | tt_025C_0v40 | chain | fall | `_08_/Y` | NOR2xp33_ASAP7_75t_R | fall | 0.08859 | 0.07875 | +12.50 | 0.07107 | 0.06437 | +10.40 |
| asap7 | tt_025C_0v40 | chain | fall | `_09_/Y` | NAND2xp33_ASAP7_75t_R | rise | 0.08803 | 0.08077 | +8.99 | 0.09411 | 0.07572 | +24.29 |
| asap7 | tt_025C_0v40 | chain | fall | `_10_/Y` | NOR2xp33_ASAP7_75t_R | fall | 0.08859 | 0.08068 | +9.81 | 0.07107 | 0.06437 | +10.41 |
| asap7 | tt_025C_0v40 | chain | fall | `_11_/Y` | NAND2xp33_ASAP7_75t_R | rise | 0.08803 | 0.08063 | +9.18 | 0.09411 | 0.07568 | +24.35 |
| asap7 | tt_025C_0v40 | chain | fall | `_12_/Y` | NOR2xp33_ASAP7_75t_R | fall | 0.08859 | 0.08067 | +9.82 | 0.07107 | 0.06435 | +10.43 |
| asap7 | tt_025C_0v40 | chain | fall | `_13_/Y` | NAND2xp33_ASAP7_75t_R | rise | 0.08803 | 0.08080 | +8.95 | 0.09411 | 0.07490 | +25.65 |
| asap7 | tt_025C_0v40 | chain | fall | `_14_/Y` | NOR2xp33_ASAP7_75t_R | fall | 0.09882 | 0.09852 | +0.30 | 0.08924 | 0.09149 | -2.45 |
| asap7 | tt_025C_0v40 | chain | fall | `_15_/Y` | NAND2xp33_ASAP7_75t_R | rise | 0.09028 | 0.1007 | -10.38 | 0.08355 | 0.09012 | -7.29 |
| asap7 | tt_025C_0v70 | c17 | rise | `_4_/Y` | NAND2xp33_ASAP7_75t_R | fall | 0.01155 | 0.009080 | +27.17 | 0.01740 | 0.01376 | +26.46 |
| asap7 | tt_025C_0v70 | c17 | rise | `_5_/Y` | NAND2xp33_ASAP7_75t_R | rise | 0.01801 | 0.01584 | +13.66 | 0.02468 | 0.02369 | +4.18 |
| asap7 | tt_025C_0v70 | c17 | rise | `_9_/Y` | NAND2xp33_ASAP7_75t_R | fall | 0.01506 | 0.01546 | -2.61 | 0.01707 | 0.01763 | -3.14 |
| asap7 | tt_025C_0v70 | c17 | fall | `_4_/Y` | NAND2xp33_ASAP7_75t_R | rise | 0.01571 | 0.01251 | +25.59 | 0.02585 | 0.02095 | +23.37 |
| asap7 | tt_025C_0v70 | c17 | fall | `_5_/Y` | NAND2xp33_ASAP7_75t_R | fall | 0.01658 | 0.01482 | +11.89 | 0.01871 | 0.01708 | +9.50 |
| asap7 | tt_025C_0v70 | c17 | fall | `_9_/Y` | NAND2xp33_ASAP7_75t_R | rise | 0.01878 | 0.01896 | -0.96 | 0.02402 | 0.02539 | -5.39 |
| asap7 | tt_025C_0v70 | chain | rise | `_07_/Y` | NAND2xp33_ASAP7_75t_R | fall | 0.01157 | 0.008817 | +31.18 | 0.01743 | 0.01343 | +29.79 |
| asap7 | tt_025C_0v70 | chain | rise | `_08_/Y` | NOR2xp33_ASAP7_75t_R | rise | 0.01786 | 0.01455 | +22.77 | 0.02450 | 0.02242 | +9.28 |
| asap7 | tt_025C_0v70 | chain | rise | `_09_/Y` | NAND2xp33_ASAP7_75t_R | fall | 0.01685 | 0.01319 | +27.73 | 0.01947 | 0.01688 | +15.30 |
| asap7 | tt_025C_0v70 | chain | rise | `_10_/Y` | NOR2xp33_ASAP7_75t_R | rise | 0.01841 | 0.01494 | +23.25 | 0.02467 | 0.02278 | +8.27 |
| asap7 | tt_025C_0v70 | chain | rise | `_11_/Y` | NAND2xp33_ASAP7_75t_R | fall | 0.01690 | 0.01323 | +27.75 | 0.01950 | 0.01692 | +15.27 |
| asap7 | tt_025C_0v70 | chain | rise | `_12_/Y` | NOR2xp33_ASAP7_75t_R | rise | 0.01842 | 0.01494 | +23.29 | 0.02467 | 0.02279 | +8.25 |
| asap7 | tt_025C_0v70 | chain | rise | `_13_/Y` | NAND2xp33_ASAP7_75t_R | fall | 0.01690 | 0.01325 | +27.55 | 0.01950 | 0.01639 | +18.98 |
| asap7 | tt_025C_0v70 | chain | rise | `_14_/Y` | NOR2xp33_ASAP7_75t_R | rise | 0.02161 | 0.02019 | +7.00 | 0.03103 | 0.03330 | -6.83 |
| asap7 | tt_025C_0v70 | chain | rise | `_15_/Y` | NAND2xp33_ASAP7_75t_R | fall | 0.01753 | 0.01785 | -1.80 | 0.01921 | 0.02060 | -6.78 |
| asap7 | tt_025C_0v70 | chain | fall | `_07_/Y` | NAND2xp33_ASAP7_75t_R | rise | 0.01574 | 0.01289 | +22.12 | 0.02591 | 0.02157 | +20.10 |
| asap7 | tt_025C_0v70 | chain | fall | `_08_/Y` | NOR2xp33_ASAP7_75t_R | fall | 0.01918 | 0.01547 | +23.92 | 0.02039 | 0.01785 | +14.28 |
| asap7 | tt_025C_0v70 | chain | fall | `_09_/Y` | NAND2xp33_ASAP7_75t_R | rise | 0.01949 | 0.01650 | +18.13 | 0.02591 | 0.02218 | +16.77 |
| asap7 | tt_025C_0v70 | chain | fall | `_10_/Y` | NOR2xp33_ASAP7_75t_R | fall | 0.01918 | 0.01554 | +23.38 | 0.02039 | 0.01792 | +13.82 |
| asap7 | tt_025C_0v70 | chain | fall | `_11_/Y` | NAND2xp33_ASAP7_75t_R | rise | 0.01949 | 0.01651 | +18.08 | 0.02591 | 0.02219 | +16.75 |
| asap7 | tt_025C_0v70 | chain | fall | `_12_/Y` | NOR2xp33_ASAP7_75t_R | fall | 0.01918 | 0.01554 | +23.39 | 0.02039 | 0.01791 | +13.88 |
| asap7 | tt_025C_0v70 | chain | fall | `_13_/Y` | NAND2xp33_ASAP7_75t_R | rise | 0.01949 | 0.01655 | +17.77 | 0.02591 | 0.02093 | +23.77 |
| asap7 | tt_025C_0v70 | chain | fall | `_14_/Y` | NOR2xp33_ASAP7_75t_R | fall | 0.02196 | 0.02065 | +6.35 | 0.02570 | 0.02583 | -0.48 |
| asap7 | tt_025C_0v70 | chain | fall | `_15_/Y` | NAND2xp33_ASAP7_75t_R | rise | 0.01992 | 0.02065 | -3.55 | 0.02336 | 0.02513 | -7.07 |

Coupled glitch cases on the worst path of chain (sky130hd, tt_025C_0v40), from `make paths` on 2026-12-22.

| case | role | net | receiver | cell | pin | table | when | load (fF) | gates after | threshold heights (mV) | table at threshold (mV) | threshold - table (mV) | below height (mV) | below width (us) | below table (mV) | below endpoint | above height (mV) | above width (us) | above table (mV) | above endpoint | flatness (mV) | above 2/3 / triangle | above 90% / triangle | transients |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nand2_1 B, 6 ms ramp | gated | `_09__B` | `_09_` | sky130_fd_sc_hd__nand2_1 | `B` | noise_immunity_low | 1 | 2.704 | 6 | 174.46 to 174.55 | 175.98 | -1.47 | 166.14 | 5693 | 176.18 | dies | 185.70 | 5962 | 175.68 | reaches | 2.77 | 1.024 | 1.075 | 42 |
| nor2_1 B, 30 ms ramp | gated | `_10__B` | `_10_` | sky130_fd_sc_hd__nor2_1 | `B` | noise_immunity_high | 1 | 2.634 | 5 | 245.88 to 246.03 | 246.13 | -0.17 | 236.07 | 35670 | 246.22 | dies | 256.05 | 39580 | 246.02 | reaches | 0.95 | 0.987 | 0.976 | 42 |
| nand2_1 B, 100 us ramp, steep table | finding | `_09__B` | `_09_` | sky130_fd_sc_hd__nand2_1 | `B` | noise_immunity_low | 1 | 2.704 | 6 | 295.19 to 295.29 | 291.78 | +3.45 | 285.25 | 161.9 | 295.36 | dies | 299.97 | 182.5 | 289.86 | reaches | 12.20 | 0.966 | 0.929 | 42 |

<!-- path-report end -->
