    cell_rise (delay_3x2) {
        index_1("0.01, 0.1, 1");
        index_2("0.001, 0.01");
        values("0.1, 0.2", \
               "0.3, 0.4", \
               "0.5, 0.6");
    }
