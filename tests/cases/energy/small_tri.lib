library (small_tri_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.15, 0.4");
    index_2 ("0.05, 0.5");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.15, 0.4");
    index_2 ("0.05, 0.5");
  }
  cell (shbtri_nx1) {
    area : 40;
    cell_leakage_power : 250;
    pin (A) {
      direction : input;
      capacitance : 0.02;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.02;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      max_capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.15, 0.4");
          index_2 ("0.05, 0.5");
          values ("0.1, 0.3", "0.2, 0.4");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.15, 0.4");
          index_2 ("0.05, 0.5");
          values ("0.1, 0.5", "0.2, 0.6");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.15, 0.4");
          index_2 ("0.05, 0.5");
          values ("0.1, 0.3", "0.2, 0.4");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.15, 0.4");
          index_2 ("0.05, 0.5");
          values ("0.1, 0.5", "0.2, 0.6");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.15, 0.4");
          index_2 ("0.05, 0.5");
          values ("0.21, 0.22", "0.31, 0.32");
        }
        fall_power (energy_2x2) {
          index_1 ("0.15, 0.4");
          index_2 ("0.05, 0.5");
          values ("0.29, 0.30", "0.39, 0.40");
        }
      }
    }
  }
}
