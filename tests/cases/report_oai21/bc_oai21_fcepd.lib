  cell (bc_oai21_fcepd) {
    area : 385.8624;
    pin (A1) {
      direction : input;
      capacitance : 0.012;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0121;
    }
    pin (B) {
      direction : input;
      capacitance : 0.015;
    }
    pin (Y) {
      direction : output;
      function : "!((A1|A2)&B)";
    }
  }
