/* The middle row of cell_rise is one value short; written for the tests. */
library ("case") {
    cell ("case_1") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise (table) {
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.1, 0.2, 0.3", \
                           "0.4, 0.5", \
                           "0.7, 0.8, 0.9");
                }
                cell_fall (table) {
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("1.1, 1.2, 1.3", \
                           "1.4, 1.5, 1.6", \
                           "1.7, 1.8, 1.9");
                }
            }
        }
    }
}
