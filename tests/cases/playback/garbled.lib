/* The playback view with two rows of values for three widths in one table. */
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
    noise_lut_template ("ovm_noise_3x3") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("xor2") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "!B";
                noise_immunity_low ("ovm_noise_3x3") {
                    index_1("2000, 5000, 12000");
                    index_2("0.001, 0.004, 0.012");
                    values("0.34, 0.42, 0.55", \
                           "0.27, 0.33, 0.39", \
                           "0.22, 0.27, 0.32");
                }
                noise_immunity_high ("ovm_noise_3x3") {
                    index_1("2000, 5000, 12000");
                    index_2("0.001, 0.004, 0.012");
                    values("0.36, 0.45, 0.80", \
                           "0.26, 0.31, 0.38", \
                           "0.21, 0.25, 0.29");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "B";
                noise_immunity_low ("ovm_noise_3x3") {
                    index_1("2000, 5000, 12000");
                    index_2("0.001, 0.004, 0.012");
                    values("0.30, 0.37, 0.47", \
                           "0.24, 0.29, 0.35");
                }
                noise_immunity_high ("ovm_noise_3x3") {
                    index_1("2000, 5000, 12000");
                    index_2("0.001, 0.004, 0.012");
                    values("0.41, 0.52, 0.80", \
                           "0.29, 0.35, 0.44", \
                           "0.23, 0.28, 0.33");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                noise_immunity_low ("ovm_noise_3x3") {
                    index_1("2000, 5000, 12000");
                    index_2("0.001, 0.004, 0.012");
                    values("0.30, 0.37, 0.47", \
                           "0.24, 0.29, 0.35", \
                           "0.20, 0.23, 0.28");
                }
                noise_immunity_high ("ovm_noise_3x3") {
                    index_1("2000, 5000, 12000");
                    index_2("0.001, 0.004, 0.012");
                    values("0.36, 0.45, 0.80", \
                           "0.26, 0.31, 0.38", \
                           "0.21, 0.25, 0.29");
                }
            }
        }
    }
}
