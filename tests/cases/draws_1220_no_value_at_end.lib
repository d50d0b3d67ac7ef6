/* Parser case: the file ends after the colon of area */
library (case_no_value_at_end) {
  delay_model : table_lookup;
  cell (op_maj3_1) {
    area :
