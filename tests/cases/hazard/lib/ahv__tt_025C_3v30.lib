/* Hazard post script case */
library (ahv__tt_025C_3v30) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("ahv_inv_1") {
    pin ("A") {
      direction : input;
      capacitance : 0.004;
    }
  }
  cell ("ahv_inv_4") {
    pin ("A") {
      direction : input;
      capacitance : 0.006;
    }
  }
  cell ("ahv_cmp32_1") {
    pin ("X1") {
      direction : input;
      capacitance : 0.003;
    }
    pin ("X2") {
      direction : input;
      capacitance : 0.003;
    }
    pin ("X3") {
      direction : input;
      capacitance : 0.003;
    }
    pin ("CARRY") {
      direction : output;
      function : "(X1&X2)|(X1&X3)|(X2&X3)";
      timing () {
        related_pin : "X1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 1.5");
          index_2 ("0.001, 0.03");
          values ("1.0, 1.0", "1.0, 1.0");
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 1.5");
          index_2 ("0.001, 0.03");
          values ("1.4, 1.4", "1.4, 1.4");
        }
      }
      timing () {
        related_pin : "X2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 1.5");
          index_2 ("0.001, 0.03");
          values ("1.6, 1.6", "1.6, 1.6");
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 1.5");
          index_2 ("0.001, 0.03");
          values ("1.1, 1.1", "1.1, 1.1");
        }
      }
      timing () {
        related_pin : "X3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 1.5");
          index_2 ("0.001, 0.03");
          values ("1.3, 1.3", "1.3, 1.3");
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 1.5");
          index_2 ("0.001, 0.03");
          values ("1.8, 1.8", "1.8, 1.8");
        }
      }
    }
  }
}
