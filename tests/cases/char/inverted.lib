/* a latch with an inverted output, for the Verilog writer */
library ("inverted") {
    time_unit : "1ns";
    cell ("two_output_latch") {
        latch ("IQ", "IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
                cell_rise ("scalar") { values ("0.3"); }
                cell_fall ("scalar") { values ("0.4"); }
            }
        }
        pin ("Q_N") {
            direction : output;
            function : "IQ_N";
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
                cell_rise ("scalar") { values ("0.5"); }
                cell_fall ("scalar") { values ("0.6"); }
            }
        }
    }
}
