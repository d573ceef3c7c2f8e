library ("garbled_row") {
    time_unit : "1ns";
    cell ("buffer") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.2");
                    values ("0.021, 0.034, 0.19", \
                        "0.044, 0.058, 0.22", \
                        "0.31, 0.33");
                }
            }
        }
    }
}
