library (nand3_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1");
    index_2 ("0.1, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
    }
  }
  cell (sg13g2_nand3_1) {
    area : 9.072;
    pin (Y) {
      direction : "output";
      function : "!(A*B*C)";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.1, 0.3", "0.2, 0.4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.2, 0.6", "0.4, 0.8");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.1, 0.3", "0.2, 0.4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.2, 0.6", "0.4, 0.8");
        }
      }
      timing () {
        related_pin : "C";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.2, 0.6", "0.4, 0.8");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.4, 1.2", "0.8, 1.6");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.0031;
    }
  }
}
