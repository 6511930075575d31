Design review findings
======================

The plan was reviewed in three passes, and a second review added five cases. This table keeps each finding with the test or run that covers it in the project. A finding whose part is not built yet names the part that will carry its test, and that part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Load indices at 0.3 to 0.5 V were scaled by the FO4 delay ratio, so the a2bb2o_1 load axis ran from 65 pF to 22 nF and every real load was extrapolated.
     - high
     - Only the slew index is scaled. The load index keeps the kit's physical values, extended down to one input pin.
     - ``tests/test_grid.py``: at tt_025C_0v40 the a2bb2o_1 load axis brackets one and eight input pins, and only the slew axis differs from the kit's.
   * - R2
     - Playback and path misses were to be pending rows, which end SIGNOFF OPEN with exit 0.
     - high
     - Playback, timed paths and path glitches exit non-zero on a miss and never stand in pending.
     - ``ovmargin playback`` exits 1 on any miss, and ``make noise-sample-playback`` runs it in CI on the sample's noise views. Its three points per table reach a wrong entry only when one lands in a cell next to it, so the sample's nand2_1 noise view, written in CI from the committed glitch tables, is also a ``[[rebuilt]]`` entry that must equal the committed view within 1%. The fault ``noise_entry_20mv`` in ``signoff/sky130hd.toml`` adds 20 mV to one entry of each pin A ``noise_immunity_low`` table that the writer writes. The writer test ``test_written_view_holds_each_state_under_its_own_when`` fails on that entry, and so does the rebuilt check of the sample's nand2_1 view where the sample has been built (0.2263 against 0.2463 V in a fault run on a fresh clone, 2026-12-21). The fault names the writer test, because signoff runs a check on a copy without the fault's build, and a fresh clone holds no built view to compare. A wrong height measured into the committed tables themselves is caught only where playback lands.
   * - R3
     - ebufn_4's enable pin was treated as an ordinary arc, and its floating output was read as a logic level.
     - high
     - Enable and disable arcs get their own decks, and a transfer curve that misses its rail by more than 10% of VDD is refused.
     - ``tests/test_transfer.py`` sweeps TE_B of ebufn_4 at 1.8 V with A high (1.80 V to a floating 1.34 V) and shows the curve refused as not a logic transfer, and shows that the transfer deck sweeps A with TE_B low and gives TE_B no curve, with the reason. ``tests/test_curves.py`` refuses curves 10.1% short of either rail and keeps curves 9.9% short. The tri-state decks are ``ovmargin:timing:tristate``.
   * - R4
     - One rotation for every arc made the largest square of a rising curve wrong with no error.
     - high
     - The rotation follows the arc's sense, and a loop check runs on one non-inverting arc per kit.
     - ``tests/test_curves.py``: the square of tanh curves of both senses against the gain-based formula and a brute-force search, and a curve given the wrong sense raises instead of returning a number. ``tests/test_loop.py`` checks the loop bisection on ideal tanh gates of both senses, one with a lobe wider than VDD/2. ``make noise-dc`` at tt_025C_0v40 runs ``ovmargin loopcheck`` on sky130 a2bb2o_1 B1, sg13g2_buf_1 and BUFx2_ASAP7_75t_R (``doc/noise_margins.md``).
   * - R5
     - Both glitch tables were compared with VX, so every high table of a2bb2o_1 failed by 38 mV at 0.4 V.
     - medium
     - ``noise_immunity_low`` is compared with VX and ``noise_immunity_high`` with VDD - VX.
     - The wide end is compared with the DC chain limit, which case 1 puts in place of VX: ``noise_immunity_low`` with the ``low_to_high`` limit and ``noise_immunity_high`` with VDD less the ``high_to_low`` limit. ``ovmargin playback`` checks the widest row of every table on the written view within 5 mV, in CI on the sample. ``tests/test_noise_lib.py`` checks every committed noise view, and shows that exchanging nand2_1 A's two tables fails both comparisons by about VDD less both limits. ``tests/test_playback.py`` checks the comparison 4.9 and 5.1 mV off in both directions.
   * - R6
     - Yosys cannot map any design onto the studied cells alone.
     - high
     - Each library adds the kit's inverter, buffer, NAND2 and NOR2.
     - Every written view holds the kit's inverter, buffer, NAND2 and NOR2 where their timing views pass. ``tests/test_paths_mapping.py`` maps ``designs/c17.v`` and ``designs/chain.v`` onto every written timing view and fails on a cell outside the library. A subset without an inverter (buf_1 and a2bb2o_1) fails naming the library. The sky130hd tt_025C_0v30 view, which lost its inverter, NAND2 and NOR2 to left-out timing views, is a listed miss of that test and stands in ``signoff/pending``.
   * - R7
     - A 50% output crossing counted as propagation, so a glitch 10 mV above the table limit died in a chain.
     - high
     - Propagation means the output comes within 10% of the swing of the far rail. Case 1 of the second review shows that this rule is in turn optimistic for wide glitches.
     - The glitch decks judge propagation at the end of the reference chain by the 10% far-rail rule (``tests/test_glitch.py``, ``test_rule_at_a_tenth_of_the_swing_from_the_far_rail`` at 9.9% and 10.1% for both tables and senses). ``tests/test_noise_lib.py`` plays one nand2_1 table point as two plain transients 1 mV either side, which die and propagate at the chain's end. The path test judges the endpoint by the same rule (``ovmargin.noise.glitch.propagates``), five and six gates after the receiver (``make paths-check``, ``tests/test_paths.py`` at 9.9% and 10.1% for both endpoint levels).
   * - R8
     - ``report_dcalc`` does not print an arc's ``when``, so a dropped ``when`` went unseen.
     - high
     - The arc dump prints ``when``, sense and type. Merged cells are also compared with their inputs as trees.
     - ``tcl/arc_delays.tcl`` prints each edge's name with its ``when``. The planted fault ``merge_drops_when`` in ``signoff/sky130hd.toml`` runs ``tests/test_arc_dump.py`` on the sky130 0.4 V view, which fails naming each arc whose ``when`` was dropped. The tree comparison in ``tests/test_liberty_merge.py`` fails on it as well.
   * - R9
     - ``[[rebuilt]]`` would have compared a one-cell rebuild with the whole committed library.
     - high
     - Each cell's own file is committed under ``lib/KIT/CORNER/cells/``, and ``[[rebuilt]]`` names the sample's cell file.
     - ``signoff/sky130hd.toml``, checked by the whole ``signoff run`` in CI.
   * - R10
     - The a2bb2o_1 CI sample needed about 60 CPU minutes.
     - high
     - A two-input sample, one deck per arc with the grid in its control loop, and a budget test on two cores.
     - ``make sample`` rebuilds sky130_fd_sc_hd__nand2_1 at tt_025C_0v40 and sg13g2_inv_1 at tt_025C_1v20 from an empty cache on cores 0 and 1 and fails when a kit needs more simulated decks or points than its count in the ``Makefile`` (``ovmargin.budget``). The wall time is printed beside the counts. The glitch decks run one deck per table and load with the bisection in the control block. Since the bisection runs to twice VDD with borrowed brackets (R23 to R27), a table of nand2_1 costs 1538 to 2342 transients, so ``make sample`` rebuilds nand2_1 A's two tables from ngspice and a ``[[rebuilt]]`` entry compares the file with the committed one. The other tables of the sample come from committed glitch files (``ovmargin:noise:ci-rebuild``).
   * - R11
     - Only the width axis of the noise tables was refined, and a point between two loads was 20.5 mV off.
     - high
     - Both axes are refined by the midpoint rule.
     - The timing grids refine both axes (``ovmargin/timing/characterise.py``), and so do the glitch grids (``tests/test_glitch.py``, ``test_refinement_adds_the_interval_whose_midpoint_is_off``, a 30 mV ridge between two loads). The playback of a2bb2o_1 B1 at (400 us, 100.5 fF) has no table to read: B1's ``noise_immunity_low`` was left out at the transient count with a midpoint 12.7 mV off at 437 us and 115 fF (``ovmargin:noise:sky130hd/sky130_fd_sc_hd__a2bb2o_1/tt_025C_0v40``).
   * - R12
     - The width axis was to end within 1 mV of the DC value, which the height reaches only at widths near a second.
     - medium
     - The wide-bump value comes from the DC curve and the axis ends within 5 mV of it.
     - The grid's first deck stops at the first width where every load lies within 5 mV of the DC chain value. The wide-end checks of R5 run on the written views.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 35

   * - case
     - failing case
     - status
     - test or run
   * - 1
     - The 10% far-rail rule calls a wide glitch safe although it flips a chain. In a chain of six sky130 inv_1 at 0.4 V the first output reaches 0.04 V at an input of 0.181 V (VX), but the chain's end flips from an input of 0.162 V. At VX - 10 mV the first output settles at 0.089 V and the sixth at 0.400 V.
     - Built for the glitch tables and playback. The path test's near-DC glitch waits for the path test (``ovmargin:paths:glitch``).
     - ``tests/test_review_cases.py`` runs the DC sweep. ``tests/test_transfer.py`` (``test_chain_limit_of_inv_1_at_0v40_lies_below_vx``) finds the chain limit of inv_1 at 0.4 V with four stages at 0.162 V against a VX of 0.181 V, and one more stage moves it by less than 0.1 mV. The glitch decks judge at the end of the chain, with one more inverter as its load (``tests/test_glitch.py``, ``test_bisection_finds_the_receivers_threshold`` against a behavioural chain end, within VDD/4096), and the wide end of every table is the chain limit (R5).
   * - 2
     - One width axis for all loads leaves out the narrow glitches that pass into light loads.
     - Built. The immune edge runs diagonally across every table and sets its cost (``doc/noise_method.md``, Refinement).
     - ``tests/test_glitch.py``: ``test_width_axis_starts_at_the_lightest_loads_narrowest_width`` on a case whose heaviest load's narrowest width is 15 times wider, ``test_width_axis_starts_at_the_narrowest_width_over_the_side_states`` with states in both orders, ``test_point_above_twice_vdd_holds_twice_vdd`` in ngspice, and ``test_probe_values_are_cut_at_vdd``. ``tests/test_playback.py``: ``test_immune_entry_counts_as_vdd`` for lookup and ``test_immune_on_both_sides_passes`` for playback.
   * - 3
     - Only the CI sample's noise tables are played back, so a wrong table of another cell reaches ``lib/``.
     - Built. ``make noise-lib`` plays back every table of each cell's written view and copies only the cells whose playback passed into ``lib/``, listing the others. The sample holds fa_1 B to COUT, positive unate with two side states.
     - ``tests/test_noise_view.py`` (``test_merge_of_played_views_leaves_out_a_miss_and_an_unplayed_cell``) and the fault ``noise_when_misplaced`` in ``signoff/sky130hd.toml``.
   * - 4
     - A tree round trip cannot see a statement that the parser loses, because it is missing on both sides.
     - Fixed.
     - A tokenizer written apart from the grammar compares the token stream of the source with that of the written file, on the shipped sky130 file and on a case with repeated statements (``tests/test_liberty*.py``).
   * - 5
     - Merge kept the first header, so a template or derate of a later input could change the meaning of its tables, and definitions found only there were lost.
     - Fixed.
     - Merge carries every library-level definition over from all inputs and refuses same-named definitions or inherited header attributes that differ (``tests/test_liberty_merge.py``).

Review of the second plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R13
     - A correct scale from ns to ps failed a text comparison of ``report_dcalc``, because OpenSTA reads Tcl numbers in the unit of the first library loaded and prints each library in its own unit.
     - medium
     - The dump sets ``set_cmd_units -time ns -capacitance pF`` before any constraint. Dumps of files in one unit compare as text, and across a unit change as numbers converted by each header's units.
     - ``tests/test_arc_dump_kit.py``: scale of each shipped file by 1000 and back, and unit changes of time and capacitance, in OpenSTA. ``tests/test_arc_dump.py`` checks the numeric comparison just inside and just past its limit, and a capacitance axis read with a wrong unit.
   * - R14
     - The merge of the two shipped ASAP7 files was refused, because ``default_max_transition`` differs (320 and 4000) and the ``normalized_driver_waveform`` groups were keyed by name alone. The SIMPLE file already draws ten OpenSTA warnings (1212, seven on FAx1 and three on HAxp5).
     - medium
     - Repeated header groups are keyed by their distinguishing attribute. A differing inherited default is written into each cell of the later input that relies on it. A written kit file must draw the warnings of its source, and our own views none.
     - ``tests/test_arc_dump_kit.py`` merges the two ASAP7 files with an identical dump and the same ten warnings, each on its own cell. ``tests/test_merge_sta.py`` reads one SIMPLE output's slew limit in OpenSTA before and after the merge. ``tests/test_arc_dump.py`` requires no warning from every committed view.
   * - R15
     - The CI budget costed ASAP7 by netlist parse only, but one ASAP7 time step costs 3.8 times a sky130 one, so NOR2xp33 in the sample would take about 12 minutes on two cores.
     - high
     - The sample is counted per kit in decks and simulated points, derived from each kit's measured cost per point. The ASAP7 sample is INVx1 at 0.4 V, timing only.
     - The counts per kit are in ``make sample`` (``ovmargin.budget``) with the wall time printed beside them. INVx1_ASAP7_75t_R at tt_025C_0v40 is in the sample (18 decks and 540 points), and its cell file is a ``[[rebuilt]]`` entry of ``signoff/asap7.toml``. BUFx2's slow decks came from ngspice's branch-current tolerance and not from the time step ("Timing characterisation method", its opening paragraphs), and the ASAP7 start-up file sets it higher.
   * - R16
     - ``three_state_disable`` entries get no independent check from signoff, and a deck that places the index value on Z counts the driver's diffusion twice (about +27% at 1 fF on ebufn_4 at 1.8 V).
     - medium
     - One disable entry per corner against a second deck or a hand calculation. The deck places the index value less the written Z capacitance on the output.
     - ``tests/test_tristate.py`` compares the disable entry with a hand calculation of the tail through the pull resistor and the disabled driver's leakage, measured by a DC sweep with the driver off, at 1.8, 0.5, 0.4 and 0.3 V (within +4.1% and +0.8% at every corner, where the tail without leakage was 15.2% off at 0.3 V), and our 1.8 V view in OpenSTA with ngspice at a 1 fF external load. ebufn_4 stays out of the views while signoff's own convention differs (``signoff/pending``, a ``tool:`` row), and it misses at 0.5, 0.4 and 0.3 V.
   * - R17
     - The benchmark took only the (A, A) and (B, B) pin pairings, but on sky130 the mixed pairing is the least (45.44 against 45.96 mV at 0.3 V).
     - medium
     - The least over both lobes and all four pairings.
     - ``tests/test_curves.py`` picks the least over both lobes and all four pairings with unequal values in both orders. On sky130 at tt_025C_0v30 ``ovmargin benchmark`` gives 45.44 mV for NAND2 A with NOR2 B and 45.96 mV for B with B (``doc/noise_margins.md``).

Review of the third plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R18
     - A width axis that ended at tens of milliseconds left the heaviest load 63 mV above its DC chain value, and a time step bounded by the cell's edge cost 4.6 s a bisection step at 20 ms.
     - high
     - The glitch decks step at a hundredth of the bump width, and the width axis runs until every load lies within 5 mV of the DC value.
     - ``tests/test_glitch.py`` (``test_deck_steps_at_a_hundredth_of_the_bump_width``) renders the step. The nand2_1 tables at tt_025C_0v40 end between 0.79 and 1.37 s, and their wide ends lie 2.7 to 4.4 mV from the DC value in the playback of the committed view (``doc/noise_tables.md``). The wide-end comparison runs on the sample in CI (R5).
   * - R19
     - ebufn_4's TE_B table cannot bracket, because a disabled output drifts on leakage and a bump of zero height "propagates" at light loads.
     - medium
     - The enable deck measures the drift time per load and bounds the width axis and the window by it.
     - Belongs to the tri-state step. ebufn_4 has no timing view at 0.4 V and so no noise view (``signoff/pending``).
   * - R20
     - a2bb2o_1 B1's three side states give identical heights, so a fault confined to one ``when`` would play back clean.
     - medium
     - The sample's multi-state pin is chosen by measurement, and a planted fault moves a state's tables under another ``when``.
     - fa_1 B to COUT is the sample's multi-state pin (``doc/ci.md`` gives the measured difference of its states). The fault ``noise_when_misplaced`` in ``signoff/sky130hd.toml`` runs the sample's playback, which fails naming the arc, ``when`` and table.
   * - R21
     - The chain's load took the inverter's input capacitance from its timing view, which sky130 inv_1 lacks at 0.3 V.
     - medium
     - The capacitance comes from the pin-capacitance run of the corner's FO4 deck.
     - ``tests/test_glitch.py`` (``test_deck_at_0v30_takes_the_inverter_input_from_the_fo4_run``) renders the 0.3 V deck of a2bb2o_1 B1 with 1.3871 fF from the committed ``fo4.json`` of tt_025C_0v30, and the deck names that file and its run.
   * - R22
     - Playback that reads tables from memory or the cache never sees a writer fault.
     - medium
     - Playback parses the written noise view with our Liberty reader, and ``make noise-lib`` copies a view to ``lib/`` only after its playback passes.
     - The fault ``noise_tables_exchanged`` in ``signoff/sky130hd.toml`` rewrites the sample's views with the tables exchanged, and ``ovmargin playback`` fails on every table of nand2_1, naming arc, ``when`` and table.

Fourth review
-------------

The fourth plan bisects from 0 to twice VDD, borrows each point's bracket from its neighbours, starts with seven loads, and hands ``write_path_spice`` a port-order file.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R23
     - Near the wide end the height equals the DC chain value within the resolution, so a bump at a borrowed bottom propagates and each such point would drop its arc.
     - high
     - A borrowed end moves outward by 5 mV; a check that still fails bisects the point over the whole range, and only a whole range that does not bracket is an error.
     - ``tests/test_glitch.py``: ``test_neighbour_bracket_within_the_margin_bisects_normally`` (4 mV off on the wrong side bisects normally, 6 mV off falls back, for both tables), ``test_whole_range_that_does_not_bracket_fails_naming_the_point``, ``test_borrowed_bracket_that_fails_its_check_bisects_the_whole_range`` in ngspice, and ``test_dc_value_less_the_margin_is_the_bottom_without_wider_or_lighter_points``. The glitch files record the points that fell back per table and state.
   * - R24
     - A path endpoint three stages after the injected net passes a glitch that the table, judged at the end of four inverters, stops.
     - high
     - The endpoint lies at least ``chain_stages`` gates after the receiver.
     - ``ovmargin path-glitch`` refuses a gated case whose endpoint lies fewer than ``chain_stages`` gates after the receiver (``tests/test_paths.py``). The gated cases of ``designs/paths.toml`` have five and six, in CI (``make paths-check``).
   * - R25
     - A coupled glitch spends less time near its peak than the table's triangle, tens of millivolts where the table is steep.
     - high
     - Gated path cases sit where the table is flat within 5 mV over a quarter of the width either side, and the report gives the glitch's shape.
     - The gate refuses a case whose table changes by more than 5 mV over a quarter of the width (``tests/test_paths.py`` at 4.9 and 5.1 mV). ``doc/paths.md`` gives each glitch's time above two thirds and above 90% against a triangle's (0.966 to 1.024 and 0.929 to 1.075 at the above glitches), and the steep case on nand2_1 B at 175 us as a finding. ``tests/test_paths.py`` measures a PWL triangle and a flat-topped glitch in ngspice against a hand calculation.
   * - R26
     - The cut at VDD can hide a ``when`` or default-group fault where both states lie above VDD.
     - high
     - The multi-state pin is chosen on heights cut at VDD, and playback adds a fixed point in a cell whose four corners lie below VDD in every state.
     - ``tests/test_playback.py``: ``test_swapped_states_miss_at_the_fixed_point``, ``test_fixed_cell_follows_the_larger_spread`` in both orders and ``test_fixed_cell_never_has_a_corner_above_vdd``. ``tests/test_noise_lib.py``: ``test_multi_state_pin_has_states_20_mv_apart_below_vdd_in_one_cell`` and ``test_states_moved_to_another_when_miss_at_the_fixed_point`` on the committed sample view. The fault ``noise_when_misplaced`` runs the sample's playback in ngspice.
   * - R27
     - The budgets assumed 1000 steps a table, while a table cost thousands of transients.
     - high
     - A largest count of 4000 transients a table, the CI sample rebuilds only nand2_1 A's two tables, and the counts come from the measured cost.
     - ``tests/test_glitch.py``: ``test_table_past_the_largest_transient_count_is_left_out_naming_its_count`` and ``test_recorded_transients_are_those_ngspice_ran``. ``doc/noise_tables.md`` gives the transients of every table and the nand2_1 benchmark, and ``doc/ci.md`` derives the sample's count.
