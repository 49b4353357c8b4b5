library (small_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.5, 1, 2");
  }
  power_lut_template (energy_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.5, 1, 2");
  }
  cell (sample_buf) {
    area : 12.5;
    cell_leakage_power : 250;
    pin (A) {
      direction : input;
      capacitance : 0.02;
      rise_capacitance : 0.021;
      fall_capacitance : 0.019;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("0.5, 1, 2");
          values ("0.3, 0.4, 0.6", "0.5, 0.6, 0.8");
        }
        rise_transition (delay_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("0.5, 1, 2");
          values ("0.2, 0.3, 0.5", "0.3, 0.4, 0.6");
        }
        cell_fall (delay_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("0.5, 1, 2");
          values ("0.2, 0.3, 0.5", "0.4, 0.5, 0.7");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.1, 0.2");
          index
