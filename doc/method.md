# Timing characterisation method

We characterise each cell on the kit's own SPICE netlist with the kit's models (sky130: `libs.tech/combined`, section tt), which is the netlist and model set that `signoff` simulates. Kit facts live in `ovmargin/kits.toml`.

ASAP7 cells are characterised on the kit's extracted netlist `asap7sc7p5t_28_R.sp`, with its M devices renamed to N so that the models bind to `bsimcmg.osdi`, and with W dropped because BSIM-CMG sizes a device by its fin count. The OSDI model ignores the model card's `version`, `coremod`, `capmod` and `nseg` parameters with a warning in every deck. The operating point of BUFx2_ASAP7_75t_R with its input low defeats both gmin stepping and source stepping. ngspice then falls back to a transient operating point, which at its default 100 ns step ends in "Timestep too small" for some loads (25 of the 40 points of one arc deck at 0.7 V). The ASAP7 start-up file therefore sets `optran 1 1 1 10p 10n 0`, a 10 ps step over 10 ns. In the builds of tt_025C_0v70, tt_025C_0v50 and tt_025C_0v40, only BUFx2 at 0.7 V reached this fallback, and it found the operating point at all 160 points of the four decks that ended. BUFx2's first stage also holds two 1e-5 ohm contact resistors (`r43` and `r44` of `PM_BUFx2_ASAP7_75t_R%4`). With the input low their branch currents are leakage-sized, and their rounding noise of a few pA lies above ngspice's default `abstol` of 1 pA. Newton then runs to its limit at most steps, so one point at 320 ps slew and 92 fF at tt_025C_0v70 took 19.5 iterations a time point and 7.6 s, against 2.2 and 1.2 s for INVx1. With `option abstol=1e-11` in the ASAP7 start-up file it takes 1.7 iterations and 1.3 s. On BUFx2, INVx1 and NAND2xp33 points at 0.7 and 0.4 V, light and heavy loads, the setting moved no delay, slew or pin capacitance by more than 0.024% (one-point decks run with and without it on 2026-12-20, from scripts that are not kept in the repository). We kept the kit's netlist as it is rather than raise those resistors.

## Arcs

The arcs come from the output's Liberty function. For each input we find the side states under which toggling the input toggles the output (the Boolean difference), and each state gets one deck. A pin with one sensitising state is written as one timing group without `when`. A pin with several gets one group per state, with its `when` and sense, and a default group whose every entry is the largest value over the states.

A cell with several outputs gets the arcs of each output from that output's function, with the other outputs left open in its decks.

| cell | pins | side states per pin |
| --- | --- | --- |
| sky130_fd_sc_hd__inv_1, buf_1 | A | 1 |
| sky130_fd_sc_hd__nand2_1, nor2_1 | A, B | 1 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N, A2_N, B1, B2 | 3 |
| sky130_fd_sc_hd__mux2i_2 | A0, A1 | 2 |
| sky130_fd_sc_hd__mux2i_2 | S | 2, of opposite senses |
| sky130_fd_sc_hd__fa_1 | A, B, CIN to COUT | 2 |
| sky130_fd_sc_hd__fa_1 | A, B, CIN to SUM | 4, two of each sense |

## Decks

A deck (`ovmargin/spice/templates/arc_timing.sp`) holds one arc and state. Every deck keeps ngspice's default gmin of 1e-12 S, which ngspice places across each junction of the sky130 devices. At 0.3 and 0.4 V it is not small beside the sky130 cells' own currents, so the tables hold at that setting, and a smaller gmin gives other values at the slowest slews. The arc deck's control block runs every grid point with `alterparam` and `reset`, so the models load once. Each point drives a straight ramp up and, one window later, down. The ramp's full swing time is the index slew times `slew_derate_from_library` over the span of the slew thresholds, so that its thresholded slew equals the index value. Delays run from the input's to the output's delay threshold, slews between the output's slew thresholds divided by the derate, all read from the kit's header. Pin capacitance is the charge delivered by the input source over one edge divided by VDD, taken at the smallest slew and load of the first side state.

The window of a point is twice the ramp plus 20 unit delays scaled by the load, where the unit delay is a fifth of the corner's FO4 delay. A point whose output is not within 2% of VDD of its DC level at the end of each window is run again with a window four times wider, up to three windows. The DC levels come from one DC sweep at the end of the deck's control block, which holds the input at ground and then at VDD, so each deck gains one analysis and no deck is added. The high level must lie above both upper slew thresholds and the low level below both lower ones, because each level ends one output edge and starts the other. Otherwise the cell is left out with that level as the reason. Leakage can hold an output a few percent of VDD off its rail. At tt_025C_0v30 the DC sweep of the A0 deck of sky130_fd_sc_hd__mux2i_2 when `!A1&!S` puts Y at 0.2897 V with A0 low, 3.4% of VDD below the rail (`make KIT=sky130hd CORNER=tt_025C_0v30 views`), so a rule measured from the rail refused points that had settled. The maximum time step is the smaller of a five-hundredth of the window and a twentieth of the load-scaled unit delay. The second bound matters for a slow ramp into a light load, whose output edge is short against the window. We checked it with the arc deck of a2bb2o_1 for A1_N when `!A2_N&B1&!B2` at tt_025C_1v80, holding one point (1075 ps slew, 0.5 fF) five times over with only the step bound changed. The window of that point is 3.87 ns and the load-scaled unit delay 14.6 ps. The figure is the rise transition of X, which follows the fall of A1_N.

| step bound | step | rise transition of X |
| --- | --- | --- |
| a five-hundredth of the window | 7.75 ps | 18.01 ps |
| a tenth of the unit delay | 1.46 ps | 16.99 ps |
| a twentieth of the unit delay (the code's) | 0.73 ps | 16.95 ps |
| a fortieth of the unit delay | 0.36 ps | 16.94 ps |
| a hundred-and-sixtieth of the unit delay | 0.09 ps | 16.94 ps |

At the code's step the slew is within 0.1% of the finest run. The delays of the same point move by less than 0.1 ps over all five steps.

At 0.3 V that bound is not enough. A slow ramp into a light load there gives delays far shorter than the load-scaled unit delay, so the step can be many times the delay. For sky130_fd_sc_hd__inv_1 at tt_025C_0v30, the cell_fall at 2.394 ms slew and 2.032 fF takes a step of 3.21 us against a delay near 191 ns (`python tools/step_study.py --kit sky130hd --corner tt_025C_0v30 --cell sky130_fd_sc_hd__inv_1 --pin A --slew 2.394e-3 --load 2.032e-15`).

| step | cell_fall |
| --- | --- |
| 3.21 us (the code's bound) | 199.13 ns |
| a quarter | 192.82 ns |
| a sixteenth | 191.66 ns |
| a sixty-fourth | 191.34 ns |

A reltol of 1e-5 or 1e-6 moves these figures by less than 0.02 ns, so the step sets the error and not the tolerance. A point whose shortest delay or slew comes out shorter than its step is therefore run again with the step divided by 4, 16 or 64, the least of these that brings the step within that value, and the finer result is kept. Values under 40 ps count as 40 ps, because below that the refinement bound is the 1 ps floor. The probes' quarter-step check then runs at four times the point's own divisor. On the grid points of the views committed before this rule (43 cell files at 1.8, 0.5, 0.4 and 0.3 V of the three kits), the step is longer than neither the shortest delay or slew nor the 40 ps floor (`python tools/short_points.py`). The nearest is a 0.92 ps delay against a 0.73 ps step, for sky130_fd_sc_hd__nand2_1 at tt_025C_1v80. The rule leaves those grid points as they were. A probe between them could still be run again, which only a rebuild shows.

A deck holds at most 40 points, so that the states of one cell share the worker pool. Every deck runs in its own folder with one ngspice thread, and its output is cached by the hash of the deck and its `.spiceinit`.

## Three-state arcs

The enable deck starts the output at the rail opposite to the driven value, and the disable deck pulls it through a resistor of five unit resistances towards the opposite rail, measuring when it has moved by the slew threshold. At 0.4 and 0.3 V the disabled driver's own leakage (3.5 pA at 0.4 V) carries a floating output through the slew threshold during a slow enable ramp, before the driver acts. The enable deck therefore takes that leakage, measured by a DC sweep with the driver off at the starting rail, off the output through a behavioural source. The source follows the enable pin and is released over the last hundredth of VDD of its ramp, because a hold kept to the end left the enabled output at 0.3 V 4.9% of VDD below its rail. Each disable entry is checked against a hand calculation of the tail through the pull resistor, integrated with the leakage current that the same DC sweep measures over the output voltage.

## Grid

Each arc starts from the kit's own index values for that table. The load index keeps the kit's physical values at every corner, with one input pin of the kit's inverter added below it where the kit's axis starts higher. At the ultra-low-voltage corners only the slew index is scaled, by the ratio of the FO4 delay at the corner to the FO4 delay at the nominal corner. The FO4 deck (`fo4.sp`) drives the kit's inverter through a like inverter into four more, over decade windows from 100 ps to 10 ms, and takes the narrowest window in which the output settles and the delay is under a tenth of the window. The input ramp is a hundredth of the window. On ASAP7 it is capped at 10 ps (`fo4_ramp_max`), because the extracted nodes hold charges near 1e-17 C, far below ngspice's default `chgtol`, so the step is not shortened at the shaping inverter's edge and a slow ramp ends in "Timestep too small" in every window from 100 ns up at 0.7 V.

Refinement probes every midpoint of each axis along every grid line of the other, and the centre of every grid cell. An interval is split where a probe of any table of any side state differs from bilinear interpolation by more than 2.5% of the direct value and more than 1 ps, which is half of the bound that `signoff` checks between grid points. A probe that misses is run again at a quarter of its time step, in the window it settled in. If a value that missed moves by more than its bound, the arc is left out at once with that probe as the reason, because the grid cannot be refined below the error of the simulation itself. Otherwise the first value stands and refinement goes on. At tt_025C_0v30 the cell_fall of sky130_fd_sc_hd__inv_1 at 2.394 ms slew and 2.032 fF moved from 162.3 ns to 156.0 ns at a quarter of the step, by 3.9% against a bound of 2.5%, and left the cell out (`make KIT=sky130hd CORNER=tt_025C_0v30 views`). The interpolated value at that probe was -151.8 ns. Probing runs up to six times, with up to five refinements between. An arc still off after that, or any point that fails to run, measure or settle, leaves its cell out of the view with the reason in `build/KIT/CORNER/cells/CELL.missing`. The decks of one output are also counted, cached ones included, and the solver stops before a batch of decks that would take it past 800. Its cell is then left out in the same way. Near a delay that crosses zero at 0.3 V the decks of a round about double from one round to the next, so without that count one cell could run for many hours. sky130_fd_sc_hd__mux2i_2 at tt_025C_0v30 had planned 46, 130, 316 and 592 decks by the ends of its first four rounds, and the first batch of its fifth round asked for 628 more (`make KIT=sky130hd CORNER=tt_025C_0v30 build/sky130hd/tt_025C_0v30/cells/sky130_fd_sc_hd__mux2i_2.done`, 2026-12-21). No cell in `lib/` took more than 359 decks in the cost table of the results, and the largest count of a cell left out by a probe was 740 (sky130_fd_sc_hd__nor2_1 at tt_025C_0v30). The reason for a miss, and for a solver stopped at its deck count, names the probe furthest past its bound among the last probes read, with its slew, load, direct and interpolated values and the bound, in seconds and in percent of the direct value. The reason for points that did not settle counts them apart from those that failed to measure, each with its first point.

Delays are kept signed. A cell whose switching point lies well below the delay threshold, such as inv_1 at 0.3 V, takes its output through the threshold before a slow input gets there, so part of its cell_fall table is negative. Near the line where such a delay crosses zero only the 1 ps floor bounds a probe, which is why a probe that misses is checked against its own run at a finer step.

## View header

The header of a cell file is the kit's header, renamed to `KIT_ovmargin_CORNER` and set to the corner. The supply goes into `nom_voltage`, the operating conditions and every `voltage_map` entry that is not ground, and `default_max_transition` is the kit's value times the FO4 ratio. The kit's comments and its `comment`, `date` and `revision` attributes are left out, because they describe the kit's file, so the only comment is the generator line. The FO4 record that set the ratio (`fo4.json`) is copied beside each view in `lib/`, and `tools/reheader.py` reads it there when the header code changes and the committed files are rewritten without simulation.

The levels of `input_voltage` and `output_voltage` groups (vil, vih, vimin, vimax, vol, voh, vomin, vomax) follow the supply. A level from ground to the kit's `nom_voltage` is scaled by the corner's supply over `nom_voltage`, so 0 stays 0 and the nominal supply becomes the corner's. A level beyond a rail keeps its distance from that rail (a vimax of `nom_voltage` plus 0.1 V becomes the corner's supply plus 0.1 V). An expression in the supply names, such as `0.7 * VDD`, is kept as it is, because it follows the supply already. Any other text fails with the group and attribute. Of the three kits only the ASAP7 files have these groups, with levels of 0 and 0.7 V.

ASAP7 ships its cells in several files, INVBUF for INVx1 and BUFx2 and SIMPLE for NAND2xp33 and NOR2xp33. `ovmargin extract` keeps the first file's header, merges the cells of the others in, and also keeps on each such cell every default of its own header that differs from the first one's. SIMPLE's `default_max_transition` is 4000 ps against INVBUF's 320 ps, so the files of NAND2xp33 and NOR2xp33 carry 4000 ps times the FO4 ratio and those of INVx1 and BUFx2 320 ps times the ratio. The merged view takes the header of its first cell, and the merge writes the other cells' limit into their output pins.

## Library proofs in OpenSTA

A round trip, subset, merge or scale of a library is proven in OpenSTA as well as on the tree. `tcl/arc_delays.tcl` links one instance of each chosen cell (the kit's studied and mapping cells), sets `set_cmd_units -time ns -capacitance pF` after the libraries are read and before any constraint, and drives every input with three slews and every output with three loads spread over the delay index of those cells (at 13%, 47% and 81% of its range). For each of the nine points it prints every timing edge with its `full_name`, which carries the `when`, its sense and `delay_max_rise`/`delay_max_fall` in command units, and then the `report_dcalc` text of every pair of pins. A Tcl error, an unread line, a dump with no edges or a warning about a file that was not read fails the dump.

Two dumps of libraries in one unit are compared as text, except the `Library:` line, which names the first input after a merge. `report_dcalc` prints indices, table values, delays and slews in each library's own unit, but the driver waveform slew in command units, so across a unit change the numbers are converted to SI by each header's units and compared to the printed digits. Two numbers agree when they differ by no more than half a printed digit of each plus 2^-20 of the value, because OpenSTA holds table values as 32-bit floats and the two decimal texts may round to floats a few bits apart. Warnings are compared as message id, cell (found from the warning's line) and text, so a written kit file must draw exactly the warnings of its source, and our own views draw none.

## Noise characterisation

The transfer curves, glitch tables, noise view and playback are described in `doc/noise_method.md`, and the measured tables of sky130 at tt_025C_0v40 are in `doc/noise_tables.md`. The three rules that the second review added are built. Propagation is judged at the end of the reference chain. The width axis starts at the lightest load's narrowest propagating width, with VDD at immune points. `make noise-lib` plays back every table and copies only the cells that pass.
