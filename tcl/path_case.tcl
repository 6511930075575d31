# The written path of each launch edge reported again with its side inputs at the deck's levels.
# The caller sets ovm_library, ovm_verilog, ovm_top, ovm_input_slew (ns), ovm_load (pF),
# ovm_start, ovm_end, ovm_through (output pins) and ovm_cases ({edge {pin level ...}}).

source [file join [file dirname [info script]] path_design.tcl]

set through {}
foreach pin $ovm_through {
    lappend through -through [get_pins $pin]
}

# Without the constants OpenSTA takes the slowest side state of each stage, while the deck
# simulates the one that write_path_spice chose.
foreach {edge levels} $ovm_cases {
    set pins {}
    foreach {pin level} $levels {
        set_case_analysis $level [get_pins $pin]
        lappend pins $pin
    }
    puts "OVM_EDGE $edge"
    report_checks -unconstrained -${edge}_from [get_ports $ovm_start] {*}$through -to [get_ports $ovm_end] \
        -format full -fields {slew cap} -digits 6
    foreach pin $pins {
        unset_case_analysis [get_pins $pin]
    }
}
