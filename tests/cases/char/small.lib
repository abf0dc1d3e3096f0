/* a latch with small tables for the path delay tests */
library (small_tt) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (delay_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.04");
        index_2 ("0.0005, 0.002, 0.005");
    }
    lu_table_template (constraint_template) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.12");
        index_2 ("0.01, 0.12");
    }
    cell (small_latch) {
        area : 12.5;
        latch (IQ, IQN) {
            enable : "G";
            data_in : "D";
        }
        pin (D) {
            direction : input;
            capacitance : 0.002;
            timing () {
                related_pin : "G";
                timing_type : setup_falling;
                rise_constraint (constraint_template) {
                    values ("0.01, 0.02", \
                        "0.03, 0.04");
                }
                fall_constraint (constraint_template) {
                    values ("0.05, 0.07", \
                        "0.05, 0.06");
                }
            }
            timing () {
                related_pin : "G";
                timing_type : hold_falling;
                rise_constraint (constraint_template) {
                    values ("-0.01, -0.02", \
                        "-0.03, -0.05");
                }
                fall_constraint (constraint_template) {
                    values ("-0.05, -0.07", \
                        "-0.05, -0.06");
                }
            }
        }
        pin (G) {
            direction : input;
            clock : true;
            capacitance : 0.003;
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    values ("0.1, 0.11, 0.12", \
                        "0.2, 0.205, 0.21");
                }
                cell_fall (delay_template) {
                    values ("0.1, 0.11, 0.12", \
                        "0.17, 0.18, 0.19");
                }
            }
            timing () {
                related_pin : "G";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    values ("0.1, 0.11, 0.12", \
                        "0.2, 0.25, 0.3");
                }
                cell_fall (delay_template) {
                    values ("0.1, 0.11, 0.12", \
                        "0.2, 0.22, 0.25");
                }
            }
        }
    }
}
