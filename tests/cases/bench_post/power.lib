/* sb_pass pin capacitance, one leakage state and the A to B energy */
library (bench_post_power) {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    power_lut_template (energy_template) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.04");
        index_2 ("0.002, 0.005");
    }
    cell (sb_pass) {
        leakage_power () {
            when : "!EN&EN_N&!A&!B";
            value : 0.01;
        }
        leakage_power () {
            when : "EN&!EN_N&!A&!B";
            value : 3e-05;
        }
        pin (EN) {
            direction : input;
            capacitance : 0.004;
        }
        pin (B) {
            direction : inout;
            function : "A";
            three_state : "!EN";
            capacitance : 0.0035;
            internal_power () {
                related_pin : "A";
                rise_power (energy_template) {
                    values ("-0.0099, -0.0099", \
                        "-0.0098, -0.01");
                }
                fall_power (energy_template) {
                    values ("0.0021, 0.0021", \
                        "0.0022, 0.002");
                }
            }
        }
    }
}
