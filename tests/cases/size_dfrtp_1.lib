/* Self-written case for the sdfrtp_1 size projection: one pin D with a setup group of two two-axis tables, one pulse width and two leakage states; the numbers are made up. */
library (size_case) {
    cell ("size_case__dfrtp_1") {
        leakage_power () {
            value : 1.0;
            when : "D";
        }
        leakage_power () {
            value : 2.0;
            when : "!D";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1, 0.2", \
                        "0.3, 0.4");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.5, 0.6", \
                        "0.7, 0.8");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("related_slew_2") {
                    index_1 ("0.01, 1.5");
                    values ("0.1, 0.2");
                }
            }
        }
    }
}
