/* a small library for the Verilog writer */
library ("small") {
    time_unit : "1ns";
    cell ("dulvar_inv_1") {
        area : 3.1968;
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_type : combinational;
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.1, 0.2, 0.3", \
                        "0.4, 0.5, 0.6", \
                        "0.7, 0.8, 0.9");
                }
                cell_fall ("delay_template") {
                    values ("1.1, 1.2, 1.3", "1.4, 1.5, 1.6", "1.7, 1.8, 1.9");
                }
            }
        }
    }
}
