/* A small library for the Liberty reader tests. */
library (small) {
    /* units */
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1, pf) ;
    define (my_attr, cell, string) ;
    define_group (my_group, cell) ;
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    slew_upper_threshold_pct_fall : 80 ;
    slew_derate_from_library : 1.0 ;
    nom_voltage : 1.8 ;
    nom_temperature : 25.0 ;
    nom_process : 1.0 ;
    default_operating_conditions : tt ;
    voltage_map (VPWR, 1.8) ;
    voltage_map (VGND, 0.0) ;
    operating_conditions (tt) {
        process : 1.0 ; temperature : 25.0 ; voltage : 1.8 ;
    }
    wire_load (tiny) {
        fanout_length (1, 2.5) ;
        fanout_length (1, 2.5) ;
    }
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.1") ;
        index_2 ("0.001, 0.01") ;
    }
    lu_table_template (unused_3) {
        variable_1 : input_net_transition ;
        index_1 ("1, 2, 3") ;
    }
    power_lut_template (power_2) {
        variable_1 : input_transition_time ;
        index_1 ("0.01, 0.1") ;
    }
    cell (inv) {
        area : 3.75 ;
        my_attr : "x"
        leakage_power () { value : 0.0017 ; when : "A" ; }
        leakage_power () { value : 0.0105 ; when : "!A" ; }
        pin (A) {
            direction : input ;
            capacitance : 0.0024 ;
            internal_power () {
                rise_power (power_2) { values ("-0.0038, -0.0037") ; }
            }
        }
        pin (Y) {
            direction : output ;
            function : "(!A)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.1") ;
                    values ("0.02, 0.03", \
                            "0.04, 0.05") ;
                }
                cell_fall (delay_2x2) {
                    values ( \
                        "0.01, 0.02", \
                        "0.03, 0.04" \
                    ) ;
                }
            }
        }
    }
    cell (nand2) {
        area : 5.0 ;
        pin (A) { direction : input ; }
        pin (B) { direction : input ; }
        pin (Y) {
            direction : output ;
            function : "!(A&B)" ;
            timing () {
                related_pin : "A" ;
                when : "B" ;
                cell_rise (delay_2x2) { values ("1, 2", "3, 4") ; }
            }
            timing () {
                related_pin : "A" ;
                when : "!B" ;
                cell_rise (delay_2x2) { values ("5, 6", "7, 8") ; }
            }
        }
        test_cell () { pin (A) { direction : input ; } }
    }
}
// end of the small library
