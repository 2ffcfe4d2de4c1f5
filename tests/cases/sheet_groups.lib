library ("sheet_case") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    lu_table_template ("load_first_2x2") {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
    }
    power_lut_template ("energy_2x2") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
    }
    cell ("case_first") {
        leakage_power () {
            value : 0.5;
            when : "A";
        }
        leakage_power () {
            value : 0.25;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.05;
            internal_power () {
                related_pin : "A";
                rise_power ("energy_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("@E1@, @E1@", "@E1@, @E1@");
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.001, 0.001", "0.001, 0.001");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("@E2@, @E2@", "@E2@, @E2@");
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.001, 0.001", "0.001, 0.001");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("@D1@, @D1@", "@D1@, @D1@");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.011, 0.011", "0.011, 0.011");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("@TEMPLATE@") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("@D2@, @D2@", "@D2@, @D2@");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.022, 0.022", "0.022, 0.022");
                }
            }
        }
    }
}
