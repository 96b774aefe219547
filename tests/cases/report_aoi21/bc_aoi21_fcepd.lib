  cell (bc_aoi21_fcepd) {
    area : 332.64;
    pin (A1) {
      direction : input;
      capacitance : 0.012;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.011;
    }
    pin (B) {
      direction : input;
      capacitance : 0.018;
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B)";
    }
  }
