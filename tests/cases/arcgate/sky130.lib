/* sky130 CLK->Q tables of a CI build, cut down for the arcs gate tests */
library ("ocflop_sky130_tt_025C_1v80") {
    define(def_sim_opt,library,string);
    define(default_arc_mode,library,string);
    define(default_constraint_arc_mode,library,string);
    define(driver_model,library,string);
    define(leakage_sim_opt,library,string);
    define(min_pulse_width_mode,library,string);
    define(simulator,library,string);
    define(switching_power_split_model,library,string);
    define(sim_opt,timing,string);
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    /* Wire load tables */






    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_11_8_1") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("vio_8_11_1") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("vio_8_8_1") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("vio_9_9_1") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0192088180, 0.0384176350", \
            "0.0000000000, 0.0442774400, 0.0885548810", \
            "0.0000000000, 0.1020620700, 0.2041241500", \
            "0.0000000000, 0.2352590100, 0.4705180100", \
            "0.0000000000, 0.4166666700, 0.8333333300", \
            "0.0000000000, 0.5422856800, 1.0845714000", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    switching_power_split_model : "true";

    cell ("sky130_fd_sc_hd__dfrtp_4") {
        area : 28.7776;
        cell_footprint : "sky130_fd_sc_hd__dfrtp";
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0018139;
            rise_capacitance : 0.001921806;
            fall_capacitance : 0.001705994;
            max_transition : 1.5;
        }
        pin ("D") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002079769;
            rise_capacitance : 0.002145728;
            fall_capacitance : 0.002013811;
            max_transition : 1.5;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            max_capacitance : 0.551157;
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.37035, 0.375819, 0.390386, 0.424686, 0.505304, 0.728104, 1.42807", \
                            "0.375107, 0.380577, 0.395144, 0.429444, 0.51006, 0.732861, 1.43283", \
                            "0.386141, 0.391609, 0.406178, 0.440479, 0.521098, 0.7439, 1.44387", \
                            "0.411451, 0.416921, 0.431489, 0.46579, 0.546408, 0.769208, 1.46917", \
                            "0.457794, 0.463263, 0.477836, 0.512138, 0.592758, 0.815558, 1.51552", \
                            "0.521195, 0.526666, 0.541235, 0.575539, 0.656162, 0.878962, 1.57893", \
                            "0.594322, 0.599792, 0.61437, 0.648681, 0.729304, 0.952099, 1.65208");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.040336, 0.044092, 0.054706, 0.083851, 0.172328, 0.472019, 1.46524", \
                            "0.04033, 0.044096, 0.054707, 0.083852, 0.172327, 0.472019, 1.46524", \
                            "0.040332, 0.044098, 0.054708, 0.083855, 0.172331, 0.47202, 1.46524", \
                            "0.04034, 0.04411, 0.054709, 0.083855, 0.172329, 0.472019, 1.46524", \
                            "0.040358, 0.044091, 0.054701, 0.083849, 0.172339, 0.472019, 1.46524", \
                            "0.040354, 0.044123, 0.054721, 0.083863, 0.172345, 0.472022, 1.46524", \
                            "0.040414, 0.044161, 0.054758, 0.08389, 0.172357, 0.472024, 1.46524");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.465126, 0.470584, 0.484973, 0.516898, 0.579566, 0.707065, 1.02644", \
                            "0.469871, 0.475329, 0.489718, 0.521644, 0.584312, 0.711811, 1.03118", \
                            "0.480774, 0.486233, 0.500623, 0.532548, 0.595217, 0.722716, 1.04209", \
                            "0.505678, 0.511138, 0.525528, 0.557456, 0.620125, 0.747624, 1.067", \
                            "0.55059, 0.556053, 0.570443, 0.602373, 0.665044, 0.792544, 1.11192", \
                            "0.611329, 0.616789, 0.631186, 0.663118, 0.725792, 0.853295, 1.17267", \
                            "0.679763, 0.685229, 0.699623, 0.731566, 0.79425, 0.92175, 1.24113");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.053234, 0.056123, 0.063916, 0.081957, 0.123442, 0.237202, 0.61366", \
                            "0.053237, 0.056125, 0.063917, 0.081957, 0.123444, 0.2372, 0.61365", \
                            "0.053241, 0.056129, 0.063919, 0.081957, 0.123445, 0.237199, 0.61365", \
                            "0.053247, 0.056131, 0.063914, 0.081958, 0.123442, 0.237203, 0.61366", \
                            "0.053251, 0.056132, 0.063924, 0.081965, 0.123444, 0.237204, 0.61365", \
                            "0.053254, 0.056141, 0.063936, 0.081974, 0.123448, 0.237206, 0.61365", \
                            "0.05328, 0.05616, 0.06395, 0.08198, 0.12346, 0.2372, 0.61365");
                }
            }
        }
        pin ("RESET_B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003764672;
            rise_capacitance : 0.003769756;
            fall_capacitance : 0.003759589;
            max_transition : 1.5;
        }
    }
}
