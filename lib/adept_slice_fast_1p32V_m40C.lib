library (adept_slice_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (adept_slice_fast_1p32V_m40C) { process : 1; temperature : -40; voltage : 1.32; }
  default_operating_conditions : adept_slice_fast_1p32V_m40C;
  voltage_map (VDD, 1.32);
  voltage_map (VDDV, 1.32);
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
    cell_leakage_power : 468.5;
    leakage_power () {
      value : 246.4;
      when : "!A&!B&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 1498;
      when : "!A&B&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 200.6;
      when : "!A&B&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 183.8;
      when : "A&!B&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 577.3;
      when : "A&!B&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 104.7;
      when : "A&B&Z";
      related_pg_pin : VDDV;
    }
    statetable ("A B", "IQ") {
      table : "H H : - : H, L L : - : L, L H : - : N, H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00556;
      related_power_pin : VDDV;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00516;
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
            "0.093422, 0.17178, 0.22309, 0.30749, 0.4484, 0.68293, 1.0735", \
            "0.11843, 0.19672, 0.24812, 0.3326, 0.47356, 0.7081, 1.0987", \
            "0.13903, 0.21813, 0.26975, 0.3543, 0.49538, 0.73003, 1.1207", \
            "0.17045, 0.25102, 0.30265, 0.38732, 0.52847, 0.76319, 1.154", \
            "0.21573, 0.29882, 0.35054, 0.43524, 0.57655, 0.81125, 1.2021", \
            "0.2771, 0.36639, 0.41834, 0.5034, 0.64498, 0.88014, 1.2713", \
            "0.35724, 0.45915, 0.51305, 0.59944, 0.74268, 0.97945, 1.3719" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038465, 0.13737, 0.21077, 0.33316, 0.53806, 0.87953, 1.4492", \
            "0.037971, 0.13737, 0.21075, 0.33313, 0.53802, 0.87946, 1.4491", \
            "0.037942, 0.13734, 0.21094, 0.33314, 0.53801, 0.87944, 1.4491", \
            "0.043018, 0.13877, 0.21135, 0.33334, 0.53804, 0.87955, 1.4492", \
            "0.049513, 0.1406, 0.21272, 0.33401, 0.53849, 0.87982, 1.4492", \
            "0.059405, 0.14575, 0.21536, 0.33545, 0.53952, 0.88058, 1.4497", \
            "0.071177, 0.15526, 0.22226, 0.33982, 0.54274, 0.88307, 1.4513" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10829, 0.17734, 0.21982, 0.28913, 0.40457, 0.59659, 0.91623", \
            "0.13075, 0.19998, 0.24255, 0.31189, 0.42741, 0.61945, 0.93911", \
            "0.14962, 0.21951, 0.26226, 0.33174, 0.44737, 0.63945, 0.95917", \
            "0.17874, 0.25066, 0.29371, 0.36329, 0.47901, 0.67124, 0.99109", \
            "0.22023, 0.2957, 0.33913, 0.40905, 0.52498, 0.71718, 1.037", \
            "0.27618, 0.35812, 0.40249, 0.47293, 0.58924, 0.782, 1.1024", \
            "0.34622, 0.44021, 0.48721, 0.55974, 0.67797, 0.87264, 1.1946" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03631, 0.11388, 0.17077, 0.26611, 0.42689, 0.69539, 1.1436", \
            "0.035908, 0.11407, 0.17073, 0.26611, 0.42692, 0.69544, 1.1435", \
            "0.038495, 0.1145, 0.17069, 0.26609, 0.42697, 0.69536, 1.1434", \
            "0.042069, 0.11633, 0.17195, 0.26675, 0.4271, 0.69549, 1.1435", \
            "0.048097, 0.11958, 0.17431, 0.26831, 0.42809, 0.69603, 1.1436", \
            "0.057129, 0.1255, 0.17822, 0.27075, 0.42966, 0.69727, 1.1446", \
            "0.067634, 0.13622, 0.18656, 0.27654, 0.4335, 0.69996, 1.1467" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0085176, 0.0094559, 0.0095613, 0.0096375, 0.0096928, 0.009733, 0.009758", \
            "0.0082407, 0.0089517, 0.0090882, 0.0091915, 0.0092658, 0.009317, 0.009349", \
            "0.0079505, 0.0086266, 0.008792, 0.0089245, 0.0090238, 0.009093, 0.009138", \
            "0.0082537, 0.0089165, 0.0091175, 0.0092875, 0.0094268, 0.009531, 0.009605", \
            "0.0094344, 0.0098639, 0.010044, 0.010216, 0.010387, 0.010524, 0.010631", \
            "0.011897, 0.012354, 0.012533, 0.012738, 0.012955, 0.013153, 0.013318", \
            "0.017072, 0.017385, 0.017694, 0.018091, 0.018483, 0.018855, 0.019169" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016646, 0.017287, 0.01739, 0.017465, 0.017526, 0.017577, 0.017624", \
            "0.016278, 0.016899, 0.017024, 0.017125, 0.017202, 0.017265, 0.017322", \
            "0.015925, 0.016853, 0.017022, 0.017161, 0.017269, 0.017354, 0.017427", \
            "0.01643, 0.016953, 0.01715, 0.017319, 0.017462, 0.017587, 0.017696", \
            "0.017494, 0.017896, 0.018088, 0.018275, 0.018442, 0.018588, 0.01873", \
            "0.019836, 0.02033, 0.02054, 0.020765, 0.020995, 0.02121, 0.021414", \
            "0.024982, 0.025318, 0.025578, 0.025924, 0.026334, 0.026765, 0.027176" );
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
            "0.096055, 0.17445, 0.2255, 0.30979, 0.45054, 0.68493, 1.0755", \
            "0.12316, 0.20139, 0.25267, 0.33705, 0.47785, 0.71225, 1.1028", \
            "0.14747, 0.22647, 0.27792, 0.36247, 0.50341, 0.73789, 1.1285", \
            "0.18343, 0.2634, 0.31516, 0.3997, 0.54074, 0.77538, 1.166", \
            "0.23295, 0.31533, 0.367, 0.45175, 0.59318, 0.82781, 1.2185", \
            "0.30028, 0.38876, 0.44029, 0.52505, 0.66652, 0.90178, 1.293", \
            "0.38997, 0.49203, 0.54507, 0.63078, 0.77344, 1.0099, 1.4022" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03856, 0.13759, 0.21073, 0.33318, 0.5381, 0.87956, 1.4493", \
            "0.037742, 0.13757, 0.21078, 0.33302, 0.53799, 0.87957, 1.4492", \
            "0.038979, 0.13783, 0.21088, 0.33299, 0.53796, 0.87951, 1.4492", \
            "0.044748, 0.1389, 0.21188, 0.33352, 0.53799, 0.87949, 1.4492", \
            "0.051165, 0.14089, 0.21291, 0.33436, 0.539, 0.88003, 1.4492", \
            "0.062293, 0.14598, 0.21534, 0.33538, 0.53969, 0.88102, 1.4503", \
            "0.074443, 0.15635, 0.22185, 0.33896, 0.54218, 0.88291, 1.4516" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10871, 0.17761, 0.21997, 0.28919, 0.40457, 0.59655, 0.91625", \
            "0.13423, 0.20293, 0.24538, 0.31465, 0.43003, 0.62203, 0.94169", \
            "0.15873, 0.2282, 0.2708, 0.3402, 0.45566, 0.6477, 0.96739", \
            "0.19484, 0.26665, 0.30979, 0.37926, 0.49479, 0.68683, 1.0066", \
            "0.24423, 0.31894, 0.36214, 0.43208, 0.54838, 0.74054, 1.0602", \
            "0.31039, 0.39141, 0.43503, 0.50503, 0.62113, 0.81402, 1.1349", \
            "0.39855, 0.4913, 0.53715, 0.60849, 0.72571, 0.91972, 1.2415" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.036595, 0.11397, 0.17087, 0.2662, 0.42696, 0.69535, 1.1436", \
            "0.036819, 0.11389, 0.17077, 0.2661, 0.42687, 0.69547, 1.1435", \
            "0.039363, 0.11425, 0.17092, 0.26613, 0.42684, 0.69543, 1.1435", \
            "0.042431, 0.11686, 0.17236, 0.2669, 0.42709, 0.69548, 1.1434", \
            "0.050459, 0.12019, 0.1746, 0.26898, 0.42896, 0.69666, 1.1436", \
            "0.058867, 0.12592, 0.17858, 0.27069, 0.43003, 0.69813, 1.1457", \
            "0.071988, 0.13625, 0.18627, 0.27525, 0.43264, 0.69972, 1.1471" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0093972, 0.01026, 0.010302, 0.010316, 0.01032, 0.010322, 0.010329", \
            "0.0089233, 0.0095311, 0.0096415, 0.0097065, 0.0097388, 0.009754, 0.009763", \
            "0.0084018, 0.0090851, 0.0092363, 0.0093465, 0.0094138, 0.009451, 0.009471", \
            "0.0090409, 0.0094083, 0.0095943, 0.0097485, 0.0098648, 0.009941, 0.009989", \
            "0.010273, 0.010502, 0.010667, 0.010823, 0.010975, 0.011089, 0.01117", \
            "0.013113, 0.013168, 0.01332, 0.013499, 0.013691, 0.013862, 0.013998", \
            "0.018252, 0.01866, 0.0189, 0.019205, 0.019537, 0.019863, 0.020141" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016386, 0.016924, 0.016972, 0.016999, 0.017022, 0.017044, 0.017073", \
            "0.015816, 0.016361, 0.016446, 0.016506, 0.016545, 0.016577, 0.016608", \
            "0.015559, 0.016362, 0.016504, 0.016608, 0.01668, 0.016731, 0.016774", \
            "0.01628, 0.01667, 0.01684, 0.01698, 0.017086, 0.017165, 0.017228", \
            "0.017326, 0.017821, 0.017991, 0.018154, 0.018292, 0.018396, 0.018479", \
            "0.020336, 0.020525, 0.020691, 0.020883, 0.021073, 0.021236, 0.021371", \
            "0.025825, 0.026014, 0.026209, 0.026477, 0.026802, 0.027146, 0.027461" );
        }
      }
    }
  }
  cell (c3) {
    area : 19.9584;
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    cell_leakage_power : 259.5;
    leakage_power () {
      value : 259.3;
      when : "!A&!B&!C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 1458;
      when : "!A&!B&C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 224.8;
      when : "!A&!B&C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 207.5;
      when : "!A&B&!C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 546.5;
      when : "!A&B&!C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 1646;
      when : "!A&B&C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 157.2;
      when : "!A&B&C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 207.8;
      when : "A&!B&!C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 898.1;
      when : "A&!B&!C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : -1668;
      when : "A&!B&C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 134.4;
      when : "A&!B&C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : -1017;
      when : "A&B&!C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 485.4;
      when : "A&B&!C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 92.46;
      when : "A&B&C&Z";
      related_pg_pin : VDDV;
    }
    statetable ("A B C", "IQ") {
      table : "H H H : - : H, L L L : - : L, L L H : - : N, L H L : - : N, L H H : - : N, H L L : - : N, H L H : - : N, H H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00588;
      related_power_pin : VDDV;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00572;
      related_power_pin : VDDV;
      related_ground_pin : VSS;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00557;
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
            "0.12807, 0.22409, 0.28558, 0.3864, 0.55457, 0.8343, 1.3001", \
            "0.1493, 0.24542, 0.30697, 0.40784, 0.57604, 0.85581, 1.3217", \
            "0.1666, 0.26292, 0.32459, 0.42555, 0.59379, 0.87362, 1.3395", \
            "0.19515, 0.29281, 0.35465, 0.4557, 0.62406, 0.90403, 1.37", \
            "0.23758, 0.33785, 0.39988, 0.50118, 0.66971, 0.94972, 1.4158", \
            "0.29611, 0.40266, 0.46523, 0.56686, 0.73582, 1.0164, 1.4829", \
            "0.37112, 0.49057, 0.55522, 0.65861, 0.82947, 1.1118, 1.5798" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.047104, 0.1654, 0.25208, 0.39714, 0.64052, 1.0466, 1.7236", \
            "0.047072, 0.16535, 0.25194, 0.39707, 0.64054, 1.0465, 1.7236", \
            "0.047411, 0.16522, 0.25223, 0.39708, 0.64052, 1.0465, 1.7236", \
            "0.051602, 0.16622, 0.25275, 0.39721, 0.64056, 1.0466, 1.7237", \
            "0.057323, 0.16874, 0.25392, 0.39808, 0.64113, 1.0467, 1.7236", \
            "0.065853, 0.17306, 0.25684, 0.39946, 0.64188, 1.0475, 1.7241", \
            "0.078264, 0.18237, 0.26297, 0.40351, 0.6447, 1.0494, 1.7253" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16697, 0.24819, 0.29443, 0.3681, 0.48974, 0.69142, 1.0268", \
            "0.18503, 0.26629, 0.31253, 0.38628, 0.50794, 0.70963, 1.0451", \
            "0.20045, 0.28163, 0.32794, 0.40172, 0.52342, 0.72515, 1.0606", \
            "0.22614, 0.30948, 0.35612, 0.43014, 0.55206, 0.75399, 1.0896", \
            "0.26843, 0.3553, 0.40274, 0.47729, 0.59957, 0.80152, 1.1373", \
            "0.33448, 0.42755, 0.47636, 0.55189, 0.67468, 0.8773, 1.2136", \
            "0.42856, 0.53321, 0.58514, 0.66336, 0.78848, 0.99312, 1.3313" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.048089, 0.12777, 0.1857, 0.28385, 0.4514, 0.73261, 1.2025", \
            "0.047846, 0.12765, 0.1855, 0.28401, 0.45143, 0.73249, 1.2024", \
            "0.048147, 0.1279, 0.18576, 0.28387, 0.45133, 0.73245, 1.2024", \
            "0.050856, 0.12961, 0.18675, 0.28429, 0.45149, 0.73259, 1.2024", \
            "0.05502, 0.13334, 0.18969, 0.28666, 0.45282, 0.73317, 1.2025", \
            "0.063137, 0.13866, 0.19406, 0.28969, 0.45477, 0.73447, 1.2035", \
            "0.072794, 0.14903, 0.20253, 0.29561, 0.45865, 0.73677, 1.2051" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0087899, 0.0093962, 0.0095072, 0.0095875, 0.0096438, 0.009684, 0.009699", \
            "0.0085227, 0.0092924, 0.0094281, 0.0095315, 0.0096048, 0.009655, 0.009679", \
            "0.0082669, 0.0089522, 0.009102, 0.0092225, 0.0093108, 0.009373, 0.009406", \
            "0.0086953, 0.0090509, 0.0092199, 0.0093675, 0.0094858, 0.009572, 0.009626", \
            "0.0093514, 0.0097153, 0.00987, 0.010029, 0.010178, 0.010294, 0.010379", \
            "0.011572, 0.011762, 0.011915, 0.01209, 0.012272, 0.012436, 0.012568", \
            "0.015964, 0.016264, 0.016475, 0.016734, 0.017031, 0.017323, 0.017566" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016279, 0.016885, 0.017013, 0.017115, 0.017195, 0.017263, 0.017323", \
            "0.016054, 0.016628, 0.016761, 0.01687, 0.016956, 0.017029, 0.017098", \
            "0.015833, 0.016499, 0.016651, 0.016776, 0.016875, 0.01696, 0.017039", \
            "0.015841, 0.01651, 0.016688, 0.016845, 0.01698, 0.017098, 0.017206", \
            "0.016692, 0.017127, 0.0173, 0.017471, 0.017623, 0.017767, 0.017915", \
            "0.018743, 0.019159, 0.019334, 0.019526, 0.019717, 0.019905, 0.020099", \
            "0.023265, 0.023491, 0.023702, 0.023966, 0.024272, 0.024607, 0.024963" );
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
            "0.13067, 0.22673, 0.28826, 0.38908, 0.55724, 0.837, 1.3029", \
            "0.15401, 0.24999, 0.31166, 0.41261, 0.58089, 0.8607, 1.3266", \
            "0.17473, 0.27141, 0.33317, 0.43423, 0.60261, 0.88251, 1.3485", \
            "0.20915, 0.3075, 0.36956, 0.47082, 0.63935, 0.9194, 1.3855", \
            "0.25975, 0.35999, 0.42223, 0.52402, 0.69304, 0.97326, 1.4395", \
            "0.32972, 0.43572, 0.49805, 0.59976, 0.76909, 1.0503, 1.5172", \
            "0.42383, 0.5418, 0.60564, 0.70837, 0.87875, 1.1611, 1.6295" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.047653, 0.16559, 0.25242, 0.39739, 0.64071, 1.0468, 1.7238", \
            "0.047504, 0.16569, 0.25241, 0.39741, 0.64075, 1.0468, 1.7238", \
            "0.048308, 0.16596, 0.25241, 0.39744, 0.64086, 1.0468, 1.7238", \
            "0.051532, 0.16731, 0.2536, 0.39788, 0.64091, 1.0469, 1.7239", \
            "0.05867, 0.16926, 0.25488, 0.39936, 0.64228, 1.0474, 1.724", \
            "0.067784, 0.17337, 0.25696, 0.40013, 0.64315, 1.049, 1.7254", \
            "0.079649, 0.18218, 0.26247, 0.40295, 0.64454, 1.0499, 1.7267" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16865, 0.25001, 0.29627, 0.37, 0.49169, 0.69346, 1.029", \
            "0.18877, 0.27008, 0.31644, 0.39019, 0.51195, 0.71376, 1.0493", \
            "0.20858, 0.29008, 0.33647, 0.41038, 0.53217, 0.734, 1.0696", \
            "0.24387, 0.32782, 0.37465, 0.4488, 0.57081, 0.77279, 1.1085", \
            "0.29981, 0.38679, 0.43446, 0.50963, 0.63253, 0.83476, 1.1706", \
            "0.38388, 0.47694, 0.52542, 0.60079, 0.72386, 0.92722, 1.2643", \
            "0.50693, 0.61101, 0.66197, 0.73905, 0.86323, 1.0674, 1.4056" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.048139, 0.12808, 0.18601, 0.28407, 0.45165, 0.7328, 1.2027", \
            "0.048007, 0.12808, 0.18593, 0.28427, 0.45174, 0.73287, 1.2027", \
            "0.048472, 0.12814, 0.18594, 0.28441, 0.45178, 0.73288, 1.2027", \
            "0.051498, 0.13055, 0.18746, 0.2849, 0.45203, 0.733, 1.2028", \
            "0.058222, 0.1339, 0.19069, 0.28799, 0.45437, 0.73426, 1.203", \
            "0.066265, 0.14023, 0.19493, 0.29022, 0.45601, 0.73667, 1.2057", \
            "0.076307, 0.1497, 0.20208, 0.29499, 0.45834, 0.73724, 1.2069" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0091904, 0.0097804, 0.0098711, 0.0099305, 0.0099698, 0.009997, 0.010007", \
            "0.0089457, 0.009692, 0.0098168, 0.0099065, 0.0099658, 0.010004, 0.010022", \
            "0.0088249, 0.0093921, 0.0095388, 0.0096545, 0.0097358, 0.009787, 0.009814", \
            "0.0091069, 0.0094857, 0.0096473, 0.0097935, 0.0099088, 0.009988, 0.010036", \
            "0.0097845, 0.010234, 0.010372, 0.010527, 0.010671, 0.010782, 0.01086", \
            "0.012018, 0.0123, 0.012429, 0.012585, 0.01275, 0.012899, 0.013019", \
            "0.016739, 0.016773, 0.016922, 0.017126, 0.017373, 0.017624, 0.017837" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015921, 0.016467, 0.016573, 0.016655, 0.016718, 0.016773, 0.016824", \
            "0.01566, 0.01623, 0.016347, 0.016438, 0.016509, 0.01657, 0.016627", \
            "0.015442, 0.01612, 0.016262, 0.016373, 0.016459, 0.016531, 0.016599", \
            "0.015649, 0.016225, 0.016382, 0.016526, 0.016643, 0.016741, 0.01683", \
            "0.016473, 0.01692, 0.017083, 0.017241, 0.017381, 0.017505, 0.017624", \
            "0.01861, 0.018924, 0.019077, 0.019245, 0.019411, 0.01957, 0.019726", \
            "0.022963, 0.023133, 0.023283, 0.023486, 0.023723, 0.023982, 0.024259" );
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
            "0.12889, 0.2248, 0.28612, 0.38671, 0.55469, 0.8343, 1.3001", \
            "0.15262, 0.24814, 0.30957, 0.41026, 0.57829, 0.85791, 1.3236", \
            "0.17666, 0.27247, 0.33405, 0.43491, 0.60308, 0.88275, 1.3485", \
            "0.2151, 0.31256, 0.37426, 0.47524, 0.64351, 0.92336, 1.3892", \
            "0.26945, 0.36839, 0.4303, 0.53183, 0.70051, 0.98042, 1.4464", \
            "0.34403, 0.44803, 0.50985, 0.61112, 0.78007, 1.061, 1.5275", \
            "0.44465, 0.56079, 0.62376, 0.72585, 0.89573, 1.1776, 1.6456" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.047303, 0.16551, 0.25223, 0.39726, 0.64064, 1.0467, 1.7237", \
            "0.046986, 0.16541, 0.25204, 0.39711, 0.64057, 1.0466, 1.7236", \
            "0.04827, 0.16557, 0.25208, 0.39711, 0.64052, 1.0465, 1.7235", \
            "0.052687, 0.16669, 0.25306, 0.39722, 0.64051, 1.0465, 1.7236", \
            "0.058197, 0.16876, 0.2545, 0.39887, 0.64168, 1.0468, 1.7236", \
            "0.069116, 0.17276, 0.2561, 0.3993, 0.64249, 1.0484, 1.7248", \
            "0.081556, 0.18149, 0.26138, 0.40207, 0.64378, 1.0492, 1.726" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16341, 0.24477, 0.29092, 0.36448, 0.48605, 0.68773, 1.0232", \
            "0.18353, 0.26446, 0.31054, 0.38417, 0.50569, 0.7073, 1.0427", \
            "0.20802, 0.28887, 0.33502, 0.40872, 0.53029, 0.73192, 1.0674", \
            "0.2523, 0.33512, 0.38156, 0.45543, 0.57712, 0.77884, 1.1143", \
            "0.31693, 0.40209, 0.44938, 0.52429, 0.64671, 0.84849, 1.184", \
            "0.40959, 0.50066, 0.54833, 0.62307, 0.7457, 0.94877, 1.2855", \
            "0.54613, 0.64842, 0.69813, 0.77406, 0.89732, 1.1008, 1.4384" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04764, 0.12789, 0.18576, 0.28413, 0.45158, 0.73272, 1.2026", \
            "0.048023, 0.12757, 0.18546, 0.28402, 0.45138, 0.73249, 1.2024", \
            "0.048157, 0.12762, 0.18548, 0.28402, 0.45138, 0.73247, 1.2024", \
            "0.051319, 0.12933, 0.18656, 0.28436, 0.45143, 0.73238, 1.2023", \
            "0.05926, 0.13346, 0.19021, 0.28753, 0.45385, 0.73339, 1.2024", \
            "0.068277, 0.13958, 0.19389, 0.28947, 0.45543, 0.736, 1.2052", \
            "0.079206, 0.14939, 0.20081, 0.29379, 0.45728, 0.73653, 1.2064" );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0094438, 0.0099974, 0.010048, 0.010061, 0.010061, 0.010057, 0.010052", \
            "0.0088772, 0.0095749, 0.0096759, 0.0097345, 0.0097588, 0.009766, 0.009765", \
            "0.0087067, 0.0092163, 0.0093494, 0.0094465, 0.0095028, 0.00953, 0.009539", \
            "0.0089594, 0.0093376, 0.0094878, 0.0096225, 0.0097218, 0.009783, 0.009814", \
            "0.0098539, 0.010171, 0.010297, 0.01044, 0.010571, 0.010668, 0.010731", \
            "0.012215, 0.012387, 0.012501, 0.012643, 0.012794, 0.012928, 0.013032", \
            "0.017066, 0.017181, 0.017298, 0.017474, 0.017695, 0.017926, 0.01812" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015565, 0.016116, 0.016183, 0.016224, 0.016255, 0.016284, 0.016317", \
            "0.01519, 0.01564, 0.015721, 0.015776, 0.015813, 0.015845, 0.01588", \
            "0.014943, 0.015551, 0.015666, 0.015748, 0.015804, 0.015848, 0.015891", \
            "0.01523, 0.015762, 0.015903, 0.016026, 0.016118, 0.016187, 0.016247", \
            "0.016191, 0.016599, 0.016746, 0.016889, 0.017009, 0.017105, 0.01719", \
            "0.018735, 0.018784, 0.018914, 0.019066, 0.019213, 0.01934, 0.019454", \
            "0.023458, 0.023356, 0.023484, 0.023654, 0.023855, 0.024069, 0.024285" );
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
    cell_leakage_power : 4.9;
    leakage_power () {
      value : 4.9;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.00349;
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
    cell_leakage_power : 9.8;
    leakage_power () {
      value : 9.8;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.00658;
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
    cell_leakage_power : 19.6;
    leakage_power () {
      value : 19.6;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.01276;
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
    cell_leakage_power : 0.007804;
    leakage_power () {
      value : 0.007804;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.00875;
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
    cell_leakage_power : 0.01531;
    leakage_power () {
      value : 0.01531;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.01709;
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
    cell_leakage_power : 0.03257;
    leakage_power () {
      value : 0.03257;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.03378;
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
