library ("kitref_kit") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    capacitive_load_unit (1, "ff");
    cell ("lib__buf_10") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1 ("10, 1500");
                    index_2 ("1, 200");
                    values ("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("lib__buf_1") {
        /* a stray { in a comment */
        cell_footprint : "buf}";
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    index_1 ("10, 32.5, 1150");
                    index_2 ("1, 7.75, 57.5");
                    values ("20, 25, 80", "25, 40, 75", "200, 190, 300");
                }
                cell_fall ("del_3_3") {
                    index_1 ("10, 32.5, 1150");
                    index_2 ("1, 7.75, 57.5");
                    values ("0.99, 22, 58", \
                        "20, -1.01, 67.5", \
                        "128, 153.5, 226.5");
                }
                rise_transition ("del_3_3") {
                    index_1 ("10, 32.5, 1150");
                    index_2 ("1, 7.75, 57.5");
                    values ("12, 16.5, 43.5", "15, 20.625, 50.625", "96, 115.125, 169.875");
                }
                fall_transition ("del_3_3") {
                    index_1 ("10, 32.5, 1150");
                    index_2 ("1, 7.75, 57.5");
                    values ("12.5, 17.1875, 45.3125", "15.625, 21.484375, 52.734375", "100, 119.921875, 176.953125");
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
                rise_constraint ("vio_3_3") {
                    index_1 ("10, 500, 1500");
                    index_2 ("10, 500, 1500");
                    values ("100, 200, 300", "150, 250, 350", "200, 0.5, 400");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                when : "D";
                cell_rise ("del_2_2") {
                    index_1 ("10, 1500");
                    index_2 ("1, 200");
                    values ("30, 50", "70, 80");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                when : "!D";
                cell_rise ("del_2_2") {
                    index_1 ("10, 1500");
                    index_2 ("1, 200");
                    values ("40, 45", "60, 90");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                when : "S";
                cell_fall ("del_2_2") {
                    index_1 ("10, 1500");
                    index_2 ("1, 200");
                    values ("20, 30", "40, 50");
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
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1 ("10, 1500");
                    index_2 ("1, 200");
                    values ("10, 20", "30, 40");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1 ("10, 1500");
                    index_2 ("1, 200");
                    values ("50, 60", "70, 80");
                }
            }
        }
    }
    cell ("lib__wide_1") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("del_3_3") {
                    index_1 ("10, 32.5, 1150");
                    index_2 ("1, 7.75, 200.02");
                    values ("20, 25, 80", "25, 40, 75", "200, 190, 300");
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
                cell_rise ("del_3_3") {
                    index_1 ("10, 32.5, 1150");
                    index_2 ("1, 7.75, 57.5");
                    values ("20, 25, 80", "25, 40, 75", "200, 190");
                }
            }
        }
    }
}
