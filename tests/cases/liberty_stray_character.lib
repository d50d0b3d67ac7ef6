/* Parser case: a stray character between two attributes */
library (case_stray_character) {
  delay_model : table_lookup;
  cell (op_maj3_1) {
    area : 14.5152;
    @
    cell_leakage_power : 81.2456;
  }
}
