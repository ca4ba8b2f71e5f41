library (cases) {
    time_unit : "1ns";
    cell ("case_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_2_2") {
                    index_1 ("0.1, 1.1");
                    index_2 ("0.001, 0.011");
                    values ("0.1, 0.3", \
                        "0.5, 0.7");
                }
                cell_rise ("del_2_2") {
                    index_1 ("0.1, 1.1");
                    index_2 ("0.001, 0.011");
                    values ("0.2, 0.4", \
                        "0.6, 0.8");
                }
            }
        }
    }
    cell ("case_or2") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_2_2") {
                    index_1 ("0.1, 1.1");
                    index_2 ("0.001, 0.011");
                    values ("1.0, 1.2", "1.4, 1.6");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_2_2") {
                    index_1 ("0.1, 1.1");
                    index_2 ("0.001, 0.011");
                    values ("2.0, 2.2", "2.4, 2.6");
                }
            }
        }
    }
}
