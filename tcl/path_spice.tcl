# Worst path of a mapped design, written as SPICE for both launch edges.
# The caller sets ovm_library, ovm_verilog, ovm_top, ovm_input_slew (ns), ovm_load (pF),
# ovm_ports, ovm_models, ovm_power, ovm_ground and ovm_prefix.

source [file join [file dirname [info script]] path_design.tcl]

# WORST PATH
set worst [find_timing_paths -unconstrained -path_delay max -group_path_count 1]
if {[llength $worst] != 1} {
    error "no timing path in $ovm_top"
}
set worst [lindex $worst 0]
set start [get_full_name [get_property $worst startpoint]]
set end [get_full_name [get_property $worst endpoint]]
set through {}
foreach point [get_property $worst points] {
    set pin [get_property $point pin]
    if {[get_property $pin direction] == "output" && [string first "/" [get_full_name $pin]] >= 0} {
        lappend through -through [get_pins [get_full_name $pin]]
    }
}
puts "OVM_PATH $start $end [expr {[llength $through] / 2}]"
puts "OVM_THROUGH [join [lmap {option pin} $through {get_full_name $pin}]]"
set outputs {}
foreach port [all_outputs] {
    lappend outputs [get_full_name $port]
}
puts "OVM_OUTPUTS [join $outputs]"

# BOTH LAUNCH EDGES
foreach edge {rise fall} {
    set arguments [concat [list -unconstrained -${edge}_from [get_ports $start]] $through [list -to [get_ports $end]]]
    write_path_spice -path_args $arguments -spice_file $ovm_prefix.$edge -lib_subckt_file $ovm_ports \
        -model_file $ovm_models -power $ovm_power -ground $ovm_ground -simulator ngspice
}
