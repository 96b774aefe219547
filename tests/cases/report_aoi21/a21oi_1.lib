library (a21oi_case) {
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
  cell (sg13g2_a21oi_1) {
    area : 9.072;
    pin (Y) {
      direction : "output";
      function : "!((A1*A2)+B1)";
      timing () {
        related_pin : "A1";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.6, 1.2", "1.2, 1.8");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.45, 0.9", "0.9, 1.35");
        }
      }
      timing () {
        related_pin : "A2";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.65, 1.3", "1.3, 1.95");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.4, 0.8", "0.8, 1.2");
        }
      }
      timing () {
        related_pin : "B1";
        when : "(A1 * !A2)";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.5, 1", "1, 1.5");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.25, 0.5", "0.5, 0.75");
        }
      }
      timing () {
        related_pin : "B1";
        when : "(!A1 * A2)";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.45, 0.9", "0.9, 1.35");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.225, 0.45", "0.45, 0.675");
        }
      }
      timing () {
        related_pin : "B1";
        when : "(!A1 * !A2)";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.3, 0.6", "0.6, 0.9");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.2, 0.4", "0.4, 0.6");
        }
      }
      timing () {
        related_pin : "B1";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.55, 1.1", "1.1, 1.65");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.1");
          index_2 ("0.1, 0.3");
          values ("0.275, 0.55", "0.55, 0.825");
        }
      }
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0026;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0027;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.0025;
    }
  }
}
