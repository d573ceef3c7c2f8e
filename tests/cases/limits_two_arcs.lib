library ("demo__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("demo__and2_1") {
        area : 6.256;
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
            max_transition : 0.7;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0016;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.14807;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    index_1 ("0.1, 0.5, 1.0");
                    index_2 ("0.01, 0.05, 0.2");
                    values ("0.08, 0.3, 1.0", \
                        "0.12, 0.36, 1.2", \
                        "0.2, 0.48, 1.5");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.1, 0.5, 1.0");
                    index_2 ("0.01, 0.05, 0.2");
                    values ("0.1, 0.4, 1.3", \
                        "0.15, 0.5, 1.6", \
                        "0.25, 0.65, 2.1");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.1, 0.5, 1.0");
                    index_2 ("0.01, 0.05, 0.2");
                    values ("0.05, 0.2, 0.6", \
                        "0.08, 0.25, 0.7", \
                        "0.12, 0.3, 0.8");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                rise_transition ("delay_3x3") {
                    index_1 ("0.1, 0.5, 1.0");
                    index_2 ("0.01, 0.05, 0.2");
                    values ("0.1, 0.3, 1.0", \
                        "0.12, 0.35, 1.25", \
                        "0.2, 0.5, 1.6");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.1, 0.5, 1.0");
                    index_2 ("0.01, 0.05, 0.2");
                    values ("0.05, 0.2, 0.6", \
                        "0.08, 0.25, 0.7", \
                        "0.12, 0.3, 0.8");
                }
            }
        }
    }
}
