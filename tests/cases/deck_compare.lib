library ("deck_compare") {
    delay_model : "table_lookup";
    cell ("ibt_case_a") {
        area : 4.7952;
        cell_leakage_power : 0.265;
        leakage_power () {
            value : 0.0035;
            when : "!A";
        }
        leakage_power () {
            value : 0.5268;
            when : "A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00286;
            rise_capacitance : 0.00284;
            fall_capacitance : 0.00288;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2053;
            internal_power () {
                related_pin : "A";
                rise_power ("ibt_energy_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2053");
                    values ("0.0080, 0.0088", \
                        "0.0190, 0.0100");
                }
                fall_power ("ibt_energy_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2053");
                    values ("-0.0011, -0.00066", \
                        "0.0087, 0.0000465");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("ibt_delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2053");
                    values ("0.0184, 1.0226", \
                        "0.1405, 1.6197");
                }
                rise_transition ("ibt_delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2053");
                    values ("0.0149, 1.5000", \
                        "0.1700, 1.5414");
                }
            }
        }
    }
    cell ("ibt_case_b") {
        area : 4.7952;
        cell_leakage_power : 0.5;
        pin ("Y") {
            direction : "output";
            function : "1";
            max_capacitance : 0.1;
        }
    }
}
