/* A cell attribute written with = instead of : */
library ("yowl_case_garbled") {
    delay_model : "table_lookup";
    cell ("case_buffer") {
        area = 3.7536000000;
        pin ("A") {
            direction : "input";
        }
    }
}
