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
    cell_leakage_power : 772.1;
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
      value : 1178;
      when : "A&!B&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 349;
      when : "A&B&Z";
      related_pg_pin : VDDV;
    }
    statetable ("A B", "IQ") {
      table : "H H : - : H, L L : - : L, L H : - : N, H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00535;
      related_power_pin : VDDV;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00504;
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
            "0.22273, 0.41467, 0.54138, 0.74984, 1.098, 1.6775, 2.6425", \
            "0.25573, 0.44747, 0.57426, 0.78271, 1.1308, 1.7102, 2.6752", \
            "0.28587, 0.47754, 0.60448, 0.81301, 1.1612, 1.7407, 2.7057", \
            "0.34434, 0.5364, 0.66353, 0.87237, 1.2207, 1.8004, 2.7655", \
            "0.44558, 0.63884, 0.7661, 0.97519, 1.3238, 1.9038, 2.8691", \
            "0.59568, 0.79352, 0.92084, 1.1299, 1.4784, 2.0583, 3.0239", \
            "0.80619, 1.0161, 1.1433, 1.3521, 1.7006, 2.2804, 3.2458" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.081849, 0.33143, 0.50951, 0.80473, 1.2997, 2.1247, 3.4998", \
            "0.082691, 0.33127, 0.50945, 0.80461, 1.2995, 2.1245, 3.4996", \
            "0.082556, 0.33137, 0.50936, 0.80463, 1.2995, 2.1245, 3.4996", \
            "0.08296, 0.33126, 0.50939, 0.80457, 1.2995, 2.1244, 3.4995", \
            "0.089463, 0.33211, 0.50966, 0.80464, 1.2995, 2.1244, 3.4995", \
            "0.10436, 0.3365, 0.51219, 0.80594, 1.3, 2.1244, 3.4995", \
            "0.13257, 0.34658, 0.51807, 0.80952, 1.3025, 2.1261, 3.5001" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.26882, 0.44141, 0.54945, 0.72606, 1.0203, 1.5096, 2.3242", \
            "0.29913, 0.47168, 0.57976, 0.75636, 1.0506, 1.5398, 2.3544", \
            "0.32577, 0.49827, 0.6064, 0.78306, 1.0773, 1.5666, 2.3812", \
            "0.37814, 0.551, 0.65932, 0.83616, 1.1306, 1.62, 2.4346", \
            "0.46945, 0.64525, 0.75396, 0.93118, 1.226, 1.7157, 2.5307", \
            "0.60259, 0.78571, 0.89518, 1.0729, 1.3676, 1.8574, 2.6727", \
            "0.78146, 0.97891, 1.0896, 1.2675, 1.5626, 2.0528, 2.8677" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.084915, 0.2803, 0.42142, 0.65708, 1.0541, 1.7165, 2.8207", \
            "0.085102, 0.28027, 0.42126, 0.65703, 1.054, 1.7164, 2.8206", \
            "0.085106, 0.28026, 0.4212, 0.65706, 1.054, 1.7163, 2.8205", \
            "0.085374, 0.28025, 0.42123, 0.6571, 1.054, 1.7163, 2.8205", \
            "0.091631, 0.28211, 0.42198, 0.65723, 1.054, 1.7163, 2.8205", \
            "0.10665, 0.28957, 0.42723, 0.66029, 1.0554, 1.7166, 2.8205", \
            "0.13335, 0.30431, 0.437, 0.66649, 1.0597, 1.7197, 2.8222" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0060337, 0.0064666, 0.0065191, 0.0065573, 0.0065868, 0.0066, 0.006135", \
            "0.0058553, 0.0062979, 0.0063572, 0.0063985, 0.0064288, 0.006443, 0.005947", \
            "0.0057852, 0.0062199, 0.0062906, 0.0063413, 0.0063778, 0.006397, 0.005871", \
            "0.0056283, 0.0060732, 0.0061643, 0.0062356, 0.0062888, 0.006319, 0.005729", \
            "0.0055465, 0.0059456, 0.0060553, 0.0061513, 0.0062298, 0.006282, 0.005535", \
            "0.0056003, 0.0059576, 0.0060713, 0.0061836, 0.0062848, 0.00636, 0.005168", \
            "0.0060731, 0.0063624, 0.0064722, 0.0065892, 0.0067048, 0.006782, 0.003823" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010626, 0.011081, 0.01114, 0.011186, 0.011227, 0.011265, 0.011301", \
            "0.01048, 0.010934, 0.010994, 0.011041, 0.011083, 0.011123, 0.011159", \
            "0.010396, 0.010848, 0.010916, 0.010969, 0.011016, 0.011061, 0.011099", \
            "0.010269, 0.010727, 0.010813, 0.010882, 0.010943, 0.010999, 0.011045", \
            "0.010108, 0.010575, 0.010688, 0.010788, 0.010879, 0.010962, 0.011029", \
            "0.01011, 0.010527, 0.01065, 0.010767, 0.010882, 0.010999, 0.011102", \
            "0.01054, 0.010869, 0.010992, 0.01112, 0.011253, 0.011392, 0.011522" );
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
            "0.22924, 0.42056, 0.54673, 0.75466, 1.1024, 1.6817, 2.6469", \
            "0.2588, 0.44999, 0.57637, 0.7843, 1.1319, 1.7111, 2.6762", \
            "0.28873, 0.47984, 0.60643, 0.81453, 1.1623, 1.7415, 2.7065", \
            "0.35018, 0.54148, 0.66848, 0.87701, 1.225, 1.8043, 2.7694", \
            "0.45528, 0.64825, 0.77536, 0.98419, 1.3326, 1.9122, 2.8774", \
            "0.60596, 0.80247, 0.92977, 1.139, 1.4873, 2.0669, 3.0323", \
            "0.80955, 1.0186, 1.1452, 1.3538, 1.7024, 2.2825, 3.2476" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.082726, 0.33144, 0.5097, 0.80487, 1.2998, 2.1248, 3.4998", \
            "0.082693, 0.33141, 0.50952, 0.80482, 1.2997, 2.1246, 3.4998", \
            "0.082253, 0.3314, 0.50936, 0.80472, 1.2996, 2.1246, 3.4996", \
            "0.083673, 0.3313, 0.50942, 0.80461, 1.2995, 2.1244, 3.4995", \
            "0.091247, 0.33276, 0.50969, 0.80461, 1.2994, 2.1244, 3.4994", \
            "0.10927, 0.33718, 0.51308, 0.80692, 1.3005, 2.1244, 3.4994", \
            "0.14299, 0.34771, 0.51861, 0.81022, 1.3037, 2.1273, 3.5007" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.26956, 0.44144, 0.5491, 0.7254, 1.0196, 1.509, 2.3241", \
            "0.29542, 0.4672, 0.57487, 0.75112, 1.0452, 1.5345, 2.3495", \
            "0.3235, 0.49513, 0.60295, 0.77926, 1.0733, 1.5626, 2.3775", \
            "0.3825, 0.55461, 0.66267, 0.83923, 1.1334, 1.6228, 2.4377", \
            "0.48727, 0.66262, 0.77101, 0.94785, 1.2423, 1.7318, 2.5468", \
            "0.63288, 0.81413, 0.92366, 1.102, 1.3963, 1.8857, 2.7006", \
            "0.82067, 1.0153, 1.1248, 1.3023, 1.5977, 2.089, 2.9037" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.085074, 0.28054, 0.42164, 0.65732, 1.0543, 1.7167, 2.8209", \
            "0.085058, 0.28037, 0.42144, 0.65726, 1.0542, 1.7165, 2.8208", \
            "0.08523, 0.28038, 0.42134, 0.65703, 1.0541, 1.7164, 2.8206", \
            "0.085303, 0.28018, 0.42133, 0.65708, 1.0539, 1.7163, 2.8205", \
            "0.093215, 0.28266, 0.42213, 0.65717, 1.054, 1.7162, 2.8204", \
            "0.11214, 0.29097, 0.42902, 0.66209, 1.0566, 1.7165, 2.8204", \
            "0.14381, 0.30542, 0.43769, 0.66754, 1.0622, 1.7225, 2.8239" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0065471, 0.0069211, 0.0069267, 0.0069193, 0.0069128, 0.00691, 0.006455", \
            "0.0063063, 0.0067043, 0.0067259, 0.0067233, 0.0067128, 0.006703, 0.006211", \
            "0.0061554, 0.0065367, 0.0065813, 0.0065972, 0.0065968, 0.00659, 0.006064", \
            "0.0059036, 0.0063057, 0.0063838, 0.0064339, 0.0064588, 0.006466, 0.00587", \
            "0.0057892, 0.006153, 0.0062544, 0.0063388, 0.0063988, 0.00643, 0.005669", \
            "0.0058996, 0.0062367, 0.0063431, 0.0064471, 0.0065368, 0.006596, 0.005383", \
            "0.006525, 0.0067828, 0.0068868, 0.0069971, 0.0071048, 0.007171, 0.004194" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01056, 0.010919, 0.010935, 0.010942, 0.010953, 0.010969, 0.01099", \
            "0.010322, 0.010694, 0.010715, 0.010722, 0.010729, 0.010741, 0.010759", \
            "0.010192, 0.010561, 0.010594, 0.010611, 0.010621, 0.010635, 0.010653", \
            "0.010016, 0.010403, 0.010465, 0.010505, 0.010531, 0.010553, 0.010574", \
            "0.0098913, 0.01031, 0.010406, 0.01048, 0.010533, 0.010573, 0.010605", \
            "0.010045, 0.010408, 0.010518, 0.010618, 0.010699, 0.010762, 0.010812", \
            "0.010651, 0.010932, 0.011044, 0.011158, 0.011265, 0.011353, 0.01142" );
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
