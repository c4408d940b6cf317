/* hustl_mux3 with a delay row one value short */
library ("vectors_short_row") {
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
                cell_rise ("hustl_delay") {
                    values ("0.10, 0.20", "0.40, 0.50, 0.60", "0.70, 0.80, 0.90");
                }
                rise_transition ("hustl_delay") {
                    values ("0.05, 0.15, 0.25", "0.35, 0.45, 0.55", "0.65, 0.75, 0.85");
                }
            }
        }
    }
}
