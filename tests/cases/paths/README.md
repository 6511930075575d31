`chain_sta.out` is the output of OpenSTA on `designs/chain.v` mapped onto `lib/sky130hd/tt_025C_0v40/sky130hd_ovmargin_tt_025C_0v40.lib`, from the single-pass `tcl/path_spice.tcl` of 2026-12-22 that printed the path reports itself (they now come from `tcl/path_case.tcl` in the same format). The tests read only its `OVM_EDGE` report blocks.
