/* ----------------------------------------------------------------
   char_no_arc.lib   hustl_ginv without its A to Y arc
   ---------------------------------------------------------------- */
library ("char_no_arc") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template ("hustl_delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.035, 0.12, 0.42, 1.5");
        index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
    }
    cell ("hustl_ginv") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.0025;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
        }
    }
}
