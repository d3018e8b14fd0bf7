/* ibcel_ss_1p08V_125C, written by char/char.tcl ss */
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
            "0.160442, 0.186514, 0.212351, 0.26361, 0.314525, 0.415801, 0.516685", \
            "0.133341, 0.159389, 0.185226, 0.236491, 0.287411, 0.388688, 0.489572", \
            "0.0925365, 0.117532, 0.143074, 0.19424, 0.245158, 0.346445, 0.447338", \
            "0.0189442, 0.0433889, 0.0676361, 0.115732, 0.163527, 0.263388, 0.364283", \
            "-0.05742, -0.0324219, -0.00770621, 0.0413123, 0.0900278, 0.186997, 0.284431", \
            "-0.171526, -0.145469, -0.120093, -0.0702984, -0.0210244, 0.0770701, 0.174923", \
            "-0.326483, -0.298643, -0.271869, -0.220323, -0.17021, -0.0714043, 0.0270219" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.145163, 0.17656, 0.208004, 0.270904, 0.333752, 0.459278, 0.584644", \
            "0.144485, 0.176174, 0.207783, 0.27083, 0.333726, 0.459274, 0.584639", \
            "0.136853, 0.169523, 0.202195, 0.2675, 0.332376, 0.459098, 0.584628", \
            "0.135348, 0.16469, 0.194394, 0.258716, 0.322907, 0.450987, 0.578855", \
            "0.140247, 0.169661, 0.199338, 0.259065, 0.319322, 0.446736, 0.573825", \
            "0.150496, 0.178449, 0.207082, 0.265778, 0.325453, 0.446073, 0.570383", \
            "0.167168, 0.194262, 0.22148, 0.277013, 0.334506, 0.453191, 0.57402" \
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
            "-0.000655176, -0.00064495, -0.000636927, -0.000624923, -0.00061661, -0.0006058, -0.000599091", \
            "-0.000654904, -0.000644966, -0.00063681, -0.000624655, -0.000616313, -0.000605531, -0.000598754", \
            "-0.000654805, -0.000644291, -0.000636443, -0.000624413, -0.000616331, -0.000605532, -0.00059857", \
            "-0.000650297, -0.000640835, -0.00063309, -0.000620694, -0.000612664, -0.000601688, -0.000595301", \
            "-0.000621397, -0.00061628, -0.000614065, -0.000602904, -0.000594141, -0.000584093, -0.000577214", \
            "-0.000510162, -0.00053916, -0.00054887, -0.000547805, -0.00054799, -0.000538925, -0.000533296", \
            "-0.000292499, -0.000329947, -0.000377715, -0.000443433, -0.000464231, -0.000469733, -0.000466632" \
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
            "0.15212, 0.178245, 0.204119, 0.255416, 0.306349, 0.407638, 0.508526", \
            "0.124678, 0.150748, 0.176612, 0.227913, 0.278852, 0.380146, 0.481036", \
            "0.0855531, 0.109231, 0.134381, 0.18544, 0.236372, 0.33768, 0.438581", \
            "0.0168477, 0.0404784, 0.0638651, 0.110248, 0.156318, 0.254532, 0.35543", \
            "-0.0578335, -0.0333892, -0.00923135, 0.0386164, 0.0861347, 0.180701, 0.275691", \
            "-0.171273, -0.145608, -0.120607, -0.0715573, -0.0230567, 0.0734271, 0.169634", \
            "-0.326114, -0.29867, -0.272232, -0.221261, -0.171672, -0.0739248, 0.0233886" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.14813, 0.179535, 0.210974, 0.27385, 0.336677, 0.462169, 0.587515", \
            "0.146331, 0.178492, 0.210367, 0.273638, 0.336602, 0.462157, 0.587509", \
            "0.133817, 0.167151, 0.200445, 0.266959, 0.333312, 0.461693, 0.587459", \
            "0.13253, 0.160743, 0.189095, 0.253828, 0.318784, 0.448255, 0.577492", \
            "0.138995, 0.167699, 0.196626, 0.254796, 0.31328, 0.441663, 0.569775", \
            "0.149694, 0.177389, 0.205671, 0.263485, 0.322171, 0.440699, 0.564248", \
            "0.165836, 0.192982, 0.220182, 0.275514, 0.332573, 0.450035, 0.569458" \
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
            "-0.000673133, -0.000663332, -0.000655492, -0.000644162, -0.000636238, -0.000625925, -0.000619528", \
            "-0.000672963, -0.000663147, -0.000655362, -0.000643964, -0.000636003, -0.000625631, -0.000619283", \
            "-0.000672459, -0.00066298, -0.000654946, -0.000643889, -0.000635799, -0.000625519, -0.000619103", \
            "-0.000667359, -0.000658671, -0.000650339, -0.000639438, -0.000631757, -0.000621219, -0.000614699", \
            "-0.000635849, -0.000631054, -0.000630289, -0.000619526, -0.000612272, -0.000601815, -0.000595895", \
            "-0.000523086, -0.000553048, -0.000563379, -0.000562879, -0.000564852, -0.000556099, -0.000550034", \
            "-0.00029869, -0.000337795, -0.000387679, -0.000456073, -0.000478126, -0.000484097, -0.000481879" \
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
            "0.179303, 0.205234, 0.231018, 0.282276, 0.333258, 0.434739, 0.535859", \
            "0.152274, 0.178207, 0.203993, 0.255257, 0.306241, 0.407728, 0.50885", \
            "0.110565, 0.136153, 0.161865, 0.213125, 0.264121, 0.365618, 0.466747", \
            "0.0393867, 0.0632523, 0.0870091, 0.134238, 0.181853, 0.282925, 0.384082", \
            "-0.035553, -0.0110226, 0.0133215, 0.0617554, 0.109949, 0.205939, 0.3039", \
            "-0.150148, -0.124845, -0.0999303, -0.0505976, -0.00159555, 0.0960116, 0.193363", \
            "-0.306522, -0.279944, -0.253981, -0.203237, -0.153384, -0.0546353, 0.0437893" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.199614, 0.231963, 0.264139, 0.328036, 0.391467, 0.5175, 0.642999", \
            "0.198936, 0.231585, 0.263929, 0.327973, 0.39145, 0.517499, 0.642999", \
            "0.189672, 0.223623, 0.257353, 0.324279, 0.390137, 0.517366, 0.643001", \
            "0.181698, 0.213503, 0.247253, 0.313309, 0.378506, 0.507837, 0.636536", \
            "0.188423, 0.218968, 0.249572, 0.310736, 0.375384, 0.504176, 0.631951", \
            "0.199309, 0.229248, 0.259526, 0.320523, 0.38172, 0.504143, 0.631707", \
            "0.217866, 0.246767, 0.275851, 0.335, 0.395276, 0.517066, 0.639422" \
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
            "0.000244577, 0.000254244, 0.00026161, 0.000273492, 0.000282059, 0.000293575, 0.000300779", \
            "0.000245239, 0.00025442, 0.000262543, 0.000274206, 0.000282624, 0.000293947, 0.000301201", \
            "0.000245306, 0.000254494, 0.00026336, 0.000274397, 0.000283451, 0.000294831, 0.000302011", \
            "0.000267588, 0.000276324, 0.000283426, 0.000294283, 0.000304113, 0.000314348, 0.000322171", \
            "0.000336394, 0.000345945, 0.000352328, 0.000365606, 0.000372548, 0.000382201, 0.000390324", \
            "0.000576268, 0.000543754, 0.000533227, 0.000511012, 0.000520498, 0.00052743, 0.000534606", \
            "0.00133774, 0.00111541, 0.000957614, 0.000808346, 0.000772394, 0.000749244, 0.000754417" \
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
            "0.183079, 0.209062, 0.234882, 0.286187, 0.337196, 0.438707, 0.53984", \
            "0.156271, 0.182255, 0.208079, 0.259386, 0.310398, 0.411912, 0.513047", \
            "0.114469, 0.140267, 0.166052, 0.217364, 0.268385, 0.36991, 0.47105", \
            "0.0403733, 0.0647708, 0.0890227, 0.137236, 0.185891, 0.287193, 0.388354", \
            "-0.0358462, -0.0109298, 0.0137812, 0.0629218, 0.1118, 0.209128, 0.308068", \
            "-0.151363, -0.125773, -0.100581, -0.0507387, -0.00125324, 0.0972854, 0.195546", \
            "-0.308346, -0.281518, -0.25534, -0.204201, -0.153999, -0.0546018, 0.0444378" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.195341, 0.22777, 0.260033, 0.324102, 0.387675, 0.513893, 0.639483", \
            "0.195012, 0.227592, 0.259939, 0.324077, 0.38767, 0.513892, 0.639481", \
            "0.188416, 0.222106, 0.255587, 0.322021, 0.387012, 0.513835, 0.63949", \
            "0.181715, 0.214035, 0.247562, 0.313302, 0.378234, 0.507, 0.635056", \
            "0.186994, 0.218032, 0.24914, 0.311288, 0.376066, 0.504475, 0.631849", \
            "0.196731, 0.227038, 0.25769, 0.319428, 0.381362, 0.5052, 0.632578", \
            "0.21459, 0.243717, 0.273025, 0.332686, 0.393531, 0.516401, 0.639727" \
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
            "0.000222958, 0.000232598, 0.000240764, 0.000253006, 0.000261443, 0.000273189, 0.000280668", \
            "0.000223374, 0.000232977, 0.000241383, 0.000253451, 0.00026208, 0.000273599, 0.000280926", \
            "0.000224143, 0.000233727, 0.000241413, 0.000254174, 0.000262304, 0.000273883, 0.000281249", \
            "0.000242248, 0.00025171, 0.000259297, 0.000273038, 0.000280928, 0.000291507, 0.000299405", \
            "0.00030602, 0.000317241, 0.00032907, 0.000339181, 0.000346586, 0.000356703, 0.000365027", \
            "0.000545295, 0.000512655, 0.000502557, 0.00048121, 0.000492307, 0.000502307, 0.000507571", \
            "0.00131377, 0.00108855, 0.0009286, 0.00077761, 0.000741826, 0.000722293, 0.000725389" \
          );
        }
      }
    }
  }
}
