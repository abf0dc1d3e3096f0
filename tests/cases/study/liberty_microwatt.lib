/* A Liberty excerpt in another leakage unit, written for the tests */
library ("small") {
    leakage_power_unit : "1uW";
    cell ("latch") {
        leakage_power () {
            value : 0.0040000000;
            when : "D&!GATE&Q";
        }
    }
}
