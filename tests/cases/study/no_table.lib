library ("dulvar_tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("dulvar_inv_1") {
        area : 3.1968;
        pin ("A") {
            direction : input;
            capacitance : 0.0027;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
        }
    }
}
