library (adept_slice_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (adept_slice_typ_1p20V_25C) { process : 1; temperature : 25; voltage : 1.2; }
  default_operating_conditions : adept_slice_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VDDV, 1.2);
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
    cell_leakage_power : 407.9;
    leakage_power () {
      value : 102.9;
      when : "!A&!B&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 1500;
      when : "!A&B&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 117.8;
      when : "!A&B&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 94.49;
      when : "A&!B&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 577.9;
      when : "A&!B&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 54.05;
      when : "A&B&Z";
      related_pg_pin : VDDV;
    }
    statetable ("A B", "IQ") {
      table : "H H : - : H, L L : - : L, L H : - : N, H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00555;
      related_power_pin : VDDV;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00519;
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
            "0.13765, 0.25994, 0.34078, 0.47375, 0.69585, 1.0656, 1.6814", \
            "0.16764, 0.29001, 0.371, 0.50409, 0.72621, 1.096, 1.7118", \
            "0.19432, 0.3169, 0.39804, 0.53123, 0.75346, 1.1233, 1.7391", \
            "0.24197, 0.36484, 0.44612, 0.57954, 0.80196, 1.1719, 1.7879", \
            "0.31218, 0.43732, 0.51864, 0.65205, 0.8745, 1.2446, 1.8607", \
            "0.41063, 0.54089, 0.6221, 0.75544, 0.97794, 1.3479, 1.964", \
            "0.54279, 0.68545, 0.76695, 0.90028, 1.1229, 1.4932, 2.1096" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.052957, 0.2136, 0.32856, 0.51944, 0.83913, 1.3722, 2.2609", \
            "0.054093, 0.21334, 0.32865, 0.51943, 0.83901, 1.3721, 2.2607", \
            "0.054487, 0.21351, 0.32867, 0.51942, 0.83901, 1.3721, 2.2608", \
            "0.056291, 0.21378, 0.32873, 0.51943, 0.83907, 1.3722, 2.2608", \
            "0.064613, 0.21582, 0.32963, 0.51989, 0.83923, 1.3721, 2.2607", \
            "0.078207, 0.22018, 0.33219, 0.52134, 0.84031, 1.3728, 2.2609", \
            "0.098676, 0.22973, 0.33753, 0.52424, 0.8421, 1.3743, 2.262" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1699, 0.27427, 0.33853, 0.44329, 0.61776, 0.90777, 1.3906", \
            "0.1965, 0.30081, 0.36511, 0.46991, 0.64441, 0.93444, 1.4172", \
            "0.2206, 0.32499, 0.38938, 0.49425, 0.66881, 0.95888, 1.4417", \
            "0.26343, 0.36934, 0.43402, 0.53915, 0.71389, 1.0041, 1.4871", \
            "0.32776, 0.43767, 0.5029, 0.60831, 0.78302, 1.0734, 1.5566", \
            "0.41711, 0.53373, 0.59957, 0.70527, 0.88035, 1.1709, 1.6538", \
            "0.53324, 0.66338, 0.73097, 0.83743, 1.0128, 1.3037, 1.7874" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053988, 0.16901, 0.25303, 0.39353, 0.63014, 1.0257, 1.6852", \
            "0.053615, 0.169, 0.25299, 0.39348, 0.6301, 1.0257, 1.6852", \
            "0.053864, 0.169, 0.253, 0.39348, 0.63012, 1.0257, 1.6852", \
            "0.055908, 0.16987, 0.25333, 0.3936, 0.63021, 1.0257, 1.6852", \
            "0.063706, 0.17382, 0.25596, 0.39496, 0.63076, 1.0257, 1.6851", \
            "0.076467, 0.1812, 0.26063, 0.39823, 0.633, 1.0273, 1.6858", \
            "0.095076, 0.19374, 0.26987, 0.40379, 0.63602, 1.0296, 1.688" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0072731, 0.0078577, 0.0079274, 0.007977, 0.008014, 0.008042, 0.008041", \
            "0.00713, 0.0077278, 0.0078212, 0.007888, 0.007934, 0.007966, 0.007969", \
            "0.0068847, 0.0074682, 0.0075836, 0.007672, 0.007734, 0.007778, 0.007788", \
            "0.006755, 0.0073115, 0.0074512, 0.007569, 0.00766, 0.007725, 0.007749", \
            "0.0068038, 0.0073192, 0.0074684, 0.007611, 0.007732, 0.007828, 0.007878", \
            "0.0074549, 0.0078129, 0.0079575, 0.008108, 0.008251, 0.008375, 0.008438", \
            "0.0090395, 0.0093038, 0.0094401, 0.009597, 0.009764, 0.009922, 0.009946" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013399, 0.013961, 0.01404, 0.0141, 0.014149, 0.014194, 0.014235", \
            "0.013132, 0.013738, 0.013824, 0.013888, 0.01394, 0.013987, 0.014032", \
            "0.013017, 0.013601, 0.013703, 0.013782, 0.013846, 0.013903, 0.013954", \
            "0.012791, 0.013459, 0.013598, 0.013713, 0.013807, 0.013888, 0.013959", \
            "0.012882, 0.013402, 0.013557, 0.013697, 0.01382, 0.013939, 0.014049", \
            "0.013442, 0.013866, 0.014025, 0.014181, 0.014326, 0.014464, 0.014601", \
            "0.014976, 0.015302, 0.01546, 0.015634, 0.015813, 0.015997, 0.016182" );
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
            "0.14156, 0.26368, 0.34419, 0.47686, 0.69867, 1.0682, 1.684", \
            "0.17066, 0.29275, 0.37349, 0.50625, 0.72807, 1.0976, 1.7133", \
            "0.19987, 0.3218, 0.40277, 0.53571, 0.75771, 1.1273, 1.743", \
            "0.25096, 0.37386, 0.455, 0.58823, 0.81048, 1.1802, 1.7961", \
            "0.32462, 0.44894, 0.53026, 0.66364, 0.88598, 1.2559, 1.8719", \
            "0.42437, 0.55339, 0.63429, 0.7676, 0.99024, 1.3602, 1.9762", \
            "0.55456, 0.69689, 0.7776, 0.91057, 1.133, 1.5034, 2.1201" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05405, 0.21351, 0.32876, 0.51957, 0.83916, 1.3723, 2.2609", \
            "0.054151, 0.21352, 0.32869, 0.51945, 0.83913, 1.3722, 2.2608", \
            "0.053876, 0.21368, 0.32862, 0.51938, 0.83897, 1.3721, 2.2607", \
            "0.057201, 0.21413, 0.32863, 0.51933, 0.83897, 1.3721, 2.2607", \
            "0.06608, 0.21623, 0.33025, 0.52034, 0.83923, 1.3721, 2.2607", \
            "0.082355, 0.2202, 0.33228, 0.52167, 0.84088, 1.3732, 2.261", \
            "0.1042, 0.23046, 0.33763, 0.52435, 0.84246, 1.3748, 2.2628" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17019, 0.27425, 0.3383, 0.44288, 0.61727, 0.90731, 1.3903", \
            "0.19597, 0.29977, 0.36386, 0.46845, 0.64279, 0.93277, 1.4157", \
            "0.22393, 0.32784, 0.39206, 0.49677, 0.67115, 0.96117, 1.4441", \
            "0.27613, 0.38147, 0.44594, 0.55088, 0.72538, 1.0155, 1.4985", \
            "0.35051, 0.4596, 0.52501, 0.63049, 0.80495, 1.0951, 1.5781", \
            "0.44904, 0.56424, 0.62955, 0.73509, 0.91058, 1.2016, 1.6843", \
            "0.57446, 0.70339, 0.76964, 0.87511, 1.0501, 1.3411, 1.8255" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053993, 0.16918, 0.25319, 0.39367, 0.63023, 1.0258, 1.6854", \
            "0.053804, 0.16905, 0.25306, 0.39353, 0.63025, 1.0257, 1.6852", \
            "0.053683, 0.16925, 0.25298, 0.39345, 0.63014, 1.0257, 1.6852", \
            "0.057391, 0.17007, 0.25316, 0.39344, 0.63016, 1.0257, 1.6851", \
            "0.066496, 0.17472, 0.25689, 0.39581, 0.63113, 1.0257, 1.6851", \
            "0.082552, 0.18134, 0.26143, 0.39922, 0.63458, 1.0288, 1.6865", \
            "0.103, 0.1951, 0.27004, 0.40378, 0.63661, 1.0311, 1.69" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0079584, 0.0084862, 0.0084979, 0.00849, 0.008479, 0.008474, 0.008466", \
            "0.0076571, 0.0081823, 0.0082391, 0.008259, 0.008257, 0.008251, 0.008237", \
            "0.0072962, 0.0078399, 0.0079361, 0.007994, 0.008018, 0.008026, 0.008017", \
            "0.0070753, 0.007593, 0.0077211, 0.007822, 0.007886, 0.00792, 0.007923", \
            "0.0072245, 0.0076733, 0.007814, 0.007946, 0.008051, 0.008124, 0.00815", \
            "0.0079905, 0.008301, 0.0084369, 0.008578, 0.008709, 0.008816, 0.008857", \
            "0.0097607, 0.010013, 0.010139, 0.010286, 0.010442, 0.010589, 0.010595" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013273, 0.013725, 0.013751, 0.013765, 0.013778, 0.013796, 0.013818", \
            "0.012847, 0.013348, 0.013389, 0.013408, 0.013421, 0.013435, 0.013455", \
            "0.012696, 0.013171, 0.01324, 0.013282, 0.013308, 0.01333, 0.013354", \
            "0.012509, 0.013079, 0.013192, 0.013275, 0.013331, 0.013371, 0.013404", \
            "0.012719, 0.013199, 0.013338, 0.013456, 0.013545, 0.01361, 0.013664", \
            "0.013479, 0.013869, 0.014014, 0.014154, 0.014273, 0.014364, 0.014434", \
            "0.015325, 0.01556, 0.015702, 0.015859, 0.016013, 0.016152, 0.016265" );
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
    cell_leakage_power : 18.99;
    leakage_power () {
      value : 18.99;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.00331;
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
    cell_leakage_power : 37.98;
    leakage_power () {
      value : 37.98;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.00622;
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
    cell_leakage_power : 75.96;
    leakage_power () {
      value : 75.96;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.01204;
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
    cell_leakage_power : 0.3054;
    leakage_power () {
      value : 0.3054;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.00817;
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
    cell_leakage_power : 0.6106;
    leakage_power () {
      value : 0.6106;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.01592;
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
    cell_leakage_power : 1.223;
    leakage_power () {
      value : 1.223;
      when : "SLEEP";
      related_pg_pin : VDD;
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.03142;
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
