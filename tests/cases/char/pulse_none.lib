/* a latch whose GATE has no pulse width */
library ("pulse_none") {
    time_unit : "1ns";
    cell ("dulvar_latch_1") {
        pin ("GATE") {
            direction : input;
        }
    }
}
