/* ----------------------------------------------------------------
 * select_arc_type.lib   hustl_mux3 with a three-state S0 arc
 * ---------------------------------------------------------------- */
library (hustl__tt_025C_1v80) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    capacitive_load_unit (1, pf) ;
    nom_process : 1.0 ;
    nom_temperature : 25.0 ;
    nom_voltage : 1.8 ;
    lu_table_template (delay_5x5) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.035, 0.12, 0.42, 1.5") ;
        index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05") ;
    }
    cell (hustl_mux3) {
        area : 9.2 ;
        pin (S0) {
            direction : input ;
            capacitance : 0.0012 ;
        }
        pin (Y) {
            direction : output ;
            function : "(D0&S0)|(D1&S1)|(D2&S2)" ;
            timing () {
                related_pin : "S0" ;
                timing_sense : positive_unate ;
                timing_type : three_state_enable ;
                when : "D0&!D1&!D2" ;
                cell_rise (delay_5x5) {
                    values ("0.05, 0.052, 0.054, 0.056, 0.058", \
                            "0.06, 0.062, 0.064, 0.066, 0.068", \
                            "0.07, 0.072, 0.0811, 0.076, 0.078", \
                            "0.08, 0.082, 0.084, 0.086, 0.088", \
                            "0.09, 0.092, 0.094, 0.096, 0.098") ;
                }
                cell_fall (delay_5x5) {
                    values ("0.05, 0.052, 0.054, 0.056, 0.058", \
                            "0.06, 0.062, 0.064, 0.066, 0.068", \
                            "0.07, 0.072, 0.0922, 0.076, 0.078", \
                            "0.08, 0.082, 0.084, 0.086, 0.088", \
                            "0.09, 0.092, 0.094, 0.096, 0.098") ;
                }
            }
        }
    }
}
