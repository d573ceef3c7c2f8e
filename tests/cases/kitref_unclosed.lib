library ("kitref_unclosed") {
    time_unit : "1ps";
    cell ("lib__buf_1") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1 ("10, 1500");
                    index_2 ("1, 200");
                    values ("1, 2", "3, 4");
                }
            }
        }
