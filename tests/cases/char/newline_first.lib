
library ("newline_first") {
    time_unit : "1ns"
    cell ("dulvar_inv_1") {
        area : 3.1968;
    }
}
