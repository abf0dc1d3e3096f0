/* sb_pass A to B rise with no slew table */
library (bench_post_small) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (delay_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.04");
        index_2 ("0.002, 0.005");
    }
    cell (sb_pass) {
        pin (B) {
            direction : inout;
            function : "A";
            three_state : "!EN";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    values ("0.05, 0.07", \
                        "0.08, 0.1");
                }
            }
        }
    }
}
