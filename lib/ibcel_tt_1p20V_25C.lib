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
    index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
    index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
  }
  power_lut_template (delay_data_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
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
    cell_leakage_power : 0.00430344;
    leakage_power () {
      value : 0.00446198;
      when : "!CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.00446198;
      when : "!CLK&A&!A_N";
    }
    leakage_power () {
      value : 0.0041449;
      when : "CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.0041449;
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
      capacitance : 0.000429348;
      rise_capacitance : 0.000429348;
      fall_capacitance : 0.000429343;
      max_transition : 0.7;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000426871;
      rise_capacitance : 0.000426871;
      fall_capacitance : 0.000426869;
      max_transition : 0.7;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00101157;
      rise_capacitance : 0.00101157;
      fall_capacitance : 0.000986074;
      clock : true;
      max_transition : 0.24;
    }
    pin (VBIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000675989;
      rise_capacitance : 0.000669287;
      fall_capacitance : 0.000675989;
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
            "0.162086, 0.186537, 0.210883, 0.259413, 0.307828, 0.404499, 0.501071", \
            "0.16598, 0.190485, 0.214877, 0.263475, 0.311937, 0.408669, 0.505278", \
            "0.171842, 0.19638, 0.220809, 0.269477, 0.317994, 0.414805, 0.511466", \
            "0.179523, 0.20405, 0.228489, 0.277193, 0.325754, 0.422641, 0.519358", \
            "0.188803, 0.213292, 0.237708, 0.286406, 0.334982, 0.431914, 0.528679", \
            "0.205715, 0.230146, 0.254528, 0.303159, 0.351714, 0.448649, 0.545442", \
            "0.223759, 0.249467, 0.274137, 0.322773, 0.371279, 0.468163, 0.564939" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.127831, 0.157902, 0.188022, 0.248264, 0.308466, 0.42875, 0.548945", \
            "0.127846, 0.157909, 0.188024, 0.248265, 0.308466, 0.42875, 0.548945", \
            "0.127882, 0.157932, 0.188042, 0.248274, 0.308469, 0.428749, 0.548941", \
            "0.127901, 0.15794, 0.188046, 0.248281, 0.308479, 0.42876, 0.548952", \
            "0.127951, 0.157966, 0.188062, 0.248289, 0.308484, 0.428762, 0.548955", \
            "0.129586, 0.158818, 0.188436, 0.24838, 0.308513, 0.428773, 0.54896", \
            "0.136095, 0.164443, 0.193152, 0.251217, 0.309898, 0.428875, 0.548977" \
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
            "0.0489617, 0.0563792, 0.0636388, 0.0778614, 0.091844, 0.119426, 0.146735", \
            "0.0538018, 0.0612299, 0.068499, 0.0827366, 0.0967296, 0.124326, 0.151645", \
            "0.0624205, 0.0698496, 0.0771261, 0.0913808, 0.105388, 0.133004, 0.160334", \
            "0.075591, 0.0829482, 0.090206, 0.10446, 0.118476, 0.14611, 0.173454", \
            "0.0932642, 0.100766, 0.107867, 0.122028, 0.136033, 0.163671, 0.191021", \
            "0.122203, 0.132112, 0.141129, 0.157212, 0.171419, 0.198963, 0.226309", \
            "0.150592, 0.16309, 0.174451, 0.194609, 0.212338, 0.24315, 0.270576" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.04659, 0.0562298, 0.065797, 0.0847893, 0.103692, 0.141385, 0.179026", \
            "0.0464857, 0.0561766, 0.0657627, 0.0847779, 0.103685, 0.141385, 0.179026", \
            "0.0461787, 0.0559502, 0.0656439, 0.0847427, 0.103677, 0.141383, 0.179025", \
            "0.0482415, 0.0571017, 0.066143, 0.0846516, 0.103611, 0.141384, 0.17903", \
            "0.0544243, 0.0622968, 0.0704046, 0.0872492, 0.104767, 0.141361, 0.179036", \
            "0.0716565, 0.0789069, 0.0855414, 0.0997242, 0.114809, 0.147141, 0.181502", \
            "0.0910354, 0.100143, 0.108194, 0.121942, 0.134903, 0.162925, 0.193502" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0937783, 0.108245, 0.122684, 0.151526, 0.180346, 0.237959, 0.295554", \
            "0.0781305, 0.0923929, 0.106767, 0.135585, 0.164405, 0.222021, 0.279618", \
            "0.0508602, 0.0659809, 0.0810433, 0.111111, 0.139544, 0.197038, 0.254636", \
            "0.0038594, 0.0186467, 0.033345, 0.0626982, 0.092061, 0.150808, 0.209566", \
            "-0.0347262, -0.01954, -0.00477501, 0.0242746, 0.0532506, 0.111356, 0.169586", \
            "-0.0901812, -0.0734967, -0.0577441, -0.0278759, 0.00103911, 0.0584219, 0.116026", \
            "-0.182246, -0.163963, -0.146354, -0.113512, -0.0828555, -0.0246561, 0.0323089" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.127898, 0.157989, 0.18812, 0.248376, 0.308585, 0.428877, 0.549076", \
            "0.125328, 0.156448, 0.18738, 0.248214, 0.308548, 0.428873, 0.549071", \
            "0.121705, 0.152512, 0.183257, 0.24464, 0.305921, 0.428269, 0.54905", \
            "0.124505, 0.153403, 0.182527, 0.241687, 0.302598, 0.42406, 0.545347", \
            "0.130378, 0.157592, 0.186037, 0.244049, 0.302669, 0.422556, 0.543574", \
            "0.1499, 0.172147, 0.19615, 0.249723, 0.306871, 0.423805, 0.542286", \
            "0.189457, 0.21091, 0.231702, 0.274724, 0.322274, 0.431201, 0.546926" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.000105507, -0.000102328, -0.000100162, -9.73875e-05, -9.57038e-05, -9.37533e-05, -9.26586e-05", \
            "-0.000117429, -0.000113483, -0.000110648, -0.000106863, -0.000104473, -0.000101618, -9.99754e-05", \
            "-0.000131232, -0.000126474, -0.000123103, -0.000118252, -0.000114873, -0.000110788, -0.000108448", \
            "-0.000142215, -0.000138153, -0.000134845, -0.000129415, -0.000125492, -0.00012057, -0.000116687", \
            "-0.000150441, -0.000146911, -0.000143841, -0.000138235, -0.00013437, -0.000128449, -0.000124376", \
            "-0.000157841, -0.00015577, -0.000152639, -0.0001483, -0.000144611, -0.000138743, -0.000133907", \
            "-0.000159517, -0.000157107, -0.000156503, -0.000152295, -0.000149787, -0.000144446, -0.000140125" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00303495, 0.00305851, 0.00307872, 0.00310899, 0.00313118, 0.00316253, 0.00318495", \
            "0.00302295, 0.00304908, 0.00306816, 0.00309942, 0.00312226, 0.00315518, 0.00317759", \
            "0.0030096, 0.00303757, 0.00305714, 0.00308892, 0.00311373, 0.0031463, 0.0031699", \
            "0.00300291, 0.00302939, 0.00304682, 0.00308033, 0.00310503, 0.00314003, 0.00316264", \
            "0.00299945, 0.00302179, 0.00304639, 0.00307498, 0.00310042, 0.00313415, 0.00315809", \
            "0.00301941, 0.00303522, 0.00304949, 0.00308145, 0.00310042, 0.00313391, 0.00315797", \
            "0.00306558, 0.00306986, 0.00308954, 0.00310428, 0.00312596, 0.00314738, 0.00316947" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-1.53939e-05, -1.60908e-05, -1.53027e-05, -1.27405e-05, -1.02947e-05, -6.49636e-06, -3.99482e-06", \
            "-1.54382e-05, -1.61988e-05, -1.51536e-05, -1.26808e-05, -1.03022e-05, -6.53996e-06, -3.99159e-06", \
            "-1.5004e-05, -1.58363e-05, -1.5138e-05, -1.26902e-05, -9.95052e-06, -6.35819e-06, -3.73783e-06", \
            "-4.0207e-06, -1.03096e-05, -1.03518e-05, -9.21167e-06, -7.54817e-06, -4.69522e-06, -2.22113e-06", \
            "3.27437e-05, 1.05252e-05, 5.2631e-06, -1.72771e-06, -1.15372e-06, 6.03025e-08, 6.46766e-07", \
            "0.000191072, 0.000102586, 5.24297e-05, 1.99458e-05, 1.38087e-05, 7.21408e-06, 6.06212e-06", \
            "0.000329565, 0.000311607, 0.000228223, 0.000114891, 5.60589e-05, 2.60253e-05, 1.54452e-05" \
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
            "0.161949, 0.186395, 0.210737, 0.259263, 0.307675, 0.404343, 0.500913", \
            "0.165854, 0.190351, 0.214738, 0.26333, 0.311789, 0.408516, 0.505122", \
            "0.171728, 0.196258, 0.220681, 0.269341, 0.317853, 0.414658, 0.511315", \
            "0.17942, 0.20394, 0.228372, 0.277068, 0.325623, 0.422501, 0.519213", \
            "0.188708, 0.213191, 0.237602, 0.286291, 0.334861, 0.431783, 0.528541", \
            "0.205629, 0.230054, 0.254433, 0.303057, 0.351606, 0.44853, 0.545316", \
            "0.223682, 0.249379, 0.274049, 0.322679, 0.37118, 0.468055, 0.564824" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.127847, 0.157916, 0.188034, 0.248277, 0.308478, 0.428762, 0.548957", \
            "0.127863, 0.157923, 0.188037, 0.248277, 0.308478, 0.428762, 0.548957", \
            "0.127899, 0.157946, 0.188055, 0.248286, 0.30848, 0.42876, 0.548952", \
            "0.127918, 0.157954, 0.188059, 0.248293, 0.308491, 0.428772, 0.548964", \
            "0.127967, 0.157979, 0.188075, 0.248301, 0.308496, 0.428773, 0.548967", \
            "0.129601, 0.158837, 0.188451, 0.248393, 0.308525, 0.428785, 0.548972", \
            "0.136094, 0.164442, 0.193154, 0.251224, 0.30991, 0.428887, 0.548988" \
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
            "0.048925, 0.0563418, 0.0636009, 0.0778228, 0.0918048, 0.119386, 0.146695", \
            "0.0537669, 0.061194, 0.0684624, 0.0826992, 0.0966912, 0.124288, 0.151606", \
            "0.0623881, 0.069816, 0.0770917, 0.0913451, 0.105352, 0.132966, 0.160295", \
            "0.0755614, 0.0829173, 0.0901742, 0.104427, 0.118441, 0.146074, 0.173417", \
            "0.0932349, 0.100737, 0.107838, 0.121997, 0.136001, 0.163637, 0.190986", \
            "0.122174, 0.132084, 0.141099, 0.157183, 0.171389, 0.198932, 0.226276", \
            "0.150565, 0.163062, 0.174422, 0.194579, 0.212308, 0.24312, 0.270546" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0465909, 0.0562313, 0.065799, 0.0847918, 0.103695, 0.141388, 0.179029", \
            "0.0464868, 0.056178, 0.065765, 0.0847806, 0.103688, 0.141388, 0.17903", \
            "0.0461819, 0.0559515, 0.0656452, 0.0847458, 0.10368, 0.141387, 0.179029", \
            "0.0482484, 0.0571085, 0.0661481, 0.0846548, 0.103614, 0.141387, 0.179034", \
            "0.0544319, 0.0623055, 0.0704136, 0.0872553, 0.104775, 0.141366, 0.179039", \
            "0.0716613, 0.0789139, 0.085548, 0.0997364, 0.114818, 0.14715, 0.18151", \
            "0.0910418, 0.100153, 0.108201, 0.121952, 0.134912, 0.162934, 0.193512" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0936248, 0.108077, 0.122504, 0.15133, 0.180139, 0.237738, 0.295325", \
            "0.0779793, 0.0922269, 0.106589, 0.135391, 0.1642, 0.221802, 0.279392", \
            "0.0506394, 0.0657569, 0.0808191, 0.110892, 0.139337, 0.196815, 0.254406", \
            "0.00361331, 0.0183923, 0.0330846, 0.0624315, 0.091793, 0.150546, 0.209318", \
            "-0.0349857, -0.0198042, -0.00504247, 0.0239966, 0.0529694, 0.111072, 0.169307", \
            "-0.0904752, -0.0737826, -0.0580247, -0.0281564, 0.000754894, 0.0581306, 0.115733", \
            "-0.182612, -0.164293, -0.146669, -0.113813, -0.0831503, -0.0249492, 0.0320121" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.127914, 0.158003, 0.188133, 0.248387, 0.308596, 0.428888, 0.549087", \
            "0.125371, 0.156476, 0.187399, 0.248227, 0.30856, 0.428884, 0.549082", \
            "0.121791, 0.152587, 0.183324, 0.244693, 0.305962, 0.428286, 0.549062", \
            "0.124572, 0.153478, 0.182609, 0.241779, 0.302681, 0.424129, 0.545399", \
            "0.130453, 0.157661, 0.186107, 0.244126, 0.302756, 0.422644, 0.543652", \
            "0.150003, 0.172239, 0.196231, 0.249796, 0.306944, 0.423888, 0.542382", \
            "0.189612, 0.211046, 0.231825, 0.274825, 0.322359, 0.431274, 0.547002" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.000105929, -0.000102816, -0.000100703, -9.79968e-05, -9.63549e-05, -9.44527e-05, -9.33852e-05", \
            "-0.000117832, -0.000113979, -0.000111213, -0.000107518, -0.000105184, -0.000102397, -0.000100792", \
            "-0.000131526, -0.000126874, -0.000123589, -0.000118875, -0.000115573, -0.000111723, -0.000109296", \
            "-0.000143042, -0.000138459, -0.000135235, -0.000129946, -0.000126119, -0.000121322, -0.000117519", \
            "-0.000150568, -0.000147129, -0.000144137, -0.000138664, -0.000134902, -0.00012914, -0.000125157", \
            "-0.000157886, -0.000155888, -0.000152822, -0.000148592, -0.000144994, -0.000139278, -0.000134562", \
            "-0.000159507, -0.000157159, -0.000156609, -0.000152493, -0.00015007, -0.000144863, -0.000140653" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00303512, 0.00305864, 0.00307883, 0.00310906, 0.00313121, 0.00316254, 0.00318494", \
            "0.00302322, 0.00304752, 0.00306835, 0.00309956, 0.00312234, 0.00315525, 0.00317763", \
            "0.00301002, 0.00303793, 0.00305745, 0.00308916, 0.00311392, 0.00314644, 0.00316999", \
            "0.00300349, 0.0030299, 0.00304728, 0.00308071, 0.00310535, 0.00314027, 0.00316283", \
            "0.00300018, 0.00302246, 0.003047, 0.0030755, 0.00310087, 0.0031345, 0.00315838", \
            "0.00302029, 0.00303605, 0.00305028, 0.00308215, 0.00310105, 0.00313443, 0.00315841", \
            "0.00306653, 0.0030708, 0.00309044, 0.00310511, 0.00312672, 0.00314804, 0.00317005" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-1.32078e-05, -1.38265e-05, -1.29867e-05, -1.0359e-05, -7.87279e-06, -4.10754e-06, -1.49926e-06", \
            "-1.32522e-05, -1.39199e-05, -1.28386e-05, -1.0319e-05, -7.89208e-06, -4.077e-06, -1.49901e-06", \
            "-1.28176e-05, -1.3573e-05, -1.28227e-05, -1.03101e-05, -7.52847e-06, -3.9192e-06, -1.25316e-06", \
            "-1.86662e-06, -8.06056e-06, -8.04566e-06, -6.83722e-06, -5.13216e-06, -2.23081e-06, 3.19476e-07", \
            "3.49083e-05, 1.27552e-05, 7.54132e-06, 6.3327e-07, 1.2542e-06, 2.51916e-06, 3.1335e-06", \
            "0.00019306, 0.000104752, 5.46948e-05, 2.2288e-05, 1.6192e-05, 9.66114e-06, 8.5397e-06", \
            "0.000331367, 0.000313416, 0.000230197, 0.0001171, 5.83855e-05, 2.84252e-05, 1.78705e-05" \
          );
        }
      }
    }
  }
  cell (ldcml_buf_1) {
    area : 14.5152;
    cell_leakage_power : 0.00682196;
    leakage_power () {
      value : 0.00447748;
      when : "!CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.00447749;
      when : "!CLK&A&!A_N";
    }
    leakage_power () {
      value : 0.00916643;
      when : "CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.00916643;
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
      capacitance : 0.000514018;
      rise_capacitance : 0.000514018;
      fall_capacitance : 0.000514016;
      max_transition : 0.7;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00043652;
      rise_capacitance : 0.00043652;
      fall_capacitance : 0.000436513;
      max_transition : 0.7;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00151584;
      rise_capacitance : 0.00151584;
      fall_capacitance : 0.00149668;
      clock : true;
      max_transition : 0.18;
    }
    pin (VBIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000757146;
      rise_capacitance : 0.000747355;
      fall_capacitance : 0.000757146;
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
            "0.182137, 0.203677, 0.225139, 0.267926, 0.310605, 0.39579, 0.480852", \
            "0.185943, 0.207539, 0.22905, 0.27191, 0.314643, 0.399905, 0.485018", \
            "0.191877, 0.213504, 0.235046, 0.277973, 0.320764, 0.406118, 0.491299", \
            "0.199851, 0.221477, 0.243033, 0.285996, 0.328827, 0.414257, 0.499502", \
            "0.209699, 0.231303, 0.252842, 0.295804, 0.338651, 0.424132, 0.509423", \
            "0.228059, 0.249583, 0.27109, 0.314006, 0.356821, 0.44231, 0.52764", \
            "0.249382, 0.271194, 0.292694, 0.33553, 0.378333, 0.463758, 0.549081" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.154781, 0.181225, 0.207649, 0.260425, 0.313123, 0.41837, 0.52351", \
            "0.155044, 0.18148, 0.207898, 0.260667, 0.31336, 0.418602, 0.523739", \
            "0.155342, 0.181771, 0.208183, 0.260945, 0.313633, 0.418869, 0.524001", \
            "0.155579, 0.182003, 0.208418, 0.26118, 0.313867, 0.419104, 0.524236", \
            "0.155755, 0.182173, 0.20858, 0.261346, 0.314033, 0.419273, 0.524408", \
            "0.156438, 0.182613, 0.208896, 0.261541, 0.314211, 0.419438, 0.524568", \
            "0.162298, 0.187439, 0.212706, 0.263732, 0.315198, 0.41959, 0.524663" \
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
            "0.0639304, 0.0713039, 0.0785525, 0.092801, 0.106835, 0.134533, 0.161942", \
            "0.0687778, 0.0761612, 0.0834181, 0.0976821, 0.111726, 0.139436, 0.166853", \
            "0.0773869, 0.0847788, 0.0920457, 0.106325, 0.120382, 0.148108, 0.175539", \
            "0.0904569, 0.0978412, 0.105108, 0.119396, 0.133463, 0.161206, 0.188649", \
            "0.108193, 0.115455, 0.122675, 0.136937, 0.151002, 0.178753, 0.206202", \
            "0.141988, 0.15038, 0.158132, 0.172397, 0.186311, 0.214011, 0.241457", \
            "0.17586, 0.186308, 0.196052, 0.213815, 0.229808, 0.258333, 0.285679" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0640735, 0.0735985, 0.0830871, 0.102001, 0.120875, 0.15856, 0.196207", \
            "0.064019, 0.0735639, 0.0830653, 0.101992, 0.120869, 0.158559, 0.196207", \
            "0.0637813, 0.0734314, 0.0829894, 0.101961, 0.120854, 0.158551, 0.196203", \
            "0.0637412, 0.0731114, 0.0825948, 0.1018, 0.120799, 0.158546, 0.196204", \
            "0.0673132, 0.07587, 0.0845893, 0.102447, 0.120775, 0.158472, 0.196203", \
            "0.0813766, 0.0885843, 0.0960057, 0.111523, 0.127639, 0.161637, 0.197192", \
            "0.10262, 0.110413, 0.11728, 0.130743, 0.144642, 0.174713, 0.206728" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.117693, 0.130283, 0.142838, 0.167959, 0.193109, 0.243456, 0.29383", \
            "0.101738, 0.114265, 0.126795, 0.151908, 0.17706, 0.227411, 0.277788", \
            "0.0775261, 0.0901715, 0.102815, 0.127413, 0.152094, 0.20235, 0.252728", \
            "0.0315825, 0.0441167, 0.0566724, 0.0818386, 0.107052, 0.15754, 0.208061", \
            "-0.00542079, 0.0071021, 0.0195635, 0.0444915, 0.0694873, 0.119688, 0.170026", \
            "-0.0579177, -0.0442399, -0.0311275, -0.00586439, 0.0190124, 0.068677, 0.118606", \
            "-0.150205, -0.133041, -0.117355, -0.0887497, -0.0621759, -0.0116066, 0.0379279" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.15688, 0.182464, 0.208338, 0.260461, 0.312787, 0.41763, 0.522551", \
            "0.1538, 0.180808, 0.207438, 0.2602, 0.312712, 0.417622, 0.522546", \
            "0.147102, 0.173943, 0.200839, 0.254717, 0.308619, 0.416366, 0.522434", \
            "0.148187, 0.172925, 0.197887, 0.24994, 0.303419, 0.410016, 0.516482", \
            "0.154573, 0.178522, 0.203071, 0.253044, 0.303605, 0.408081, 0.514142", \
            "0.172579, 0.1923, 0.213827, 0.260791, 0.31004, 0.410861, 0.513087", \
            "0.218078, 0.232707, 0.249477, 0.286801, 0.328264, 0.42169, 0.521137" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000442018, 0.000445882, 0.000448713, 0.000452563, 0.00045505, 0.000458037, 0.000459775", \
            "0.000432873, 0.000437648, 0.000441258, 0.000446329, 0.000450148, 0.000454234, 0.000456674", \
            "0.000422658, 0.000427979, 0.000432149, 0.000438308, 0.000442612, 0.000448759, 0.00045211", \
            "0.00041215, 0.000418013, 0.000422789, 0.000430082, 0.000434118, 0.000440475, 0.000445801", \
            "0.000404094, 0.000410547, 0.000413404, 0.000422366, 0.000427454, 0.000434822, 0.000439879", \
            "0.000398055, 0.000404174, 0.000405407, 0.000411272, 0.000416126, 0.00042374, 0.000429433", \
            "0.000393552, 0.000396694, 0.00039948, 0.000404321, 0.000408482, 0.000415397, 0.000420926" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00334382, 0.00336442, 0.00338307, 0.00341281, 0.00343589, 0.00347032, 0.00349523", \
            "0.00333264, 0.00335538, 0.00337305, 0.00340364, 0.00342736, 0.00346255, 0.00348846", \
            "0.00332101, 0.0033427, 0.00336319, 0.00339401, 0.00341791, 0.00345443, 0.00348008", \
            "0.00331016, 0.00333399, 0.00335411, 0.00338367, 0.00340935, 0.0034474, 0.00347249", \
            "0.0033106, 0.00333089, 0.00334842, 0.00337731, 0.00340377, 0.00344049, 0.00346742", \
            "0.00331408, 0.00334064, 0.00335515, 0.0033803, 0.00340123, 0.00343833, 0.0034657", \
            "0.00335832, 0.00336861, 0.00337858, 0.00339718, 0.00342211, 0.00344851, 0.00347461" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000732352, 0.000735956, 0.000738632, 0.000742295, 0.000744654, 0.000747962, 0.000749492", \
            "0.000733871, 0.000737318, 0.000739828, 0.000743323, 0.000745562, 0.000748224, 0.000749739", \
            "0.000733955, 0.000737451, 0.000740063, 0.000743845, 0.000746197, 0.000748876, 0.0007504", \
            "0.000774367, 0.000782579, 0.000787387, 0.000789891, 0.000791481, 0.000793389, 0.000794531", \
            "0.000955343, 0.000932223, 0.000912804, 0.000904554, 0.000905553, 0.000905419, 0.000905208", \
            "0.00190455, 0.00155087, 0.00132076, 0.00117228, 0.00114069, 0.00111643, 0.00111459", \
            "0.00452262, 0.00397899, 0.0034677, 0.00258294, 0.00196043, 0.00156773, 0.00150669" \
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
            "0.181115, 0.202668, 0.224138, 0.266931, 0.309614, 0.394807, 0.479874", \
            "0.184927, 0.206533, 0.22805, 0.270917, 0.313654, 0.39892, 0.484039", \
            "0.190873, 0.21251, 0.234058, 0.276991, 0.319785, 0.40514, 0.490323", \
            "0.198862, 0.220499, 0.242059, 0.285025, 0.327857, 0.413286, 0.49853", \
            "0.208738, 0.230335, 0.251885, 0.294845, 0.337692, 0.42317, 0.508459", \
            "0.227118, 0.248655, 0.270144, 0.313073, 0.35589, 0.441373, 0.526696", \
            "0.24841, 0.270269, 0.291784, 0.334614, 0.377416, 0.462846, 0.548159" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.153725, 0.180181, 0.206614, 0.259397, 0.312099, 0.417354, 0.522497", \
            "0.153994, 0.180442, 0.206869, 0.259647, 0.312345, 0.417594, 0.522734", \
            "0.154303, 0.180745, 0.207166, 0.259939, 0.312634, 0.417874, 0.523008", \
            "0.154551, 0.180991, 0.207413, 0.260184, 0.312879, 0.418122, 0.523257", \
            "0.154733, 0.181163, 0.207585, 0.260362, 0.313057, 0.418303, 0.523436", \
            "0.155455, 0.181612, 0.207909, 0.260575, 0.313239, 0.418469, 0.523602", \
            "0.161308, 0.186443, 0.211739, 0.262778, 0.314249, 0.418633, 0.523703" \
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
            "0.0634964, 0.0708881, 0.0781515, 0.0924231, 0.106475, 0.134192, 0.161613", \
            "0.0683469, 0.0757492, 0.0830204, 0.0973053, 0.111366, 0.139097, 0.166526", \
            "0.0769608, 0.0843719, 0.0916527, 0.105953, 0.120024, 0.14777, 0.175215", \
            "0.0900396, 0.0974415, 0.104722, 0.11903, 0.13311, 0.160873, 0.188328", \
            "0.107795, 0.115066, 0.122297, 0.136577, 0.150656, 0.178424, 0.205886", \
            "0.141548, 0.149993, 0.157766, 0.172056, 0.185975, 0.213691, 0.241149", \
            "0.175391, 0.185871, 0.195643, 0.213429, 0.229464, 0.258023, 0.285376" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0636389, 0.0731712, 0.0826676, 0.101591, 0.120469, 0.158164, 0.195816", \
            "0.0635788, 0.0731371, 0.0826426, 0.10158, 0.120464, 0.158162, 0.195815", \
            "0.0633223, 0.0729991, 0.0825592, 0.101549, 0.120451, 0.158155, 0.195811", \
            "0.0632953, 0.0726656, 0.0821678, 0.10137, 0.120385, 0.158148, 0.195813", \
            "0.0669026, 0.0754736, 0.0841986, 0.102053, 0.120362, 0.158062, 0.195806", \
            "0.0810276, 0.0882242, 0.0956289, 0.111138, 0.127294, 0.161243, 0.196814", \
            "0.102132, 0.110027, 0.116939, 0.130385, 0.144319, 0.174372, 0.206382" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.121175, 0.133949, 0.146642, 0.171943, 0.197201, 0.247667, 0.298106", \
            "0.105301, 0.11805, 0.130733, 0.156034, 0.181294, 0.231764, 0.282205", \
            "0.0796984, 0.0928674, 0.105983, 0.131232, 0.156303, 0.206735, 0.257178", \
            "0.0319416, 0.0448274, 0.0576768, 0.0833412, 0.108991, 0.160276, 0.211551", \
            "-0.00606039, 0.00682426, 0.0195602, 0.0449251, 0.0702769, 0.121084, 0.171965", \
            "-0.0594265, -0.0454268, -0.0320318, -0.00630604, 0.0189087, 0.0691045, 0.119468", \
            "-0.152717, -0.13515, -0.11922, -0.0901039, -0.0631476, -0.0120508, 0.0378784" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.155341, 0.180988, 0.206907, 0.259088, 0.311451, 0.416337, 0.521283", \
            "0.154257, 0.180433, 0.206614, 0.259008, 0.311429, 0.416334, 0.521279", \
            "0.15001, 0.17646, 0.203011, 0.256237, 0.309501, 0.415924, 0.521252", \
            "0.150364, 0.175645, 0.201146, 0.253604, 0.306622, 0.412503, 0.518293", \
            "0.155509, 0.179854, 0.204852, 0.255596, 0.306892, 0.411635, 0.517174", \
            "0.172674, 0.192631, 0.214441, 0.262013, 0.311821, 0.413688, 0.516907", \
            "0.218037, 0.232649, 0.249474, 0.287012, 0.328818, 0.423004, 0.523168" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00038278, 0.000386703, 0.000389572, 0.00039345, 0.000395948, 0.000398957, 0.000400961", \
            "0.00037467, 0.000379386, 0.000382934, 0.000387894, 0.000391187, 0.000395268, 0.000397955", \
            "0.000364291, 0.000369584, 0.000373722, 0.000379806, 0.000384056, 0.000390088, 0.000393371", \
            "0.000355521, 0.000361211, 0.000364201, 0.000371401, 0.00037544, 0.000382614, 0.000387741", \
            "0.000347895, 0.000354044, 0.000356789, 0.000363406, 0.000368578, 0.000375993, 0.000381029", \
            "0.000342195, 0.000343695, 0.000349207, 0.000354777, 0.000359396, 0.000366646, 0.000372066", \
            "0.000337893, 0.00034089, 0.000343541, 0.000348143, 0.000352104, 0.000358673, 0.000363936" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00337733, 0.00339792, 0.00341522, 0.00344528, 0.00346868, 0.00350332, 0.00352833", \
            "0.00336631, 0.00338751, 0.00340669, 0.00343619, 0.00346015, 0.00349562, 0.00352164", \
            "0.00335503, 0.00337665, 0.00339489, 0.00342612, 0.00345176, 0.00348717, 0.00351385", \
            "0.00334461, 0.00336841, 0.0033849, 0.00341791, 0.00344353, 0.00347977, 0.00350648", \
            "0.00333871, 0.00336582, 0.00338325, 0.00341196, 0.00343838, 0.00347493, 0.00350173", \
            "0.00334937, 0.00336645, 0.00339059, 0.00341557, 0.00343634, 0.00347329, 0.00350054", \
            "0.00339406, 0.00340429, 0.0034142, 0.00343272, 0.00345781, 0.00348394, 0.00350502" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000654658, 0.000658172, 0.000660773, 0.000664314, 0.000666582, 0.000669754, 0.000671201", \
            "0.000656029, 0.000659361, 0.000661787, 0.00066516, 0.000667308, 0.000669853, 0.000671294", \
            "0.000657329, 0.000660661, 0.000663113, 0.000666602, 0.000668605, 0.000670953, 0.000672301", \
            "0.000700925, 0.000701561, 0.000706282, 0.000708742, 0.000710242, 0.000711994, 0.000712964", \
            "0.000865356, 0.00084473, 0.000825265, 0.000815875, 0.000817486, 0.000818126, 0.000818391", \
            "0.00179757, 0.00144735, 0.00122293, 0.00108321, 0.00105282, 0.0010324, 0.00103004", \
            "0.00441408, 0.00387051, 0.00335947, 0.00247662, 0.00185943, 0.00147864, 0.00141902" \
          );
        }
      }
    }
  }
}
