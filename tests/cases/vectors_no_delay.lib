/* hustl_mux3 with an arc and no table */
library ("vectors_no_delay") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template ("hustl_delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.12, 1.5");
        index_2 ("0.0005, 0.005, 0.05");
    }
    cell ("hustl_mux3") {
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "D0";
            }
        }
    }
}
