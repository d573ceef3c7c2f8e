library ("kitref_ours") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("lib__buf_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.001, 0.01, 0.2");
                    values ("0.02, 0.03, 0.2", "0.04, 0.06, 0.3", "0.2, 0.25, 0.6");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.001, 0.01, 0.2");
                    values ("0.02, 0.03, 0.2", "0.04, 0.06, 0.3", "0.2, 0.25, 0.6");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.001, 0.01, 0.2");
                    values ("0.01, 0.015, 0.1", "0.02, 0.03, 0.15", "0.1, 0.125, 0.3");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.001, 0.01, 0.2");
                    values ("0.01, 0.015, 0.1", "0.02, 0.03, 0.15", "0.1, 0.125, 0.3");
                }
            }
        }
    }
    cell ("lib__dff_1") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1, 0.2, 0.3", "0.15, 0.25, 0.35", "0.2, 0.3, 0.5");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1, 0.2, 0.3", "0.15, 0.25, 0.35", "0.2, 0.3, 0.5");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("0.044, 0.055", "0.077, 0.099");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("0.018, 0.027", "0.036, 0.045");
                }
            }
        }
    }
    cell ("lib__xor2_1") {
        pin ("X") {
            direction : "output";
            function : "A^B";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("0.055, 0.066", "0.077, 0.088");
                }
            }
        }
    }
    cell ("lib__orphan_1") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("0.02, 0.2", "0.2, 0.6");
                }
            }
        }
    }
    cell ("lib__garbled_1") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.001, 0.01, 0.2");
                    values ("0.02, 0.03, 0.2", "0.04, 0.0x6, 0.3", "0.2, 0.25, 0.6");
                }
            }
        }
    }
}
