/* Made-up kit library for tests/compare.test: one inverter, 2 x 2 tables. */
library ("compare_kit") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.2");
        index_2 ("0.001, 0.01");
    }
    lu_table_template ("load_first") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    power_lut_template ("energy_2x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.2");
        index_2 ("0.001, 0.01");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 0.0100000000;
            when : "A";
        }
        leakage_power () {
            value : 0.0020000000;
            when : "!A";
        }
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("energy_2x2") {
                    values ("-0.005, -0.006", \
                            "-0.004, -0.005");
                }
                related_pin : "A";
                rise_power ("energy_2x2") {
                    values ("0.010, 0.012", \
                            "0.011, 0.013");
                }
            }
            timing () {
                cell_fall ("load_first") {
                    index_1 ("0.001, 0.01");
                    index_2 ("0.1, 0.2");
                    values ("0.008, 0.020", \
                            "0.012, 0.030");
                }
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.01");
                    values ("0.010, 0.020", \
                            "0.030, 0.050");
                }
                fall_transition ("delay_2x2") {
                    values ("0.015, 0.030", \
                            "0.020, 0.040");
                }
                related_pin : "A";
                rise_transition ("delay_2x2") {
                    values ("0.020, 0.040", \
                            "0.030, 0.060");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.7536000000;
    }
}
