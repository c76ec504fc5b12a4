/* The cell group is closed, the library group is not */
library ("yowl_case_open") {
    delay_model : "table_lookup";
    cell ("case_buffer") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
        }
    }
