library ("extra") {
    time_unit : "1ns";
}
}
