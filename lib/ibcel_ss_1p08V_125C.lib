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
    cell_leakage_power : 0.148733;
    leakage_power () {
      value : 0.0568947;
      when : "!CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.0568947;
      when : "!CLK&A&!A_N";
    }
    leakage_power () {
      value : 0.240572;
      when : "CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.240572;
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
      capacitance : 0.000538907;
      rise_capacitance : 0.000538907;
      fall_capacitance : 0.000538896;
      max_transition : 0.65;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000696693;
      rise_capacitance : 0.000696693;
      fall_capacitance : 0.000696689;
      max_transition : 0.65;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00267434;
      rise_capacitance : 0.00267434;
      fall_capacitance : 0.00260866;
      clock : true;
      max_transition : 0.3;
    }
    pin (VBIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000820404;
      rise_capacitance : 0.000802276;
      fall_capacitance : 0.000820404;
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
            "0.223415, 0.249282, 0.27491, 0.325783, 0.376386, 0.477212, 0.577797", \
            "0.227345, 0.253353, 0.279105, 0.33018, 0.380933, 0.481962, 0.582673", \
            "0.233929, 0.259999, 0.28584, 0.337106, 0.388026, 0.489302, 0.590186", \
            "0.242825, 0.268851, 0.294694, 0.34603, 0.397053, 0.498544, 0.599604", \
            "0.253767, 0.279699, 0.305479, 0.356771, 0.40781, 0.509401, 0.610583", \
            "0.273905, 0.299691, 0.325355, 0.37648, 0.427436, 0.528994, 0.630232", \
            "0.296985, 0.322719, 0.348308, 0.399284, 0.450117, 0.55153, 0.65271" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.145001, 0.176473, 0.207956, 0.270889, 0.333746, 0.459275, 0.58464", \
            "0.145069, 0.176509, 0.207976, 0.270895, 0.333748, 0.459276, 0.584642", \
            "0.14517, 0.176566, 0.208011, 0.270908, 0.333754, 0.459277, 0.584639", \
            "0.145263, 0.176622, 0.208045, 0.270922, 0.333767, 0.45929, 0.584652", \
            "0.145346, 0.176671, 0.208073, 0.270936, 0.333773, 0.459291, 0.584653", \
            "0.145505, 0.176792, 0.208154, 0.270974, 0.33379, 0.459299, 0.584661", \
            "0.148328, 0.178355, 0.20892, 0.271269, 0.333914, 0.459331, 0.584668" \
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
            "0.046094, 0.0518406, 0.0574107, 0.0682048, 0.0787027, 0.0991942, 0.119304", \
            "0.0511252, 0.0568755, 0.0624516, 0.0732583, 0.0837669, 0.104274, 0.124393", \
            "0.060197, 0.0659204, 0.0714909, 0.0823059, 0.0928293, 0.113363, 0.133501", \
            "0.0742551, 0.0798203, 0.0853141, 0.0960793, 0.1066, 0.127155, 0.147318", \
            "0.0930046, 0.0988541, 0.104176, 0.114707, 0.125145, 0.145677, 0.165855", \
            "0.123526, 0.131384, 0.138562, 0.151378, 0.162671, 0.183024, 0.203131", \
            "0.153544, 0.163627, 0.17279, 0.18917, 0.203671, 0.22862, 0.250073" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0411591, 0.0481655, 0.0551166, 0.0689215, 0.0826626, 0.110076, 0.137461", \
            "0.0409003, 0.0479977, 0.0549964, 0.068853, 0.0826207, 0.110055, 0.137451", \
            "0.0401684, 0.0474782, 0.0546566, 0.0686886, 0.082535, 0.110025, 0.137441", \
            "0.0416057, 0.0481423, 0.0547737, 0.0683317, 0.0822331, 0.109954, 0.137425", \
            "0.047335, 0.0529667, 0.058817, 0.0709927, 0.0836293, 0.109992, 0.137334", \
            "0.0641756, 0.0695741, 0.0742444, 0.0839735, 0.094506, 0.117136, 0.141339", \
            "0.0835267, 0.0903723, 0.0961974, 0.106788, 0.11602, 0.134945, 0.15576" \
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
            "0.133133, 0.148282, 0.163343, 0.193359, 0.22332, 0.283191, 0.343034", \
            "0.116653, 0.131717, 0.146743, 0.176739, 0.206702, 0.266575, 0.326418", \
            "0.0935061, 0.10855, 0.122895, 0.151576, 0.181229, 0.241024, 0.300873", \
            "0.0440848, 0.0592882, 0.0743252, 0.104203, 0.133996, 0.193516, 0.252375", \
            "0.000983937, 0.016639, 0.0319029, 0.0619436, 0.0917584, 0.151291, 0.210832", \
            "-0.0575651, -0.040158, -0.0236588, 0.00781295, 0.0381718, 0.0978122, 0.157222", \
            "-0.134223, -0.114179, -0.0954659, -0.0607048, -0.0282475, 0.0332277, 0.0929226" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.145182, 0.176582, 0.208029, 0.270931, 0.333781, 0.45931, 0.584677", \
            "0.144526, 0.17621, 0.207817, 0.27086, 0.333756, 0.459305, 0.584672", \
            "0.137045, 0.169726, 0.202393, 0.267656, 0.332469, 0.459139, 0.584663", \
            "0.135547, 0.164971, 0.194764, 0.259105, 0.323284, 0.451305, 0.5791", \
            "0.140455, 0.169915, 0.199636, 0.259453, 0.319815, 0.4472, 0.574248", \
            "0.151318, 0.179244, 0.207812, 0.266406, 0.326029, 0.446649, 0.570987", \
            "0.170346, 0.197689, 0.224821, 0.279745, 0.33664, 0.454563, 0.575022" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.000724935, -0.00071726, -0.000711865, -0.000704785, -0.000700357, -0.000695288, -0.000692428", \
            "-0.000754084, -0.00074471, -0.000737797, -0.00072811, -0.000721852, -0.000714297, -0.000709834", \
            "-0.00078667, -0.000776459, -0.000768357, -0.000756487, -0.000748194, -0.000737413, -0.00073089", \
            "-0.000814646, -0.00080504, -0.000797062, -0.000784506, -0.00077518, -0.000762481, -0.000752533", \
            "-0.000835579, -0.0008273, -0.000820096, -0.000807595, -0.00079806, -0.000783538, -0.000773075", \
            "-0.000857639, -0.00085097, -0.000845067, -0.000834053, -0.00082551, -0.000811169, -0.000800596", \
            "-0.000870633, -0.000865238, -0.000860426, -0.000852004, -0.000843702, -0.000831565, -0.0008216" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0036408, 0.00366798, 0.00369327, 0.00373745, 0.00377274, 0.00382257, 0.00385891", \
            "0.00361662, 0.00364766, 0.00367355, 0.00371863, 0.00375299, 0.00380529, 0.00384128", \
            "0.00358795, 0.00362305, 0.00364825, 0.00369526, 0.00373375, 0.00378517, 0.00382322", \
            "0.00356533, 0.00359579, 0.00362829, 0.00367484, 0.00371093, 0.00376721, 0.00380804", \
            "0.00354267, 0.00357907, 0.00361028, 0.00365358, 0.00369444, 0.00374966, 0.00379288", \
            "0.00353298, 0.0035567, 0.00359401, 0.0036426, 0.00367216, 0.00372741, 0.00377432", \
            "0.00354244, 0.00357538, 0.00360167, 0.00363605, 0.0036664, 0.00372762, 0.00376491" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.000655318, -0.000640565, -0.000627918, -0.000608374, -0.000594086, -0.000574951, -0.000562833", \
            "-0.000655038, -0.000640294, -0.000627947, -0.000608106, -0.000593833, -0.000574691, -0.000562655", \
            "-0.00065492, -0.0006399, -0.000627571, -0.000607853, -0.000593797, -0.000574432, -0.000562326", \
            "-0.000652027, -0.000638303, -0.000626246, -0.000606387, -0.000592519, -0.000573401, -0.000561709", \
            "-0.000632943, -0.00062455, -0.000619344, -0.000601813, -0.000587921, -0.000570518, -0.000558835", \
            "-0.000572794, -0.000589287, -0.000589966, -0.000581631, -0.000578299, -0.000563594, -0.000553536", \
            "-0.000424548, -0.000483915, -0.000519465, -0.000548913, -0.000551952, -0.000550157, -0.000544818" \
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
            "0.227411, 0.25334, 0.279009, 0.329936, 0.38057, 0.48143, 0.582033", \
            "0.231329, 0.257393, 0.283183, 0.334304, 0.385081, 0.486134, 0.586859", \
            "0.237914, 0.264039, 0.289916, 0.341218, 0.392156, 0.493447, 0.594335", \
            "0.246825, 0.272909, 0.298789, 0.35016, 0.401196, 0.502692, 0.603748", \
            "0.257785, 0.28378, 0.3096, 0.360931, 0.411985, 0.513577, 0.614751", \
            "0.277929, 0.303787, 0.329503, 0.380689, 0.431663, 0.533228, 0.634457", \
            "0.301015, 0.326823, 0.352465, 0.403505, 0.45437, 0.555806, 0.656986" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.148057, 0.179498, 0.210956, 0.273846, 0.336677, 0.462169, 0.587514", \
            "0.148111, 0.179527, 0.210972, 0.273851, 0.336679, 0.46217, 0.587516", \
            "0.148195, 0.179575, 0.211002, 0.273863, 0.336683, 0.462169, 0.587512", \
            "0.148266, 0.179618, 0.211028, 0.273879, 0.336696, 0.462182, 0.587526", \
            "0.148332, 0.179658, 0.211057, 0.273892, 0.336702, 0.462181, 0.587528", \
            "0.148478, 0.179764, 0.211122, 0.273918, 0.336719, 0.462194, 0.587535", \
            "0.150892, 0.181069, 0.211852, 0.274166, 0.336825, 0.46221, 0.587554" \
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
            "0.0463604, 0.0521278, 0.057716, 0.0685404, 0.0790625, 0.0995914, 0.119729", \
            "0.0513901, 0.0571616, 0.062756, 0.0735926, 0.0841255, 0.104669, 0.124816", \
            "0.0604573, 0.0662045, 0.071794, 0.0826397, 0.0931875, 0.113757, 0.133923", \
            "0.0745094, 0.0800997, 0.0856144, 0.0964123, 0.106958, 0.127551, 0.147739", \
            "0.0933408, 0.0991584, 0.104479, 0.115041, 0.125503, 0.146072, 0.166278", \
            "0.124078, 0.131902, 0.139048, 0.151809, 0.163075, 0.183423, 0.203558", \
            "0.154441, 0.16445, 0.173545, 0.189816, 0.204275, 0.229117, 0.250511" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0417994, 0.048827, 0.0557857, 0.0696092, 0.0833636, 0.110792, 0.138189", \
            "0.0415472, 0.0486526, 0.0556674, 0.0695414, 0.0833205, 0.110774, 0.138178", \
            "0.0407961, 0.0481374, 0.055314, 0.0693706, 0.0832288, 0.110747, 0.13817", \
            "0.04217, 0.0487118, 0.0553993, 0.0690046, 0.082931, 0.110667, 0.138146", \
            "0.0477539, 0.0534736, 0.0593314, 0.0715996, 0.0842459, 0.11067, 0.138047", \
            "0.0645678, 0.0699589, 0.074603, 0.0844047, 0.0950214, 0.117709, 0.141997", \
            "0.0840559, 0.0908164, 0.0966149, 0.107156, 0.116417, 0.135415, 0.156277" \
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
            "0.12174, 0.136939, 0.152026, 0.182058, 0.212018, 0.271873, 0.331699", \
            "0.105227, 0.12016, 0.135127, 0.165083, 0.195032, 0.254891, 0.314721", \
            "0.0865528, 0.100169, 0.113651, 0.140469, 0.169525, 0.22914, 0.288969", \
            "0.0436049, 0.0580303, 0.0722969, 0.100635, 0.128882, 0.185311, 0.241526", \
            "0.00276905, 0.0178838, 0.0326468, 0.061686, 0.0904861, 0.147952, 0.205409", \
            "-0.0544563, -0.0375176, -0.0213835, 0.00939844, 0.0391141, 0.097461, 0.155528", \
            "-0.130287, -0.110703, -0.0923708, -0.0582094, -0.0262334, 0.0343904, 0.0932367" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.148219, 0.179638, 0.211087, 0.273975, 0.336811, 0.462314, 0.587667", \
            "0.146486, 0.17864, 0.210507, 0.273773, 0.336739, 0.462302, 0.587661", \
            "0.134211, 0.167582, 0.200883, 0.267356, 0.333623, 0.461865, 0.587616", \
            "0.13289, 0.161239, 0.189737, 0.254552, 0.319492, 0.448886, 0.578023", \
            "0.139385, 0.16817, 0.197171, 0.255488, 0.31415, 0.442522, 0.57058", \
            "0.150856, 0.178544, 0.206764, 0.264478, 0.323121, 0.441681, 0.565362", \
            "0.169579, 0.197031, 0.224127, 0.278797, 0.335226, 0.451879, 0.570902" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.000723151, -0.000715552, -0.000710342, -0.000703618, -0.000699304, -0.000694209, -0.000691386", \
            "-0.000751982, -0.000743018, -0.000736388, -0.000727261, -0.000721228, -0.00071384, -0.000709503", \
            "-0.000784334, -0.000774532, -0.000766758, -0.000755371, -0.000747416, -0.000737115, -0.000730831", \
            "-0.000811934, -0.000802715, -0.000795069, -0.00078305, -0.00077412, -0.000761998, -0.000752442", \
            "-0.000832457, -0.000824512, -0.000817608, -0.000805612, -0.000796083, -0.0007823, -0.000772615", \
            "-0.000854317, -0.000847801, -0.000841093, -0.00083138, -0.000823172, -0.000809384, -0.000798884", \
            "-0.000866286, -0.00086098, -0.000856269, -0.000848089, -0.00084106, -0.000828405, -0.000818868" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.003696, 0.00372178, 0.00374604, 0.00378889, 0.00382174, 0.00387112, 0.00390728", \
            "0.00367187, 0.0037015, 0.00372635, 0.00376808, 0.00380191, 0.00385377, 0.00388955", \
            "0.00364429, 0.00367329, 0.00370193, 0.00374738, 0.00378224, 0.00383519, 0.00387268", \
            "0.00361941, 0.00364874, 0.00368046, 0.0037258, 0.00376109, 0.00381652, 0.00385456", \
            "0.00360006, 0.00363521, 0.00365598, 0.00370714, 0.00374051, 0.00380072, 0.00383959", \
            "0.00359578, 0.0036183, 0.00363901, 0.00368863, 0.00372867, 0.00378178, 0.00382141", \
            "0.00358682, 0.00361919, 0.00364622, 0.0036811, 0.00372722, 0.00377479, 0.00381235" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-0.000670623, -0.000655673, -0.00064285, -0.000623097, -0.000608685, -0.000589374, -0.000577148", \
            "-0.000670333, -0.000655379, -0.000642878, -0.000622837, -0.000608432, -0.000589114, -0.00057697", \
            "-0.000670148, -0.000654948, -0.000642471, -0.000622567, -0.000608367, -0.000588834, -0.000576626", \
            "-0.000667008, -0.000653431, -0.000640349, -0.000621269, -0.000606615, -0.000587937, -0.000575721", \
            "-0.000645989, -0.0006375, -0.000633116, -0.000615413, -0.000602618, -0.000584322, -0.000573245", \
            "-0.000585015, -0.000601949, -0.000602839, -0.000594608, -0.000592183, -0.000577038, -0.000567676", \
            "-0.000431951, -0.000493653, -0.000530561, -0.000561241, -0.000564708, -0.000562921, -0.00055855" \
          );
        }
      }
    }
  }
  cell (ldcml_buf_1) {
    area : 14.5152;
    cell_leakage_power : 0.164285;
    leakage_power () {
      value : 0.0568947;
      when : "!CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.0568947;
      when : "!CLK&A&!A_N";
    }
    leakage_power () {
      value : 0.271676;
      when : "CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.271676;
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
      capacitance : 0.000592656;
      rise_capacitance : 0.000592656;
      fall_capacitance : 0.000592643;
      max_transition : 0.65;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000577772;
      rise_capacitance : 0.000577772;
      fall_capacitance : 0.000577762;
      max_transition : 0.65;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002674;
      rise_capacitance : 0.002674;
      fall_capacitance : 0.00262705;
      clock : true;
      max_transition : 0.3;
    }
    pin (VBIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000709012;
      rise_capacitance : 0.000685904;
      fall_capacitance : 0.000709012;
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
            "0.250457, 0.276176, 0.301746, 0.352611, 0.403258, 0.504207, 0.604923", \
            "0.253919, 0.279764, 0.305449, 0.356508, 0.407305, 0.508472, 0.609338", \
            "0.259928, 0.285848, 0.311621, 0.362853, 0.413806, 0.515225, 0.616277", \
            "0.268271, 0.294189, 0.319986, 0.371292, 0.422342, 0.523959, 0.625183", \
            "0.278733, 0.304571, 0.330316, 0.381603, 0.432688, 0.53441, 0.635752", \
            "0.298195, 0.323901, 0.349547, 0.400704, 0.451709, 0.553412, 0.654817", \
            "0.320825, 0.346424, 0.371986, 0.422984, 0.473879, 0.575451, 0.676809" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.193071, 0.224921, 0.256671, 0.319942, 0.382989, 0.50869, 0.634123", \
            "0.19359, 0.225459, 0.257224, 0.320517, 0.383574, 0.509281, 0.63471", \
            "0.194166, 0.226058, 0.257846, 0.321167, 0.384236, 0.509949, 0.635377", \
            "0.194622, 0.226542, 0.25835, 0.321703, 0.384797, 0.510529, 0.635957", \
            "0.194955, 0.226877, 0.258707, 0.322089, 0.385205, 0.510955, 0.636387", \
            "0.195336, 0.227266, 0.259079, 0.322487, 0.385608, 0.51138, 0.636821", \
            "0.197392, 0.228259, 0.259727, 0.322856, 0.385904, 0.51165, 0.637102" \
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
            "0.0540035, 0.0594873, 0.0648634, 0.0753904, 0.0857126, 0.105987, 0.125968", \
            "0.0590648, 0.0645547, 0.0699376, 0.0804759, 0.0908074, 0.111095, 0.131087", \
            "0.0681388, 0.0736265, 0.0790128, 0.0895648, 0.0999101, 0.12022, 0.140224", \
            "0.0820452, 0.0874728, 0.0928323, 0.103371, 0.113723, 0.134054, 0.154078", \
            "0.101145, 0.106342, 0.111567, 0.121973, 0.132291, 0.152619, 0.172657", \
            "0.134624, 0.141508, 0.147888, 0.15949, 0.169913, 0.189982, 0.209981", \
            "0.167854, 0.176687, 0.184905, 0.199678, 0.213044, 0.236493, 0.256939" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0522661, 0.0591903, 0.0660844, 0.0798243, 0.0935322, 0.120912, 0.14828", \
            "0.0520863, 0.0590637, 0.0659928, 0.0797716, 0.0934983, 0.120895, 0.148271", \
            "0.0515462, 0.0587005, 0.0657374, 0.0796427, 0.0934292, 0.120871, 0.14826", \
            "0.0520093, 0.0586523, 0.0654251, 0.0791667, 0.0931773, 0.120808, 0.14825", \
            "0.0566415, 0.0625053, 0.0685267, 0.0810742, 0.0939445, 0.120616, 0.148148", \
            "0.0730134, 0.0775316, 0.0822992, 0.0926065, 0.103527, 0.126776, 0.151395", \
            "0.0945006, 0.100263, 0.105506, 0.114901, 0.123832, 0.143465, 0.164826" \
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
            "0.164127, 0.178849, 0.193649, 0.22337, 0.25317, 0.312867, 0.372616", \
            "0.147606, 0.162325, 0.177126, 0.206852, 0.236655, 0.296358, 0.356111", \
            "0.123713, 0.137607, 0.152024, 0.181503, 0.211273, 0.270977, 0.330736", \
            "0.0756751, 0.0905268, 0.105416, 0.135252, 0.16513, 0.224938, 0.283619", \
            "0.0364794, 0.0513, 0.0661304, 0.0958324, 0.125595, 0.185246, 0.244982", \
            "-0.0150841, 0.000262094, 0.0153766, 0.0452718, 0.0749567, 0.134279, 0.193744", \
            "-0.0827804, -0.0660514, -0.0497829, -0.0183542, 0.0121624, 0.0718934, 0.131129" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.196777, 0.228189, 0.25962, 0.32247, 0.385267, 0.51072, 0.636052", \
            "0.196223, 0.227899, 0.25947, 0.322432, 0.385252, 0.510712, 0.636046", \
            "0.187932, 0.221029, 0.253983, 0.319597, 0.38428, 0.510621, 0.636049", \
            "0.181048, 0.212139, 0.244993, 0.309891, 0.374324, 0.502655, 0.630645", \
            "0.187205, 0.217164, 0.247188, 0.307337, 0.370682, 0.498379, 0.625601", \
            "0.197475, 0.226399, 0.255725, 0.315117, 0.375112, 0.496019, 0.622465", \
            "0.216091, 0.24361, 0.271209, 0.32762, 0.385679, 0.504554, 0.625295" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-1.64824e-05, -9.40694e-06, -4.49037e-06, 3.12587e-06, 8.22939e-06, 1.44022e-05, 1.82994e-05", \
            "-3.44838e-05, -2.59036e-05, -1.92162e-05, -9.48432e-06, -2.75139e-06, 5.91654e-06, 1.11022e-05", \
            "-5.55178e-05, -4.57283e-05, -3.85127e-05, -2.69099e-05, -1.79998e-05, -6.76331e-06, 4.50828e-07", \
            "-7.55716e-05, -6.59068e-05, -5.78357e-05, -4.52858e-05, -3.66113e-05, -2.30899e-05, -1.29353e-05", \
            "-9.06686e-05, -8.25479e-05, -7.54822e-05, -6.22651e-05, -5.28335e-05, -3.78443e-05, -2.72337e-05", \
            "-0.000108536, -0.000101644, -9.55556e-05, -8.2742e-05, -7.42274e-05, -5.89075e-05, -4.84169e-05", \
            "-0.000116232, -0.000110756, -0.00010588, -9.73565e-05, -8.99592e-05, -7.52464e-05, -6.53748e-05" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00369757, 0.0037191, 0.00373952, 0.00377285, 0.00380055, 0.00384116, 0.00387186", \
            "0.00367639, 0.00370087, 0.00372179, 0.0037559, 0.00378286, 0.00382558, 0.00385613", \
            "0.00365356, 0.00367893, 0.00370065, 0.00373615, 0.0037664, 0.0038082, 0.00384021", \
            "0.00363322, 0.00366098, 0.00367997, 0.00372005, 0.00374821, 0.00379376, 0.00382573", \
            "0.00361972, 0.00364641, 0.00366245, 0.00370263, 0.00373468, 0.00377921, 0.0038153", \
            "0.00361479, 0.0036324, 0.00364866, 0.00368804, 0.00372043, 0.00376433, 0.00379779", \
            "0.00362491, 0.00364965, 0.00365576, 0.00369766, 0.00372087, 0.00376012, 0.00379168" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00023678, 0.000243532, 0.000248858, 0.00025616, 0.000261762, 0.000269143, 0.000273794", \
            "0.000237539, 0.000243584, 0.000249364, 0.000257004, 0.000262338, 0.000269351, 0.000273716", \
            "0.000237508, 0.000245819, 0.00025044, 0.000257125, 0.000263586, 0.000270547, 0.000274858", \
            "0.000259716, 0.000265555, 0.000270067, 0.000276549, 0.000284308, 0.000289428, 0.0002948", \
            "0.000322328, 0.000328678, 0.000334878, 0.000347643, 0.000351269, 0.000355581, 0.000361571", \
            "0.000576655, 0.000542629, 0.000527871, 0.000480671, 0.000495022, 0.000499907, 0.000505164", \
            "0.00134297, 0.00112326, 0.000967328, 0.000817903, 0.000774542, 0.000712552, 0.000725433" \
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
            "0.247694, 0.273468, 0.299076, 0.349989, 0.400666, 0.501656, 0.602398", \
            "0.251149, 0.277051, 0.302774, 0.353883, 0.40471, 0.505915, 0.606805", \
            "0.257152, 0.283126, 0.308935, 0.360216, 0.4112, 0.512656, 0.61373", \
            "0.26551, 0.291468, 0.317296, 0.368653, 0.419731, 0.521381, 0.622625", \
            "0.275997, 0.301871, 0.327649, 0.378973, 0.430078, 0.531835, 0.633193", \
            "0.29549, 0.321244, 0.346918, 0.398102, 0.449129, 0.550856, 0.652279", \
            "0.318143, 0.343783, 0.369381, 0.420418, 0.471335, 0.572929, 0.674294" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.189118, 0.221028, 0.252831, 0.316191, 0.379304, 0.505083, 0.630553", \
            "0.189618, 0.221548, 0.253372, 0.316761, 0.379888, 0.505676, 0.631143", \
            "0.190179, 0.222138, 0.253987, 0.31741, 0.380555, 0.506358, 0.631828", \
            "0.190632, 0.22262, 0.254496, 0.317956, 0.38113, 0.506959, 0.632433", \
            "0.190962, 0.222959, 0.254856, 0.318351, 0.381552, 0.507404, 0.632883", \
            "0.191353, 0.223334, 0.255239, 0.318745, 0.381973, 0.507849, 0.633344", \
            "0.193472, 0.224395, 0.255858, 0.319137, 0.382267, 0.508126, 0.633606" \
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
            "0.0531435, 0.0586679, 0.0640763, 0.0746517, 0.0850087, 0.105331, 0.125344", \
            "0.0582052, 0.0637357, 0.0691508, 0.0797375, 0.0901038, 0.11044, 0.130463", \
            "0.0672837, 0.0728102, 0.0782282, 0.0888274, 0.0992071, 0.119565, 0.1396", \
            "0.0812109, 0.0866672, 0.0920534, 0.102637, 0.113022, 0.133402, 0.153456", \
            "0.100384, 0.105582, 0.110815, 0.121254, 0.131596, 0.151969, 0.172039", \
            "0.133637, 0.140604, 0.147054, 0.158767, 0.169256, 0.189347, 0.20937", \
            "0.166715, 0.17565, 0.183876, 0.198812, 0.212249, 0.235842, 0.256347" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0513702, 0.0583153, 0.0652234, 0.0789806, 0.0926983, 0.120089, 0.147464", \
            "0.0511815, 0.0581789, 0.0651225, 0.0789227, 0.0926614, 0.120072, 0.147455", \
            "0.0505781, 0.0577813, 0.064843, 0.0787772, 0.0925848, 0.120045, 0.147446", \
            "0.0511135, 0.0577984, 0.0645394, 0.078301, 0.0923185, 0.11997, 0.147423", \
            "0.055766, 0.0616824, 0.067756, 0.0802404, 0.0931329, 0.119805, 0.147321", \
            "0.0722363, 0.0768375, 0.0816587, 0.0919126, 0.102778, 0.126038, 0.150608", \
            "0.0935086, 0.0992899, 0.104689, 0.114238, 0.123079, 0.142779, 0.164078" \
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
            "0.169388, 0.184689, 0.199883, 0.230099, 0.260194, 0.32022, 0.380146", \
            "0.153081, 0.168384, 0.183582, 0.213806, 0.243905, 0.303936, 0.363865", \
            "0.128572, 0.143421, 0.158421, 0.18853, 0.218617, 0.278655, 0.338591", \
            "0.0782182, 0.0937543, 0.109207, 0.139989, 0.170683, 0.23196, 0.291164", \
            "0.0372667, 0.0527545, 0.0681068, 0.098628, 0.129052, 0.189815, 0.250537", \
            "-0.0164487, -0.000261061, 0.0154743, 0.0462606, 0.0766021, 0.136928, 0.197204", \
            "-0.0868222, -0.0688668, -0.0517591, -0.0191364, 0.0121642, 0.0729709, 0.132991" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.192653, 0.224106, 0.255562, 0.318437, 0.381242, 0.506698, 0.632028", \
            "0.192397, 0.223979, 0.255502, 0.318421, 0.381236, 0.506691, 0.632022", \
            "0.186695, 0.219461, 0.252074, 0.316998, 0.380777, 0.506659, 0.632031", \
            "0.181057, 0.212626, 0.24526, 0.309722, 0.373762, 0.501337, 0.628572", \
            "0.185827, 0.216263, 0.246757, 0.307804, 0.37119, 0.498328, 0.625018", \
            "0.195, 0.224299, 0.253976, 0.314026, 0.374667, 0.496793, 0.622964", \
            "0.212943, 0.240671, 0.268525, 0.325457, 0.38401, 0.503812, 0.625435" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-5.97235e-05, -5.21255e-05, -4.64303e-05, -3.84859e-05, -3.3516e-05, -2.69e-05, -2.31329e-05", \
            "-7.72222e-05, -6.81734e-05, -6.11762e-05, -5.10823e-05, -4.41625e-05, -3.55562e-05, -3.00863e-05", \
            "-9.81101e-05, -8.78945e-05, -8.03862e-05, -6.84235e-05, -5.98205e-05, -4.79177e-05, -4.06422e-05", \
            "-0.000118013, -0.000108018, -9.97096e-05, -8.67307e-05, -7.78643e-05, -6.41696e-05, -5.39431e-05", \
            "-0.000134109, -0.000123551, -0.00011633, -0.000104343, -9.34838e-05, -7.84012e-05, -6.78071e-05", \
            "-0.000150681, -0.000140208, -0.000134179, -0.000123857, -0.000115169, -9.96805e-05, -8.90907e-05", \
            "-0.000159814, -0.000153734, -0.000148426, -0.000135944, -0.000128675, -0.000116427, -0.000104604" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00368327, 0.00370504, 0.00372571, 0.00375942, 0.00378743, 0.00382846, 0.0038586", \
            "0.00366204, 0.00368684, 0.00370802, 0.0037425, 0.00376973, 0.00381189, 0.00384369", \
            "0.00364169, 0.00366351, 0.00368565, 0.00372176, 0.00375253, 0.00379658, 0.0038273", \
            "0.00362151, 0.00364372, 0.00366833, 0.00370434, 0.00373669, 0.00378231, 0.00381431", \
            "0.00360819, 0.00362669, 0.00365101, 0.0036913, 0.00371815, 0.00376796, 0.00380096", \
            "0.00360333, 0.00362102, 0.00363736, 0.003677, 0.00370955, 0.00375348, 0.00378692", \
            "0.00361352, 0.00363845, 0.0036445, 0.00367245, 0.0037102, 0.00374959, 0.00378119" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000213739, 0.000219892, 0.000225348, 0.000233413, 0.000238565, 0.000246126, 0.000250881", \
            "0.000214131, 0.000220211, 0.000226082, 0.000233882, 0.000239306, 0.000246445, 0.00025088", \
            "0.000215112, 0.000221238, 0.000225978, 0.00023487, 0.000239455, 0.000246689, 0.000252397", \
            "0.000232641, 0.000238787, 0.000243516, 0.000254182, 0.000258455, 0.000263833, 0.000269424", \
            "0.000290552, 0.000297688, 0.000311929, 0.000318603, 0.000322612, 0.000327393, 0.000333807", \
            "0.000544806, 0.000510451, 0.000495839, 0.000447832, 0.000463307, 0.000473868, 0.000475142", \
            "0.00131784, 0.00109483, 0.000936469, 0.000785117, 0.000741786, 0.000685937, 0.000693375" \
          );
        }
      }
    }
  }
}
