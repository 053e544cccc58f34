/* A complete header except for input_threshold_pct_rise */
library (nokit_header) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_voltage : 1.5;
  nom_temperature : 25;
  lu_table_template (grid_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (nokit_inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
