/* A timing view with no noise table, which playback refuses. */
library ("playback_tt_025C_0v40") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_0v40";
    operating_conditions ("tt_025C_0v40") {
        voltage : 0.4;
        process : 1.0000000000;
        temperature : 25;
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 0.4);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25;
    nom_voltage : 0.4;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    lu_table_template ("ovm_delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("0.001, 0.004");
    }
    cell ("inv") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("ovm_delay_2x2") {
                    values("0.02, 0.03", \
                           "0.04, 0.05");
                }
            }
        }
    }
}
