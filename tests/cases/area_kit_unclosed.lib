/* Area case written here: a kit library whose cell sg13g2_nand2_1 is never closed */
library (area_kit_unclosed) {
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
    }
}
