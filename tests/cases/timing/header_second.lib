library ("nokit_second") {
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1pW";
    capacitive_load_unit(1, ff);
    default_fanout_load : 1;
    default_max_transition : 4000;
    default_output_pin_cap : 0;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 1;
    nom_voltage : 0.7;
    nom_temperature : 25;
    nom_process : 1;
    voltage_map(VDD, 0.7);
    voltage_map(VSS, 0);
    cell ("nokit_nand2") {
        area : 1.5;
        pin ("A") {
            direction : input;
            capacitance : 0.5;
            max_transition : 320;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.5;
            max_transition : 320;
        }
        pin ("Y") {
            direction : output;
            function : "(!A) | (!B)";
        }
    }
}
