/* Parser case: area has a semicolon but no value */
library (case_no_value) {
  delay_model : table_lookup;
  cell (op_maj3_1) {
    area : ;
    cell_leakage_power : 81.2456;
  }
}
