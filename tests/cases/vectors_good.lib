/* Settling of two gangs at known points, for tests/vectors.test. At the
   smallest transition and the largest load (first row, last column):
   hustl_mux3  D0 rise 0.30 + 0.25 = 0.55   D0 fall 0.20 + 0.15 = 0.35
               S0 rise 0.21 + 0.12 = 0.33   S0 fall 0.31 + 0.20 = 0.51
   hustl_mux4  D0 rise 0.40 + 0.10 = 0.50   D0 fall 0.20 + 0.15 = 0.35
               S0 rise 0.21 + 0.12 = 0.33   S0 fall 0.35 + 0.30 = 0.65
   hustl_mux5  D0 rise 0.45 + 0.30 = 0.75   D0 fall 0.30 + 0.20 = 0.50
   hustl_tagmux D1 rise 0.20 + 0.10 = 0.30  D1 fall 0.25 + 0.12 = 0.37
   so the greatest is first in hustl_mux3 and last in hustl_mux4, where
   the greatest delay alone (D0 rise) is not the greatest settling. The
   other points are larger, and S0 fall of hustl_mux4 has its own index.
   Twice 0.75 ns is exactly on the 0.5 ns grid. */
library ("vectors_good") {
    technology ("cmos");
    delay_model : table_lookup;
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
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("hustl_delay") {
                    values ("0.10, 0.20, 0.30", "0.40, 0.50, 0.60", "0.70, 0.80, 0.90");
                }
                rise_transition ("hustl_delay") {
                    values ("0.05, 0.15, 0.25", "0.35, 0.45, 0.55", "0.65, 0.75, 0.85");
                }
                cell_fall ("hustl_delay") {
                    values ("0.08, 0.14, 0.20", "0.40, 0.50, 0.60", "0.70, 0.80, 0.90");
                }
                fall_transition ("hustl_delay") {
                    values ("0.05, 0.10, 0.15", "0.35, 0.45, 0.55", "0.65, 0.75, 0.85");
                }
            }
            timing () {
                related_pin : "S0";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise ("hustl_delay") {
                    values ("0.11, 0.16, 0.21", "0.40, 0.50, 0.60", "0.70, 0.80, 0.90");
                }
                rise_transition ("hustl_delay") {
                    values ("0.02, 0.07, 0.12", "0.35, 0.45, 0.55", "0.65, 0.75, 0.85");
                }
                cell_fall ("hustl_delay") {
                    values ("0.11, 0.21, 0.31", "0.40, 0.50, 0.60", "0.70, 0.80, 0.90");
                }
                fall_transition ("hustl_delay") {
                    values ("0.10, 0.15, 0.20", "0.35, 0.45, 0.55", "0.65, 0.75, 0.85");
                }
            }
        }
    }
    cell ("hustl_mux4") {
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "D0";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("hustl_delay") {
                    values ("0.20, 0.30, 0.40", "0.40, 0.50, 0.60", "0.70, 0.80, 0.90");
                }
                rise_transition ("hustl_delay") {
                    values ("0.05, 0.08, 0.10", "0.35, 0.45, 0.55", "0.65, 0.75, 0.85");
                }
                cell_fall ("hustl_delay") {
                    values ("0.08, 0.14, 0.20", "0.40, 0.50, 0.60", "0.70, 0.80, 0.90");
                }
                fall_transition ("hustl_delay") {
                    values ("0.05, 0.10, 0.15", "0.35, 0.45, 0.55", "0.65, 0.75, 0.85");
                }
            }
            timing () {
                related_pin : "S0";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise ("hustl_delay") {
                    values ("0.11, 0.16, 0.21", "0.40, 0.50, 0.60", "0.70, 0.80, 0.90");
                }
                rise_transition ("hustl_delay") {
                    values ("0.02, 0.07, 0.12", "0.35, 0.45, 0.55", "0.65, 0.75, 0.85");
                }
                cell_fall ("hustl_delay") {
                    index_1 ("0.02, 0.2, 2");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.15, 0.25, 0.35", "0.40, 0.50, 0.60", "0.70, 0.80, 0.90");
                }
                fall_transition ("hustl_delay") {
                    values ("0.10, 0.20, 0.30", "0.35, 0.45, 0.55", "0.65, 0.75, 0.85");
                }
            }
        }
    }
    cell ("hustl_mux5") {
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "D0";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("hustl_delay") {
                    values ("0.15, 0.30, 0.45", "0.80, 0.85, 0.90", "0.95, 1.00, 1.05");
                }
                rise_transition ("hustl_delay") {
                    values ("0.10, 0.20, 0.30", "0.80, 0.85, 0.90", "0.95, 1.00, 1.05");
                }
                cell_fall ("hustl_delay") {
                    values ("0.10, 0.20, 0.30", "0.80, 0.85, 0.90", "0.95, 1.00, 1.05");
                }
                fall_transition ("hustl_delay") {
                    values ("0.10, 0.15, 0.20", "0.80, 0.85, 0.90", "0.95, 1.00, 1.05");
                }
            }
        }
    }
    cell ("hustl_tagmux") {
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "D1";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("hustl_delay") {
                    values ("0.10, 0.15, 0.20", "0.80, 0.85, 0.90", "0.95, 1.00, 1.05");
                }
                rise_transition ("hustl_delay") {
                    values ("0.05, 0.08, 0.10", "0.80, 0.85, 0.90", "0.95, 1.00, 1.05");
                }
                cell_fall ("hustl_delay") {
                    values ("0.15, 0.20, 0.25", "0.80, 0.85, 0.90", "0.95, 1.00, 1.05");
                }
                fall_transition ("hustl_delay") {
                    values ("0.04, 0.08, 0.12", "0.80, 0.85, 0.90", "0.95, 1.00, 1.05");
                }
            }
        }
    }
}
