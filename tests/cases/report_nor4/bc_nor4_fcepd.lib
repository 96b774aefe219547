  cell (bc_nor4_fcepd) {
    area : 738.4608;
    pin (A) {
      direction : input;
      capacitance : 0.021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0211;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0212;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0213;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B|C|D)";
    }
  }
