/* Parser case: area lacks its semicolon */
library (case_no_semicolon) {
  delay_model : table_lookup;
  cell (op_maj3_1) {
    area : 14.5152
    cell_leakage_power : 81.2456;
  }
}
