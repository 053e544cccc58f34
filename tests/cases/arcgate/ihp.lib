/* IHP sg13g2 CLK->Q tables of a CI build, cut down for the arcs gate tests */
library ("ocflop_ihp_typ_1p20V_25C") {
  comment : "IHP Microelectronics GmbH, 2025";
  date : "$Date: Tue Nov  4 21:19:14 2025 $";
  revision : "$Revision: 0.1.4 $";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template ("CONSTRAINT_10x12") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template ("CONSTRAINT_11x11") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("CONSTRAINT_11x13") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  lu_table_template ("CONSTRAINT_13x13") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }

  cell ("sg13g2_dfrbp_1") {
    area : 52.6176;
    cell_footprint : "dfrbp";
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("TIMING_DELAY_7x7ds1") {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.181164, 0.246958, 0.290222, 0.36142, 0.480411, 0.678614, 1.00889", \
                  "0.214459, 0.280251, 0.323517, 0.394717, 0.513706, 0.711909, 1.04219", \
                  "0.241199, 0.306994, 0.350259, 0.421459, 0.540448, 0.738652, 1.06893", \
                  "0.281213, 0.34701, 0.390275, 0.461474, 0.580466, 0.778671, 1.10895", \
                  "0.338404, 0.404191, 0.447456, 0.518659, 0.637654, 0.835862, 1.16614", \
                  "0.418747, 0.484536, 0.527799, 0.599011, 0.718014, 0.91623, 1.24652", \
                  "0.5297, 0.595625, 0.638885, 0.710106, 0.829125, 1.02735, 1.35765");
        }
        rise_transition ("TIMING_DELAY_7x7ds1") {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.018584, 0.102441, 0.164462, 0.267311, 0.439788, 0.727452, 1.20699", \
                  "0.018609, 0.102441, 0.164466, 0.267315, 0.439789, 0.727454, 1.20699", \
                  "0.018605, 0.102443, 0.164464, 0.267315, 0.439788, 0.727454, 1.20699", \
                  "0.018658, 0.102442, 0.164468, 0.267317, 0.439789, 0.727455, 1.20699", \
                  "0.01868, 0.102443, 0.164467, 0.267317, 0.439789, 0.727455, 1.20699", \
                  "0.01884, 0.102461, 0.164474, 0.26732, 0.43979, 0.727455, 1.20699", \
                  "0.019706, 0.102533, 0.164511, 0.26734, 0.439798, 0.727456, 1.20699");
        }
        cell_fall ("TIMING_DELAY_7x7ds1") {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.160281, 0.215236, 0.249755, 0.306446, 0.401174, 0.558951, 0.821804", \
                  "0.193783, 0.248739, 0.283258, 0.339949, 0.434676, 0.592455, 0.855329", \
                  "0.220226, 0.275181, 0.309699, 0.366391, 0.461118, 0.618897, 0.881784", \
                  "0.25868, 0.313636, 0.348156, 0.404847, 0.499574, 0.657353, 0.920253", \
                  "0.311589, 0.36655, 0.40107, 0.457762, 0.552488, 0.710267, 0.97317", \
                  "0.381077, 0.436033, 0.470554, 0.527246, 0.62197, 0.77975, 1.04266", \
                  "0.47061, 0.52554, 0.56006, 0.61675, 0.71148, 0.86926, 1.13216");
        }
        fall_transition ("TIMING_DELAY_7x7ds1") {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.015011, 0.077987, 0.123786, 0.200062, 0.32814, 0.541799, 0.897953", \
                  "0.015007, 0.077986, 0.123785, 0.200063, 0.328141, 0.541801, 0.897952", \
                  "0.015006, 0.077985, 0.123786, 0.200062, 0.328141, 0.5418, 0.897954", \
                  "0.015004, 0.077982, 0.123781, 0.200062, 0.328142, 0.5418, 0.897954", \
                  "0.015009, 0.077981, 0.123786, 0.200064, 0.328143, 0.541801, 0.897955", \
                  "0.015013, 0.077983, 0.123785, 0.200066, 0.32814, 0.5418, 0.89795", \
                  "0.01498, 0.07797, 0.12377, 0.20006, 0.32814, 0.5418, 0.89795");
        }
      }
    }
    pin ("Q_N") {
      direction : output;
      function : "IQN";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.003505975;
      rise_capacitance : 0.003578433;
      fall_capacitance : 0.003433517;
      max_transition : 2.5074;
    }
    pin ("D") {
      direction : input;
      nextstate_type : "data";
      capacitance : 0.001670483;
      rise_capacitance : 0.001669042;
      fall_capacitance : 0.001671925;
      max_transition : 2.5074;
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.004263392;
      rise_capacitance : 0.004193808;
      fall_capacitance : 0.004332975;
      max_transition : 2.5074;
    }
  }
}
