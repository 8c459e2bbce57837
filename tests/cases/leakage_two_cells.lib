library ("leakage_two_cells") {
    capacitive_load_unit (1, "pf");
    current_unit : "1mA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1kohm";
    time_unit : "1ns";
    voltage_unit : "1V";
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 9.5;
            when : "A";
        }
        area : 3.75;
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        leakage_power () {
            value : 0.02;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.4;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.2;
            when : "A&!B";
        }
        leakage_power () {
            value : 8;
            when : "A&B";
        }
        area : 3.75;
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_4") {
        leakage_power () {
            value : 30;
            when : "A&B";
        }
    }
}
