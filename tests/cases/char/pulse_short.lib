/* a pulse table with fewer widths than slews */
library ("pulse_short") {
    time_unit : "1ns";
    cell ("dulvar_latch_1") {
        pin ("GATE") {
            direction : input;
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.25, 0.41");
                }
            }
        }
    }
}
