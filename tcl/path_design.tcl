# The mapped design linked on one library, with its inputs at ovm_input_slew (ns) and its
# outputs loaded with ovm_load (pF).

read_liberty $ovm_library
read_verilog $ovm_verilog
link_design $ovm_top

set_cmd_units -time ns -capacitance pF
set_input_transition $ovm_input_slew [all_inputs]
set_load $ovm_load [all_outputs]
