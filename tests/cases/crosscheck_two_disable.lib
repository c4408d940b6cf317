/* ----------------------------------------------------------------
 * crosscheck_two_disable.lib   the disable arc related to S written twice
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
        index_1 ("0.01, 0.04, 0.1, 0.25, 0.6") ;
        index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03") ;
    }
    cell (hustl_tinv) {
        area : 4.5 ;
        pin (A) {
            direction : input ;
            capacitance : 0.0021 ;
        }
        pin (Y) {
            direction : output ;
            function : "(!A)" ;
            three_state : "(!S)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise (delay_5x5) {
                    values ("0.011, 0.021, 0.041, 0.081, 0.181", \
                            "0.012, 0.022, 0.042, 0.082, 0.182", \
                            "0.013, 0.023, 0.043, 0.083, 0.183", \
                            "0.014, 0.024, 0.044, 0.084, 0.184", \
                            "0.015, 0.025, 0.045, 0.085, 0.185") ;
                }
            }
            timing () {
                related_pin : "S" ;
                timing_type : three_state_enable ;
                cell_rise (delay_5x5) {
                    values ("0.1, 0.2, 0.3, 0.4, 0.5", "0.1, 0.2, 0.3, 0.4, 0.5", \
                            "0.1, 0.2, 0.3, 0.4, 0.5", "0.1, 0.2, 0.3, 0.4, 0.5", \
                            "0.1, 0.2, 0.3, 0.4, 0.5") ;
                }
            }
            timing () {
                related_pin : "SB" ;
                timing_type : three_state_disable ;
                cell_rise (delay_5x5) {
                    values ("0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9", \
                            "0.9, 0.9, 0.9, 0.9, 0.9", "0.9, 0.9, 0.9, 0.9, 0.9", \
                            "0.9, 0.9, 0.9, 0.9, 0.9") ;
                }
            }
            timing () {
                related_pin : "S" ;
                timing_type : three_state_disable ;
                cell_rise (delay_5x5) {
                    index_1 ("0.01, 0.04, 0.1, 0.25, 0.6") ;
                    index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03") ;
                    values ("0.011, 0.012, 0.013, 0.014, 0.015", \
                            "0.021, 0.022, 0.023, 0.024, 0.025", \
                            "0.031, 0.032, 0.0333, 0.034, 0.035", \
                            "0.041, 0.042, 0.043, 0.044, 0.045", \
                            "0.051, 0.052, 0.053, 0.054, 0.055") ;
                }
                cell_fall (delay_5x5) {
                    values ("0.016, 0.017, 0.018, 0.019, 0.020", \
                            "0.026, 0.027, 0.028, 0.029, 0.030", \
                            "0.036, 0.037, 0.0444, 0.039, 0.040", \
                            "0.046, 0.047, 0.048, 0.049, 0.050", \
                            "0.056, 0.057, 0.058, 0.059, 0.060") ;
                }
            }
            timing () {
                related_pin : "S" ;
                timing_type : three_state_disable ;
                cell_rise (delay_5x5) {
                    index_1 ("0.01, 0.04, 0.1, 0.25, 0.6") ;
                    index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03") ;
                    values ("0.011, 0.012, 0.013, 0.014, 0.015", \
                            "0.021, 0.022, 0.023, 0.024, 0.025", \
                            "0.031, 0.032, 0.0333, 0.034, 0.035", \
                            "0.041, 0.042, 0.043, 0.044, 0.045", \
                            "0.051, 0.052, 0.053, 0.054, 0.055") ;
                }
                cell_fall (delay_5x5) {
                    values ("0.016, 0.017, 0.018, 0.019, 0.020", \
                            "0.026, 0.027, 0.028, 0.029, 0.030", \
                            "0.036, 0.037, 0.0444, 0.039, 0.040", \
                            "0.046, 0.047, 0.048, 0.049, 0.050", \
                            "0.056, 0.057, 0.058, 0.059, 0.060") ;
                }
            }
        }
    }
}
