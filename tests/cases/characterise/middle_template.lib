/* Tables of 3 by 3 that name the template of their shape, the middle entries 0.5 and 1.5. */
library ("case") {
    cell ("case_1") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise (delay_3x3) {
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.1, 0.2, 0.3", \
                           "0.4, 0.5, 0.6", \
                           "0.7, 0.8, 0.9");
                }
                cell_fall (delay_3x3) {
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
