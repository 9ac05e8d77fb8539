library (adept_slice_slow_1p08V_125C) {
  comment : "adept-slice, characterised from Magic RC-extracted layouts with ngspice and the kit PSP models";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (adept_slice_slow_1p08V_125C) { process : 1; temperature : 125; voltage : 1.08; }
  default_operating_conditions : adept_slice_slow_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VDDV, 1.08);
  voltage_map (VSS, 0);
  lu_table_template (TIMING_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (c2) {
    area : 16.3296;
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    cell_leakage_power : 772;
    leakage_power () {
      value : 307;
      when : "!A&!B&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 1853;
      when : "!A&B&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 568.4;
      when : "!A&B&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 377.2;
      when : "A&!B&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 1177;
      when : "A&!B&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 348.9;
      when : "A&B&Z";
      related_pg_pin : VDDV;
    }
    statetable ("A B", "IQ") {
      table : "H H : - : H, L L : - : L, L H : - : N, H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00515;
      related_power_pin : VDDV;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00485;
      related_power_pin : VDDV;
      related_ground_pin : VSS;
    }
    pin (Z) {
      direction : output;
      state_function : "IQ";
      max_capacitance : 0.3;
      related_power_pin : VDDV;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22085, 0.41284, 0.53956, 0.748, 1.0962, 1.6757, 2.6408", \
            "0.25378, 0.44566, 0.57242, 0.78089, 1.129, 1.7085, 2.6735", \
            "0.284, 0.47571, 0.60267, 0.81121, 1.1594, 1.7389, 2.704", \
            "0.34247, 0.53457, 0.66171, 0.87053, 1.2189, 1.7985, 2.7637", \
            "0.44346, 0.63684, 0.76407, 0.97317, 1.3218, 1.9017, 2.8672", \
            "0.59306, 0.79113, 0.91842, 1.1275, 1.4759, 2.0559, 3.0215", \
            "0.80283, 1.0131, 1.1403, 1.3491, 1.6976, 2.2774, 3.2428" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.080751, 0.3303, 0.50828, 0.80361, 1.2985, 2.1235, 3.4987", \
            "0.081456, 0.33, 0.50828, 0.80346, 1.2984, 2.1234, 3.4985", \
            "0.08159, 0.33016, 0.50823, 0.80349, 1.2983, 2.1233, 3.4985", \
            "0.081418, 0.33015, 0.50818, 0.80342, 1.2983, 2.1233, 3.4984", \
            "0.088516, 0.33098, 0.50848, 0.80346, 1.2983, 2.1233, 3.4984", \
            "0.10317, 0.33521, 0.51096, 0.80481, 1.2989, 2.1233, 3.4984", \
            "0.13141, 0.34529, 0.51687, 0.80832, 1.3014, 2.1249, 3.499" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.26518, 0.4379, 0.54591, 0.72253, 1.0168, 1.5061, 2.3208", \
            "0.29568, 0.46832, 0.57638, 0.75296, 1.0472, 1.5365, 2.3511", \
            "0.32239, 0.49496, 0.6031, 0.77975, 1.074, 1.5633, 2.378", \
            "0.3748, 0.54775, 0.65607, 0.8329, 1.1273, 1.6167, 2.4314", \
            "0.46592, 0.64187, 0.75053, 0.92771, 1.2225, 1.7123, 2.5272", \
            "0.59847, 0.78176, 0.89122, 1.0689, 1.3635, 1.8533, 2.6686", \
            "0.77605, 0.97402, 1.0846, 1.2625, 1.5576, 2.0478, 2.8626" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.083519, 0.2791, 0.42037, 0.6561, 1.0531, 1.7155, 2.8198", \
            "0.083982, 0.2792, 0.42027, 0.65601, 1.053, 1.7154, 2.8196", \
            "0.084121, 0.27922, 0.42023, 0.65599, 1.053, 1.7153, 2.8196", \
            "0.084544, 0.27927, 0.42018, 0.65608, 1.053, 1.7154, 2.8196", \
            "0.090826, 0.2811, 0.42101, 0.65617, 1.053, 1.7153, 2.8195", \
            "0.10586, 0.28867, 0.42629, 0.65925, 1.0544, 1.7155, 2.8195", \
            "0.13245, 0.30327, 0.43607, 0.66541, 1.0588, 1.7187, 2.8212" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0058947, 0.0063305, 0.0063834, 0.0064218, 0.0064518, 0.006467, 0.006009", \
            "0.0057173, 0.0061621, 0.0062216, 0.0062632, 0.0062938, 0.00631, 0.00582", \
            "0.0056476, 0.0060853, 0.0061561, 0.0062074, 0.0062438, 0.006265, 0.005745", \
            "0.0054909, 0.0059384, 0.0060294, 0.0061009, 0.0061538, 0.006186, 0.005601", \
            "0.0054117, 0.0058126, 0.0059222, 0.0060183, 0.0060968, 0.006149, 0.005408", \
            "0.0054703, 0.0058262, 0.0059397, 0.006052, 0.0061528, 0.006228, 0.005042", \
            "0.0059423, 0.0062325, 0.0063421, 0.0064588, 0.0065748, 0.006651, 0.003704" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010527, 0.010984, 0.011044, 0.011089, 0.01113, 0.011167, 0.011203", \
            "0.010389, 0.010842, 0.010903, 0.01095, 0.010992, 0.011031, 0.011066", \
            "0.010306, 0.01076, 0.010828, 0.010881, 0.010927, 0.01097, 0.011008", \
            "0.010183, 0.010643, 0.010729, 0.010797, 0.010857, 0.010911, 0.010956", \
            "0.010036, 0.010498, 0.01061, 0.010708, 0.010797, 0.010877, 0.010941", \
            "0.010045, 0.010458, 0.01058, 0.010696, 0.010808, 0.010918, 0.011016", \
            "0.010478, 0.010807, 0.010929, 0.011055, 0.011186, 0.011319, 0.011442" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22723, 0.41887, 0.5451, 0.75311, 1.1009, 1.6803, 2.6455", \
            "0.25686, 0.4483, 0.57471, 0.78273, 1.1304, 1.7097, 2.6748", \
            "0.28687, 0.47812, 0.60479, 0.81297, 1.1608, 1.74, 2.7051", \
            "0.34831, 0.5398, 0.6668, 0.87541, 1.2235, 1.8029, 2.768", \
            "0.45317, 0.6463, 0.77345, 0.98231, 1.3308, 1.9104, 2.8757", \
            "0.6033, 0.80003, 0.92739, 1.1367, 1.4849, 2.0646, 3.0301", \
            "0.80599, 1.0155, 1.142, 1.3507, 1.6993, 2.2795, 3.2447" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.081407, 0.33027, 0.5085, 0.80368, 1.2987, 2.1236, 3.4987", \
            "0.081606, 0.33017, 0.50836, 0.80366, 1.2986, 2.1235, 3.4986", \
            "0.081399, 0.33022, 0.50824, 0.80357, 1.2984, 2.1234, 3.4986", \
            "0.08246, 0.33004, 0.50825, 0.80347, 1.2984, 2.1233, 3.4984", \
            "0.090061, 0.33159, 0.50857, 0.80348, 1.2983, 2.1233, 3.4983", \
            "0.10836, 0.33611, 0.51202, 0.80584, 1.2994, 2.1232, 3.4983", \
            "0.14199, 0.34651, 0.5175, 0.80914, 1.3027, 2.1262, 3.4996" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.26686, 0.43905, 0.54673, 0.72309, 1.0173, 1.5067, 2.3218", \
            "0.29277, 0.46481, 0.5725, 0.74881, 1.0429, 1.5323, 2.3473", \
            "0.3209, 0.49276, 0.6006, 0.77696, 1.071, 1.5604, 2.3753", \
            "0.37994, 0.55224, 0.66033, 0.83693, 1.1311, 1.6205, 2.4355", \
            "0.48431, 0.65989, 0.76827, 0.94512, 1.2396, 1.7291, 2.5442", \
            "0.62898, 0.81054, 0.92007, 1.0985, 1.3928, 1.8822, 2.6972", \
            "0.81539, 1.0106, 1.12, 1.2975, 1.593, 2.0844, 2.8991" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.083707, 0.27938, 0.42059, 0.65629, 1.0533, 1.7157, 2.82", \
            "0.083759, 0.27923, 0.42039, 0.65626, 1.0532, 1.7156, 2.8198", \
            "0.084136, 0.27929, 0.42032, 0.65606, 1.0531, 1.7154, 2.8197", \
            "0.08435, 0.27923, 0.42023, 0.65606, 1.0529, 1.7153, 2.8195", \
            "0.09232, 0.28161, 0.42114, 0.65619, 1.053, 1.7152, 2.8194", \
            "0.1112, 0.28997, 0.42802, 0.66117, 1.0556, 1.7155, 2.8194", \
            "0.143, 0.30422, 0.43672, 0.66663, 1.0613, 1.7215, 2.823" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0064109, 0.0068003, 0.0068122, 0.0068107, 0.0068088, 0.006809, 0.006359", \
            "0.0061703, 0.0065814, 0.0066087, 0.0066123, 0.0066068, 0.006602, 0.006114", \
            "0.0060219, 0.0064148, 0.0064641, 0.0064855, 0.0064908, 0.006489, 0.005968", \
            "0.0057743, 0.0061848, 0.0062661, 0.0063202, 0.0063498, 0.006362, 0.005772", \
            "0.0056684, 0.0060357, 0.0061388, 0.0062258, 0.0062888, 0.006325, 0.005571", \
            "0.005786, 0.0061226, 0.0062299, 0.0063354, 0.0064268, 0.006489, 0.005284", \
            "0.0064122, 0.0066717, 0.006776, 0.0068869, 0.0069958, 0.007063, 0.0041" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010455, 0.010833, 0.010854, 0.010867, 0.010881, 0.010899, 0.010921", \
            "0.010219, 0.010607, 0.010633, 0.010645, 0.010656, 0.01067, 0.01069", \
            "0.010089, 0.010473, 0.010512, 0.010533, 0.010548, 0.010564, 0.010584", \
            "0.0099185, 0.010316, 0.010382, 0.010427, 0.010457, 0.010481, 0.010505", \
            "0.009802, 0.010225, 0.010323, 0.010401, 0.010458, 0.010501, 0.010535", \
            "0.0099572, 0.010326, 0.010437, 0.010539, 0.010623, 0.010689, 0.010741", \
            "0.010573, 0.010853, 0.010965, 0.01108, 0.011188, 0.011278, 0.011348" );
        }
      }
    }
  }
  cell (c3) {
    area : 19.9584;
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    cell_leakage_power : 540;
    leakage_power () {
      value : 260.4;
      when : "!A&!B&!C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 1722;
      when : "!A&!B&C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 475.9;
      when : "!A&!B&C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 273.3;
      when : "!A&B&!C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 990.6;
      when : "!A&B&!C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 2125;
      when : "!A&B&C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 373.2;
      when : "!A&B&C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 281.1;
      when : "A&!B&!C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 1570;
      when : "A&!B&!C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : -1330;
      when : "A&!B&C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 445.1;
      when : "A&!B&C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : -835.7;
      when : "A&B&!C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 917.9;
      when : "A&B&!C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 292;
      when : "A&B&C&Z";
      related_pg_pin : VDDV;
    }
    statetable ("A B C", "IQ") {
      table : "H H H : - : H, L L L : - : L, L L H : - : N, L H L : - : N, L H H : - : N, H L L : - : N, H L H : - : N, H H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00552;
      related_power_pin : VDDV;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00543;
      related_power_pin : VDDV;
      related_ground_pin : VSS;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00530;
      related_power_pin : VDDV;
      related_ground_pin : VSS;
    }
    pin (Z) {
      direction : output;
      state_function : "IQ";
      max_capacitance : 0.3;
      related_power_pin : VDDV;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.30928, 0.54413, 0.69701, 0.94798, 1.3669, 2.0638, 3.224", \
            "0.34081, 0.57566, 0.72855, 0.97955, 1.3984, 2.0953, 3.2555", \
            "0.36705, 0.60175, 0.75469, 1.0058, 1.4247, 2.1216, 3.2819", \
            "0.41779, 0.65237, 0.80548, 1.0567, 1.4758, 2.1728, 3.3332", \
            "0.51132, 0.74702, 0.90039, 1.152, 1.5713, 2.2686, 3.4293", \
            "0.65828, 0.89919, 1.0528, 1.3044, 1.7238, 2.4214, 3.5825", \
            "0.86962, 1.1225, 1.2765, 1.5282, 1.9479, 2.6453, 3.8064" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10568, 0.40031, 0.613, 0.96649, 1.5595, 2.5482, 4.1961", \
            "0.1058, 0.40041, 0.61289, 0.96641, 1.5593, 2.548, 4.1959", \
            "0.10598, 0.40042, 0.61291, 0.9664, 1.5593, 2.548, 4.1959", \
            "0.10624, 0.40044, 0.61293, 0.96641, 1.5594, 2.548, 4.1959", \
            "0.10997, 0.4009, 0.61298, 0.96644, 1.5593, 2.5479, 4.1958", \
            "0.12186, 0.40502, 0.61542, 0.96745, 1.5595, 2.5479, 4.1958", \
            "0.14711, 0.41463, 0.62089, 0.97072, 1.5619, 2.5491, 4.196" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.42116, 0.6224, 0.73929, 0.92694, 1.2374, 1.7525, 2.6095", \
            "0.44899, 0.65018, 0.7671, 0.95478, 1.2653, 1.7803, 2.6373", \
            "0.47188, 0.67294, 0.78987, 0.97758, 1.2881, 1.8032, 2.6602", \
            "0.51535, 0.71626, 0.83327, 1.021, 1.3317, 1.8469, 2.7039", \
            "0.59736, 0.79951, 0.91688, 1.105, 1.4159, 1.9314, 2.7886", \
            "0.72994, 0.94009, 1.0588, 1.2477, 1.5589, 2.0749, 2.9328", \
            "0.92405, 1.1495, 1.2706, 1.4609, 1.7731, 2.2897, 3.1473" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1127, 0.3136, 0.45838, 0.70281, 1.1181, 1.8141, 2.9758", \
            "0.11247, 0.31364, 0.45827, 0.70277, 1.118, 1.814, 2.9757", \
            "0.1126, 0.31358, 0.4583, 0.70278, 1.118, 1.814, 2.9756", \
            "0.11292, 0.3137, 0.45842, 0.70286, 1.118, 1.814, 2.9756", \
            "0.1148, 0.31421, 0.45865, 0.70291, 1.1179, 1.8139, 2.9755", \
            "0.12707, 0.32184, 0.46378, 0.70578, 1.1189, 1.814, 2.9755", \
            "0.14969, 0.33731, 0.47559, 0.71381, 1.1243, 1.8172, 2.9769" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0059793, 0.0064001, 0.0064637, 0.0065096, 0.0065418, 0.006541, 0.004656", \
            "0.0058605, 0.0062794, 0.006347, 0.0063948, 0.0064278, 0.006427, 0.004434", \
            "0.0058225, 0.0062315, 0.0063036, 0.006356, 0.0063928, 0.006394, 0.004296", \
            "0.0057442, 0.006141, 0.0062242, 0.0062889, 0.0063358, 0.006344, 0.004019", \
            "0.0056269, 0.0060159, 0.006113, 0.0061964, 0.0062618, 0.006281, 0.003427", \
            "0.0056438, 0.0059728, 0.0060765, 0.006176, 0.0062628, 0.006284, 0.002057", \
            "0.0059507, 0.0062157, 0.0063149, 0.00642, 0.0065218, 0.006449, -0.002426" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010231, 0.010686, 0.010764, 0.010825, 0.01088, 0.010928, 0.010969", \
            "0.010121, 0.010571, 0.01065, 0.010713, 0.01077, 0.010821, 0.010863", \
            "0.01006, 0.010507, 0.010587, 0.010653, 0.010714, 0.010769, 0.010813", \
            "0.0099993, 0.010427, 0.010513, 0.010587, 0.010657, 0.010722, 0.010771", \
            "0.0098939, 0.010323, 0.010426, 0.010517, 0.010607, 0.010691, 0.010754", \
            "0.0098333, 0.010222, 0.010337, 0.010449, 0.010568, 0.010689, 0.010786", \
            "0.010089, 0.010403, 0.010518, 0.01064, 0.010777, 0.010925, 0.011056" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.31395, 0.54917, 0.70206, 0.95311, 1.3721, 2.0691, 3.2296", \
            "0.34401, 0.5794, 0.73237, 0.98347, 1.4024, 2.0995, 3.26", \
            "0.37193, 0.60722, 0.76033, 1.0115, 1.4306, 2.1277, 3.2882", \
            "0.42753, 0.66274, 0.81615, 1.0676, 1.4869, 2.1841, 3.3448", \
            "0.53053, 0.76729, 0.92105, 1.173, 1.5927, 2.2902, 3.4512", \
            "0.68955, 0.93073, 1.0852, 1.3374, 1.7574, 2.4554, 3.6169", \
            "0.91367, 1.1653, 1.3193, 1.5716, 1.9924, 2.691, 3.8527" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10643, 0.4012, 0.61369, 0.96726, 1.5602, 2.5487, 4.1965", \
            "0.10665, 0.40123, 0.6138, 0.96726, 1.5602, 2.5487, 4.1965", \
            "0.10678, 0.40122, 0.61385, 0.96726, 1.5602, 2.5488, 4.1965", \
            "0.10682, 0.40126, 0.6139, 0.96739, 1.5602, 2.5488, 4.1966", \
            "0.11121, 0.40221, 0.61423, 0.96758, 1.5604, 2.5488, 4.1966", \
            "0.12487, 0.40684, 0.6175, 0.96955, 1.5612, 2.5492, 4.1968", \
            "0.15255, 0.41521, 0.62201, 0.97262, 1.5647, 2.5519, 4.1979" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.42239, 0.62392, 0.74095, 0.92882, 1.2396, 1.7551, 2.6126", \
            "0.44939, 0.65104, 0.76812, 0.95605, 1.2669, 1.7824, 2.6399", \
            "0.47406, 0.67563, 0.79277, 0.98075, 1.2916, 1.8072, 2.6647", \
            "0.52339, 0.72491, 0.8422, 1.0303, 1.3413, 1.857, 2.7146", \
            "0.62023, 0.82311, 0.94083, 1.1293, 1.4407, 1.9566, 2.8144", \
            "0.77804, 0.98912, 1.1088, 1.2983, 1.6102, 2.1267, 2.9849", \
            "1.0038, 1.2291, 1.3501, 1.541, 1.8547, 2.3731, 3.2316" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11326, 0.31458, 0.45934, 0.70383, 1.119, 1.815, 2.9766", \
            "0.11313, 0.31468, 0.45934, 0.70393, 1.1191, 1.815, 2.9766", \
            "0.1132, 0.31474, 0.45938, 0.70402, 1.1191, 1.8151, 2.9767", \
            "0.11343, 0.31492, 0.45952, 0.7041, 1.1192, 1.8151, 2.9767", \
            "0.11614, 0.31576, 0.46008, 0.70447, 1.1194, 1.8152, 2.9768", \
            "0.13007, 0.32457, 0.46677, 0.70872, 1.1213, 1.8159, 2.9771", \
            "0.15715, 0.33915, 0.47735, 0.71648, 1.1284, 1.8218, 2.9804" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0061951, 0.0065897, 0.0066391, 0.0066715, 0.0066928, 0.006686, 0.004799", \
            "0.0061115, 0.0065087, 0.0065641, 0.0065984, 0.0066198, 0.006612, 0.004617", \
            "0.0060657, 0.0064548, 0.0065176, 0.0065585, 0.0065838, 0.006578, 0.004473", \
            "0.0059869, 0.0063605, 0.0064392, 0.006497, 0.0065348, 0.006536, 0.004194", \
            "0.0058617, 0.0062193, 0.0063147, 0.0063962, 0.0064578, 0.006471, 0.003578", \
            "0.0058764, 0.0061863, 0.0062873, 0.0063853, 0.0064718, 0.006488, 0.002171", \
            "0.0062326, 0.0064771, 0.0065715, 0.0066726, 0.0067728, 0.00669, -0.002433" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010017, 0.010436, 0.010498, 0.010546, 0.010589, 0.010628, 0.010663", \
            "0.0099458, 0.010363, 0.010427, 0.010476, 0.01052, 0.010561, 0.010597", \
            "0.0099023, 0.010319, 0.010387, 0.010439, 0.010486, 0.01053, 0.010566", \
            "0.0098443, 0.010242, 0.010319, 0.01038, 0.010437, 0.010488, 0.010529", \
            "0.0097406, 0.010134, 0.01023, 0.010313, 0.010389, 0.010459, 0.010511", \
            "0.0097238, 0.010074, 0.010184, 0.010289, 0.010394, 0.010495, 0.010574", \
            "0.010041, 0.010319, 0.010427, 0.010542, 0.010668, 0.010797, 0.010905" );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.31307, 0.54768, 0.7, 0.95038, 1.3688, 2.0655, 3.2259", \
            "0.33798, 0.57239, 0.72482, 0.97521, 1.3935, 2.09, 3.2504", \
            "0.36432, 0.59827, 0.75086, 1.0014, 1.4198, 2.1163, 3.2766", \
            "0.42023, 0.65399, 0.80687, 1.0578, 1.4764, 2.1731, 3.3334", \
            "0.5269, 0.76218, 0.91541, 1.1667, 1.5858, 2.2828, 3.4434", \
            "0.68529, 0.9242, 1.0784, 1.3299, 1.7491, 2.4464, 3.6073", \
            "0.90169, 1.1501, 1.3032, 1.555, 1.9755, 2.6733, 3.8342" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10594, 0.40068, 0.61324, 0.96679, 1.5597, 2.5484, 4.1962", \
            "0.10581, 0.40047, 0.61302, 0.96661, 1.5595, 2.5482, 4.1961", \
            "0.10586, 0.40043, 0.6129, 0.96647, 1.5594, 2.548, 4.1959", \
            "0.10652, 0.40045, 0.61291, 0.96632, 1.5593, 2.5478, 4.1957", \
            "0.11157, 0.40093, 0.61304, 0.96631, 1.5592, 2.5477, 4.1956", \
            "0.1273, 0.40647, 0.61694, 0.96867, 1.5597, 2.5477, 4.1955", \
            "0.15948, 0.41459, 0.62139, 0.97206, 1.5642, 2.551, 4.1963" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.41588, 0.61696, 0.73351, 0.92089, 1.2313, 1.7466, 2.6041", \
            "0.43346, 0.63418, 0.75068, 0.93802, 1.2483, 1.7635, 2.6209", \
            "0.45645, 0.65672, 0.77326, 0.96059, 1.2709, 1.786, 2.6433", \
            "0.50869, 0.70861, 0.82528, 1.0127, 1.3231, 1.8382, 2.6954", \
            "0.61833, 0.81929, 0.93636, 1.1241, 1.4347, 1.95, 2.8072", \
            "0.79267, 1.0012, 1.1205, 1.309, 1.6197, 2.1351, 2.9926", \
            "1.0299, 1.2507, 1.3702, 1.5601, 1.8735, 2.3914, 3.2485" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11301, 0.3141, 0.4589, 0.70325, 1.1184, 1.8145, 2.9761", \
            "0.1125, 0.31392, 0.45851, 0.70297, 1.1181, 1.8141, 2.9758", \
            "0.1125, 0.31382, 0.45835, 0.70278, 1.1179, 1.8139, 2.9755", \
            "0.11262, 0.3139, 0.45838, 0.70271, 1.1178, 1.8137, 2.9753", \
            "0.11535, 0.31428, 0.4586, 0.70269, 1.1177, 1.8136, 2.9751", \
            "0.13197, 0.32403, 0.46577, 0.70709, 1.1189, 1.8136, 2.975", \
            "0.16376, 0.33799, 0.47593, 0.71548, 1.128, 1.821, 2.9783" );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0063671, 0.0067466, 0.0067677, 0.0067679, 0.0067618, 0.00674, 0.004861", \
            "0.0061641, 0.006547, 0.0065798, 0.0065851, 0.0065778, 0.006551, 0.004567", \
            "0.0060329, 0.0063939, 0.00644, 0.0064576, 0.0064578, 0.006433, 0.004341", \
            "0.0058631, 0.006203, 0.0062723, 0.0063167, 0.0063378, 0.006323, 0.003994", \
            "0.0056993, 0.006033, 0.0061226, 0.0061977, 0.0062498, 0.006251, 0.003368", \
            "0.005779, 0.0060658, 0.0061613, 0.0062544, 0.0063348, 0.006344, 0.002046", \
            "0.0062704, 0.0064951, 0.0065854, 0.0066823, 0.0067778, 0.006692, -0.002338" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0099805, 0.01037, 0.010403, 0.010421, 0.010437, 0.010456, 0.010478", \
            "0.0097533, 0.01014, 0.010176, 0.010196, 0.010212, 0.010231, 0.010252", \
            "0.0096409, 0.010016, 0.010058, 0.010082, 0.010101, 0.010122, 0.010144", \
            "0.0095338, 0.0098832, 0.0099407, 0.0099787, 0.010008, 0.010035, 0.01006", \
            "0.0094286, 0.0097831, 0.0098669, 0.0099329, 0.0099854, 0.010029, 0.010063", \
            "0.0095026, 0.0098212, 0.0099224, 0.010016, 0.010098, 0.01017, 0.010224", \
            "0.0099717, 0.010215, 0.010316, 0.010421, 0.010527, 0.010624, 0.010699" );
        }
      }
    }
  }
  cell (fill1) {
    area : 1.8144;
    dont_touch : true;
    is_filler_cell : true;
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
  }
  cell (fill2) {
    area : 3.6288;
    dont_touch : true;
    is_filler_cell : true;
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
  }
  cell (fill4) {
    area : 7.2576;
    dont_touch : true;
    is_filler_cell : true;
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
  }
  cell (hdr_lv_x1) {
    area : 9.0720;
    switch_cell_type : coarse_grain;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; direction : input; }
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : internal_power; direction : output;
      switch_function : "SLEEP"; pg_function : "VDD"; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    cell_leakage_power : 404.7;
    leakage_power () {
      value : 404.7;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.00317;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (hdr_lv_x2) {
    area : 12.7008;
    switch_cell_type : coarse_grain;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; direction : input; }
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : internal_power; direction : output;
      switch_function : "SLEEP"; pg_function : "VDD"; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    cell_leakage_power : 809.3;
    leakage_power () {
      value : 809.3;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.00593;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (hdr_lv_x4) {
    area : 21.7728;
    switch_cell_type : coarse_grain;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; direction : input; }
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : internal_power; direction : output;
      switch_function : "SLEEP"; pg_function : "VDD"; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    cell_leakage_power : 1619;
    leakage_power () {
      value : 1619;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.01145;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (hdr_hv_x1) {
    area : 12.7008;
    switch_cell_type : coarse_grain;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; direction : input; }
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : internal_power; direction : output;
      switch_function : "SLEEP"; pg_function : "VDD"; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    cell_leakage_power : 67.43;
    leakage_power () {
      value : 67.43;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.00783;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (hdr_hv_x2) {
    area : 18.1440;
    switch_cell_type : coarse_grain;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; direction : input; }
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : internal_power; direction : output;
      switch_function : "SLEEP"; pg_function : "VDD"; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    cell_leakage_power : 134.9;
    leakage_power () {
      value : 134.9;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.01524;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (hdr_hv_x4) {
    area : 30.8448;
    switch_cell_type : coarse_grain;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; direction : input; }
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : internal_power; direction : output;
      switch_function : "SLEEP"; pg_function : "VDD"; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    cell_leakage_power : 269.7;
    leakage_power () {
      value : 269.7;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.03006;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (iso_l) {
    area : 9.0720;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
  }
  cell (iso_r) {
    area : 9.0720;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
  }
  cell (tap) {
    area : 3.6288;
    dont_touch : true;
    is_tap_cell : true;
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
  }
  cell (tiehi) {
    area : 5.4432;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VDDV;
      related_ground_pin : VSS;
    }
  }
  cell (tielo) {
    area : 5.4432;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VDDV;
      related_ground_pin : VSS;
    }
  }
}
