/* A two-cell Liberty excerpt written for the tests, values made up */
library ("small") {
    leakage_power_unit : "1nW";
    cell ("latch") {
        leakage_power () {
            value : 0.0040000000;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.0100000000;
            when : "D&GATE&Q";
        }
        leakage_power () {
            value : 0.0060000000;
            when : "!D&!GATE&!Q";
        }
    }
    cell ("other") {
        leakage_power () {
            value : 0.0500000000;
            when : "!GATE";
        }
    }
}
