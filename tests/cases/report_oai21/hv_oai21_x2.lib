  cell (hv_oai21_x2) {
    area : 33.8688;
    pin (A1) {
      direction : input;
      capacitance : 0.0061;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0062;
    }
    pin (B) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Y) {
      direction : output;
      function : "!((A1|A2)&B)";
    }
  }
