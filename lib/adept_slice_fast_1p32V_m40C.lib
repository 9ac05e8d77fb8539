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
      value : 200.7;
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
      capacitance : 0.00576;
      related_power_pin : VDDV;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00535;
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
            "0.094153, 0.17251, 0.22379, 0.30821, 0.44912, 0.68363, 1.0742", \
            "0.11918, 0.19745, 0.24883, 0.33333, 0.47429, 0.70881, 1.0994", \
            "0.1398, 0.21889, 0.27049, 0.35504, 0.49613, 0.73077, 1.1214", \
            "0.17135, 0.25184, 0.30348, 0.38817, 0.52931, 0.76402, 1.1548", \
            "0.21686, 0.2998, 0.3515, 0.4362, 0.57751, 0.81222, 1.203", \
            "0.27845, 0.36754, 0.41952, 0.50456, 0.64613, 0.88129, 1.2724", \
            "0.35909, 0.46059, 0.51447, 0.60086, 0.74409, 0.98083, 1.3732" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038951, 0.13791, 0.21119, 0.33362, 0.53851, 0.87998, 1.4496", \
            "0.038466, 0.13792, 0.21117, 0.33358, 0.53847, 0.87991, 1.4495", \
            "0.038081, 0.13792, 0.21137, 0.3336, 0.53847, 0.87987, 1.4496", \
            "0.043123, 0.1393, 0.21176, 0.33379, 0.53849, 0.88001, 1.4496", \
            "0.050059, 0.14123, 0.21316, 0.33452, 0.53898, 0.88025, 1.4496", \
            "0.059959, 0.14631, 0.21594, 0.33589, 0.53996, 0.88102, 1.4502", \
            "0.071498, 0.15574, 0.22271, 0.3403, 0.5432, 0.88353, 1.4518" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10968, 0.17865, 0.22113, 0.29047, 0.40589, 0.59792, 0.91754", \
            "0.13218, 0.20125, 0.24381, 0.31318, 0.42868, 0.62073, 0.94037", \
            "0.15092, 0.22079, 0.26354, 0.33301, 0.44865, 0.64075, 0.96045", \
            "0.18013, 0.25199, 0.29507, 0.36466, 0.48039, 0.67265, 0.9925", \
            "0.22179, 0.29724, 0.34068, 0.41059, 0.52654, 0.71875, 1.0386", \
            "0.27823, 0.35993, 0.40431, 0.47474, 0.59106, 0.78384, 1.1042", \
            "0.34855, 0.44235, 0.48934, 0.56188, 0.68008, 0.87476, 1.1968" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03754, 0.11424, 0.17117, 0.2665, 0.42724, 0.69577, 1.1439", \
            "0.036185, 0.1144, 0.17117, 0.26651, 0.42728, 0.69576, 1.1439", \
            "0.038915, 0.11497, 0.17121, 0.26653, 0.42734, 0.6958, 1.1438", \
            "0.042963, 0.11679, 0.17245, 0.26718, 0.42747, 0.69585, 1.1439", \
            "0.048555, 0.12019, 0.17465, 0.26869, 0.42844, 0.69642, 1.1439", \
            "0.057846, 0.12602, 0.17884, 0.27121, 0.43005, 0.69764, 1.1449", \
            "0.06788, 0.13668, 0.18697, 0.27691, 0.4338, 0.70032, 1.147" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0087247, 0.009655, 0.0097596, 0.0098355, 0.0098908, 0.00993, 0.009953", \
            "0.0084566, 0.0091549, 0.0092913, 0.0093945, 0.0094678, 0.009519, 0.00955", \
            "0.0081405, 0.0088238, 0.0089893, 0.0091215, 0.0092208, 0.00929, 0.009333", \
            "0.0084669, 0.0091117, 0.0093127, 0.0094835, 0.0096218, 0.009727, 0.009799", \
            "0.0096445, 0.010057, 0.010237, 0.01041, 0.010581, 0.010719, 0.010825", \
            "0.012093, 0.012546, 0.012724, 0.01293, 0.013147, 0.013345, 0.01351", \
            "0.017279, 0.01758, 0.017889, 0.018283, 0.018674, 0.019045, 0.019359" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016795, 0.017424, 0.017527, 0.017602, 0.017663, 0.017715, 0.017763", \
            "0.016387, 0.017024, 0.017149, 0.01725, 0.017328, 0.017392, 0.017451", \
            "0.016037, 0.016969, 0.017139, 0.01728, 0.017389, 0.017475, 0.017551", \
            "0.016547, 0.017058, 0.017256, 0.017428, 0.017574, 0.017702, 0.017816", \
            "0.01759, 0.017992, 0.018184, 0.018371, 0.018541, 0.01869, 0.01884", \
            "0.019937, 0.020418, 0.020628, 0.020854, 0.021085, 0.021303, 0.021513", \
            "0.02509, 0.025401, 0.02566, 0.026004, 0.026412, 0.026845, 0.027263" );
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
            "0.096782, 0.17511, 0.22615, 0.3104, 0.45112, 0.68549, 1.0761", \
            "0.12386, 0.20206, 0.25333, 0.33768, 0.47845, 0.71282, 1.1033", \
            "0.14824, 0.22717, 0.27862, 0.36314, 0.50405, 0.73851, 1.1291", \
            "0.18431, 0.26421, 0.31596, 0.40048, 0.54151, 0.77612, 1.1668", \
            "0.23414, 0.31631, 0.36798, 0.4527, 0.59411, 0.82872, 1.2194", \
            "0.30162, 0.38998, 0.44153, 0.52625, 0.6677, 0.90292, 1.2941", \
            "0.39177, 0.49357, 0.54661, 0.63229, 0.77491, 1.0113, 1.4037" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03887, 0.1381, 0.21127, 0.33363, 0.53855, 0.88001, 1.4497", \
            "0.037997, 0.13806, 0.2113, 0.33346, 0.53843, 0.88005, 1.4497", \
            "0.039473, 0.13831, 0.2114, 0.33342, 0.53841, 0.87994, 1.4496", \
            "0.045157, 0.13929, 0.21233, 0.334, 0.53846, 0.87991, 1.4496", \
            "0.051998, 0.1412, 0.2133, 0.33474, 0.53939, 0.88046, 1.4496", \
            "0.062683, 0.1465, 0.21587, 0.33576, 0.54005, 0.88141, 1.4506", \
            "0.075503, 0.15677, 0.22244, 0.33951, 0.54264, 0.88327, 1.4519" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10978, 0.17855, 0.22089, 0.2901, 0.40546, 0.59745, 0.91714", \
            "0.13525, 0.20384, 0.24628, 0.31556, 0.43091, 0.6229, 0.94255", \
            "0.15982, 0.22916, 0.27175, 0.34116, 0.4566, 0.64862, 0.9683", \
            "0.19621, 0.26783, 0.31097, 0.38042, 0.49594, 0.68797, 1.0077", \
            "0.24577, 0.32042, 0.36362, 0.43353, 0.54983, 0.74196, 1.0616", \
            "0.31248, 0.39322, 0.43684, 0.50686, 0.62296, 0.8158, 1.1366", \
            "0.40113, 0.49352, 0.53935, 0.61069, 0.7279, 0.92188, 1.2437" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03762, 0.11435, 0.17128, 0.26659, 0.42732, 0.6957, 1.1439", \
            "0.037773, 0.11427, 0.17118, 0.26649, 0.42723, 0.69584, 1.1438", \
            "0.039998, 0.11462, 0.1713, 0.26651, 0.4272, 0.69582, 1.1438", \
            "0.042844, 0.11729, 0.17273, 0.26734, 0.42747, 0.69585, 1.1438", \
            "0.050847, 0.1207, 0.17513, 0.26929, 0.42936, 0.69705, 1.1439", \
            "0.059868, 0.12613, 0.17889, 0.27103, 0.43044, 0.6985, 1.146", \
            "0.072055, 0.13663, 0.18665, 0.27559, 0.43302, 0.70003, 1.1474" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0096057, 0.010436, 0.010468, 0.010473, 0.01047, 0.010468, 0.010471", \
            "0.0091251, 0.0097122, 0.0098163, 0.0098745, 0.0098988, 0.009909, 0.009913", \
            "0.0085759, 0.0092607, 0.0094076, 0.0095115, 0.0095738, 0.009604, 0.009619", \
            "0.0092275, 0.0095787, 0.0097621, 0.0099125, 0.010025, 0.010094, 0.010137", \
            "0.010429, 0.010668, 0.010832, 0.010987, 0.011136, 0.011245, 0.01132", \
            "0.013284, 0.01333, 0.013482, 0.01366, 0.01385, 0.014018, 0.01415", \
            "0.018413, 0.018826, 0.019064, 0.019366, 0.019695, 0.020019, 0.020294" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016551, 0.017053, 0.017094, 0.017114, 0.017132, 0.017151, 0.017178", \
            "0.015948, 0.016491, 0.016569, 0.016622, 0.016656, 0.016684, 0.016712", \
            "0.015711, 0.016488, 0.016625, 0.016723, 0.016789, 0.016835, 0.016875", \
            "0.016399, 0.016794, 0.016961, 0.017097, 0.017198, 0.017272, 0.017331", \
            "0.017428, 0.017939, 0.018108, 0.018269, 0.018404, 0.018504, 0.018582", \
            "0.020425, 0.020639, 0.020805, 0.020996, 0.021184, 0.021344, 0.021475", \
            "0.025965, 0.026127, 0.026319, 0.026585, 0.026907, 0.027247, 0.02756" );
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
