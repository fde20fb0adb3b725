library ("unterminated") {
    time_unit : "1ns;
}
