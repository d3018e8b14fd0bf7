/* ibcel_tt_1p20V_25C, written by char/char.tcl tt */
/*
 * Delay is taken at 50 % and slew from 20 % to 80 % of VDD on every arc but the current-mode
 * data arcs (A to Y, A_N to Y_N). Each of those runs from the time at which the input pair's
 * difference (A_N - A for A to Y) reaches 0.30 VDD to the time at which the output pair's
 * difference reaches 0.30 VDD with the same sign, from a both-high start, with the table
 * load on both outputs. It is negative where the output pair leads, and it is written as measured.
 */
library (ibcel_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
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
  nom_voltage : 1.2;
  nom_temperature : 25;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (ibcel_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ibcel_tt_1p20V_25C;
  lu_table_template (delay_cmos) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (delay_cmos_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_clock) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
    index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
  }
  power_lut_template (delay_clock_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
    index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
  }
  lu_table_template (delay_data) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
    index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
  }
  power_lut_template (delay_data_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
    index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
  }
  cell (inv_1) {
    area : 4.8384;
    cell_leakage_power : 0.0457569;
    leakage_power () {
      value : 0.0374813;
      when : "!A";
    }
    leakage_power () {
      value : 0.0540325;
      when : "A";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00312195;
      rise_capacitance : 0.00312162;
      fall_capacitance : 0.00312195;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_cmos) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178471, 0.0678149, 0.102061, 0.158626, 0.253291, 0.411034, 0.673921", \
            "0.0392015, 0.1031, 0.13742, 0.194063, 0.288787, 0.446572, 0.709489", \
            "0.0510882, 0.1382, 0.172783, 0.229379, 0.324105, 0.481896, 0.744809", \
            "0.0672896, 0.19456, 0.241348, 0.300671, 0.395247, 0.552956, 0.815835", \
            "0.0888694, 0.274651, 0.344694, 0.431011, 0.538514, 0.695857, 0.958476", \
            "0.116545, 0.383261, 0.488186, 0.618482, 0.78011, 0.979156, 1.2445", \
            "0.15166, 0.526704, 0.680472, 0.875228, 1.11988, 1.42121, 1.79091" \
          );
        }
        fall_transition (delay_cmos) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00911762, 0.0750915, 0.121388, 0.197964, 0.326185, 0.539885, 0.896051", \
            "0.0252583, 0.0769371, 0.121406, 0.197977, 0.326193, 0.539878, 0.896047", \
            "0.0375767, 0.0891471, 0.126723, 0.198275, 0.326198, 0.539899, 0.896038", \
            "0.0573159, 0.126785, 0.155354, 0.21345, 0.328658, 0.539913, 0.896076", \
            "0.0883873, 0.193516, 0.230986, 0.279067, 0.368551, 0.551257, 0.896065", \
            "0.13953, 0.299039, 0.356035, 0.425598, 0.513559, 0.650258, 0.936895", \
            "0.227241, 0.46361, 0.55206, 0.659462, 0.790527, 0.952532, 1.17165" \
          );
        }
        cell_rise (delay_cmos) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192801, 0.0820789, 0.125125, 0.196205, 0.315143, 0.513322, 0.843589", \
            "0.0400211, 0.11555, 0.158702, 0.229903, 0.348951, 0.547215, 0.877537", \
            "0.0506349, 0.149212, 0.19235, 0.263532, 0.382599, 0.580887, 0.911248", \
            "0.064119, 0.206141, 0.259485, 0.331387, 0.45039, 0.64865, 0.979025", \
            "0.0802228, 0.283959, 0.36296, 0.461071, 0.586679, 0.784876, 1.1151", \
            "0.0970803, 0.383946, 0.500525, 0.646857, 0.830019, 1.05732, 1.38764", \
            "0.110884, 0.506972, 0.674331, 0.889348, 1.16293, 1.5033, 1.92428" \
          );
        }
        rise_transition (delay_cmos) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0119312, 0.101105, 0.163442, 0.266548, 0.439187, 0.726919, 1.20647", \
            "0.0292777, 0.102081, 0.163456, 0.266556, 0.439176, 0.726913, 1.20647", \
            "0.0422206, 0.112837, 0.166824, 0.266572, 0.439202, 0.726906, 1.20646", \
            "0.0621574, 0.150056, 0.192763, 0.277825, 0.439735, 0.726949, 1.20645", \
            "0.093386, 0.222276, 0.270698, 0.338384, 0.472555, 0.732341, 1.20646", \
            "0.144332, 0.333337, 0.405045, 0.494104, 0.609972, 0.818835, 1.2323", \
            "0.231488, 0.501362, 0.609234, 0.743315, 0.909957, 1.11994, 1.44484" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (delay_cmos_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00054646, -0.00023148, -0.000207213, -0.000191265, -0.000182311, -0.000175279, -0.000171564", \
            "-0.000583503, -0.000387544, -0.000322163, -0.000270366, -0.000233394, -0.000207881, -0.00019161", \
            "-0.000403314, -0.000420746, -0.000365534, -0.000310085, -0.000263393, -0.000229198, -0.00020526", \
            "7.9578e-05, -0.000314582, -0.000322724, -0.000304691, -0.000273175, -0.000241227, -0.000215927", \
            "0.00123358, 0.00022676, 4.2237e-05, -7.31151e-05, -0.000136908, -0.000166037, -0.000173983", \
            "0.00378289, 0.00176846, 0.00131229, 0.000889755, 0.000530433, 0.000280537, 0.000112221", \
            "0.00916598, 0.00565779, 0.00466978, 0.00368791, 0.0027569, 0.00192, 0.00126958" \
          );
        }
        rise_power (delay_cmos_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00378395, 0.00411294, 0.00414448, 0.00416531, 0.00417955, 0.00418709, 0.00419229", \
            "0.00376732, 0.00393543, 0.00400332, 0.00406396, 0.0041095, 0.00414209, 0.00416399", \
            "0.00397828, 0.00391292, 0.00395888, 0.00401484, 0.00407036, 0.00411308, 0.00414412", \
            "0.00449111, 0.00405705, 0.00402197, 0.00402593, 0.00405401, 0.00409156, 0.00412409", \
            "0.00564762, 0.00459837, 0.00443965, 0.00429565, 0.00420625, 0.00416718, 0.00415845", \
            "0.00818981, 0.00621377, 0.00573714, 0.00531602, 0.00493845, 0.00465127, 0.00445854", \
            "0.0135885, 0.0101865, 0.00921559, 0.0082273, 0.00727056, 0.00641067, 0.00570084" \
          );
        }
      }
    }
  }
  cell (tap_1) {
    area : 3.2256;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (dcml_buf_1) {
    area : 12.9024;
    cell_leakage_power : 0.0343413;
    leakage_power () {
      value : 0.0287582;
      when : "!CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.0287582;
      when : "!CLK&A&!A_N";
    }
    leakage_power () {
      value : 0.0399244;
      when : "CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.0399244;
      when : "CLK&A&!A_N";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000829099;
      rise_capacitance : 0.000829099;
      fall_capacitance : 0.000829075;
      max_transition : 0.65;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000829099;
      rise_capacitance : 0.000829099;
      fall_capacitance : 0.000829075;
      max_transition : 0.65;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00401058;
      rise_capacitance : 0.00401058;
      fall_capacitance : 0.00387529;
      clock : true;
      max_transition : 0.3;
    }
    pin (VBIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0028019;
      rise_capacitance : 0.0028019;
      fall_capacitance : 0.0027727;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.008;
      function : "!CLK | A";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.245206, 0.265048, 0.284683, 0.32358, 0.362188, 0.438962, 0.515429", \
            "0.248488, 0.268396, 0.288102, 0.327137, 0.365864, 0.442815, 0.519406", \
            "0.253517, 0.273411, 0.293134, 0.332245, 0.371065, 0.448197, 0.524934", \
            "0.260066, 0.27989, 0.299559, 0.338637, 0.377473, 0.454696, 0.531543", \
            "0.267521, 0.287252, 0.306853, 0.345832, 0.384624, 0.461828, 0.538714", \
            "0.279666, 0.299294, 0.318806, 0.357633, 0.396308, 0.473392, 0.550217", \
            "0.291702, 0.311317, 0.330785, 0.369511, 0.408087, 0.484993, 0.561743" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.162458, 0.18563, 0.208937, 0.255742, 0.302644, 0.39649, 0.490296", \
            "0.16254, 0.185678, 0.208966, 0.255752, 0.302648, 0.396491, 0.490296", \
            "0.162636, 0.185735, 0.208997, 0.255762, 0.302648, 0.396488, 0.490295", \
            "0.162747, 0.185822, 0.209067, 0.255785, 0.30266, 0.39649, 0.490294", \
            "0.162817, 0.18587, 0.2091, 0.255822, 0.302689, 0.396516, 0.490318", \
            "0.162924, 0.185945, 0.20915, 0.255848, 0.302705, 0.396524, 0.490323", \
            "0.165119, 0.187445, 0.210036, 0.256254, 0.302883, 0.396567, 0.490334" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0452899, 0.0490998, 0.0528051, 0.0599917, 0.0669654, 0.0805066, 0.0937078", \
            "0.0499983, 0.0538071, 0.0575133, 0.0647008, 0.0716773, 0.0852245, 0.0984299", \
            "0.0585727, 0.0623695, 0.0660665, 0.0732461, 0.0802221, 0.093774, 0.106986", \
            "0.0719286, 0.0756054, 0.079239, 0.0863625, 0.0933142, 0.106853, 0.120065", \
            "0.0896551, 0.093639, 0.097358, 0.10427, 0.111069, 0.124511, 0.137702", \
            "0.117946, 0.123266, 0.128113, 0.137232, 0.145453, 0.160196, 0.173384", \
            "0.145817, 0.152265, 0.158422, 0.169795, 0.180183, 0.198761, 0.215253" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0384166, 0.0430742, 0.0476786, 0.0567577, 0.0657336, 0.0835236, 0.101205", \
            "0.038161, 0.0428741, 0.04751, 0.0566325, 0.0656365, 0.0834575, 0.101155", \
            "0.0374089, 0.0421783, 0.0469551, 0.0563103, 0.0654248, 0.0833469, 0.101089", \
            "0.0390079, 0.043348, 0.0476506, 0.0563751, 0.0651529, 0.0829867, 0.100923", \
            "0.0449131, 0.0485822, 0.0524908, 0.0602762, 0.0682309, 0.0845613, 0.101367", \
            "0.0603935, 0.0643881, 0.0682635, 0.0750565, 0.0816858, 0.0954239, 0.11006", \
            "0.0770641, 0.0823191, 0.0869354, 0.0955658, 0.103224, 0.116609, 0.129194" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.161998, 0.173391, 0.184786, 0.207555, 0.230308, 0.275797, 0.321275", \
            "0.14586, 0.157247, 0.168638, 0.191402, 0.214151, 0.259636, 0.305116", \
            "0.122543, 0.132952, 0.143777, 0.166057, 0.188672, 0.234116, 0.279595", \
            "0.072284, 0.0838317, 0.0952675, 0.117979, 0.1406, 0.185752, 0.230858", \
            "0.0222506, 0.0338936, 0.045395, 0.0682056, 0.0909096, 0.136211, 0.181464", \
            "-0.0491632, -0.0372128, -0.0255045, -0.00247991, 0.0203026, 0.065654, 0.110945", \
            "-0.137572, -0.124278, -0.1115, -0.0870503, -0.0635064, -0.0176806, 0.0275806" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.162711, 0.185822, 0.209093, 0.255864, 0.302756, 0.396601, 0.490411", \
            "0.162519, 0.185702, 0.209014, 0.255829, 0.302738, 0.396595, 0.49041", \
            "0.155156, 0.179555, 0.20404, 0.253128, 0.301525, 0.396385, 0.490376", \
            "0.148121, 0.169444, 0.192676, 0.241114, 0.289428, 0.385846, 0.482104", \
            "0.152809, 0.174631, 0.196613, 0.240833, 0.28522, 0.380108, 0.475792", \
            "0.159909, 0.180312, 0.201846, 0.246215, 0.291115, 0.381301, 0.471636", \
            "0.188969, 0.204207, 0.220732, 0.257409, 0.298607, 0.387249, 0.477799" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.00118764, -0.00117708, -0.00116909, -0.001158, -0.00115071, -0.00114131, -0.00113578", \
            "-0.00123061, -0.00121885, -0.00120972, -0.00119576, -0.00118604, -0.0011734, -0.00116538", \
            "-0.00127465, -0.00126304, -0.00125354, -0.00123837, -0.00122675, -0.00121034, -0.00119965", \
            "-0.00130902, -0.00129952, -0.00129125, -0.00127673, -0.00126506, -0.00124787, -0.00123331", \
            "-0.00133434, -0.00132598, -0.00131849, -0.00130542, -0.00129431, -0.00127692, -0.0012631", \
            "-0.00135829, -0.00135261, -0.0013461, -0.00133592, -0.00132703, -0.00131188, -0.00129933", \
            "-0.00137156, -0.00136713, -0.00136315, -0.00135416, -0.00134635, -0.00133429, -0.0013228" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00744637, 0.00748183, 0.00751377, 0.00758989, 0.00765727, 0.00776603, 0.00785098", \
            "0.00739284, 0.00742897, 0.00746148, 0.00753862, 0.00760691, 0.00771714, 0.007803", \
            "0.00733159, 0.00737669, 0.00740759, 0.00748735, 0.00755357, 0.00766948, 0.00775653", \
            "0.00728218, 0.00732482, 0.00736362, 0.00744489, 0.00751273, 0.00762962, 0.00771615", \
            "0.00727553, 0.00728977, 0.00734943, 0.0074126, 0.00748464, 0.00759899, 0.00768647", \
            "0.00726939, 0.00729144, 0.00735024, 0.00742116, 0.0074834, 0.00758698, 0.0076694", \
            "0.00741186, 0.00739333, 0.00741972, 0.00749849, 0.00754479, 0.00762698, 0.00769648" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.00111234, -0.00110177, -0.00109067, -0.00107024, -0.00105325, -0.00102768, -0.00100984", \
            "-0.00111241, -0.00110147, -0.00109055, -0.00107017, -0.00105315, -0.00102765, -0.00100989", \
            "-0.00111195, -0.0011014, -0.00109043, -0.0010696, -0.00105268, -0.00102722, -0.00100943", \
            "-0.0011108, -0.00110109, -0.00108943, -0.00106923, -0.00105227, -0.00102677, -0.001009", \
            "-0.00110063, -0.00109553, -0.00108876, -0.00106708, -0.00105138, -0.0010251, -0.00100784", \
            "-0.00103115, -0.00106038, -0.00106582, -0.00105311, -0.00104192, -0.00102314, -0.00100648", \
            "-0.00077663, -0.000857742, -0.000917207, -0.000987687, -0.00101347, -0.00100596, -0.000999871" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.008;
      function : "!CLK | A_N";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.245332, 0.265173, 0.284805, 0.323701, 0.362309, 0.439082, 0.515549", \
            "0.248614, 0.26852, 0.288225, 0.327258, 0.365985, 0.442935, 0.519526", \
            "0.253642, 0.273536, 0.293258, 0.332366, 0.371186, 0.448317, 0.525054", \
            "0.260193, 0.280014, 0.299682, 0.33876, 0.377594, 0.454817, 0.531663", \
            "0.267646, 0.287376, 0.306977, 0.345953, 0.384746, 0.461948, 0.538834", \
            "0.27979, 0.299417, 0.318929, 0.357756, 0.396428, 0.473513, 0.550338", \
            "0.291824, 0.311438, 0.330906, 0.369632, 0.408208, 0.485115, 0.561863" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.162602, 0.185776, 0.209084, 0.255889, 0.302792, 0.396637, 0.490443", \
            "0.162684, 0.185824, 0.209113, 0.2559, 0.302796, 0.396638, 0.490444", \
            "0.16278, 0.185881, 0.209144, 0.255909, 0.302796, 0.396635, 0.490443", \
            "0.162891, 0.185967, 0.209213, 0.255931, 0.302807, 0.396637, 0.490441", \
            "0.162963, 0.186015, 0.209245, 0.255969, 0.302837, 0.396663, 0.490465", \
            "0.163067, 0.186092, 0.209295, 0.255995, 0.302852, 0.396672, 0.49047", \
            "0.165258, 0.187586, 0.210179, 0.256399, 0.303031, 0.396714, 0.490482" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.045314, 0.0491231, 0.052828, 0.0600138, 0.0669869, 0.0805274, 0.0937282", \
            "0.0500225, 0.0538305, 0.057536, 0.0647228, 0.0716987, 0.0852453, 0.0984502", \
            "0.0585968, 0.062393, 0.0660892, 0.0732681, 0.0802436, 0.0937948, 0.107007", \
            "0.0719516, 0.0756284, 0.0792614, 0.0863845, 0.0933356, 0.106874, 0.120085", \
            "0.089682, 0.0936639, 0.0973811, 0.104292, 0.11109, 0.124532, 0.137723", \
            "0.117979, 0.1233, 0.128144, 0.137258, 0.145477, 0.160218, 0.173404", \
            "0.145856, 0.152307, 0.158458, 0.169829, 0.180214, 0.198788, 0.215277" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.038446, 0.0431043, 0.0477079, 0.0567864, 0.065762, 0.0835514, 0.101232", \
            "0.0381904, 0.0429042, 0.0475392, 0.056661, 0.0656648, 0.0834851, 0.101183", \
            "0.037439, 0.0422087, 0.0469861, 0.0563394, 0.0654532, 0.0833748, 0.101117", \
            "0.0390368, 0.043375, 0.0476767, 0.0564025, 0.0651796, 0.0830147, 0.100951", \
            "0.0449378, 0.0486028, 0.0525151, 0.0603008, 0.0682561, 0.0845879, 0.101395", \
            "0.0604188, 0.064412, 0.0682844, 0.0750772, 0.0817076, 0.0954442, 0.110084", \
            "0.0770943, 0.0823459, 0.08696, 0.0955931, 0.103245, 0.116628, 0.129213" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.162132, 0.173511, 0.184896, 0.207654, 0.2304, 0.275881, 0.321356", \
            "0.145994, 0.157367, 0.168748, 0.191501, 0.214243, 0.259721, 0.305196", \
            "0.122663, 0.133064, 0.143883, 0.166155, 0.188763, 0.2342, 0.279675", \
            "0.0723826, 0.083925, 0.095357, 0.118064, 0.140683, 0.185832, 0.230938", \
            "0.0223376, 0.0339766, 0.0454756, 0.0682834, 0.0909858, 0.136286, 0.181539", \
            "-0.049076, -0.0371301, -0.0254247, -0.00240367, 0.0203771, 0.0657269, 0.111017", \
            "-0.137457, -0.124172, -0.111401, -0.0869608, -0.0634224, -0.0176023, 0.0276565" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.162856, 0.185968, 0.20924, 0.256011, 0.302904, 0.396749, 0.490558", \
            "0.162665, 0.185849, 0.209161, 0.255976, 0.302886, 0.396743, 0.490557", \
            "0.155307, 0.179708, 0.204194, 0.253282, 0.301675, 0.396533, 0.490523", \
            "0.148255, 0.169578, 0.192829, 0.241265, 0.289581, 0.385997, 0.482255", \
            "0.152947, 0.174771, 0.196753, 0.240974, 0.285358, 0.380259, 0.475942", \
            "0.160035, 0.180444, 0.201981, 0.246357, 0.291258, 0.381444, 0.471779", \
            "0.189048, 0.204297, 0.220837, 0.25753, 0.298742, 0.38739, 0.477941" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.00118787, -0.00117759, -0.0011696, -0.00115852, -0.00115106, -0.00114183, -0.00113618", \
            "-0.00123105, -0.00121931, -0.00120997, -0.00119624, -0.00118652, -0.00117375, -0.00116587", \
            "-0.00127464, -0.00126346, -0.00125397, -0.00123881, -0.00122691, -0.00121078, -0.00120009", \
            "-0.00130941, -0.00129992, -0.00129164, -0.00127713, -0.00126546, -0.00124828, -0.00123372", \
            "-0.00133472, -0.00132636, -0.00131887, -0.00130581, -0.0012947, -0.00127731, -0.00126348", \
            "-0.00135865, -0.00135298, -0.00134646, -0.00133628, -0.00132739, -0.00131225, -0.00129969", \
            "-0.00137191, -0.00136749, -0.00136351, -0.00135452, -0.0013467, -0.00133464, -0.00132314" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00745, 0.00748545, 0.00751738, 0.0075935, 0.00766088, 0.00776965, 0.00785461", \
            "0.00739647, 0.00743259, 0.00747095, 0.00754223, 0.00761052, 0.00772076, 0.00780663", \
            "0.00733522, 0.00738032, 0.00741121, 0.00749096, 0.00755718, 0.0076731, 0.00776016", \
            "0.0072858, 0.00732844, 0.00736724, 0.00744851, 0.00751635, 0.00763325, 0.00771979", \
            "0.00727916, 0.00729337, 0.00735305, 0.00741621, 0.00748826, 0.00760262, 0.00769011", \
            "0.00727297, 0.007295, 0.00735384, 0.00742477, 0.00748701, 0.00759061, 0.00767304", \
            "0.00741548, 0.00739692, 0.00742329, 0.00750209, 0.0075484, 0.0076306, 0.00770011" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.00111256, -0.0011018, -0.00109073, -0.00107053, -0.00105355, -0.00102798, -0.00101014", \
            "-0.00111222, -0.00110172, -0.00109083, -0.00107045, -0.00105345, -0.00102795, -0.00101001", \
            "-0.00111217, -0.00110166, -0.00109071, -0.00106989, -0.00105298, -0.00102752, -0.00100973", \
            "-0.00111102, -0.00110135, -0.0010897, -0.00106952, -0.00105257, -0.00102707, -0.00100859", \
            "-0.00110081, -0.00109578, -0.00108904, -0.00106737, -0.00105168, -0.0010254, -0.00100815", \
            "-0.00103145, -0.00106067, -0.00106607, -0.00105336, -0.0010422, -0.00102344, -0.00100678", \
            "-0.000776589, -0.000857876, -0.000917445, -0.000987998, -0.00101376, -0.00100623, -0.00100017" \
          );
        }
      }
    }
  }
  cell (ldcml_buf_1) {
    area : 14.5152;
    cell_leakage_power : 0.0162085;
    leakage_power () {
      value : 0.00983608;
      when : "!CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.00983608;
      when : "!CLK&A&!A_N";
    }
    leakage_power () {
      value : 0.022581;
      when : "CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.022581;
      when : "CLK&A&!A_N";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000513491;
      rise_capacitance : 0.000513491;
      fall_capacitance : 0.000513489;
      max_transition : 0.65;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000436184;
      rise_capacitance : 0.000436184;
      fall_capacitance : 0.000436177;
      max_transition : 0.65;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00181516;
      rise_capacitance : 0.00181516;
      fall_capacitance : 0.00179673;
      clock : true;
      max_transition : 0.3;
    }
    pin (VBIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000694415;
      rise_capacitance : 0.000683747;
      fall_capacitance : 0.000694415;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.008;
      function : "!CLK | A";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.209528, 0.234315, 0.258968, 0.308027, 0.35689, 0.454304, 0.551488", \
            "0.212472, 0.237349, 0.262086, 0.311288, 0.360264, 0.457848, 0.555154", \
            "0.217284, 0.242201, 0.266989, 0.316309, 0.365398, 0.46317, 0.560624", \
            "0.224078, 0.248969, 0.273766, 0.323131, 0.372283, 0.470196, 0.56778", \
            "0.232744, 0.25757, 0.282323, 0.331664, 0.380831, 0.478816, 0.576485", \
            "0.249164, 0.273907, 0.298576, 0.347801, 0.396899, 0.494866, 0.592579", \
            "0.268738, 0.293415, 0.318039, 0.367134, 0.416144, 0.513999, 0.611675" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.179585, 0.209826, 0.24003, 0.300345, 0.360577, 0.480902, 0.601126", \
            "0.180064, 0.210299, 0.240498, 0.300806, 0.361033, 0.481349, 0.601569", \
            "0.180574, 0.210806, 0.241, 0.301301, 0.361523, 0.481835, 0.602053", \
            "0.180963, 0.211197, 0.241396, 0.301704, 0.361928, 0.482242, 0.602458", \
            "0.181232, 0.211466, 0.241667, 0.30198, 0.36221, 0.482528, 0.602745", \
            "0.181743, 0.211857, 0.241993, 0.302265, 0.362486, 0.482804, 0.603024", \
            "0.18738, 0.216223, 0.245246, 0.303721, 0.36287, 0.482965, 0.603171" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0498204, 0.0553629, 0.0608054, 0.0714903, 0.082001, 0.102725, 0.123221", \
            "0.0548748, 0.0604245, 0.0658743, 0.0765712, 0.0870922, 0.10783, 0.128334", \
            "0.0638407, 0.0693893, 0.0748431, 0.0855517, 0.0960838, 0.116838, 0.137355", \
            "0.0775085, 0.0829904, 0.088418, 0.0991163, 0.109653, 0.130421, 0.150949", \
            "0.0960282, 0.101507, 0.106769, 0.117332, 0.127837, 0.148601, 0.169136", \
            "0.12683, 0.134204, 0.14103, 0.153411, 0.164544, 0.185124, 0.205631", \
            "0.157199, 0.166568, 0.175277, 0.190929, 0.20512, 0.229845, 0.25145" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0489212, 0.0561049, 0.0632562, 0.0775248, 0.0917623, 0.120215, 0.148652", \
            "0.0487745, 0.056011, 0.0631984, 0.0774949, 0.0917486, 0.120209, 0.148651", \
            "0.0482253, 0.0556354, 0.0629624, 0.0773988, 0.0917041, 0.120199, 0.148648", \
            "0.0498552, 0.0565561, 0.0633316, 0.0772195, 0.0914439, 0.120145, 0.148639", \
            "0.055652, 0.0614978, 0.0676002, 0.0801044, 0.0931895, 0.120318, 0.148518", \
            "0.0729803, 0.0781183, 0.0829582, 0.0933094, 0.104323, 0.127849, 0.153054", \
            "0.0937995, 0.100183, 0.106047, 0.116518, 0.125865, 0.145818, 0.167668" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.132597, 0.146902, 0.161215, 0.189892, 0.218616, 0.276124, 0.333666", \
            "0.116524, 0.130804, 0.145109, 0.173789, 0.202514, 0.260028, 0.317572", \
            "0.0925456, 0.106964, 0.121007, 0.148805, 0.177406, 0.234908, 0.292457", \
            "0.0449274, 0.0592642, 0.0736369, 0.102441, 0.131283, 0.189012, 0.246311", \
            "0.00612421, 0.0203179, 0.0345541, 0.0631137, 0.0917826, 0.149283, 0.206879", \
            "-0.0468171, -0.0321269, -0.0177692, 0.0106357, 0.0389868, 0.0959631, 0.153227", \
            "-0.11844, -0.101712, -0.0860578, -0.0563163, -0.0275874, 0.0290412, 0.0857364" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.183111, 0.212521, 0.242188, 0.301863, 0.361735, 0.48167, 0.601692", \
            "0.181531, 0.21176, 0.241818, 0.301775, 0.361713, 0.481665, 0.601687", \
            "0.173514, 0.204339, 0.235233, 0.297089, 0.358945, 0.481409, 0.601682", \
            "0.171483, 0.1999, 0.229373, 0.290891, 0.352072, 0.474186, 0.596182", \
            "0.176868, 0.205038, 0.233581, 0.291217, 0.349711, 0.471521, 0.592953", \
            "0.18991, 0.214702, 0.241491, 0.297626, 0.355071, 0.471487, 0.590942", \
            "0.222991, 0.241649, 0.262702, 0.310651, 0.364315, 0.478035, 0.594377" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000172481, 0.000178967, 0.000183826, 0.000190597, 0.000195079, 0.000200624, 0.000203913", \
            "0.000157031, 0.000164781, 0.000170793, 0.000179477, 0.00018543, 0.000193025, 0.000197666", \
            "0.000138375, 0.000147698, 0.000154259, 0.000165068, 0.000172187, 0.000182258, 0.000188671", \
            "0.000122889, 0.00013026, 0.000138116, 0.000149086, 0.000156263, 0.00016809, 0.000177537", \
            "0.000110782, 0.000117317, 0.000123081, 0.000134735, 0.000142451, 0.000156641, 0.000165567", \
            "9.90042e-05, 0.000102367, 0.00010937, 0.000117947, 0.000125292, 0.000137275, 0.000148238", \
            "9.0997e-05, 9.74126e-05, 0.000102911, 0.000107953, 0.000112649, 0.000124256, 0.000133648" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00364566, 0.00366582, 0.00368446, 0.00371266, 0.00373567, 0.00376965, 0.00379479", \
            "0.00363207, 0.00365502, 0.00367243, 0.00370317, 0.00372678, 0.0037616, 0.00378669", \
            "0.003617, 0.00364197, 0.00365992, 0.00369118, 0.00371538, 0.00375243, 0.00377782", \
            "0.0036066, 0.00362991, 0.00364979, 0.00368193, 0.00370705, 0.00374446, 0.00377011", \
            "0.0035995, 0.00362138, 0.00364044, 0.00367199, 0.00369706, 0.00373473, 0.00376477", \
            "0.00362547, 0.00363595, 0.00365648, 0.00367416, 0.00369775, 0.00373467, 0.00376225", \
            "0.00366191, 0.0036721, 0.00368671, 0.00370037, 0.00372422, 0.00374671, 0.00377248" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000450688, 0.000457947, 0.000463708, 0.000472224, 0.000478711, 0.000486359, 0.000491099", \
            "0.000451573, 0.000458554, 0.000463938, 0.000472951, 0.000478475, 0.000486334, 0.000491219", \
            "0.000451495, 0.000458467, 0.000466296, 0.000474275, 0.000479741, 0.000488226, 0.000492287", \
            "0.000484779, 0.000488407, 0.000495834, 0.000503212, 0.000508426, 0.000517987, 0.000521815", \
            "0.000601526, 0.000584655, 0.000578592, 0.000591383, 0.000593672, 0.000600619, 0.00060507", \
            "0.00113089, 0.000906997, 0.000822164, 0.00078946, 0.000759302, 0.000769922, 0.000772501", \
            "0.00283931, 0.00233972, 0.00190246, 0.00130033, 0.00109451, 0.00102984, 0.00102221" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.008;
      function : "!CLK | A_N";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.207521, 0.232324, 0.256987, 0.306057, 0.354924, 0.452342, 0.549528", \
            "0.210474, 0.235367, 0.260112, 0.309322, 0.358302, 0.455887, 0.553196", \
            "0.215302, 0.240232, 0.265028, 0.314354, 0.363446, 0.461217, 0.55867", \
            "0.222115, 0.247018, 0.271821, 0.321188, 0.370343, 0.468251, 0.565833", \
            "0.230802, 0.255644, 0.280402, 0.329736, 0.378905, 0.476883, 0.574546", \
            "0.247269, 0.272003, 0.296661, 0.345906, 0.395008, 0.492962, 0.590663", \
            "0.266805, 0.291548, 0.31614, 0.365242, 0.414267, 0.512126, 0.609789" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.177245, 0.207498, 0.23771, 0.298036, 0.358273, 0.478603, 0.598833", \
            "0.177726, 0.207974, 0.238181, 0.298501, 0.358731, 0.479054, 0.599278", \
            "0.178245, 0.208489, 0.238692, 0.299004, 0.359233, 0.47955, 0.59977", \
            "0.178645, 0.208892, 0.239101, 0.29942, 0.359651, 0.479969, 0.600189", \
            "0.17893, 0.209175, 0.239384, 0.299708, 0.359944, 0.480267, 0.600485", \
            "0.179449, 0.209566, 0.239708, 0.299989, 0.360217, 0.480545, 0.600772", \
            "0.1851, 0.213956, 0.242989, 0.301475, 0.360603, 0.480691, 0.600909" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0492713, 0.0548342, 0.0602923, 0.0709993, 0.0815257, 0.10227, 0.122779", \
            "0.0543274, 0.0598974, 0.0653625, 0.0760817, 0.0866172, 0.107374, 0.127892", \
            "0.0632981, 0.0688656, 0.0743341, 0.0850648, 0.0956117, 0.116385, 0.136914", \
            "0.076983, 0.0824764, 0.0879156, 0.0986333, 0.109184, 0.129971, 0.150511", \
            "0.0955001, 0.101025, 0.106284, 0.116858, 0.127373, 0.148156, 0.168702", \
            "0.126169, 0.133591, 0.140458, 0.152909, 0.16409, 0.184684, 0.205201", \
            "0.156429, 0.16586, 0.174588, 0.190321, 0.204561, 0.229374, 0.251032" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0483243, 0.0555155, 0.0626752, 0.0769493, 0.0911929, 0.119648, 0.148091", \
            "0.0481637, 0.0554165, 0.0626112, 0.076919, 0.0911767, 0.119643, 0.148088", \
            "0.0476216, 0.0550099, 0.0623562, 0.0768077, 0.0911254, 0.119629, 0.148082", \
            "0.0493098, 0.0559803, 0.0627707, 0.0766511, 0.0908648, 0.119577, 0.14807", \
            "0.055168, 0.0610019, 0.0670674, 0.0795689, 0.0926542, 0.119776, 0.147958", \
            "0.0725078, 0.0777069, 0.0825551, 0.0928755, 0.103854, 0.127386, 0.152535", \
            "0.0932471, 0.0995239, 0.105518, 0.116079, 0.125425, 0.145344, 0.167232" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.135758, 0.150353, 0.16487, 0.193804, 0.222678, 0.28035, 0.337977", \
            "0.119823, 0.134408, 0.148923, 0.177861, 0.206738, 0.264414, 0.322043", \
            "0.0946895, 0.109812, 0.124286, 0.152846, 0.181664, 0.239338, 0.29697", \
            "0.0450162, 0.0598064, 0.0745553, 0.103995, 0.133399, 0.192157, 0.250312", \
            "0.00502859, 0.0196608, 0.0342452, 0.0633542, 0.0924697, 0.150734, 0.209022", \
            "-0.049153, -0.0339873, -0.0192045, 0.00977314, 0.038551, 0.0961876, 0.153994", \
            "-0.122078, -0.104787, -0.088599, -0.0581757, -0.0289633, 0.0283339, 0.0855284" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.180159, 0.209666, 0.239399, 0.299159, 0.359079, 0.479075, 0.599129", \
            "0.179656, 0.209435, 0.239288, 0.299134, 0.359074, 0.479071, 0.599124", \
            "0.175035, 0.205428, 0.235904, 0.296933, 0.357965, 0.479001, 0.59913", \
            "0.173476, 0.202606, 0.232555, 0.293423, 0.354108, 0.475328, 0.596454", \
            "0.177341, 0.206017, 0.23506, 0.293696, 0.353039, 0.474046, 0.594852", \
            "0.189335, 0.214464, 0.241624, 0.298476, 0.356587, 0.474336, 0.594074", \
            "0.222149, 0.240875, 0.262046, 0.310417, 0.364567, 0.479257, 0.596551" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "8.81091e-05, 9.47368e-05, 9.96749e-05, 0.00010652, 0.000111019, 0.000116565, 0.000119848", \
            "7.2806e-05, 8.06891e-05, 8.67777e-05, 9.5533e-05, 0.000101494, 0.000109085, 0.000113704", \
            "5.49817e-05, 6.3251e-05, 7.08671e-05, 8.08668e-05, 8.87149e-05, 9.86781e-05, 0.000105", \
            "3.84547e-05, 4.77087e-05, 5.39514e-05, 6.50502e-05, 7.33492e-05, 8.49538e-05, 9.36279e-05", \
            "2.77357e-05, 3.43138e-05, 4.00964e-05, 5.16762e-05, 5.93757e-05, 7.33992e-05, 8.22245e-05", \
            "1.45689e-05, 2.22896e-05, 2.53663e-05, 3.41707e-05, 4.41417e-05, 5.56918e-05, 6.46942e-05", \
            "1.11811e-05, 1.13837e-05, 1.74127e-05, 2.72728e-05, 3.18348e-05, 4.2942e-05, 5.19739e-05" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00367622, 0.00369662, 0.00371549, 0.00374397, 0.00376719, 0.00380146, 0.00382611", \
            "0.00366271, 0.00368598, 0.00370355, 0.0037346, 0.00375843, 0.00379344, 0.00381873", \
            "0.00365022, 0.00367186, 0.00369009, 0.00372186, 0.00374836, 0.0037839, 0.00381064", \
            "0.00364023, 0.00366348, 0.00367861, 0.00371159, 0.00373726, 0.00377533, 0.00380135", \
            "0.00363351, 0.00365532, 0.00367432, 0.00370572, 0.00373066, 0.00376815, 0.00379547", \
            "0.00364669, 0.0036704, 0.00368029, 0.00370841, 0.00373191, 0.00376865, 0.00379171", \
            "0.00369689, 0.00370687, 0.00372149, 0.00373494, 0.00374819, 0.00378111, 0.00380032" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000347152, 0.000354402, 0.000360141, 0.000368601, 0.000374506, 0.000382159, 0.000387228", \
            "0.000347337, 0.000354319, 0.000360852, 0.000368728, 0.000375119, 0.000382792, 0.000386976", \
            "0.000347053, 0.000356561, 0.000361941, 0.00036989, 0.000375347, 0.00038373, 0.000387808", \
            "0.000373937, 0.000383133, 0.000390435, 0.000397747, 0.000402831, 0.000409389, 0.000413478", \
            "0.000488422, 0.000471974, 0.000473308, 0.000479077, 0.000486897, 0.000493356, 0.000494169", \
            "0.00101156, 0.000789185, 0.000706898, 0.000676169, 0.000652752, 0.000660815, 0.000659819", \
            "0.00272259, 0.00222186, 0.00178364, 0.00118198, 0.000979477, 0.000917089, 0.000912028" \
          );
        }
      }
    }
  }
}
