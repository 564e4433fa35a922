library ("axtune__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    cell ("axtune_einvn_1") {
        area : 9.384;
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.00460664;
        }
        pin ("Z") {
            direction : "output";
            function : "!A";
            three_state : "TE_B";
            capacitance : 0.00136967;
            timing () {
                related_pin : "A";
                cell_rise (table) {
                    values ("0.1, 0.2");
                }
            }
        }
    }
    cell ("axtune_mux2_1") {
        pin ("A0") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("X") {
            direction : "output";
        }
    }
}
