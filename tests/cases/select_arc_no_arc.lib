/* ----------------------------------------------------------------
 * select_arc_no_arc.lib   hustl_mux3 without an arc of S0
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
                related_pin : "D0" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                when : "S0&!S1&!S2&!SB0&SB1&SB2" ;
                cell_rise (delay_5x5) {
                    values ("0.05, 0.052, 0.054, 0.056, 0.058", \
                            "0.06, 0.062, 0.064, 0.066, 0.068", \
                            "0.07, 0.072, 0.061, 0.076, 0.078", \
                            "0.08, 0.082, 0.084, 0.086, 0.088", \
                            "0.09, 0.092, 0.094, 0.096, 0.098") ;
                }
                cell_fall (delay_5x5) {
                    values ("0.05, 0.052, 0.054, 0.056, 0.058", \
                            "0.06, 0.062, 0.064, 0.066, 0.068", \
                            "0.07, 0.072, 0.062, 0.076, 0.078", \
                            "0.08, 0.082, 0.084, 0.086, 0.088", \
                            "0.09, 0.092, 0.094, 0.096, 0.098") ;
                }
            }
            timing () {
                related_pin : "SB0" ;
                timing_sense : negative_unate ;
                when : "D0&!D1&!D2" ;
                cell_rise (delay_5x5) {
                    values ("0.5, 0.502, 0.504, 0.506, 0.508", \
                            "0.51, 0.512, 0.514, 0.516, 0.518", \
                            "0.52, 0.522, 0.5, 0.526, 0.528", \
                            "0.53, 0.532, 0.534, 0.536, 0.538", \
                            "0.54, 0.542, 0.544, 0.546, 0.548") ;
                }
                cell_fall (delay_5x5) {
                    values ("0.5, 0.502, 0.504, 0.506, 0.508", \
                            "0.51, 0.512, 0.514, 0.516, 0.518", \
                            "0.52, 0.522, 0.5, 0.526, 0.528", \
                            "0.53, 0.532, 0.534, 0.536, 0.538", \
                            "0.54, 0.542, 0.544, 0.546, 0.548") ;
                }
            }
            timing () {
                related_pin : "S1" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                when : "!D0&D1&!D2" ;
                cell_rise (delay_5x5) {
                    values ("0.7, 0.702, 0.704, 0.706, 0.708", \
                            "0.71, 0.712, 0.714, 0.716, 0.718", \
                            "0.72, 0.722, 0.7, 0.726, 0.728", \
                            "0.73, 0.732, 0.734, 0.736, 0.738", \
                            "0.74, 0.742, 0.744, 0.746, 0.748") ;
                }
                cell_fall (delay_5x5) {
                    values ("0.7, 0.702, 0.704, 0.706, 0.708", \
                            "0.71, 0.712, 0.714, 0.716, 0.718", \
                            "0.72, 0.722, 0.7, 0.726, 0.728", \
                            "0.73, 0.732, 0.734, 0.736, 0.738", \
                            "0.74, 0.742, 0.744, 0.746, 0.748") ;
                }
            }
        }
    }
}
