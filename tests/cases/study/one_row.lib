library ("dulvar_tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("dulvar_tbufn_1") {
        pin ("Z") {
            direction : output;
            timing () {
                related_pin : "TE_B";
                timing_type : three_state_disable;
                cell_rise ("disable_template") {
                    index_1 ("0.0100000, 0.0500000, 0.2500000");
                    values ("0.0200000, 0.0300000, 0.0100000");
                }
                cell_fall ("disable_template") {
                    index_1 ("0.0100000, 0.0500000, 0.2500000");
                    values ("0.0200000, 0.0300000", \
                        "0.0100000, 0.0400000");
                }
            }
        }
    }
}
