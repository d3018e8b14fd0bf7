/* ibcel_ss_1p08V_125C, written by char/char.tcl ss */
/*
 * Delay is taken at 50 % and slew from 20 % to 80 % of VDD on every arc but the current-mode
 * data arcs (A to Y, A_N to Y_N). Each of those runs from the time at which the input pair's
 * difference (A_N - A for A to Y) reaches 0.30 VDD to the time at which the output pair's
 * difference reaches 0.30 VDD with the same sign, from a both-high start, with the table
 * load on both outputs. It is negative where the output pair leads, and it is written as measured.
 */
library (ibcel_ss_1p08V_125C) {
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
  nom_voltage : 1.08;
  nom_temperature : 125;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (ibcel_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ibcel_ss_1p08V_125C;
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
    cell_leakage_power : 0.301306;
    leakage_power () {
      value : 0.131914;
      when : "!A";
    }
    leakage_power () {
      value : 0.470697;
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
      capacitance : 0.00300357;
      rise_capacitance : 0.00300333;
      fall_capacitance : 0.00300357;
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
            "0.0245996, 0.107899, 0.165143, 0.259735, 0.418068, 0.681923, 1.12166", \
            "0.053472, 0.144012, 0.201403, 0.296117, 0.454534, 0.718446, 1.15822", \
            "0.071307, 0.180236, 0.2376, 0.332325, 0.490779, 0.754716, 1.19451", \
            "0.0960546, 0.252081, 0.310781, 0.405348, 0.563726, 0.82765, 1.26745", \
            "0.12905, 0.363965, 0.448528, 0.552671, 0.710564, 0.97421, 1.41386", \
            "0.171433, 0.521672, 0.651216, 0.809327, 1.00408, 1.26831, 1.70717", \
            "0.224969, 0.735062, 0.93273, 1.17591, 1.47471, 1.83863, 2.29662" \
          );
        }
        fall_transition (delay_cmos) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0145483, 0.124805, 0.201605, 0.32862, 0.541296, 0.895755, 1.48652", \
            "0.029929, 0.124822, 0.20161, 0.328626, 0.541289, 0.895751, 1.48652", \
            "0.0454584, 0.12865, 0.201642, 0.328643, 0.541307, 0.895748, 1.48651", \
            "0.0710427, 0.155227, 0.21451, 0.330131, 0.541325, 0.895778, 1.48651", \
            "0.111025, 0.232364, 0.277428, 0.366771, 0.550281, 0.895767, 1.48651", \
            "0.174747, 0.365295, 0.429826, 0.510495, 0.644494, 0.931293, 1.48707", \
            "0.279418, 0.57774, 0.679222, 0.800529, 0.950631, 1.15921, 1.60133" \
          );
        }
        cell_rise (delay_cmos) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0264813, 0.124603, 0.191991, 0.303329, 0.489679, 0.800214, 1.31774", \
            "0.0551756, 0.159643, 0.227229, 0.338733, 0.525206, 0.835835, 1.35342", \
            "0.072275, 0.194833, 0.26243, 0.373982, 0.56052, 0.87119, 1.38883", \
            "0.0946831, 0.265615, 0.333543, 0.445047, 0.631585, 0.942296, 1.45999", \
            "0.122347, 0.378204, 0.471027, 0.588045, 0.774488, 1.08512, 1.60276", \
            "0.153784, 0.531561, 0.673279, 0.84664, 1.06063, 1.37117, 1.88852", \
            "0.18551, 0.728659, 0.943452, 1.20901, 1.53632, 1.93581, 2.46133" \
          );
        }
        rise_transition (delay_cmos) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0182875, 0.156629, 0.252985, 0.412342, 0.679171, 1.12389, 1.86507", \
            "0.0341759, 0.156648, 0.252998, 0.412337, 0.679163, 1.12388, 1.86507", \
            "0.0504936, 0.159208, 0.253018, 0.412359, 0.679175, 1.12387, 1.86507", \
            "0.0767885, 0.183652, 0.262932, 0.412724, 0.6792, 1.12388, 1.86505", \
            "0.117275, 0.261682, 0.321941, 0.44397, 0.68406, 1.12389, 1.86504", \
            "0.180816, 0.401832, 0.480006, 0.580605, 0.768703, 1.14869, 1.86505", \
            "0.28514, 0.621006, 0.741479, 0.887461, 1.07137, 1.35934, 1.9551" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (delay_cmos_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000270349, -7.54764e-05, -6.30647e-05, -5.51514e-05, -5.09517e-05, -4.71192e-05, -4.49136e-05", \
            "-0.000415885, -0.000173353, -0.000130472, -9.9608e-05, -7.81419e-05, -6.43287e-05, -5.55275e-05", \
            "-0.000366256, -0.000225479, -0.000173512, -0.000131788, -0.000100022, -7.85324e-05, -6.42962e-05", \
            "-0.00021012, -0.000248538, -0.000209354, -0.000166715, -0.000128251, -9.86953e-05, -7.72196e-05", \
            "0.000210594, -0.000138022, -0.000157661, -0.000151734, -0.000131687, -0.000107521, -8.58451e-05", \
            "0.00119026, 0.000375055, 0.000209622, 8.57924e-05, 1.18402e-05, -2.55847e-05, -4.03714e-05", \
            "0.00332849, 0.00175043, 0.0013628, 0.000995812, 0.000659063, 0.000415746, 0.00024633" \
          );
        }
        rise_power (delay_cmos_power) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00308694, 0.00329709, 0.00331258, 0.00332234, 0.00332914, 0.00333241, 0.00333486", \
            "0.00296388, 0.00318449, 0.00323156, 0.00326778, 0.00329353, 0.00331013, 0.00332113", \
            "0.00299732, 0.00312805, 0.00318136, 0.00322902, 0.00326599, 0.00329189, 0.00330954", \
            "0.00316066, 0.00310781, 0.00314205, 0.00318531, 0.00322924, 0.00326495, 0.00329077", \
            "0.00355238, 0.00321738, 0.0031913, 0.00319332, 0.00321323, 0.00324394, 0.00327227", \
            "0.00448357, 0.00365858, 0.0035257, 0.00341158, 0.00333826, 0.00330425, 0.00329793", \
            "0.00658612, 0.00495053, 0.00457707, 0.00422801, 0.00393328, 0.0037013, 0.00354393" \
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
    cell_leakage_power : 0.197631;
    leakage_power () {
      value : 0.106386;
      when : "!CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.106386;
      when : "!CLK&A&!A_N";
    }
    leakage_power () {
      value : 0.288875;
      when : "CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.288875;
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
      capacitance : 0.000822451;
      rise_capacitance : 0.000822451;
      fall_capacitance : 0.000822427;
      max_transition : 0.65;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000822451;
      rise_capacitance : 0.000822451;
      fall_capacitance : 0.000822427;
      max_transition : 0.65;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00389817;
      rise_capacitance : 0.00389817;
      fall_capacitance : 0.00376197;
      clock : true;
      max_transition : 0.3;
    }
    pin (VBIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00280682;
      rise_capacitance : 0.00280682;
      fall_capacitance : 0.00278666;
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
            "0.298424, 0.321245, 0.343826, 0.388597, 0.433087, 0.521662, 0.609967", \
            "0.302693, 0.32563, 0.34831, 0.393239, 0.437845, 0.526579, 0.614985", \
            "0.309852, 0.332866, 0.355629, 0.40071, 0.445449, 0.53438, 0.622927", \
            "0.319293, 0.342297, 0.365079, 0.410238, 0.455068, 0.544174, 0.632861", \
            "0.3304, 0.353346, 0.376094, 0.421235, 0.466088, 0.55529, 0.644081", \
            "0.349629, 0.372489, 0.395146, 0.44018, 0.484976, 0.574168, 0.663012", \
            "0.370265, 0.393011, 0.415594, 0.46053, 0.505226, 0.594319, 0.683134" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.179064, 0.205829, 0.232773, 0.286928, 0.341237, 0.449948, 0.558624", \
            "0.179164, 0.205889, 0.23281, 0.286943, 0.341243, 0.449949, 0.558625", \
            "0.179296, 0.20597, 0.232858, 0.286959, 0.341249, 0.44995, 0.558621", \
            "0.179459, 0.206089, 0.232948, 0.286997, 0.341267, 0.449951, 0.558618", \
            "0.179578, 0.206171, 0.233007, 0.287041, 0.341301, 0.449983, 0.558649", \
            "0.17971, 0.206282, 0.233074, 0.287082, 0.341326, 0.449994, 0.558653", \
            "0.179961, 0.206454, 0.233189, 0.287157, 0.341368, 0.450005, 0.558671" \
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
            "0.0686336, 0.0747133, 0.08062, 0.0920627, 0.103157, 0.124656, 0.145598", \
            "0.0733851, 0.0794677, 0.0853769, 0.0968225, 0.107919, 0.129435, 0.150376", \
            "0.0821351, 0.0882176, 0.0941305, 0.105581, 0.116678, 0.138195, 0.159139", \
            "0.0957079, 0.101769, 0.107669, 0.119108, 0.130204, 0.151732, 0.172692", \
            "0.114368, 0.120299, 0.126133, 0.137496, 0.148559, 0.170068, 0.191028", \
            "0.152279, 0.158502, 0.164336, 0.175174, 0.185947, 0.207238, 0.228134", \
            "0.192068, 0.19986, 0.207215, 0.22058, 0.232774, 0.254476, 0.275026" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0607079, 0.0679937, 0.0751792, 0.0893633, 0.10339, 0.13117, 0.158783", \
            "0.0605195, 0.0678282, 0.0750344, 0.0892436, 0.103287, 0.131099, 0.158728", \
            "0.0601139, 0.0675016, 0.0747642, 0.0890501, 0.103135, 0.130993, 0.158641", \
            "0.0588318, 0.0665111, 0.0740388, 0.0886024, 0.102832, 0.130835, 0.158544", \
            "0.0596756, 0.0667122, 0.0737596, 0.0878349, 0.102029, 0.130441, 0.158343", \
            "0.0696651, 0.0754908, 0.0816188, 0.0938719, 0.106346, 0.132123, 0.158568", \
            "0.0885361, 0.094668, 0.100053, 0.110229, 0.121036, 0.143695, 0.167346" \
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
            "0.212331, 0.225654, 0.238923, 0.265359, 0.291725, 0.344379, 0.396991", \
            "0.196243, 0.209567, 0.222836, 0.249271, 0.275639, 0.32829, 0.3809", \
            "0.170904, 0.184058, 0.197231, 0.223581, 0.249921, 0.302565, 0.355179", \
            "0.122528, 0.135996, 0.149303, 0.175671, 0.201887, 0.253024, 0.304685", \
            "0.0718361, 0.0854501, 0.0988566, 0.125365, 0.15169, 0.204144, 0.25651", \
            "-0.00128297, 0.0125753, 0.0261562, 0.0528742, 0.0793045, 0.131872, 0.184322", \
            "-0.091962, -0.0770099, -0.0625606, -0.0346529, -0.00754681, 0.0455299, 0.0980441" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.179377, 0.206056, 0.232949, 0.287056, 0.341346, 0.450051, 0.55873", \
            "0.179351, 0.206038, 0.232933, 0.287045, 0.34134, 0.450049, 0.558726", \
            "0.176956, 0.204448, 0.231868, 0.286562, 0.341123, 0.450019, 0.558727", \
            "0.162963, 0.190817, 0.218726, 0.274643, 0.33059, 0.442458, 0.5542", \
            "0.167017, 0.192093, 0.217357, 0.268241, 0.323649, 0.434841, 0.545717", \
            "0.172203, 0.197411, 0.222956, 0.274569, 0.326487, 0.430635, 0.539516", \
            "0.185931, 0.208807, 0.232638, 0.282254, 0.333453, 0.43756, 0.542454" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.000864001, -0.000857823, -0.000853523, -0.00084757, -0.000843707, -0.000839017, -0.000836299", \
            "-0.000893227, -0.000885527, -0.000879915, -0.000871839, -0.000866429, -0.000859623, -0.000855523", \
            "-0.000927088, -0.000918613, -0.000911803, -0.00090154, -0.000894198, -0.000884756, -0.00087873", \
            "-0.000957266, -0.000949138, -0.000941988, -0.000931264, -0.000922966, -0.000911634, -0.000902202", \
            "-0.000980281, -0.000972734, -0.000966124, -0.000955538, -0.000946607, -0.000933264, -0.000924131", \
            "-0.00100451, -0.000999092, -0.000993324, -0.000983348, -0.000975603, -0.00096247, -0.00095236", \
            "-0.0010201, -0.00101516, -0.00101075, -0.00100302, -0.000995243, -0.000984058, -0.000974131" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00608346, 0.00610978, 0.00614033, 0.00619948, 0.0062572, 0.00635167, 0.00642451", \
            "0.00604242, 0.0060692, 0.00610014, 0.00615983, 0.00621792, 0.00631378, 0.00638839", \
            "0.00599862, 0.00602604, 0.00605645, 0.00611914, 0.00617581, 0.00627234, 0.0063485", \
            "0.00595635, 0.00598662, 0.00602294, 0.00608596, 0.00613899, 0.0062403, 0.00631576", \
            "0.0059248, 0.00595908, 0.0059904, 0.00605679, 0.00611275, 0.00621057, 0.0062858", \
            "0.00589093, 0.00592712, 0.00596056, 0.00602015, 0.00607156, 0.00618246, 0.00625656", \
            "0.00589195, 0.00591137, 0.00596141, 0.00602225, 0.00607574, 0.00616515, 0.00623695" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.000789514, -0.000781947, -0.000774807, -0.000762536, -0.000752992, -0.000739453, -0.000730491", \
            "-0.000789206, -0.000781849, -0.000774827, -0.000762611, -0.000752953, -0.000739365, -0.000730387", \
            "-0.000789094, -0.00078148, -0.00077416, -0.00076199, -0.000752431, -0.000739161, -0.000730093", \
            "-0.000787736, -0.000781113, -0.000773778, -0.000761217, -0.000752026, -0.000738483, -0.000729525", \
            "-0.000787516, -0.000779718, -0.000773098, -0.000760306, -0.000751192, -0.000737529, -0.000729134", \
            "-0.000768247, -0.000765914, -0.000761594, -0.000757744, -0.000749501, -0.000736584, -0.000728436", \
            "-0.000651161, -0.000694578, -0.00071927, -0.000735107, -0.000733389, -0.000731646, -0.000724821" \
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
            "0.298569, 0.321387, 0.343967, 0.388737, 0.433226, 0.5218, 0.610106", \
            "0.302838, 0.325772, 0.348451, 0.393379, 0.437985, 0.526717, 0.615124", \
            "0.309998, 0.33301, 0.355771, 0.400851, 0.445589, 0.534519, 0.623065", \
            "0.319439, 0.34244, 0.365221, 0.410379, 0.455209, 0.544313, 0.632999", \
            "0.330546, 0.353489, 0.376236, 0.421375, 0.466228, 0.55543, 0.64422", \
            "0.349772, 0.372632, 0.395287, 0.44032, 0.485117, 0.574307, 0.663151", \
            "0.370408, 0.393152, 0.415737, 0.46067, 0.505367, 0.594458, 0.683272" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.179232, 0.205998, 0.232943, 0.287099, 0.341408, 0.450119, 0.558795", \
            "0.179331, 0.206058, 0.23298, 0.287114, 0.341414, 0.45012, 0.558796", \
            "0.179464, 0.206139, 0.233028, 0.28713, 0.34142, 0.450121, 0.558792", \
            "0.179626, 0.206258, 0.233118, 0.287168, 0.341437, 0.450121, 0.558789", \
            "0.179745, 0.206339, 0.233176, 0.28721, 0.341472, 0.450154, 0.55882", \
            "0.179873, 0.206451, 0.233241, 0.287252, 0.341496, 0.450165, 0.558824", \
            "0.180124, 0.206621, 0.23336, 0.287328, 0.341538, 0.450178, 0.558841" \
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
            "0.0686722, 0.0747507, 0.0806564, 0.0920978, 0.103191, 0.124689, 0.14563", \
            "0.0734238, 0.0795051, 0.0854134, 0.0968575, 0.107953, 0.129467, 0.150408", \
            "0.0821738, 0.0882549, 0.094167, 0.105616, 0.116712, 0.138228, 0.159171", \
            "0.0957462, 0.101806, 0.107705, 0.119143, 0.130238, 0.151765, 0.172724", \
            "0.114405, 0.120336, 0.126169, 0.137531, 0.148593, 0.170101, 0.19106", \
            "0.152319, 0.158539, 0.16437, 0.175208, 0.18598, 0.207271, 0.228167", \
            "0.19212, 0.199907, 0.207258, 0.22062, 0.232811, 0.254508, 0.275058" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0607542, 0.0680394, 0.0752247, 0.0894079, 0.103434, 0.131214, 0.158827", \
            "0.0605656, 0.0678736, 0.0750797, 0.089288, 0.103331, 0.131143, 0.158771", \
            "0.0601626, 0.0675491, 0.0748088, 0.089095, 0.103179, 0.131036, 0.158685", \
            "0.0588824, 0.0665575, 0.0740854, 0.0886469, 0.102876, 0.130879, 0.158588", \
            "0.0597236, 0.0667546, 0.0738061, 0.0878772, 0.102074, 0.130485, 0.158386", \
            "0.069703, 0.0755232, 0.0816583, 0.0939132, 0.10639, 0.132163, 0.158612", \
            "0.0885866, 0.0947092, 0.100089, 0.11027, 0.121066, 0.143732, 0.167386" \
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
            "0.212481, 0.225789, 0.239047, 0.265471, 0.29183, 0.344475, 0.397083", \
            "0.196394, 0.209701, 0.222961, 0.249383, 0.275743, 0.328387, 0.380992", \
            "0.171052, 0.184192, 0.197354, 0.223692, 0.250026, 0.302661, 0.355272", \
            "0.122652, 0.136112, 0.149413, 0.175775, 0.201988, 0.253116, 0.304776", \
            "0.0719424, 0.0855503, 0.0989532, 0.125457, 0.15178, 0.204233, 0.256598", \
            "-0.00118269, 0.0126695, 0.0262473, 0.0529616, 0.0793902, 0.131957, 0.184406", \
            "-0.0918431, -0.0769003, -0.0624564, -0.0345565, -0.00745495, 0.0456175, 0.0981299" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.179544, 0.206225, 0.233119, 0.287226, 0.341518, 0.450222, 0.558901", \
            "0.179518, 0.206207, 0.233103, 0.287216, 0.341511, 0.45022, 0.558897", \
            "0.17713, 0.204621, 0.232041, 0.286734, 0.341295, 0.45019, 0.558896", \
            "0.163136, 0.190993, 0.218899, 0.274818, 0.330765, 0.442634, 0.554377", \
            "0.167171, 0.192253, 0.217514, 0.268405, 0.323822, 0.435016, 0.545891", \
            "0.172357, 0.197572, 0.223115, 0.27473, 0.326649, 0.430798, 0.539688", \
            "0.186068, 0.208949, 0.232791, 0.282415, 0.333617, 0.437726, 0.54262" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.000864245, -0.000858238, -0.000853804, -0.000847873, -0.000844133, -0.000839442, -0.000836721", \
            "-0.00089361, -0.000885919, -0.000880175, -0.000872123, -0.000866729, -0.000859943, -0.000855856", \
            "-0.00092744, -0.000918974, -0.00091217, -0.000901914, -0.000894575, -0.000884991, -0.000879109", \
            "-0.000957594, -0.000949473, -0.000942326, -0.000931287, -0.000923314, -0.000911753, -0.000902553", \
            "-0.000980595, -0.000973051, -0.000966443, -0.000955861, -0.000946933, -0.000933591, -0.00092446", \
            "-0.00100481, -0.000999397, -0.000993629, -0.000983652, -0.000975908, -0.000962775, -0.000952666", \
            "-0.00102039, -0.00101546, -0.00101105, -0.00100215, -0.000995536, -0.000984351, -0.000974422" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00608661, 0.00611293, 0.00614347, 0.00620262, 0.00626034, 0.00635482, 0.00642927", \
            "0.00604558, 0.00607235, 0.00610329, 0.00616587, 0.00622106, 0.00631693, 0.00639155", \
            "0.00600178, 0.00602919, 0.0060596, 0.00612228, 0.00617896, 0.0062755, 0.00635166", \
            "0.00595951, 0.00598977, 0.00602609, 0.00608912, 0.00614214, 0.00624346, 0.00631892", \
            "0.00592796, 0.00596224, 0.00599356, 0.00605995, 0.0061159, 0.00621374, 0.00628897", \
            "0.00589407, 0.00593028, 0.00596371, 0.0060233, 0.00607471, 0.00618563, 0.00625974", \
            "0.00589508, 0.00591449, 0.00596456, 0.0060254, 0.0060789, 0.00616832, 0.00624013" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.000789536, -0.000782009, -0.00077503, -0.000762771, -0.000753233, -0.000739696, -0.000730664", \
            "-0.000789388, -0.000781814, -0.000774825, -0.000762652, -0.000753021, -0.000739608, -0.00073063", \
            "-0.000789276, -0.000781688, -0.000774381, -0.000762226, -0.00075267, -0.000739404, -0.000730334", \
            "-0.000787914, -0.000781321, -0.000774, -0.000761451, -0.000752267, -0.000738726, -0.000729768", \
            "-0.000787704, -0.000779926, -0.00077332, -0.000760539, -0.000751431, -0.000737771, -0.000729377", \
            "-0.000768408, -0.000766089, -0.000761788, -0.000757978, -0.00074974, -0.000736825, -0.000728678", \
            "-0.000651324, -0.000694802, -0.000719504, -0.000735321, -0.000733601, -0.000731884, -0.000725061" \
          );
        }
      }
    }
  }
  cell (ldcml_buf_1) {
    area : 14.5152;
    cell_leakage_power : 0.0921343;
    leakage_power () {
      value : 0.0228097;
      when : "!CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.0228097;
      when : "!CLK&A&!A_N";
    }
    leakage_power () {
      value : 0.161459;
      when : "CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.161459;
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
      capacitance : 0.000512348;
      rise_capacitance : 0.000512345;
      fall_capacitance : 0.000512348;
      max_transition : 0.65;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000434406;
      rise_capacitance : 0.000434406;
      fall_capacitance : 0.000434403;
      max_transition : 0.65;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00177577;
      rise_capacitance : 0.00177577;
      fall_capacitance : 0.00175712;
      clock : true;
      max_transition : 0.3;
    }
    pin (VBIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000695835;
      rise_capacitance : 0.000680858;
      fall_capacitance : 0.000695835;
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
            "0.27491, 0.305833, 0.336632, 0.398017, 0.45924, 0.581448, 0.703497", \
            "0.278912, 0.309954, 0.340852, 0.402382, 0.463709, 0.586055, 0.708193", \
            "0.286104, 0.317255, 0.348251, 0.409947, 0.471401, 0.593928, 0.716188", \
            "0.296282, 0.327478, 0.358529, 0.420346, 0.481911, 0.604617, 0.727008", \
            "0.309155, 0.340342, 0.371415, 0.433286, 0.494919, 0.617758, 0.740264", \
            "0.333864, 0.364968, 0.395983, 0.45783, 0.51949, 0.642435, 0.765064", \
            "0.363532, 0.394548, 0.425503, 0.487268, 0.548883, 0.671815, 0.794476" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.215972, 0.254487, 0.292854, 0.369264, 0.445391, 0.597212, 0.748776", \
            "0.2164, 0.25492, 0.293291, 0.369704, 0.44583, 0.597644, 0.749201", \
            "0.216921, 0.255449, 0.293829, 0.370252, 0.446377, 0.598188, 0.749736", \
            "0.217398, 0.255938, 0.294328, 0.370767, 0.446903, 0.598714, 0.750261", \
            "0.217756, 0.256312, 0.294716, 0.371175, 0.447316, 0.599131, 0.750675", \
            "0.218139, 0.256705, 0.295111, 0.371595, 0.447753, 0.599579, 0.751126", \
            "0.218655, 0.257088, 0.295445, 0.37187, 0.448029, 0.599864, 0.751414" \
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
            "0.076001, 0.0850123, 0.0938605, 0.11123, 0.128312, 0.161973, 0.195246", \
            "0.081297, 0.0903171, 0.0991729, 0.116554, 0.133644, 0.167321, 0.200601", \
            "0.0906703, 0.0997008, 0.108567, 0.125965, 0.143068, 0.176758, 0.210052", \
            "0.104868, 0.113892, 0.122762, 0.140174, 0.157293, 0.191008, 0.224319", \
            "0.124035, 0.132985, 0.141823, 0.15922, 0.176343, 0.210075, 0.243405", \
            "0.163229, 0.171877, 0.180444, 0.197593, 0.214641, 0.248351, 0.281689", \
            "0.20644, 0.21747, 0.227668, 0.246143, 0.26293, 0.29639, 0.329689" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0779674, 0.0894514, 0.100897, 0.123727, 0.146519, 0.192062, 0.23758", \
            "0.0778856, 0.0893947, 0.100858, 0.123706, 0.146508, 0.192059, 0.237578", \
            "0.0776467, 0.0892426, 0.100758, 0.123658, 0.146482, 0.192046, 0.237572", \
            "0.0768709, 0.0887646, 0.100446, 0.123525, 0.146419, 0.19203, 0.237569", \
            "0.0776933, 0.0887811, 0.100019, 0.123033, 0.14617, 0.191974, 0.237556", \
            "0.0874244, 0.0968716, 0.106691, 0.126911, 0.148003, 0.191899, 0.237367", \
            "0.107914, 0.115578, 0.123799, 0.141154, 0.159595, 0.198921, 0.24055" \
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
            "0.193728, 0.211688, 0.229709, 0.265848, 0.302048, 0.374517, 0.447022", \
            "0.177217, 0.195179, 0.213203, 0.249346, 0.285549, 0.358022, 0.430529", \
            "0.152121, 0.169858, 0.187788, 0.223883, 0.260082, 0.33256, 0.405071", \
            "0.102375, 0.120544, 0.138741, 0.175175, 0.211635, 0.283167, 0.35558", \
            "0.0572303, 0.075328, 0.0934517, 0.129752, 0.166095, 0.238846, 0.311632", \
            "0.000280708, 0.0185134, 0.0366429, 0.0727739, 0.108886, 0.181244, 0.253751", \
            "-0.0697481, -0.0504436, -0.0315992, 0.0052541, 0.0415141, 0.11352, 0.185573" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.21903, 0.256782, 0.294639, 0.370438, 0.446238, 0.597756, 0.749188", \
            "0.218839, 0.256689, 0.294596, 0.370422, 0.446226, 0.597749, 0.749183", \
            "0.213084, 0.252614, 0.29209, 0.369678, 0.446016, 0.597743, 0.749191", \
            "0.203715, 0.243319, 0.282484, 0.360309, 0.437841, 0.592482, 0.746829", \
            "0.207837, 0.244358, 0.280929, 0.356521, 0.433825, 0.587662, 0.74117", \
            "0.215699, 0.251537, 0.28774, 0.360716, 0.434107, 0.584728, 0.737641", \
            "0.231738, 0.26528, 0.299588, 0.370164, 0.442215, 0.588433, 0.736072" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000185315, 0.000188998, 0.000191998, 0.000195773, 0.000198189, 0.000201091, 0.000202907", \
            "0.000176027, 0.000180768, 0.000184636, 0.000189698, 0.000192996, 0.000197273, 0.000199668", \
            "0.000163888, 0.000169806, 0.000174928, 0.000181352, 0.00018573, 0.000191578, 0.000195144", \
            "0.000152157, 0.000157956, 0.000163443, 0.000170861, 0.000176077, 0.000183371, 0.000189177", \
            "0.0001402, 0.000147653, 0.000152556, 0.00016123, 0.000167634, 0.000176511, 0.000181805", \
            "0.000127676, 0.000133472, 0.000140664, 0.000148459, 0.000154685, 0.000164078, 0.000170779", \
            "0.000119963, 0.000127379, 0.000130403, 0.000138415, 0.000142687, 0.000153437, 0.000159955" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00292771, 0.00294595, 0.00296238, 0.00298891, 0.00300975, 0.00304158, 0.00306535", \
            "0.00292059, 0.00293917, 0.00295588, 0.00298285, 0.00300396, 0.00303637, 0.00305997", \
            "0.0029114, 0.00292975, 0.00294698, 0.00297471, 0.00299746, 0.00302962, 0.00305399", \
            "0.00290033, 0.00292001, 0.00293941, 0.00296834, 0.0029893, 0.00302373, 0.00304777", \
            "0.00289198, 0.00291157, 0.00293224, 0.00295914, 0.00298317, 0.00301705, 0.00304202", \
            "0.0028892, 0.0029026, 0.00292123, 0.00295198, 0.00297224, 0.00301032, 0.00303561", \
            "0.00288771, 0.00290872, 0.00291829, 0.00295146, 0.00297203, 0.00300491, 0.0030301" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000413604, 0.000417402, 0.000420077, 0.000423906, 0.000426645, 0.000429329, 0.000430817", \
            "0.000413532, 0.000417449, 0.000420243, 0.000424589, 0.000426777, 0.000429211, 0.000430963", \
            "0.000415198, 0.000419249, 0.000422008, 0.000425518, 0.000427619, 0.000429974, 0.00043121", \
            "0.000420476, 0.00042425, 0.000426904, 0.0004303, 0.00043238, 0.000434757, 0.000435876", \
            "0.000448724, 0.000451228, 0.000456963, 0.00045718, 0.000460358, 0.000464247, 0.000464276", \
            "0.000587545, 0.000574892, 0.000557831, 0.000548542, 0.000552029, 0.000554755, 0.000553846", \
            "0.00103819, 0.000882786, 0.000803638, 0.00075358, 0.000721867, 0.0007151, 0.000713021" \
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
            "0.272425, 0.303372, 0.334186, 0.395585, 0.456816, 0.579032, 0.701085", \
            "0.276435, 0.3075, 0.338412, 0.399961, 0.461295, 0.583647, 0.705789", \
            "0.283641, 0.314816, 0.345827, 0.407538, 0.469, 0.591531, 0.713792", \
            "0.293842, 0.325057, 0.356119, 0.417949, 0.47952, 0.602228, 0.724619", \
            "0.306735, 0.337936, 0.369018, 0.430903, 0.49254, 0.615379, 0.737879", \
            "0.331475, 0.362592, 0.393624, 0.455472, 0.517129, 0.640079, 0.762696", \
            "0.361187, 0.39222, 0.423175, 0.484929, 0.54655, 0.669481, 0.792135" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.212712, 0.251269, 0.289669, 0.366136, 0.442301, 0.594163, 0.745743", \
            "0.213122, 0.251686, 0.290097, 0.366571, 0.442737, 0.594594, 0.746167", \
            "0.213638, 0.252212, 0.290633, 0.367122, 0.443289, 0.595138, 0.746705", \
            "0.214114, 0.252701, 0.291134, 0.367641, 0.44382, 0.595678, 0.747238", \
            "0.214474, 0.253079, 0.291531, 0.368057, 0.444244, 0.596106, 0.747667", \
            "0.214854, 0.253475, 0.291943, 0.36849, 0.44469, 0.596562, 0.74813", \
            "0.215384, 0.253878, 0.292289, 0.368797, 0.444991, 0.596861, 0.748424" \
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
            "0.0750797, 0.0841249, 0.0930002, 0.110409, 0.127515, 0.161209, 0.194503", \
            "0.0803768, 0.0894306, 0.0983134, 0.115733, 0.132848, 0.166558, 0.199859", \
            "0.089753, 0.0988168, 0.107709, 0.125144, 0.142272, 0.175995, 0.209312", \
            "0.103958, 0.113013, 0.121907, 0.139355, 0.1565, 0.190248, 0.22358", \
            "0.123144, 0.132118, 0.140977, 0.158406, 0.175554, 0.209319, 0.242669", \
            "0.162336, 0.171062, 0.179633, 0.196793, 0.213863, 0.247602, 0.28096", \
            "0.205422, 0.216527, 0.22679, 0.245363, 0.262177, 0.295647, 0.328965" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0769883, 0.0884823, 0.0999357, 0.12278, 0.14558, 0.19113, 0.236649", \
            "0.0768993, 0.0884245, 0.0998965, 0.122759, 0.145568, 0.191126, 0.236648", \
            "0.0766398, 0.0882629, 0.0997911, 0.122708, 0.145538, 0.191112, 0.236643", \
            "0.0758148, 0.0877351, 0.0994593, 0.122555, 0.145463, 0.191092, 0.236635", \
            "0.0767118, 0.0877927, 0.0990686, 0.122032, 0.145223, 0.191035, 0.236614", \
            "0.0866442, 0.096027, 0.105789, 0.126072, 0.147064, 0.190947, 0.236442", \
            "0.107241, 0.114865, 0.123026, 0.140365, 0.158783, 0.198057, 0.239638" \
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
            "0.197249, 0.215608, 0.233894, 0.270355, 0.306742, 0.379416, 0.452031", \
            "0.181103, 0.199468, 0.217756, 0.254222, 0.290612, 0.363289, 0.435906", \
            "0.155984, 0.174255, 0.192506, 0.228954, 0.265344, 0.338027, 0.410646", \
            "0.103844, 0.122638, 0.141367, 0.178728, 0.216025, 0.288564, 0.361142", \
            "0.0572416, 0.0758608, 0.0944064, 0.131405, 0.168353, 0.242193, 0.316004", \
            "-0.0013747, 0.0174392, 0.0360027, 0.0727855, 0.109411, 0.182623, 0.255882", \
            "-0.0732496, -0.0531491, -0.0337311, 0.00390551, 0.0407102, 0.11352, 0.186212" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.215216, 0.25308, 0.291008, 0.366901, 0.442758, 0.594342, 0.745811", \
            "0.215166, 0.253057, 0.291001, 0.366897, 0.442749, 0.594336, 0.745806", \
            "0.212511, 0.251415, 0.290148, 0.36666, 0.442693, 0.594341, 0.745815", \
            "0.206859, 0.245873, 0.284608, 0.361699, 0.438553, 0.591859, 0.744879", \
            "0.208947, 0.246233, 0.283557, 0.359673, 0.436405, 0.589293, 0.741885", \
            "0.215255, 0.251652, 0.288401, 0.362411, 0.436825, 0.58796, 0.74018", \
            "0.230298, 0.264212, 0.298914, 0.370244, 0.443047, 0.590736, 0.739836" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000116543, 0.000120335, 0.000123382, 0.000126923, 0.000129624, 0.000132535, 0.000134217", \
            "0.000107294, 0.000112166, 0.000116073, 0.000121189, 0.000124515, 0.000128595, 0.000131127", \
            "9.53095e-05, 0.000101327, 0.000105937, 0.000112966, 0.000117333, 0.000123171, 0.000126716", \
            "8.3659e-05, 8.95605e-05, 9.50763e-05, 0.000102542, 0.000107777, 0.000115039, 0.000120803", \
            "7.25486e-05, 7.99612e-05, 8.48342e-05, 9.34756e-05, 9.98022e-05, 0.000107882, 0.00011378", \
            "6.21218e-05, 6.76829e-05, 7.24568e-05, 8.0323e-05, 8.65745e-05, 9.6008e-05, 0.000102656", \
            "5.46608e-05, 5.82522e-05, 6.14371e-05, 6.97308e-05, 7.64033e-05, 8.50359e-05, 9.30043e-05" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00295145, 0.00297113, 0.0029867, 0.00301366, 0.00303469, 0.0030668, 0.00309067", \
            "0.00294438, 0.00296324, 0.00298024, 0.00300759, 0.00302893, 0.00306161, 0.00308572", \
            "0.00293575, 0.00295428, 0.00297171, 0.0029997, 0.00302153, 0.00305504, 0.00307959", \
            "0.00292698, 0.00294661, 0.00296334, 0.00299273, 0.00301572, 0.00305007, 0.00307403", \
            "0.00291886, 0.00293839, 0.00295514, 0.00298582, 0.00300713, 0.00304354, 0.00306842", \
            "0.0029083, 0.00292975, 0.00294835, 0.00297377, 0.00299914, 0.00303387, 0.00305968", \
            "0.0029151, 0.00293616, 0.00294562, 0.00297126, 0.00299286, 0.003032, 0.00305704" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000328306, 0.000332661, 0.000335344, 0.000339174, 0.000341551, 0.000344586, 0.000346072", \
            "0.00032912, 0.000333019, 0.000335799, 0.000339433, 0.000341668, 0.000344648, 0.000346363", \
            "0.000329776, 0.000333873, 0.000336668, 0.000340193, 0.000342355, 0.000344795, 0.00034688", \
            "0.000332514, 0.000336503, 0.000339329, 0.000343001, 0.000347611, 0.000349817, 0.000350777", \
            "0.000357888, 0.000366057, 0.00036715, 0.000371728, 0.00037464, 0.000375427, 0.000375702", \
            "0.000494541, 0.000482778, 0.000466226, 0.000460972, 0.000460346, 0.000463555, 0.000462944", \
            "0.000943431, 0.00078782, 0.000709371, 0.000660832, 0.000630011, 0.000622407, 0.000623155" \
          );
        }
      }
    }
  }
}
