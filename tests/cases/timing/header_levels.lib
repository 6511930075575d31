/* kit licence text */
library ("nokit_levels") {
    /* Models written by a kit's characteriser */
    comment : "kit remark";
    date : "$Date: kit date $";
    revision : 1.0;
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1pW";
    capacitive_load_unit(1, ff);
    default_max_transition : 320;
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
    operating_conditions (PVT_0P7V_25C) {
        /* typical */
        process : 1;
        temperature : 25;
        voltage : 0.7;
    }
    default_operating_conditions : PVT_0P7V_25C;
    /* Wire load tables */
    wire_load ("small") {
        capacitance : 0.0001;
        resistance : 0.001;
        slope : 1;
        fanout_length(1, 1);
    }
    /* levels: at nominal, zero, between, past each rail, expressions */
    input_voltage (levels_input) {
        vil : 0;
        vih : 0.7;
        vimin : -0.01;
        vimax : 0.71;
    }
    output_voltage (levels_output) {
        vol : 0.35;
        voh : "0.7 * VDD";
        vomin : VSS;
        vomax : "VDD + 0.01";
    }
    cell ("nokit_inv") {
        area : 1;
        pin ("A") {
            direction : input;
            capacitance : 0.5;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
        }
    }
}
/* kit trailer */
