  cell (hv_nor4_x2) {
    area : 43.5456;
    pin (A) {
      direction : input;
      capacitance : 0.0058;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0059;
    }
    pin (C) {
      direction : input;
      capacitance : 0.006;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0057;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B|C|D)";
    }
  }
