library ("verilog_case") {
    cell ("ibt_inv_1") {
        area : 4.7952;
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("ibt_delay_3x3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.005, 0.05");
                    values ("0.011, 0.031, 0.21", \
                            "0.021, 0.042, 0.23", \
                            "0.081, 0.102, 0.29");
                }
                cell_fall ("ibt_delay_3x3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.005, 0.05");
                    values ("0.009, 0.025, 0.15", \
                            "0.018, 0.036, 0.17", \
                            "0.071, 0.091, 0.22");
                }
            }
        }
    }
    cell ("ibt_case_tie") {
        area : 4.7952;
        pin ("HI") {
            direction : "output";
            function : "1";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
        }
    }
}
