/* Parser case: pin (A) closes, cell (op_maj3_1) does not */
library (case_no_closing_brace) {
  delay_model : table_lookup;
  cell (op_maj3_1) {
    area : 14.5152;
    pin (A) {
      direction : "input";
    }
}
