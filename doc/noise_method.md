# Static noise method

The static half of the noise characterisation takes one DC transfer curve for every input pin, output and sensitising side state of a cell, and derives the figures of that curve, the DC limit of a chain of reference inverters behind it, and the NAND2/NOR2 benchmark margin. The glitch tables below build on these figures.

## Transfer deck

Each cell and corner gets one deck (`ovmargin/spice/templates/transfer_dc.sp`, rendered by `ovmargin/noise/transfer.py`), so the models load once. The deck holds three circuits, each driven by its own sources:

| instance | drives | used for |
| --- | --- | --- |
| `xc` | nothing, output unloaded | the transfer curve |
| `xh` | `chain_stages` + 1 reference inverters behind each output | the direct sweep of the chain |
| `xi` | nothing | the reference inverter's own curve |

Every input pin has its own source, and a side pin is set with `alter` before each sweep, so one swept source drives exactly one instance pin. ASAP7 needs this, because six instances on one swept source aborted at 0.154 V in a review run. Each sweep is a `.dc` from 0 to VDD in steps of VDD/2000, and the control block prints every vector on one line with its length. The runner reads ngspice's stderr apart from stdout, because a note on stderr (for example "Starting dynamic gmin stepping") could otherwise land inside a long vector line.

The side states are those of the timing arcs. For ebufn_4 the data pin A is swept with TE_B low. TE_B has no curve, because a disabled output floats at a leakage level and is not a logic level, and the cell's record says so.

The deck keeps ngspice's default tolerances and its default gmin of 1e-12 S. On sky130 at 0.3 and 0.4 V this conductance is not small beside the cells' output conductance near the switching point, so AV, VIL, VIH, the margins, the chain limits and the benchmark hold at that setting only, as do the glitch tables and the closed-loop check, whose decks keep the default too. Tighter tolerances moved no figure by more than 3 uV and cost ASAP7 dearly. On sky130 nand2_1 at 0.4 V we compared `reltol=1e-5` and `vntol=1e-7` with the defaults, and on ASAP7 NAND2xp33 at 0.3 V `reltol=1e-4` (34 s) with the defaults (6 s). With `reltol=1e-5` and `vntol=1e-7` the ASAP7 deck (then with a fine chain sweep) fell back on gmin and source stepping at 964 points and took 1084 s.

A failed run, a vector with fewer or more points than asked, a value that is not a number, and a line that does not parse are each an error for the cell. The cell then gets `build/KIT/CORNER/noise/CELL.missing` with the reason and no figures.

## Figures of a curve

| figure | taken as |
| --- | --- |
| VOH, VOL | the output at the input rail that gives a high or a low output |
| VX | the first input at which the output comes within 10% of VDD of its far rail |
| AV | the largest magnitude of the secant slope between neighbouring samples |
| VIL, VIH | the inputs at which that magnitude first and last reaches 1, interpolated between the midpoints of the sample intervals |
| NML, NMH | VIL - VOL and VOH - VIH |
| NM | the side of the largest square between the curve and its mirror, in the smaller lobe |

The square is found in coordinates rotated by 45 degrees (`ovmargin/noise/curves.py`). A falling curve is rotated so that the diagonal of slope +1 becomes an axis, and a rising curve so that the diagonal of slope -1 does. A curve that is not monotone in its rotated frame raises an error, so a rotation that does not match the arc's sense can never return a number. On a tanh curve the square equals the unity-gain margin of the gain-based formula (Shoaran et al., section III-A), which is the hand calculation of the square code.

A curve whose VOH falls short of VDD, or whose VOL lies above ground, by more than 10% of VDD is refused as not a logic transfer and keeps only its reason. A curve whose gain never reaches 1 has no VIL, VIH, NML, NMH or NM, and its record says that the gate does not regenerate.

## Chain limit

The next step judges a glitch at the end of a chain of the kit's reference inverter (`chain_stages` in `ovmargin/kits.toml`, four on every kit), so the wide-bump height of its tables is the DC input at which that chain's end comes within 10% of VDD of its far rail. It is found in two directions. `low_to_high` is the input rising from a quiet low level, and `high_to_low` is the input falling from a quiet high level, whose bump height is VDD less that input.

A direct sweep of the chain resolves the flip only to a sweep step (0.9 mV at 1.8 V), and a finer sweep around the flip is noise on ASAP7, where the chain's gain turns the solver's tolerance into rail-to-rail jumps between neighbouring points. The limit is therefore composed from two measured curves. From the end's band edge the level is carried back through the inverter's curve once per stage, and then through the cell's curve. Each inverse step divides an error by the inverter's gain, so the figure converges on the cell input that meets the inverter's switching point. The same composition with one more stage must move the limit by less than 1 mV, and the direct sweep of the chain with `chain_stages` and with one more stage must flip within two sweep steps of the composed limits. Either miss is an error for the cell. On sky130 inv_1 at 0.4 V the composed limit is 0.1617 V against a VX of 0.1811 V, as the second review measured with six stages (0.162 V and 0.181 V).

## NAND2/NOR2 benchmark

The benchmark takes the kit's NAND2 curves with each pin swept and the other at VDD, and its NOR2 curves with the other pin at ground. For each of the four pairings the NOR2 curve is mirrored onto the NAND2 curve, and the square of each lobe is found as above. The benchmark margin is the least over both lobes and all four pairings, because a mixed pairing can be the least (design review R17). `ovmargin benchmark` writes every pairing to `build/KIT/CORNER/noise/benchmark.json`.

## Closed-loop check

The square is checked by a second simulation (`ovmargin/noise/loop.py`, `ovmargin/spice/templates/loop_bisect.sp`). Two copies of an arc, or the benchmark's NAND2 and NOR2 in their least pairing, form a loop with a DC noise source in series with each input. Each source pushes its input away from that input's quiet level in the loop state being tested. The deck starts in the state by `.ic`, ramps both sources to `vn` over 50 FO4 delays of the corner and holds them for 2000 more, then reads the loop's output. It is lost when it has come within 10% of VDD of its far rail, kept when it is still on its own half, and undecided otherwise, which is an error. After a check that `vn = 0` keeps the state and `vn = VDD` loses it, 15 bisection steps run in the control block. The bracket reaches up to VDD because the high lobe of a rising curve with a low switching point can be wider than VDD/2 (a2bb2o_1 B1 at 0.4 V).

The hold covers the slow escape of a loop just past its fold. Ideal tanh gates with an RC of one unit flip after 280 units at 10 uV past the fold and after 870 units at 1 uV. `ovmargin loopcheck` runs each of the kit's `loop_checks` arcs and the benchmark's least pairing in both states, and fails when a loop figure and the square of the same lobe differ by more than 2 mV. `make noise-dc` runs it at tt_025C_0v40, and CI runs it on sky130 nand2_1 A at tt_025C_0v40 as an accuracy gate.

## Glitch tables

A glitch table gives, for each bump width and load, the height of the smallest input bump that still propagates through the cell. `noise_immunity_low` holds bumps that rise from a quiet low input and `noise_immunity_high` bumps that fall from a quiet high input. The other inputs sit at the side state of the transfer curve.

### Deck

Each table of one side state is one deck (`ovmargin/spice/templates/glitch_height.sp`, rendered by `ovmargin/noise/glitch.py`), so the models load once per table. The cell's output drives the kit's reference inverter chain of `chain_stages` stages and one more inverter as the last stage's load. The net's total capacitance is the load index. It is made of the first inverter's input capacitance, from the corner's FO4 run (`build/KIT/CORNER/fo4.json`, 1.3907 fF for sky130 inv_1 at 0.4 V), and a capacitor `cload` for the rest. The deck's comment names the file and run that gave the capacitance. Because the capacitance comes from the FO4 run and not from the inverter's timing view, a corner where inv_1 has no timing view (sky130 at 0.3 V) still gets its decks.

The bump is a triangle from the quiet level, `width` wide at half height. Every transient runs for twice the width plus 10 FO4 delays scaled by the load over four inverter inputs, with the largest time step a hundredth of the width. The deck reads the least and greatest voltage at the end of the chain. A bump propagates when that end comes within 10% of VDD of the rail opposite to its quiet level, and dies otherwise.

The control block sets `h`, `w` and `cl` with `alterparam` and `reset` for each point and bisects the height between 0 and twice VDD. The table holds the measured height, above VDD where it lies there. Such a height is the bump that would have to pass the rail to propagate (for `noise_immunity_high` the input dips below ground), and the bumped input is a gate, so the deck stays within the models' range. A point where a bump of twice VDD dies is immune and holds twice VDD. A zero-height bump that propagates is an error for the point.

The range runs to twice VDD because of the table's shape. With the range cut at VDD, every point beyond the immune edge held VDD, and that edge runs diagonally across the table, because a heavier load needs a wider bump. Bilinear lookup cannot follow such a kink, so refinement chased it: nand2_1 A's `noise_immunity_low` grew to 28 widths by 17 loads, and buf_1 A, mux2i_2 S and fa_1 B to COUT passed 1000 points with midpoints still 10 to 24 mV off, each at the edge. Above VDD the height keeps rising smoothly.

Each point borrows its bracket from points already bisected, because the height falls with the width and rises with the load. The narrower point at the same load and the heavier point at the same width give the top, and the wider point, the lighter point and the DC chain value give the bottom. Each borrowed end is moved outward by 5 mV, because near the wide end a neighbour, the DC value and the point itself lie within the resolution of each other (design review R23). The deck checks that a bump at the bottom dies and a bump at the top propagates. When either check fails, the point is bisected over the whole range from 0 to twice VDD, and only a whole range that does not bracket is an error. The steps then halve the bracket until it is no wider than VDD/2048 (0.2 mV at 0.4 V), at most 13 times, and the point's height is the middle of the final bracket. A deck bisects its points from the narrowest width to the widest and from the lightest load to the heaviest, so a point can borrow from one bisected earlier in the same deck.

ngspice's `echo` prints six digits, so the deck prints each step's height and the chain end's extreme, and Python replays the bisection at full precision with the same rule and the same borrowed ends. A printed height that differs from the one the replay asks for, a missing or unparsed line, or a count of transients that differs from the analyses ngspice ran is an error for the table.

### Axes

The width axis starts at the narrowest width at which a full-supply bump propagates into the lightest load, the narrowest over the side states, found by a log-scale bisection of the width over 10 steps between 0.1 and 100 FO4 delays. The widths then double. Heavier loads hold heights above VDD at the narrow end of the axis.

The wide end of a table is the DC chain limit of the transfer step. It is the `low_to_high` limit for `noise_immunity_low` and VDD less the `high_to_low` limit for `noise_immunity_high`. The grid's first deck stops at the first width where every load lies within 5 mV of that value, and the axis ends there. Its last row is therefore within 5 mV of the DC value by construction, and the playback checks that row again on the written view.

The load axis starts with seven loads spaced geometrically from one inverter input to the largest load of the kit's index for the arc (1.39 to 166.6 fF for nand2_1, a ratio of 2.22).

### Refinement

All side states of one pin and table share one grid, so that the default group's lowest height is taken point by point. Each round probes the midpoint of every interval along each axis and the centre of every cell, with two transients at the bilinear value plus and minus 5 mV. The lookup runs on the stored heights and is then cut at VDD, and the probe compares the height cut at VDD, so its upper transient is left out where the cut value lies within 5 mV of VDD. A probe whose bounding grid values all lie at or above VDD is left alone, since the whole interval lies above VDD. A probe fails unless the lower bump dies and the higher one propagates. A failed edge probe splits its own interval, and a failed centre splits both of its intervals when neither is split already. A new point borrows its bracket like the first grid. Refinement stops after six rounds of probes, or earlier when a round would take the grid past 1000 points. A table that is still off leaves its pin and table out, with the worst of its failed probes bisected in full.

The cost of a table is counted in transients, per table and side state, and the glitch file records it with the count of points that fell back to the whole range. A table that passes 4000 transients leaves its arc out with its count (design review R27). nand2_1's four tables at tt_025C_0v40 took 7227 transients (2342, 1632, 1715 and 1538) in 432 s on four cores, where the method with the range cut at VDD took 23214 transients in 1491 s on the same four cores, run one after the other from an empty cache (`ovmargin glitch --workers 4` under `taskset -c 4-7` at 6b3e10e and 3c653fe, 2026-12-21, the benchmark of `doc/noise_tables.md`). The rebuilt glitch file equals the committed one. Three of the four passed the first probe round, and A's `noise_immunity_low` took one refinement to 23 widths by 7 loads.

inv_1, nand2_1 and nor2_1 passed every table with at most one refinement, at 1419 to 2342 transients a table. The cells with a second stage between the input and the output (buf_1, mux2i_2's select, a2bb2o_1 and fa_1) fail tens of midpoints in the first round. Their height rises steeply just below VDD, at widths of 60 to 440 us, and the cut at VDD bends the table there, so refinement passed the count of 4000 transients on those tables with the worst midpoint still 12 to 34 mV off, each just below VDD (`doc/noise_tables.md`, `signoff/pending`). The same cells' other tables passed at 1514 to 3201 transients.

The target of a median of 2000 transients a table at sky130 0.4 V is missed. Over the seven cells' 84 tables of a side state, with each left-out table counted at the transients it took until it stopped, the median is 4400; the 33 tables that were written took a median of 2026. The miss comes from the cells with a second stage: 51 of the 84 tables, all theirs, were left out when refinement, chasing the steep rise just below VDD, took a state of their grid past 4000 (`ovmargin noise-tables`, `doc/noise_tables.md`).

### Noise view

`ovmargin noise-view` writes each cell's noise view from its timing view, its glitch file and its transfer record (`ovmargin/noise/view.py`). It keeps the timing view's cell and adds to each combinational timing group the two tables over the template `ovm_noise_RxC` (`input_noise_width` in the library's time unit, `total_output_net_capacitance` in its load unit), and the transfer figures of that side state as float attributes (`ovm_vil`, `ovm_vih`, `ovm_vol`, `ovm_voh`, `ovm_av`, `ovm_nml`, `ovm_nmh`, `ovm_nm`, `ovm_chain_low_to_high`, `ovm_chain_high_to_low`) that the header declares with `define`. A pin with one side state keeps its one timing group without `when`. A pin with several gets its states' tables in their own groups, and the default group holds the lowest height of the states at every grid point. The header's comment says what a height above VDD means and that a glitch from a rail is compared with the value cut at VDD. A figure that the transfer step left out is replaced by a comment that gives the reason. A sample view of part of a cell names its arcs in the cell attribute `ovm_noise_arcs`, and its other groups hold no noise tables.

A cell whose timing view is left out at the corner, or one of whose tables is left out, gets `CELL.missing` with the reason instead of a view, and the merge lists it. OpenSTA and Yosys read the views with no warning, and OpenSTA's arcs of the noise view equal those of the timing cell files (`tests/test_noise_lib.py`).

### Playback

`ovmargin playback` parses each written view and, for each pin, output and table, picks three points off the grid with a seed drawn from their names. The first lies in the last width interval, the second in the last load interval, and the third anywhere. Each point lies 10% to 40% of the way into its interval from either end, so it is never a grid point or a midpoint that refinement probed. At every point the table's bilinear value is compared with a bisection over the whole range by the same deck and rule, in every side state, both cut at VDD. An immune point therefore counts as VDD on both sides. A default group is compared with the lowest direct height of its states, and a state without a direct height makes the default group's point a miss too.

A pin with several side states gets one fixed point more. The cut at VDD hides a difference between states wherever both lie above VDD, so the point sits 30% of the way into the grid cell whose four corners lie below VDD in every state and where the least difference between the states over those corners is largest (design review R26). It is compared for each state and for the default group. A point more than 10 mV off, or one with no direct height, is a miss. The widest row of each table that carries its chain limits must also lie within 5 mV of its DC chain value. The command prints every point, with the raw value where the cut changed it, and exits 1 on any miss. `make noise-lib` copies a cell's view to `lib/` only when its record holds no miss, and CI plays back the sample's views as an accuracy gate.
