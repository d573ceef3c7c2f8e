library ("kitref_constraint_kit") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "ff");
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    slew_upper_threshold_pct_fall : 90.000000000;
    slew_derate_from_library : 0.7500000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
        voltage : 1.8000000000;
    }
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("lib__dfrtp_1") {
        area : 25.024;
        pin ("CLK") {
            clock : "true";
            direction : "input";
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("10, 500, 1500");
                    values("232.2, 627, 1420.2");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("10, 500, 1500");
                    values("127.8, 631.2, 1856.2");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("10, 500, 1500");
                    index_2("10, 500, 1500");
                    values("50, 170, 240", \
                        "5, 90, 160", \
                        "-30, 60, 130");
                }
                timing_type : "setup_rising";
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("10, 500, 1500");
                    index_2("10, 500, 1500");
                    values("-36, -125, -186", \
                        "20, -80, -120", \
                        "46, -36, -93");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("RESET_B") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("10, 500, 1500");
                    index_2("10, 500, 1500");
                    values("-246, -150, 41", \
                        "-368, -278, -102", \
                        "-482, -396, -232");
                }
                timing_type : "recovery_rising";
            }
        }
    }
}
