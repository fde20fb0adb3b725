/* a slow library's pulse widths for the write bench's pulse */
library ("pulse_cold") {
    time_unit : "1ns";
    cell ("dulvar_latch_1") {
        pin ("GATE") {
            direction : input;
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2998047, 0.4833984, 0.9052734");
                }
            }
        }
    }
}
