/* Area case written here: a kit library whose sg13g2_nor2_1 has a function that does not parse */
library (area_kit_bad_function) {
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
  cell (sg13g2_nor2_1) {
    area : 7.2576;
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A+%B)";
    }
  }
}
