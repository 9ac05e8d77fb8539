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
      value : 94.5;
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
      capacitance : 0.00535;
      related_power_pin : VDDV;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00500;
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
            "0.13651, 0.25883, 0.33967, 0.47264, 0.69474, 1.0645, 1.6803", \
            "0.16653, 0.28893, 0.3699, 0.50299, 0.72512, 1.0949, 1.7107", \
            "0.19319, 0.31577, 0.39692, 0.53013, 0.75236, 1.1222, 1.7381", \
            "0.2407, 0.36364, 0.44491, 0.57835, 0.80077, 1.1707, 1.7867", \
            "0.31071, 0.43591, 0.51724, 0.65067, 0.87312, 1.2432, 1.8594", \
            "0.40876, 0.53919, 0.62041, 0.75378, 0.97626, 1.3462, 1.9623", \
            "0.54043, 0.68333, 0.76483, 0.8982, 1.1208, 1.4911, 2.1075" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.052278, 0.2129, 0.32775, 0.51867, 0.8384, 1.3715, 2.2601", \
            "0.053193, 0.21264, 0.32788, 0.51868, 0.83829, 1.3714, 2.26", \
            "0.053735, 0.21267, 0.32792, 0.51869, 0.83829, 1.3714, 2.2601", \
            "0.056041, 0.21299, 0.32797, 0.51869, 0.83836, 1.3715, 2.2601", \
            "0.063794, 0.21509, 0.32886, 0.51912, 0.83851, 1.3714, 2.26", \
            "0.07761, 0.21931, 0.33145, 0.52062, 0.83959, 1.372, 2.2602", \
            "0.097674, 0.22897, 0.33681, 0.5235, 0.84139, 1.3736, 2.2613" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16768, 0.27212, 0.33638, 0.44114, 0.6156, 0.90561, 1.3885", \
            "0.19441, 0.29878, 0.36308, 0.46787, 0.64236, 0.93239, 1.4152", \
            "0.21853, 0.32298, 0.38737, 0.49224, 0.66678, 0.95685, 1.4397", \
            "0.26134, 0.36728, 0.43196, 0.53707, 0.7118, 1.002, 1.485", \
            "0.32537, 0.43538, 0.50059, 0.60598, 0.78069, 1.0711, 1.5543", \
            "0.41407, 0.53103, 0.59684, 0.70252, 0.87757, 1.1681, 1.651", \
            "0.52951, 0.66004, 0.72762, 0.83405, 1.0094, 1.3003, 1.784" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053686, 0.16849, 0.2524, 0.39292, 0.62959, 1.0251, 1.6847", \
            "0.053471, 0.16841, 0.25238, 0.39289, 0.62954, 1.0251, 1.6847", \
            "0.053686, 0.16845, 0.25239, 0.39289, 0.62958, 1.0251, 1.6846", \
            "0.055205, 0.16929, 0.25265, 0.39297, 0.62965, 1.0251, 1.6846", \
            "0.063002, 0.17334, 0.25539, 0.39441, 0.63014, 1.0251, 1.6846", \
            "0.076428, 0.1805, 0.26016, 0.39752, 0.63238, 1.0267, 1.6853", \
            "0.095009, 0.19318, 0.26928, 0.40316, 0.63546, 1.029, 1.6874" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0071055, 0.0076905, 0.0077604, 0.007811, 0.007848, 0.007876, 0.007878", \
            "0.0069554, 0.0075618, 0.0076555, 0.007722, 0.007769, 0.007802, 0.007808", \
            "0.0067191, 0.007301, 0.0074164, 0.007505, 0.007567, 0.007611, 0.007623", \
            "0.0065922, 0.007148, 0.0072877, 0.007406, 0.007497, 0.007562, 0.007588", \
            "0.0066405, 0.007157, 0.0073059, 0.007449, 0.007569, 0.007665, 0.007716", \
            "0.0072904, 0.0076527, 0.007797, 0.007947, 0.008091, 0.008213, 0.008277", \
            "0.0088887, 0.009145, 0.0092812, 0.009438, 0.009604, 0.009763, 0.009787" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013282, 0.013844, 0.013923, 0.013983, 0.014032, 0.014076, 0.014116", \
            "0.013029, 0.01363, 0.013716, 0.01378, 0.013832, 0.013878, 0.013921", \
            "0.012902, 0.013496, 0.013599, 0.013678, 0.013741, 0.013796, 0.013846", \
            "0.012697, 0.013363, 0.013501, 0.013615, 0.013707, 0.013786, 0.013854", \
            "0.012791, 0.013317, 0.01347, 0.013608, 0.013729, 0.013842, 0.013947", \
            "0.013371, 0.013788, 0.013946, 0.014101, 0.014244, 0.014378, 0.014508", \
            "0.014912, 0.015229, 0.015387, 0.015561, 0.015738, 0.015917, 0.016095" );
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
            "0.14042, 0.26267, 0.34323, 0.47594, 0.69779, 1.0674, 1.6832", \
            "0.16952, 0.2917, 0.37249, 0.50531, 0.72718, 1.0967, 1.7125", \
            "0.1987, 0.32076, 0.40176, 0.53474, 0.75678, 1.1264, 1.7422", \
            "0.24975, 0.37273, 0.45388, 0.58713, 0.80942, 1.1792, 1.7951", \
            "0.32313, 0.44757, 0.52892, 0.66233, 0.88466, 1.2546, 1.8706", \
            "0.42245, 0.55166, 0.63257, 0.76591, 0.9886, 1.3586, 1.9746", \
            "0.55195, 0.69467, 0.7754, 0.90838, 1.1309, 1.5013, 2.1181" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053061, 0.21284, 0.32798, 0.51882, 0.83844, 1.3716, 2.2602", \
            "0.053465, 0.21269, 0.32794, 0.51872, 0.8384, 1.3715, 2.2601", \
            "0.053337, 0.2129, 0.3279, 0.51867, 0.83829, 1.3715, 2.2601", \
            "0.056538, 0.21339, 0.32792, 0.51863, 0.83823, 1.3714, 2.26", \
            "0.065406, 0.2155, 0.32957, 0.51966, 0.83854, 1.3714, 2.26", \
            "0.081292, 0.21961, 0.33152, 0.52102, 0.84022, 1.3726, 2.2603", \
            "0.10369, 0.22978, 0.33678, 0.5236, 0.84182, 1.3742, 2.2622" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16852, 0.27275, 0.33682, 0.44143, 0.61583, 0.90588, 1.3889", \
            "0.19434, 0.29829, 0.36241, 0.46703, 0.64137, 0.93136, 1.4143", \
            "0.22236, 0.32638, 0.39062, 0.49533, 0.66974, 0.95977, 1.4427", \
            "0.27436, 0.37987, 0.44432, 0.54929, 0.72381, 1.0139, 1.4969", \
            "0.34828, 0.45754, 0.52297, 0.62847, 0.80295, 1.0931, 1.5761", \
            "0.44619, 0.5616, 0.62691, 0.73246, 0.90796, 1.199, 1.6818", \
            "0.5707, 0.70002, 0.76624, 0.87172, 1.0467, 1.3377, 1.8221" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053647, 0.16862, 0.25256, 0.39306, 0.62962, 1.0252, 1.6848", \
            "0.053514, 0.1685, 0.25243, 0.39292, 0.62968, 1.0251, 1.6847", \
            "0.05315, 0.1685, 0.25238, 0.39287, 0.62955, 1.0251, 1.6846", \
            "0.056961, 0.16942, 0.25259, 0.39284, 0.62957, 1.0251, 1.6846", \
            "0.066033, 0.17404, 0.25638, 0.39525, 0.63052, 1.0251, 1.6846", \
            "0.081779, 0.18097, 0.26079, 0.39867, 0.63404, 1.0282, 1.686", \
            "0.10262, 0.19446, 0.26943, 0.40313, 0.63607, 1.0306, 1.6895" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0077914, 0.0083369, 0.0083564, 0.008356, 0.00835, 0.00835, 0.008344", \
            "0.0074878, 0.0080327, 0.0080958, 0.008122, 0.008127, 0.008126, 0.008116", \
            "0.007139, 0.0076896, 0.0077902, 0.007853, 0.007884, 0.007897, 0.007892", \
            "0.006928, 0.0074492, 0.00758, 0.007685, 0.007754, 0.007793, 0.007801", \
            "0.007074, 0.0075323, 0.0076743, 0.007808, 0.007916, 0.007994, 0.008025", \
            "0.0078579, 0.0081638, 0.0083002, 0.008442, 0.008574, 0.008684, 0.00873", \
            "0.0096315, 0.0098787, 0.010005, 0.010153, 0.010309, 0.010457, 0.010467" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013145, 0.013618, 0.013651, 0.013671, 0.013687, 0.013708, 0.013732", \
            "0.012726, 0.013241, 0.013288, 0.013313, 0.01333, 0.013348, 0.01337", \
            "0.012567, 0.013063, 0.013138, 0.013186, 0.013217, 0.013243, 0.013269", \
            "0.012389, 0.012974, 0.013092, 0.013179, 0.01324, 0.013284, 0.01332", \
            "0.012623, 0.013097, 0.013238, 0.013359, 0.013452, 0.013522, 0.013578", \
            "0.013372, 0.013771, 0.013917, 0.014058, 0.014179, 0.014274, 0.014347", \
            "0.015224, 0.015465, 0.015607, 0.015765, 0.01592, 0.016061, 0.016177" );
        }
      }
    }
  }
  cell (c3) {
    area : 19.9584;
    pg_pin (VDDV) { voltage_name : VDDV; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    cell_leakage_power : 218.2;
    leakage_power () {
      value : 103.3;
      when : "!A&!B&!C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 1433;
      when : "!A&!B&C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 116.7;
      when : "!A&!B&C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 89.86;
      when : "!A&B&!C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 507.6;
      when : "!A&B&!C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 1749;
      when : "!A&B&C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 79.95;
      when : "!A&B&C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 90.83;
      when : "A&!B&!C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 931.1;
      when : "A&!B&!C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : -1580;
      when : "A&!B&C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 75.71;
      when : "A&!B&C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : -1069;
      when : "A&B&!C&!Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 478.9;
      when : "A&B&!C&Z";
      related_pg_pin : VDDV;
    }
    leakage_power () {
      value : 47.09;
      when : "A&B&C&Z";
      related_pg_pin : VDDV;
    }
    statetable ("A B C", "IQ") {
      table : "H H H : - : H, L L L : - : L, L L H : - : N, L H L : - : N, L H H : - : N, H L L : - : N, H L H : - : N, H H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00569;
      related_power_pin : VDDV;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00557;
      related_power_pin : VDDV;
      related_ground_pin : VSS;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00543;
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
            "0.18861, 0.33774, 0.43478, 0.5941, 0.86003, 1.3026, 2.0396", \
            "0.21595, 0.36488, 0.462, 0.6214, 0.88735, 1.3299, 2.0669", \
            "0.23887, 0.38771, 0.48492, 0.6444, 0.91043, 1.3531, 2.0901", \
            "0.28098, 0.43045, 0.52781, 0.6875, 0.95374, 1.3965, 2.1337", \
            "0.34825, 0.50009, 0.59766, 0.75739, 1.0237, 1.4667, 2.2041", \
            "0.44495, 0.60204, 0.69968, 0.85962, 1.1262, 1.5691, 2.3065", \
            "0.5753, 0.74481, 0.84305, 1.0031, 1.2699, 1.7133, 2.4511" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.067757, 0.25653, 0.39332, 0.62055, 1.0018, 1.6377, 2.6974", \
            "0.067701, 0.25644, 0.39329, 0.62058, 1.0018, 1.6376, 2.6974", \
            "0.067706, 0.25652, 0.39331, 0.62055, 1.0018, 1.6376, 2.6974", \
            "0.070344, 0.2569, 0.39333, 0.62062, 1.0018, 1.6376, 2.6974", \
            "0.076223, 0.25854, 0.39429, 0.621, 1.0019, 1.6376, 2.6974", \
            "0.087621, 0.26293, 0.39669, 0.62249, 1.0029, 1.638, 2.6973", \
            "0.10766, 0.27188, 0.40187, 0.62506, 1.0044, 1.6394, 2.6984" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2638, 0.38665, 0.45661, 0.56813, 0.75215, 1.0571, 1.5643", \
            "0.2873, 0.41003, 0.48001, 0.59154, 0.77559, 1.0806, 1.5878", \
            "0.30653, 0.42921, 0.4992, 0.61079, 0.79484, 1.0999, 1.6071", \
            "0.34337, 0.4664, 0.53655, 0.64826, 0.83244, 1.1376, 1.6449", \
            "0.40439, 0.53142, 0.60229, 0.71439, 0.89887, 1.2044, 1.7121", \
            "0.49771, 0.63175, 0.704, 0.81708, 1.0022, 1.3078, 1.8155", \
            "0.6335, 0.78105, 0.85581, 0.97053, 1.1563, 1.4625, 1.9711" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.070729, 0.19006, 0.27575, 0.42096, 0.66779, 1.0824, 1.7751", \
            "0.070697, 0.19013, 0.27578, 0.42094, 0.66769, 1.0823, 1.775", \
            "0.071203, 0.19025, 0.27593, 0.42085, 0.66769, 1.0823, 1.775", \
            "0.071342, 0.19025, 0.27584, 0.42099, 0.66776, 1.0824, 1.7751", \
            "0.077485, 0.19382, 0.27831, 0.4221, 0.66806, 1.0824, 1.775", \
            "0.0874, 0.20157, 0.28435, 0.42647, 0.67091, 1.0839, 1.7754", \
            "0.10441, 0.21468, 0.29444, 0.43323, 0.6748, 1.0866, 1.7777" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0072717, 0.0078335, 0.0079175, 0.007977, 0.00802, 0.008048, 0.007985", \
            "0.0071058, 0.007647, 0.0077408, 0.007808, 0.007856, 0.007886, 0.007823", \
            "0.007065, 0.007577, 0.0076831, 0.007763, 0.00782, 0.007858, 0.007795", \
            "0.0068521, 0.0073735, 0.0074969, 0.007599, 0.007676, 0.007729, 0.007668", \
            "0.0069161, 0.007345, 0.0074819, 0.007606, 0.00771, 0.007789, 0.007726", \
            "0.0072749, 0.0076455, 0.0077776, 0.007912, 0.008038, 0.008143, 0.008028", \
            "0.0085732, 0.0088196, 0.0089394, 0.009077, 0.00922, 0.009354, 0.008918" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012916, 0.013507, 0.013608, 0.013686, 0.01375, 0.013806, 0.013856", \
            "0.012796, 0.013333, 0.013436, 0.013516, 0.013582, 0.013643, 0.013697", \
            "0.012668, 0.013229, 0.013338, 0.013425, 0.013498, 0.013566, 0.013625", \
            "0.012568, 0.013119, 0.013244, 0.013346, 0.013435, 0.013518, 0.013589", \
            "0.012502, 0.013012, 0.013159, 0.013288, 0.013408, 0.013527, 0.013633", \
            "0.012828, 0.013266, 0.013415, 0.013558, 0.013696, 0.013839, 0.013981", \
            "0.014104, 0.014404, 0.014546, 0.014702, 0.014865, 0.015045, 0.015232" );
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
            "0.19203, 0.34128, 0.43834, 0.59767, 0.86362, 1.3062, 2.0433", \
            "0.21946, 0.3686, 0.46582, 0.62524, 0.89124, 1.3339, 2.071", \
            "0.24531, 0.39439, 0.49175, 0.65132, 0.91744, 1.3602, 2.0973", \
            "0.29318, 0.44312, 0.54071, 0.70057, 0.96693, 1.4098, 2.1471", \
            "0.36822, 0.52057, 0.61864, 0.77873, 1.0453, 1.4885, 2.226", \
            "0.47433, 0.63087, 0.72872, 0.8892, 1.1566, 1.5999, 2.3376", \
            "0.61677, 0.78495, 0.88278, 1.0429, 1.31, 1.7542, 2.493" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.068225, 0.25677, 0.39367, 0.621, 1.0022, 1.638, 2.6977", \
            "0.068494, 0.25693, 0.39364, 0.62104, 1.0022, 1.638, 2.6977", \
            "0.06864, 0.25705, 0.39364, 0.62108, 1.0022, 1.638, 2.6977", \
            "0.070934, 0.25744, 0.39386, 0.62118, 1.0023, 1.638, 2.6977", \
            "0.077594, 0.25981, 0.39559, 0.62215, 1.0026, 1.6381, 2.6978", \
            "0.090081, 0.26332, 0.39765, 0.62397, 1.0046, 1.6395, 2.6981", \
            "0.11176, 0.2719, 0.40195, 0.62573, 1.0058, 1.6414, 2.7005" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.26574, 0.38871, 0.45871, 0.57033, 0.75449, 1.0597, 1.5671", \
            "0.28976, 0.4127, 0.48276, 0.59443, 0.77862, 1.0838, 1.5913", \
            "0.31218, 0.4351, 0.50524, 0.61696, 0.80121, 1.1065, 1.614", \
            "0.35718, 0.48062, 0.55095, 0.66284, 0.84722, 1.1526, 1.6602", \
            "0.43421, 0.56216, 0.6334, 0.74583, 0.93057, 1.2362, 1.7441", \
            "0.54856, 0.6831, 0.7555, 0.86922, 1.0555, 1.362, 1.87", \
            "0.71099, 0.85875, 0.93288, 1.0472, 1.2332, 1.5403, 2.0506" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.07103, 0.1906, 0.27621, 0.42148, 0.66819, 1.0828, 1.7755", \
            "0.071086, 0.19058, 0.27627, 0.42152, 0.6683, 1.0829, 1.7755", \
            "0.071163, 0.19073, 0.27638, 0.42157, 0.66839, 1.0829, 1.7755", \
            "0.072496, 0.1912, 0.27677, 0.4217, 0.66849, 1.083, 1.7756", \
            "0.07887, 0.19556, 0.27987, 0.42352, 0.66924, 1.0833, 1.7757", \
            "0.091168, 0.20297, 0.28579, 0.4288, 0.67379, 1.0866, 1.7769", \
            "0.11088, 0.21613, 0.29506, 0.43398, 0.67645, 1.0896, 1.7814" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0075608, 0.0081002, 0.0081673, 0.00821, 0.008238, 0.008256, 0.008191", \
            "0.0074546, 0.0079605, 0.008042, 0.008095, 0.008127, 0.008147, 0.008079", \
            "0.0073952, 0.0078782, 0.0079777, 0.008049, 0.008094, 0.008122, 0.008054", \
            "0.007191, 0.0076542, 0.0077756, 0.007875, 0.007946, 0.007991, 0.007925", \
            "0.0072164, 0.0076429, 0.0077768, 0.007901, 0.008004, 0.008079, 0.008009", \
            "0.00771, 0.0080026, 0.0081284, 0.008258, 0.008382, 0.008485, 0.008361", \
            "0.0089964, 0.009227, 0.0093381, 0.009467, 0.009604, 0.009731, 0.009269" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012648, 0.013192, 0.013275, 0.013336, 0.013385, 0.013431, 0.013473", \
            "0.012545, 0.013053, 0.01314, 0.013203, 0.013255, 0.013303, 0.013348", \
            "0.012431, 0.012967, 0.013063, 0.013135, 0.013193, 0.013248, 0.013297", \
            "0.012377, 0.012848, 0.012963, 0.013055, 0.013131, 0.0132, 0.01326", \
            "0.012359, 0.012802, 0.012938, 0.013059, 0.013166, 0.013264, 0.01335", \
            "0.012755, 0.013136, 0.013275, 0.013412, 0.013541, 0.013667, 0.013783", \
            "0.01405, 0.014294, 0.014424, 0.014568, 0.014719, 0.014877, 0.015033" );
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
            "0.19042, 0.3394, 0.4361, 0.59506, 0.86067, 1.303, 2.04", \
            "0.21555, 0.36408, 0.46094, 0.61999, 0.88559, 1.3279, 2.0648", \
            "0.24221, 0.39043, 0.48748, 0.64673, 0.91246, 1.3548, 2.0917", \
            "0.29365, 0.44253, 0.53984, 0.69941, 0.96543, 1.408, 2.145", \
            "0.37119, 0.52217, 0.61991, 0.77955, 1.0458, 1.4886, 2.2258", \
            "0.47802, 0.6321, 0.7295, 0.88962, 1.1567, 1.5995, 2.3368", \
            "0.61725, 0.7829, 0.87992, 1.0395, 1.3062, 1.7501, 2.4884" );
        }
        rise_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.067682, 0.25662, 0.39348, 0.62074, 1.002, 1.6378, 2.6976", \
            "0.067632, 0.2565, 0.39333, 0.62058, 1.0019, 1.6377, 2.6974", \
            "0.068126, 0.25642, 0.39327, 0.62056, 1.0018, 1.6376, 2.6973", \
            "0.070965, 0.25675, 0.39325, 0.62059, 1.0017, 1.6375, 2.6973", \
            "0.07796, 0.25945, 0.39502, 0.62142, 1.0018, 1.6375, 2.6972", \
            "0.093013, 0.26255, 0.39695, 0.62342, 1.004, 1.6387, 2.6973", \
            "0.1158, 0.27126, 0.40101, 0.62507, 1.0051, 1.6408, 2.6998" );
        }
        cell_fall (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.25956, 0.3825, 0.45226, 0.56362, 0.74756, 1.0526, 1.5601", \
            "0.27852, 0.40091, 0.47062, 0.58198, 0.76583, 1.0708, 1.5781", \
            "0.3028, 0.4249, 0.49466, 0.60606, 0.78993, 1.0949, 1.6022", \
            "0.35533, 0.47772, 0.54769, 0.65922, 0.84319, 1.1482, 1.6555", \
            "0.44519, 0.57189, 0.64251, 0.75435, 0.9385, 1.2437, 1.7511", \
            "0.57055, 0.7023, 0.77394, 0.88716, 1.0734, 1.3789, 1.8863", \
            "0.74126, 0.88604, 0.95866, 1.0717, 1.2569, 1.5637, 2.0739" );
        }
        fall_transition (TIMING_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.071124, 0.19046, 0.27616, 0.42117, 0.66791, 1.0826, 1.7753", \
            "0.070876, 0.19034, 0.27598, 0.42086, 0.66766, 1.0824, 1.775", \
            "0.070891, 0.19038, 0.27596, 0.42084, 0.66756, 1.0823, 1.7748", \
            "0.071861, 0.1905, 0.27606, 0.42082, 0.66754, 1.0822, 1.7748", \
            "0.079732, 0.19489, 0.27897, 0.42216, 0.66787, 1.0822, 1.7748", \
            "0.094048, 0.20217, 0.2849, 0.42824, 0.67308, 1.0856, 1.7753", \
            "0.11675, 0.21604, 0.29396, 0.43259, 0.67543, 1.0892, 1.7811" );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDDV;
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0077854, 0.008305, 0.0083378, 0.008342, 0.008335, 0.008328, 0.008255", \
            "0.0074491, 0.0079371, 0.007996, 0.008018, 0.008017, 0.00801, 0.007929", \
            "0.0072984, 0.0077373, 0.0078231, 0.007874, 0.007895, 0.007898, 0.007818", \
            "0.0070169, 0.0074457, 0.0075596, 0.007649, 0.007705, 0.007733, 0.007655", \
            "0.0070857, 0.0074788, 0.0076055, 0.007723, 0.007818, 0.007881, 0.0078", \
            "0.0077077, 0.0079687, 0.0080881, 0.008211, 0.008328, 0.008423, 0.008289", \
            "0.0091922, 0.0093917, 0.0094961, 0.009619, 0.00975, 0.009872, 0.009404" );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012487, 0.01301, 0.013058, 0.013084, 0.013104, 0.013126, 0.013152", \
            "0.012167, 0.012632, 0.012687, 0.012718, 0.012739, 0.012762, 0.012789", \
            "0.012032, 0.012486, 0.012555, 0.012597, 0.012627, 0.012655, 0.012684", \
            "0.011954, 0.012373, 0.012471, 0.012542, 0.012593, 0.012635, 0.012673", \
            "0.012062, 0.012432, 0.012556, 0.012663, 0.012748, 0.012818, 0.012875", \
            "0.012615, 0.012919, 0.013048, 0.013175, 0.013286, 0.013382, 0.013463", \
            "0.014089, 0.014277, 0.014397, 0.014531, 0.014665, 0.014794, 0.014907" );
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
