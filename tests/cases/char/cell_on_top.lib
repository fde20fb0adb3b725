cell ("dulvar_inv_1") {
    area : 3.1968;
}
