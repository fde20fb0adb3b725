library ("dulvar_tt_025C_1v80") {
    time_unit : "1ns";
    cell ("dulvar_inv_1") {
        area : 3.1968;
        pin ("Y" {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.04");
                    values ("0.02, 0.03", 
        }
    }
}
