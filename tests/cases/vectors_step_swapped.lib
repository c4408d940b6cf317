/* the step_ns case with the greater settling moved to the first arc
   (0.95 + 0.3 ns), so the pick is seen in both orders */
library (vectors_step) {
    cell ("hustl_mux3") {
        pin ("Y") {
            timing () {
                related_pin : "D0";
                cell_rise ("hustl_delay") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.1, 0.95", \
                            "5.0, 5.0");
                }
                rise_transition ("hustl_delay") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.05, 0.3", \
                            "5.0, 5.0");
                }
                cell_fall ("hustl_delay") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.1, 0.5", \
                            "5.0, 5.0");
                }
                fall_transition ("hustl_delay") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.05, 0.2", \
                            "5.0, 5.0");
                }
            }
            timing () {
                related_pin : "S0";
                cell_rise ("hustl_delay") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.2, 0.5", \
                            "5.0, 5.0");
                }
                rise_transition ("hustl_delay") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.05, 0.35", \
                            "5.0, 5.0");
                }
                cell_fall ("hustl_delay") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.2, 0.4", \
                            "5.0, 5.0");
                }
                fall_transition ("hustl_delay") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.05, 0.1", \
                            "5.0, 5.0");
                }
            }
        }
    }
    cell ("hustl_mux4") {
        pin ("Y") {
            timing () {
                related_pin : "D0";
                cell_rise ("hustl_delay") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.1, 0.3", \
                            "5.0, 5.0");
                }
                rise_transition ("hustl_delay") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.05, oops", \
                            "5.0, 5.0");
                }
            }
        }
    }
}
