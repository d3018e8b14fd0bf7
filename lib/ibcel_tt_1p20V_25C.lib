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
    cell_leakage_power : 0.0277883;
    leakage_power () {
      value : 0.0217819;
      when : "!CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.0217819;
      when : "!CLK&A&!A_N";
    }
    leakage_power () {
      value : 0.0337948;
      when : "CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.0337948;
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
      capacitance : 0.000541929;
      rise_capacitance : 0.000541929;
      fall_capacitance : 0.000541917;
      max_transition : 0.65;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000698207;
      rise_capacitance : 0.000698207;
      fall_capacitance : 0.000698204;
      max_transition : 0.65;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00275828;
      rise_capacitance : 0.00275828;
      fall_capacitance : 0.00269236;
      clock : true;
      max_transition : 0.3;
    }
    pin (VBIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000821647;
      rise_capacitance : 0.000805313;
      fall_capacitance : 0.000821647;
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
            "0.177332, 0.198798, 0.220043, 0.26214, 0.303938, 0.387094, 0.469957", \
            "0.180243, 0.201764, 0.223082, 0.265337, 0.307275, 0.390642, 0.473652", \
            "0.184918, 0.206384, 0.2277, 0.270024, 0.312068, 0.395641, 0.478818", \
            "0.191315, 0.212668, 0.233909, 0.276166, 0.318213, 0.401881, 0.485184", \
            "0.199109, 0.220353, 0.241502, 0.283636, 0.325609, 0.409241, 0.492577", \
            "0.213012, 0.234137, 0.255172, 0.297113, 0.338951, 0.422403, 0.505665", \
            "0.22657, 0.249202, 0.270606, 0.312506, 0.354207, 0.437472, 0.5206" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.124555, 0.150375, 0.176214, 0.227875, 0.279481, 0.382554, 0.485514", \
            "0.124609, 0.150402, 0.176229, 0.227879, 0.279483, 0.382554, 0.485515", \
            "0.124683, 0.150445, 0.176255, 0.227888, 0.279486, 0.382556, 0.485515", \
            "0.124741, 0.150479, 0.176275, 0.227899, 0.279495, 0.382566, 0.485525", \
            "0.124801, 0.150518, 0.176297, 0.227911, 0.279502, 0.382567, 0.485523", \
            "0.126194, 0.151132, 0.176638, 0.228023, 0.279547, 0.382574, 0.485535", \
            "0.133806, 0.157993, 0.182472, 0.231932, 0.281794, 0.382817, 0.48557" \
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
            "0.0319168, 0.035541, 0.0390558, 0.0458709, 0.0525024, 0.0654531, 0.0781691", \
            "0.0367912, 0.0404073, 0.0439241, 0.05075, 0.0573925, 0.070361, 0.083089", \
            "0.0456527, 0.049166, 0.0526386, 0.0594437, 0.0660929, 0.0790843, 0.091832", \
            "0.0584973, 0.0624688, 0.0660683, 0.072712, 0.079297, 0.0922789, 0.105045", \
            "0.0721881, 0.0771841, 0.0817437, 0.0898736, 0.0970529, 0.109999, 0.122748", \
            "0.0931609, 0.0998446, 0.105964, 0.116972, 0.126623, 0.143509, 0.158007", \
            "0.113031, 0.121384, 0.129101, 0.143021, 0.155396, 0.176777, 0.195272" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0262909, 0.0308175, 0.0352888, 0.0441497, 0.0529606, 0.0705397, 0.0881001", \
            "0.0258612, 0.0305178, 0.0350954, 0.0440656, 0.0529221, 0.0705285, 0.0880982", \
            "0.0270773, 0.0312052, 0.0353892, 0.0439674, 0.0527353, 0.0704945, 0.0881032", \
            "0.0321443, 0.0355462, 0.0391356, 0.0466907, 0.0545385, 0.0709753, 0.0880923", \
            "0.0408292, 0.0443532, 0.04741, 0.0537589, 0.0605785, 0.0752144, 0.0907805", \
            "0.0560469, 0.06052, 0.06482, 0.072173, 0.0787187, 0.0906133, 0.103622", \
            "0.0726034, 0.0782435, 0.0835597, 0.0928002, 0.100763, 0.114736, 0.126793" \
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
            "0.0927986, 0.105201, 0.117563, 0.142237, 0.166887, 0.216159, 0.265411", \
            "0.0772317, 0.0892236, 0.101409, 0.125978, 0.150615, 0.19989, 0.249146", \
            "0.0534631, 0.0657911, 0.0780314, 0.102417, 0.126165, 0.174681, 0.223918", \
            "0.00703963, 0.0195072, 0.03183, 0.0563387, 0.0808086, 0.129734, 0.178656", \
            "-0.0327771, -0.0195769, -0.00684223, 0.0179215, 0.0423781, 0.0912215, 0.140131", \
            "-0.090306, -0.0753403, -0.0612305, -0.0347689, -0.00957566, 0.0394053, 0.0881115", \
            "-0.167432, -0.15025, -0.134302, -0.104847, -0.0775528, -0.0264769, 0.0225975" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.12462, 0.150423, 0.176253, 0.227908, 0.279514, 0.382589, 0.485551", \
            "0.121414, 0.148583, 0.175222, 0.227585, 0.279414, 0.38258, 0.48555", \
            "0.114289, 0.141154, 0.16792, 0.221332, 0.274631, 0.380994, 0.485383", \
            "0.1178, 0.142002, 0.16634, 0.215465, 0.268227, 0.373252, 0.47798", \
            "0.123974, 0.147129, 0.17114, 0.219995, 0.269321, 0.370325, 0.47471", \
            "0.141146, 0.161232, 0.182215, 0.227433, 0.275419, 0.373956, 0.473719", \
            "0.169062, 0.18814, 0.20734, 0.247002, 0.289156, 0.381945, 0.479932" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.00101514, -0.00100224, -0.000992654, -0.000979456, -0.000970801, -0.000960313, -0.000954176", \
            "-0.00105643, -0.00104223, -0.00103132, -0.0010153, -0.00100416, -0.000989889, -0.000981028", \
            "-0.00109704, -0.00108382, -0.00107309, -0.00105568, -0.00104252, -0.00102457, -0.0010128", \
            "-0.00112897, -0.00111753, -0.00110831, -0.00109223, -0.00107934, -0.00106032, -0.0010446", \
            "-0.00115013, -0.00114134, -0.0011335, -0.00111906, -0.00110753, -0.00108835, -0.00107365", \
            "-0.00117115, -0.00116314, -0.00115759, -0.00114639, -0.00113774, -0.00112104, -0.00110796", \
            "-0.00117852, -0.00117337, -0.00116864, -0.00116015, -0.00115262, -0.00114067, -0.00112913" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0045369, 0.00457272, 0.00460676, 0.00465633, 0.00469678, 0.00475468, 0.00479512", \
            "0.00450802, 0.00453989, 0.00457543, 0.00462745, 0.00466978, 0.00473026, 0.00477235", \
            "0.00446552, 0.00450862, 0.00454465, 0.00459606, 0.00464043, 0.00470414, 0.00474857", \
            "0.00444894, 0.00447902, 0.00451703, 0.00456951, 0.0046185, 0.00468401, 0.00472869", \
            "0.00444288, 0.00446775, 0.00450706, 0.00455865, 0.00460073, 0.00466496, 0.00471165", \
            "0.00448584, 0.00447042, 0.00453042, 0.00456892, 0.0046026, 0.00465806, 0.0047013", \
            "0.00466089, 0.00464915, 0.00463836, 0.00461528, 0.00464103, 0.00469714, 0.00472923" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.000943834, -0.000925125, -0.000907997, -0.000879097, -0.000856349, -0.000823701, -0.000801883", \
            "-0.000943622, -0.000925239, -0.000907935, -0.000879013, -0.000856191, -0.000823666, -0.000801834", \
            "-0.00094299, -0.000924229, -0.000907747, -0.000878436, -0.000855934, -0.000823216, -0.000801225", \
            "-0.00092986, -0.000919363, -0.00090284, -0.000874815, -0.000852429, -0.000820928, -0.000799036", \
            "-0.000889244, -0.00089067, -0.000880084, -0.000865417, -0.000844986, -0.000814769, -0.000794144", \
            "-0.00071215, -0.000781581, -0.000817643, -0.000832609, -0.000820858, -0.000804551, -0.000786523", \
            "-0.000512761, -0.0005756, -0.000647912, -0.000736355, -0.000775168, -0.000780063, -0.000772863" \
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
            "0.180601, 0.202109, 0.22338, 0.265506, 0.30732, 0.39049, 0.473361", \
            "0.183509, 0.205069, 0.226411, 0.268689, 0.310637, 0.394011, 0.477022", \
            "0.18819, 0.209701, 0.231042, 0.273387, 0.315437, 0.399007, 0.482179", \
            "0.1946, 0.216004, 0.237275, 0.27956, 0.321611, 0.405275, 0.488566", \
            "0.20239, 0.2237, 0.244886, 0.287055, 0.329043, 0.412673, 0.495997", \
            "0.216245, 0.237457, 0.258553, 0.300555, 0.342411, 0.425885, 0.50914", \
            "0.229982, 0.25256, 0.273938, 0.315909, 0.357671, 0.440972, 0.524107" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.127369, 0.153152, 0.178962, 0.23058, 0.282156, 0.385196, 0.488138", \
            "0.127411, 0.153174, 0.178973, 0.230582, 0.282157, 0.385196, 0.488138", \
            "0.127473, 0.15321, 0.178996, 0.230588, 0.282159, 0.385196, 0.488137", \
            "0.127517, 0.153236, 0.179012, 0.230599, 0.282169, 0.385207, 0.488147", \
            "0.127568, 0.153266, 0.179034, 0.23061, 0.282172, 0.385207, 0.488148", \
            "0.128698, 0.153829, 0.179337, 0.230701, 0.282214, 0.385217, 0.488156", \
            "0.136238, 0.160431, 0.184928, 0.234387, 0.28427, 0.385444, 0.488186" \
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
            "0.0321112, 0.0357478, 0.0392738, 0.0461071, 0.0527532, 0.0657266, 0.0784596", \
            "0.036983, 0.040613, 0.0441412, 0.0509857, 0.057643, 0.0706339, 0.0833785", \
            "0.0458385, 0.049369, 0.0528543, 0.0596791, 0.0663436, 0.0793577, 0.0921215", \
            "0.0587622, 0.0627121, 0.0662992, 0.0729466, 0.0795481, 0.0925536, 0.105335", \
            "0.0725864, 0.0775599, 0.0820911, 0.0901776, 0.0973332, 0.110277, 0.123042", \
            "0.0937889, 0.100426, 0.106504, 0.117442, 0.127064, 0.143879, 0.158337", \
            "0.11397, 0.122226, 0.129863, 0.143733, 0.155999, 0.177301, 0.195734" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0267212, 0.0312593, 0.035737, 0.0446115, 0.0534336, 0.0710207, 0.0885881", \
            "0.0262936, 0.0309637, 0.0355494, 0.044526, 0.0533923, 0.0710118, 0.0885864", \
            "0.0274532, 0.0315901, 0.0358089, 0.044413, 0.0532025, 0.0709747, 0.0885887", \
            "0.032406, 0.0358384, 0.039497, 0.0470728, 0.0549455, 0.0714275, 0.0885715", \
            "0.041085, 0.0446271, 0.0476742, 0.0540555, 0.0609065, 0.075609, 0.0912218", \
            "0.0563637, 0.0609238, 0.0651416, 0.072449, 0.0789839, 0.0909505, 0.103967", \
            "0.0730191, 0.0785752, 0.0839099, 0.0931412, 0.101133, 0.115063, 0.127049" \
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
            "0.0827346, 0.0951585, 0.107535, 0.13221, 0.156848, 0.206088, 0.255311", \
            "0.0684545, 0.079676, 0.0914951, 0.115823, 0.140403, 0.189639, 0.238868", \
            "0.0503231, 0.0616458, 0.0728774, 0.0952319, 0.117492, 0.164413, 0.213561", \
            "0.00795467, 0.0199048, 0.03171, 0.0551659, 0.078566, 0.125341, 0.172113", \
            "-0.0306899, -0.0178568, -0.00546691, 0.0186239, 0.0424026, 0.0898409, 0.137316", \
            "-0.0875058, -0.0728704, -0.0590587, -0.0330926, -0.00834227, 0.0397852, 0.0875899", \
            "-0.164174, -0.147359, -0.13167, -0.102654, -0.0757176, -0.0252274, 0.0232859" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.127262, 0.153159, 0.179029, 0.230701, 0.2823, 0.385356, 0.488306", \
            "0.120621, 0.148725, 0.1764, 0.229835, 0.282024, 0.385329, 0.488302", \
            "0.110365, 0.137848, 0.165134, 0.219449, 0.273614, 0.381678, 0.487822", \
            "0.116331, 0.139797, 0.163366, 0.210729, 0.263989, 0.370098, 0.475807", \
            "0.123495, 0.146292, 0.169819, 0.217677, 0.265904, 0.365527, 0.470738", \
            "0.140496, 0.160711, 0.181689, 0.226505, 0.273871, 0.370995, 0.469307", \
            "0.167508, 0.187115, 0.20659, 0.246427, 0.288483, 0.380569, 0.477612" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.0010133, -0.00100092, -0.00099175, -0.000979124, -0.00097101, -0.000960805, -0.00095491", \
            "-0.00105413, -0.00104088, -0.00103045, -0.00101511, -0.00100443, -0.000990632, -0.000982255", \
            "-0.00109394, -0.00108174, -0.00107108, -0.00105488, -0.00104227, -0.00102487, -0.00101364", \
            "-0.00112531, -0.00111433, -0.00110552, -0.00109023, -0.00107798, -0.00105986, -0.00104507", \
            "-0.00114716, -0.00113745, -0.00112994, -0.00111689, -0.0011051, -0.0010868, -0.00107279", \
            "-0.00116665, -0.00115856, -0.00115307, -0.00114209, -0.00113369, -0.00111752, -0.00110495", \
            "-0.00117229, -0.00116683, -0.00116196, -0.0011533, -0.00114731, -0.00113395, -0.00112369" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00460522, 0.00463934, 0.00466776, 0.00472004, 0.00475663, 0.00481423, 0.0048546", \
            "0.00457643, 0.00460657, 0.00464088, 0.00469117, 0.00473248, 0.00479179, 0.00483336", \
            "0.00454117, 0.00457371, 0.00460881, 0.00465875, 0.00470231, 0.00476511, 0.0048091", \
            "0.00450542, 0.00454841, 0.00457377, 0.0046358, 0.00467604, 0.00474194, 0.00478691", \
            "0.00449844, 0.00454199, 0.00456352, 0.00461584, 0.00465844, 0.00472324, 0.00477024", \
            "0.00454402, 0.00456038, 0.00458669, 0.00462573, 0.00466003, 0.00471643, 0.00477071", \
            "0.00472578, 0.00471274, 0.00470044, 0.0046737, 0.00471861, 0.00475627, 0.0047889" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.000962001, -0.000943207, -0.000925915, -0.000896907, -0.000874075, -0.000841316, -0.000819318", \
            "-0.0009618, -0.000942852, -0.000925909, -0.000896852, -0.000873956, -0.000841302, -0.000819375", \
            "-0.000961026, -0.000942211, -0.000925651, -0.000896252, -0.000873661, -0.00084083, -0.000818752", \
            "-0.000945227, -0.000936442, -0.000920633, -0.000891524, -0.000870287, -0.000837885, -0.000816675", \
            "-0.000904292, -0.000906241, -0.000895846, -0.000882915, -0.000861284, -0.000831428, -0.000811846", \
            "-0.0007213, -0.000794069, -0.000831877, -0.0008482, -0.000836776, -0.000821679, -0.000803854", \
            "-0.000514017, -0.000578937, -0.000655286, -0.000748613, -0.000789679, -0.000795902, -0.000788675" \
          );
        }
      }
    }
  }
  cell (ldcml_buf_1) {
    area : 14.5152;
    cell_leakage_power : 0.029444;
    leakage_power () {
      value : 0.0217819;
      when : "!CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.0217819;
      when : "!CLK&A&!A_N";
    }
    leakage_power () {
      value : 0.037106;
      when : "CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.037106;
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
      capacitance : 0.000595436;
      rise_capacitance : 0.000595436;
      fall_capacitance : 0.000595423;
      max_transition : 0.65;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000581323;
      rise_capacitance : 0.000581323;
      fall_capacitance : 0.000581308;
      max_transition : 0.65;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00275402;
      rise_capacitance : 0.00275402;
      fall_capacitance : 0.00270613;
      clock : true;
      max_transition : 0.3;
    }
    pin (VBIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000710842;
      rise_capacitance : 0.000690341;
      fall_capacitance : 0.000710842;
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
            "0.199681, 0.221057, 0.242283, 0.284439, 0.326348, 0.409756, 0.492864", \
            "0.202158, 0.223601, 0.244906, 0.287221, 0.329277, 0.412925, 0.496217", \
            "0.206335, 0.227764, 0.249084, 0.291482, 0.333644, 0.417508, 0.500994", \
            "0.212259, 0.233607, 0.254879, 0.297253, 0.339434, 0.423404, 0.507022", \
            "0.219633, 0.240885, 0.262077, 0.304346, 0.346473, 0.430437, 0.514106", \
            "0.233059, 0.254183, 0.275265, 0.31735, 0.359357, 0.443156, 0.526772", \
            "0.24818, 0.269532, 0.290564, 0.332485, 0.374339, 0.457961, 0.54144" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.165159, 0.191106, 0.217004, 0.268694, 0.320293, 0.423338, 0.526278", \
            "0.165729, 0.191677, 0.217577, 0.269269, 0.320866, 0.423907, 0.526843", \
            "0.166277, 0.192229, 0.218131, 0.269827, 0.321422, 0.424461, 0.527396", \
            "0.166672, 0.192627, 0.218535, 0.270241, 0.321843, 0.424889, 0.527825", \
            "0.166955, 0.1929, 0.218812, 0.270516, 0.322123, 0.425179, 0.52812", \
            "0.167834, 0.193442, 0.21921, 0.270813, 0.322402, 0.425442, 0.52839", \
            "0.175284, 0.199872, 0.224594, 0.274274, 0.324252, 0.425666, 0.528512" \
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
            "0.0368984, 0.04036, 0.0437548, 0.0504047, 0.0569274, 0.0697451, 0.082382", \
            "0.0417842, 0.045248, 0.0486481, 0.0553094, 0.0618423, 0.0746741, 0.0873214", \
            "0.0505528, 0.0539819, 0.0573695, 0.0640316, 0.0705749, 0.0834278, 0.0960903", \
            "0.0640347, 0.067473, 0.0707327, 0.0772851, 0.0837959, 0.096656, 0.109336", \
            "0.0792314, 0.0835828, 0.0876326, 0.0950244, 0.101668, 0.114394, 0.127068", \
            "0.102755, 0.108583, 0.114019, 0.124012, 0.132952, 0.148804, 0.162654", \
            "0.125195, 0.132492, 0.139375, 0.152033, 0.163472, 0.18362, 0.201189" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0334426, 0.0379029, 0.0423347, 0.051154, 0.0599481, 0.0775047, 0.0950575", \
            "0.0331178, 0.037693, 0.0421963, 0.0510907, 0.0599164, 0.0774987, 0.0950542", \
            "0.0336728, 0.0378759, 0.0421537, 0.0508489, 0.0597548, 0.0774678, 0.0950602", \
            "0.0377948, 0.0414667, 0.0452336, 0.0529876, 0.0609994, 0.0777002, 0.0949632", \
            "0.0465724, 0.0495762, 0.0526618, 0.0593439, 0.0664094, 0.081415, 0.0971906", \
            "0.0635152, 0.0673579, 0.0710717, 0.0777583, 0.0837428, 0.0959417, 0.109293", \
            "0.0818411, 0.086904, 0.0912623, 0.0995608, 0.107145, 0.12002, 0.131804" \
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
            "0.118381, 0.130523, 0.142704, 0.167153, 0.191667, 0.240783, 0.289949", \
            "0.102318, 0.11441, 0.126573, 0.15102, 0.175536, 0.224659, 0.273829", \
            "0.0786842, 0.0908573, 0.103064, 0.126772, 0.15073, 0.199755, 0.248932", \
            "0.0352216, 0.0473494, 0.0595235, 0.0839556, 0.108451, 0.157526, 0.206649", \
            "-0.000654791, 0.0114963, 0.0236134, 0.0478611, 0.0722004, 0.121077, 0.170093", \
            "-0.0522791, -0.0392578, -0.0266715, -0.00202274, 0.0222788, 0.0707934, 0.119507", \
            "-0.124235, -0.109076, -0.0949359, -0.0681922, -0.0427468, 0.00644929, 0.0549562" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.169174, 0.194478, 0.219949, 0.27112, 0.322423, 0.425162, 0.52795", \
            "0.166193, 0.192936, 0.219149, 0.270912, 0.322369, 0.425158, 0.527947", \
            "0.15764, 0.184352, 0.211042, 0.264374, 0.317638, 0.423969, 0.527861", \
            "0.157638, 0.181798, 0.206087, 0.258119, 0.310828, 0.415748, 0.520479", \
            "0.164153, 0.187894, 0.211985, 0.260807, 0.310027, 0.413038, 0.51729", \
            "0.179576, 0.200066, 0.221966, 0.268654, 0.317021, 0.41558, 0.515244", \
            "0.210818, 0.227736, 0.246092, 0.285883, 0.329375, 0.424013, 0.522206" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.00012351, -0.000112359, -0.000103596, -9.07388e-05, -8.1785e-05, -7.05612e-05, -6.36146e-05", \
            "-0.000149951, -0.000137704, -0.000127696, -0.000112368, -0.000101223, -8.65531e-05, -7.71266e-05", \
            "-0.000178244, -0.00016672, -0.000155728, -0.00013997, -0.000126931, -0.0001083, -9.61825e-05", \
            "-0.000203529, -0.000191431, -0.000182835, -0.000166455, -0.000153433, -0.000134745, -0.00011919", \
            "-0.000218947, -0.000210583, -0.000203019, -0.000187414, -0.000176274, -0.000156455, -0.000141249", \
            "-0.000232402, -0.000227255, -0.00022247, -0.000209853, -0.000199086, -0.000183502, -0.000170391", \
            "-0.000241729, -0.000235595, -0.0002301, -0.000220466, -0.000212089, -0.000201194, -0.000188327" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00460422, 0.00463323, 0.0046545, 0.00469485, 0.00472632, 0.00477309, 0.00480687", \
            "0.00457897, 0.00460509, 0.00463081, 0.00467241, 0.00470262, 0.00475142, 0.00478788", \
            "0.00454804, 0.00457871, 0.004605, 0.00464792, 0.00467789, 0.00472914, 0.00476832", \
            "0.00452572, 0.00455775, 0.00458569, 0.00462497, 0.00465689, 0.00471503, 0.00475135", \
            "0.00452961, 0.00454785, 0.00457739, 0.0046167, 0.0046494, 0.00470045, 0.00473853", \
            "0.00455135, 0.00458576, 0.00459182, 0.00462185, 0.00464879, 0.004705, 0.00473879", \
            "0.00468578, 0.00467471, 0.00466299, 0.0046772, 0.0046989, 0.00472901, 0.00475581" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000190164, 0.000200697, 0.000209672, 0.000224096, 0.000235134, 0.00025079, 0.000260862", \
            "0.000191462, 0.000201473, 0.000211313, 0.000224649, 0.000235873, 0.000250766, 0.000261644", \
            "0.000195229, 0.000206488, 0.000213288, 0.000229112, 0.000239139, 0.0002551, 0.000264314", \
            "0.000261767, 0.000275674, 0.000281782, 0.000296515, 0.000307908, 0.000320831, 0.000329524", \
            "0.000438074, 0.000428366, 0.000406785, 0.000425206, 0.000435952, 0.00044527, 0.000455983", \
            "0.00121074, 0.000939485, 0.000781779, 0.000696938, 0.000672833, 0.000666485, 0.000676363", \
            "0.00318276, 0.00269137, 0.00225037, 0.00156371, 0.00118164, 0.00102674, 0.000975301" \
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
            "0.197365, 0.21879, 0.240052, 0.282257, 0.324201, 0.407656, 0.490802", \
            "0.199831, 0.221321, 0.242659, 0.285021, 0.327107, 0.410801, 0.494128", \
            "0.204015, 0.225484, 0.246832, 0.289269, 0.33146, 0.415365, 0.498882", \
            "0.209964, 0.231345, 0.252641, 0.295046, 0.33725, 0.421254, 0.504899", \
            "0.217356, 0.238641, 0.259864, 0.302153, 0.344306, 0.428301, 0.511991", \
            "0.230787, 0.251961, 0.273076, 0.315192, 0.357209, 0.44105, 0.524681", \
            "0.245749, 0.267286, 0.288369, 0.330344, 0.372232, 0.455869, 0.539383" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.162349, 0.188317, 0.214232, 0.265946, 0.317558, 0.420617, 0.523563", \
            "0.16293, 0.188901, 0.21482, 0.266535, 0.318147, 0.421201, 0.524142", \
            "0.163494, 0.189474, 0.215397, 0.267118, 0.318729, 0.42178, 0.52472", \
            "0.163908, 0.189891, 0.21582, 0.267553, 0.319171, 0.42223, 0.525172", \
            "0.164203, 0.190181, 0.216107, 0.267843, 0.319468, 0.422535, 0.525479", \
            "0.165117, 0.190726, 0.216521, 0.268149, 0.319735, 0.422803, 0.525743", \
            "0.172521, 0.197176, 0.22188, 0.271611, 0.321613, 0.422994, 0.525834" \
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
            "0.0363764, 0.0398626, 0.0432774, 0.0499566, 0.0565012, 0.0693479, 0.0820039", \
            "0.041263, 0.0447518, 0.0481714, 0.0548623, 0.0614162, 0.0742775, 0.0869437", \
            "0.0500475, 0.0534938, 0.0568976, 0.0635867, 0.0701507, 0.0830322, 0.0957129", \
            "0.0635312, 0.0670241, 0.0702867, 0.0768489, 0.0833767, 0.0962628, 0.108961", \
            "0.0786475, 0.0830433, 0.0871311, 0.0945835, 0.101267, 0.114003, 0.126694", \
            "0.101994, 0.107895, 0.113391, 0.123476, 0.132458, 0.148376, 0.162277", \
            "0.124295, 0.131672, 0.138641, 0.151368, 0.162867, 0.183107, 0.200745" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0328779, 0.0373533, 0.0417957, 0.0506258, 0.0594286, 0.0769943, 0.094549", \
            "0.0325197, 0.0371188, 0.04164, 0.0505571, 0.0593903, 0.0769851, 0.0945471", \
            "0.0331129, 0.0373345, 0.0415963, 0.0503058, 0.0592117, 0.0769524, 0.0945445", \
            "0.0373393, 0.0409642, 0.0447156, 0.0524906, 0.0605012, 0.0771903, 0.0944549", \
            "0.0460814, 0.0491322, 0.0521772, 0.0588785, 0.0659652, 0.0809388, 0.0966961", \
            "0.062905, 0.0668557, 0.07054, 0.0772779, 0.0833125, 0.095498, 0.10886", \
            "0.0808964, 0.0860848, 0.0904656, 0.0990362, 0.106595, 0.119566, 0.131362" \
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
            "0.12271, 0.135343, 0.147864, 0.172745, 0.197517, 0.246919, 0.296237", \
            "0.106705, 0.119317, 0.131829, 0.156712, 0.181489, 0.230897, 0.280218", \
            "0.0818101, 0.0947595, 0.107637, 0.132096, 0.156604, 0.205974, 0.255302", \
            "0.0361138, 0.0488079, 0.0614395, 0.0866122, 0.111725, 0.161873, 0.211974", \
            "-0.0012413, 0.0115338, 0.0241313, 0.0491013, 0.0739956, 0.123755, 0.173513", \
            "-0.0547299, -0.0408902, -0.027687, -0.00219559, 0.0227058, 0.0720857, 0.121456", \
            "-0.128589, -0.112585, -0.0976517, -0.0698189, -0.0436556, 0.00652261, 0.055703" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.166304, 0.191575, 0.217021, 0.268158, 0.319439, 0.422149, 0.524918", \
            "0.164805, 0.190829, 0.21665, 0.268067, 0.319418, 0.422147, 0.524913", \
            "0.158078, 0.184487, 0.2109, 0.263693, 0.316433, 0.421601, 0.524885", \
            "0.157676, 0.182268, 0.206989, 0.259082, 0.311434, 0.415763, 0.519938", \
            "0.163119, 0.187193, 0.2116, 0.26105, 0.310894, 0.413933, 0.517764", \
            "0.17788, 0.198548, 0.220652, 0.267775, 0.316582, 0.415995, 0.516488", \
            "0.209063, 0.225945, 0.244349, 0.284343, 0.328087, 0.423343, 0.522138" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.000174769, -0.000163117, -0.000154016, -0.00014076, -0.000131601, -0.000120189, -0.000113176", \
            "-0.000201068, -0.000188374, -0.000178047, -0.00016232, -0.000150954, -0.00013608, -0.000126583", \
            "-0.000229726, -0.000216463, -0.000206432, -0.000189277, -0.00017612, -0.000158006, -0.000145755", \
            "-0.000252223, -0.000242083, -0.000231355, -0.000216461, -0.000203186, -0.000184244, -0.000167763", \
            "-0.000268225, -0.000259636, -0.000251921, -0.000236159, -0.000224949, -0.000205017, -0.000189876", \
            "-0.000283564, -0.000277982, -0.000268386, -0.000259649, -0.000248535, -0.000232624, -0.000217389", \
            "-0.000288053, -0.00028198, -0.000276549, -0.000272289, -0.000263152, -0.000247936, -0.000238141" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0045898, 0.00461509, 0.00464015, 0.00467779, 0.00470978, 0.00475725, 0.00479148", \
            "0.00456044, 0.00458699, 0.00461319, 0.00465551, 0.0046885, 0.00473565, 0.00477264", \
            "0.00453395, 0.00455841, 0.00458545, 0.00462948, 0.004664, 0.00471533, 0.00475236", \
            "0.00451192, 0.0045441, 0.00456336, 0.00461145, 0.00464336, 0.00469705, 0.00473434", \
            "0.00450037, 0.00453439, 0.0045512, 0.00459281, 0.00463639, 0.00468747, 0.00472553", \
            "0.0045381, 0.00455087, 0.00457875, 0.00460893, 0.00463604, 0.00468148, 0.00471747", \
            "0.00467619, 0.00466393, 0.00465123, 0.00465921, 0.00468649, 0.00471674, 0.0047437" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000164525, 0.000175165, 0.000184219, 0.000198748, 0.000209839, 0.000224981, 0.000235582", \
            "0.000165331, 0.000175378, 0.00018533, 0.000198716, 0.000210033, 0.000225015, 0.000235933", \
            "0.000166849, 0.000178447, 0.000188307, 0.000201625, 0.000214008, 0.000227965, 0.000238799", \
            "0.000227471, 0.000242705, 0.00024926, 0.000264741, 0.000276592, 0.000289941, 0.000298866", \
            "0.00040097, 0.000391676, 0.000369879, 0.000390099, 0.000401804, 0.000411879, 0.000423119", \
            "0.00117898, 0.000904189, 0.00074435, 0.000659612, 0.000635797, 0.000630561, 0.000641419", \
            "0.00315955, 0.00266545, 0.00222148, 0.00152897, 0.00114377, 0.000989139, 0.000943829" \
          );
        }
      }
    }
  }
}
