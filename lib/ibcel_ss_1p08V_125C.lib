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
    cell_leakage_power : 0.0349833;
    leakage_power () {
      value : 0.0213136;
      when : "!CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.0213136;
      when : "!CLK&A&!A_N";
    }
    leakage_power () {
      value : 0.048653;
      when : "CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.048653;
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
      capacitance : 0.000427734;
      rise_capacitance : 0.000427734;
      fall_capacitance : 0.000427732;
      max_transition : 0.7;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000425247;
      rise_capacitance : 0.000425247;
      fall_capacitance : 0.000425244;
      max_transition : 0.7;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000985193;
      rise_capacitance : 0.000985193;
      fall_capacitance : 0.000958837;
      clock : true;
      max_transition : 0.24;
    }
    pin (VBIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000679553;
      rise_capacitance : 0.000670108;
      fall_capacitance : 0.000679553;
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
            "0.214606, 0.245286, 0.275868, 0.336894, 0.397828, 0.519573, 0.641242", \
            "0.219577, 0.250315, 0.280939, 0.342023, 0.402992, 0.524782, 0.646476", \
            "0.228016, 0.258817, 0.289492, 0.350651, 0.411671, 0.533522, 0.655254", \
            "0.239387, 0.270237, 0.300959, 0.36219, 0.423268, 0.545195, 0.666975", \
            "0.253205, 0.28407, 0.314812, 0.376097, 0.437222, 0.559224, 0.681057", \
            "0.278794, 0.309623, 0.340365, 0.401669, 0.462832, 0.584915, 0.706815", \
            "0.308825, 0.339637, 0.370346, 0.431622, 0.492783, 0.614894, 0.736837" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.154202, 0.192109, 0.230081, 0.306031, 0.381919, 0.533519, 0.684978", \
            "0.154218, 0.192116, 0.230084, 0.306031, 0.381919, 0.533519, 0.684978", \
            "0.154262, 0.192145, 0.230103, 0.306038, 0.381915, 0.533513, 0.684974", \
            "0.15429, 0.19216, 0.230113, 0.306048, 0.38193, 0.533526, 0.684983", \
            "0.154325, 0.192176, 0.230122, 0.30605, 0.381932, 0.533529, 0.684986", \
            "0.154425, 0.192215, 0.23016, 0.306073, 0.381948, 0.533539, 0.684994", \
            "0.155918, 0.192923, 0.230517, 0.30618, 0.38199, 0.533558, 0.685008" \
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
            "0.0855196, 0.098962, 0.112125, 0.13793, 0.163311, 0.213386, 0.26296", \
            "0.0907872, 0.104244, 0.117419, 0.143241, 0.168634, 0.218719, 0.2683", \
            "0.100155, 0.113636, 0.126828, 0.152672, 0.178079, 0.228195, 0.277793", \
            "0.114369, 0.127869, 0.14108, 0.166959, 0.192393, 0.242537, 0.292155", \
            "0.133538, 0.147013, 0.160225, 0.186125, 0.211581, 0.261762, 0.311407", \
            "0.172659, 0.185794, 0.198872, 0.224702, 0.250156, 0.300366, 0.350039", \
            "0.219253, 0.234333, 0.247888, 0.273311, 0.298641, 0.34881, 0.398487" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0840751, 0.101285, 0.118388, 0.152429, 0.186357, 0.254065, 0.321691", \
            "0.0840427, 0.101266, 0.118375, 0.152424, 0.186354, 0.254065, 0.321691", \
            "0.0839619, 0.10122, 0.118351, 0.15241, 0.186342, 0.254057, 0.321684", \
            "0.0836398, 0.101077, 0.118268, 0.15239, 0.186334, 0.254054, 0.321681", \
            "0.0835029, 0.100594, 0.117954, 0.152298, 0.186312, 0.254061, 0.321687", \
            "0.0906465, 0.105603, 0.121126, 0.153023, 0.186216, 0.254023, 0.321694", \
            "0.108041, 0.120598, 0.134123, 0.162457, 0.192217, 0.255406, 0.321658" \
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
            "0.143529, 0.16181, 0.180027, 0.216386, 0.252705, 0.325299, 0.397868", \
            "0.127331, 0.145593, 0.163808, 0.200171, 0.236493, 0.309091, 0.381662", \
            "0.102534, 0.121298, 0.138899, 0.174941, 0.211224, 0.283821, 0.356395", \
            "0.0488112, 0.0676469, 0.0863714, 0.123713, 0.161015, 0.235454, 0.307466", \
            "0.00433784, 0.0232487, 0.0418741, 0.0788372, 0.11572, 0.189506, 0.263321", \
            "-0.0541877, -0.033903, -0.0145032, 0.0229357, 0.0596436, 0.132699, 0.205838", \
            "-0.148264, -0.124837, -0.103025, -0.0624036, -0.0241364, 0.0494332, 0.121952" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.154324, 0.192214, 0.230181, 0.306133, 0.382025, 0.533632, 0.685096", \
            "0.153981, 0.192056, 0.230109, 0.306116, 0.382015, 0.533626, 0.685091", \
            "0.149479, 0.188264, 0.227068, 0.304622, 0.381606, 0.533611, 0.685101", \
            "0.148589, 0.185137, 0.222789, 0.299745, 0.376509, 0.529777, 0.682853", \
            "0.152113, 0.188509, 0.225233, 0.299051, 0.37461, 0.527377, 0.679953", \
            "0.161619, 0.196038, 0.231378, 0.303775, 0.377242, 0.525917, 0.678047", \
            "0.18543, 0.218279, 0.250804, 0.317609, 0.387412, 0.532085, 0.679735" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-4.65521e-05, -4.52307e-05, -4.42707e-05, -4.31644e-05, -4.25119e-05, -4.17778e-05, -4.13345e-05", \
            "-5.32726e-05, -5.12577e-05, -5.00033e-05, -4.83413e-05, -4.72759e-05, -4.6138e-05, -4.54718e-05", \
            "-6.19761e-05, -5.9349e-05, -5.74734e-05, -5.50796e-05, -5.34756e-05, -5.17666e-05, -5.07269e-05", \
            "-7.09564e-05, -6.77664e-05, -6.5698e-05, -6.23822e-05, -6.04093e-05, -5.80825e-05, -5.61379e-05", \
            "-7.85898e-05, -7.51002e-05, -7.27791e-05, -6.90481e-05, -6.64706e-05, -6.32979e-05, -6.119e-05", \
            "-8.67874e-05, -8.39382e-05, -8.15391e-05, -7.77328e-05, -7.48685e-05, -7.08844e-05, -6.79989e-05", \
            "-9.22364e-05, -9.02129e-05, -8.742e-05, -8.44719e-05, -8.13587e-05, -7.6763e-05, -7.39365e-05" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00233579, 0.00235753, 0.00237496, 0.00240172, 0.00242184, 0.00245154, 0.00247238", \
            "0.00232896, 0.00235101, 0.00236794, 0.00239583, 0.00241619, 0.00244581, 0.00246715", \
            "0.00232096, 0.00234313, 0.00236088, 0.00238811, 0.00240925, 0.00243988, 0.00246119", \
            "0.00231224, 0.00233307, 0.00235203, 0.00238103, 0.00240267, 0.00243384, 0.00245554", \
            "0.00230236, 0.00232472, 0.00234585, 0.00237348, 0.00239624, 0.00242764, 0.00245003", \
            "0.00229843, 0.00231688, 0.00233737, 0.0023655, 0.00238713, 0.00241902, 0.00244368", \
            "0.00229945, 0.00231228, 0.00233149, 0.0023621, 0.00238137, 0.00241413, 0.00243797" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "3.38454e-05, 3.14862e-05, 3.03805e-05, 2.94495e-05, 2.92326e-05, 2.91483e-05, 2.92561e-05", \
            "3.39324e-05, 3.15069e-05, 3.0381e-05, 2.95979e-05, 2.9282e-05, 2.92342e-05, 2.9319e-05", \
            "3.39245e-05, 3.14927e-05, 3.06635e-05, 2.96701e-05, 2.94073e-05, 2.9313e-05, 2.94632e-05", \
            "3.50786e-05, 3.3028e-05, 3.16151e-05, 3.03915e-05, 2.99384e-05, 2.96678e-05, 2.96429e-05", \
            "4.75478e-05, 3.92046e-05, 3.6059e-05, 3.37257e-05, 3.21525e-05, 3.15297e-05, 3.09584e-05", \
            "8.73278e-05, 6.24303e-05, 5.35229e-05, 4.35145e-05, 3.85468e-05, 3.58932e-05, 3.42938e-05", \
            "0.000230882, 0.000157374, 0.00011183, 7.01512e-05, 5.77455e-05, 4.48451e-05, 4.16323e-05" \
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
            "0.214419, 0.245095, 0.275674, 0.336697, 0.397629, 0.519371, 0.64104", \
            "0.219397, 0.25013, 0.28075, 0.341829, 0.402796, 0.524582, 0.646275", \
            "0.227847, 0.258641, 0.289312, 0.350464, 0.41148, 0.533326, 0.655056", \
            "0.239231, 0.270073, 0.300788, 0.362011, 0.423083, 0.545004, 0.666781", \
            "0.253061, 0.283917, 0.314653, 0.375928, 0.437046, 0.559039, 0.680867", \
            "0.278664, 0.309486, 0.340221, 0.401515, 0.46267, 0.584742, 0.706636", \
            "0.308704, 0.339509, 0.370212, 0.431479, 0.492632, 0.614731, 0.736666" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.154227, 0.192131, 0.2301, 0.306048, 0.381936, 0.533536, 0.684995", \
            "0.154243, 0.192137, 0.230103, 0.306049, 0.381936, 0.533536, 0.684995", \
            "0.154287, 0.192166, 0.230122, 0.306055, 0.381931, 0.53353, 0.684991", \
            "0.154316, 0.192182, 0.230132, 0.306066, 0.381947, 0.533543, 0.685", \
            "0.154351, 0.192196, 0.230142, 0.306068, 0.381948, 0.533545, 0.685002", \
            "0.154448, 0.192237, 0.230179, 0.306091, 0.381966, 0.533556, 0.685011", \
            "0.155946, 0.192946, 0.230536, 0.306197, 0.382006, 0.533574, 0.685024" \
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
            "0.0854478, 0.0988892, 0.112052, 0.137856, 0.163236, 0.213311, 0.262884", \
            "0.0907171, 0.104173, 0.117347, 0.143169, 0.16856, 0.218644, 0.268225", \
            "0.100088, 0.113567, 0.126758, 0.152601, 0.178006, 0.228121, 0.277719", \
            "0.114307, 0.127804, 0.141014, 0.166891, 0.192323, 0.242465, 0.292082", \
            "0.133479, 0.146952, 0.160162, 0.18606, 0.211514, 0.261693, 0.311336", \
            "0.172606, 0.185739, 0.198815, 0.224642, 0.250094, 0.300301, 0.349972", \
            "0.219199, 0.234277, 0.247834, 0.273255, 0.298583, 0.348749, 0.398423" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0840789, 0.10129, 0.118394, 0.152435, 0.186363, 0.254072, 0.321698", \
            "0.0840473, 0.101271, 0.118381, 0.15243, 0.186361, 0.254071, 0.321698", \
            "0.0839657, 0.101225, 0.118356, 0.152415, 0.186348, 0.254063, 0.32169", \
            "0.0836439, 0.101081, 0.118274, 0.152396, 0.18634, 0.254061, 0.321687", \
            "0.0835104, 0.100603, 0.117958, 0.152304, 0.186319, 0.254068, 0.321693", \
            "0.0906704, 0.105621, 0.12114, 0.153035, 0.186226, 0.25403, 0.3217", \
            "0.108073, 0.120631, 0.134148, 0.162479, 0.192235, 0.255418, 0.321666" \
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
            "0.143275, 0.161541, 0.179748, 0.216093, 0.252403, 0.324987, 0.39755", \
            "0.127082, 0.145331, 0.163535, 0.199884, 0.236197, 0.308784, 0.381349", \
            "0.102244, 0.12104, 0.138629, 0.174657, 0.21093, 0.283517, 0.356084", \
            "0.048463, 0.0672945, 0.0860174, 0.123362, 0.160672, 0.235151, 0.307156", \
            "0.00396569, 0.0228752, 0.0414986, 0.0784595, 0.115344, 0.189141, 0.26297", \
            "-0.0545955, -0.0343029, -0.0148977, 0.0225454, 0.0592533, 0.13231, 0.205456", \
            "-0.148735, -0.125288, -0.103457, -0.062817, -0.0245394, 0.0490362, 0.121556" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.154348, 0.192235, 0.230199, 0.306149, 0.382041, 0.533648, 0.685112", \
            "0.15401, 0.192079, 0.230128, 0.306133, 0.38203, 0.533642, 0.685108", \
            "0.149557, 0.188327, 0.227119, 0.304653, 0.381627, 0.533628, 0.685118", \
            "0.148684, 0.185243, 0.222895, 0.299838, 0.376591, 0.529838, 0.682895", \
            "0.152198, 0.188598, 0.225325, 0.29916, 0.374718, 0.52747, 0.680032", \
            "0.161712, 0.196126, 0.231465, 0.303867, 0.37734, 0.526034, 0.678152", \
            "0.185562, 0.218398, 0.250921, 0.31771, 0.387506, 0.532184, 0.679844" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "-4.69055e-05, -4.56224e-05, -4.46868e-05, -4.36108e-05, -4.29766e-05, -4.22635e-05, -4.18319e-05", \
            "-5.36686e-05, -5.17039e-05, -5.04825e-05, -4.88622e-05, -4.78906e-05, -4.67129e-05, -4.60628e-05", \
            "-6.23025e-05, -5.97462e-05, -5.79203e-05, -5.55944e-05, -5.41516e-05, -5.23741e-05, -5.13596e-05", \
            "-7.12386e-05, -6.81252e-05, -6.61133e-05, -6.28768e-05, -6.09629e-05, -5.86988e-05, -5.68064e-05", \
            "-7.8819e-05, -7.54089e-05, -7.31495e-05, -6.95088e-05, -6.7002e-05, -6.39162e-05, -6.18562e-05", \
            "-8.6943e-05, -8.41666e-05, -8.18282e-05, -7.81175e-05, -7.53245e-05, -7.1462e-05, -6.89141e-05", \
            "-9.2339e-05, -9.0379e-05, -8.76412e-05, -8.47834e-05, -8.17419e-05, -7.72672e-05, -7.45299e-05" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.0023358, 0.00235752, 0.00237495, 0.00240166, 0.00242176, 0.00245114, 0.0024723", \
            "0.00232901, 0.00235015, 0.00236794, 0.00239582, 0.00241616, 0.00244574, 0.00246707", \
            "0.0023211, 0.00234175, 0.00236095, 0.00238814, 0.00240925, 0.0024393, 0.00246114", \
            "0.00231247, 0.00233326, 0.00235218, 0.00238113, 0.00240273, 0.00243386, 0.00245553", \
            "0.0023027, 0.00232501, 0.0023461, 0.00237367, 0.00239638, 0.00242772, 0.00245007", \
            "0.00229891, 0.00231731, 0.00233776, 0.00236581, 0.0023874, 0.00241921, 0.00244382", \
            "0.00230004, 0.00231283, 0.00233199, 0.00236254, 0.00238175, 0.00241442, 0.0024382" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "3.55735e-05, 3.32864e-05, 3.22292e-05, 3.13598e-05, 3.11158e-05, 3.11388e-05, 3.12705e-05", \
            "3.56636e-05, 3.33092e-05, 3.22298e-05, 3.15078e-05, 3.12299e-05, 3.1224e-05, 3.13332e-05", \
            "3.56507e-05, 3.32917e-05, 3.25117e-05, 3.158e-05, 3.13503e-05, 3.12928e-05, 3.14668e-05", \
            "3.67997e-05, 3.48247e-05, 3.34612e-05, 3.23001e-05, 3.1884e-05, 3.16599e-05, 3.16562e-05", \
            "4.92492e-05, 4.09746e-05, 3.78975e-05, 3.56293e-05, 3.4094e-05, 3.3516e-05, 3.29692e-05", \
            "8.90453e-05, 6.42086e-05, 5.53449e-05, 4.53955e-05, 4.04787e-05, 3.78728e-05, 3.62993e-05", \
            "0.000232437, 0.000159063, 0.000113602, 7.20036e-05, 5.96384e-05, 4.68054e-05, 4.3258e-05" \
          );
        }
      }
    }
  }
  cell (ldcml_buf_1) {
    area : 14.5152;
    cell_leakage_power : 0.0535596;
    leakage_power () {
      value : 0.0215166;
      when : "!CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.0215166;
      when : "!CLK&A&!A_N";
    }
    leakage_power () {
      value : 0.0856025;
      when : "CLK&!A&A_N";
    }
    leakage_power () {
      value : 0.0856025;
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
      capacitance : 0.000512839;
      rise_capacitance : 0.000512827;
      fall_capacitance : 0.000512839;
      max_transition : 0.7;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000434726;
      rise_capacitance : 0.000434726;
      fall_capacitance : 0.000434723;
      max_transition : 0.7;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00149173;
      rise_capacitance : 0.00149173;
      fall_capacitance : 0.00147228;
      clock : true;
      max_transition : 0.18;
    }
    pin (VBIAS) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00075958;
      rise_capacitance : 0.00074501;
      fall_capacitance : 0.00075958;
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
            "0.241093, 0.268117, 0.295072, 0.348864, 0.402572, 0.509867, 0.617081", \
            "0.245876, 0.272958, 0.299956, 0.353812, 0.407564, 0.514915, 0.622163", \
            "0.254212, 0.281361, 0.308413, 0.362351, 0.416162, 0.523591, 0.630888", \
            "0.265761, 0.292953, 0.320047, 0.374058, 0.427927, 0.535442, 0.642799", \
            "0.280012, 0.30722, 0.334336, 0.388407, 0.442321, 0.549909, 0.657321", \
            "0.306839, 0.334026, 0.36114, 0.415223, 0.469176, 0.576848, 0.684335", \
            "0.338756, 0.365891, 0.392987, 0.447048, 0.501005, 0.608705, 0.716226" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.186082, 0.22011, 0.254006, 0.321459, 0.388588, 0.522319, 0.655723", \
            "0.186265, 0.220293, 0.25419, 0.321646, 0.388778, 0.522507, 0.655908", \
            "0.186512, 0.22054, 0.25444, 0.321904, 0.389041, 0.522764, 0.65616", \
            "0.186765, 0.220794, 0.254699, 0.322173, 0.389314, 0.523043, 0.656437", \
            "0.186972, 0.221008, 0.254923, 0.322408, 0.389551, 0.523282, 0.656674", \
            "0.187208, 0.221254, 0.255171, 0.322659, 0.389817, 0.523559, 0.656948", \
            "0.187876, 0.221684, 0.255496, 0.322891, 0.390012, 0.523741, 0.657141" \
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
            "0.111628, 0.124996, 0.138156, 0.164025, 0.189504, 0.239789, 0.289551", \
            "0.116923, 0.130307, 0.143473, 0.169356, 0.194844, 0.24514, 0.294911", \
            "0.126316, 0.139713, 0.152888, 0.17879, 0.204298, 0.25463, 0.304424", \
            "0.140546, 0.153963, 0.167156, 0.193088, 0.218617, 0.268972, 0.31878", \
            "0.159673, 0.173098, 0.186303, 0.212257, 0.237809, 0.288198, 0.338029", \
            "0.19836, 0.211698, 0.224869, 0.250813, 0.276373, 0.326795, 0.376655", \
            "0.247798, 0.260681, 0.273573, 0.299305, 0.32481, 0.375212, 0.425079" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.114592, 0.131736, 0.148815, 0.182845, 0.216787, 0.284537, 0.3522", \
            "0.114574, 0.131725, 0.148807, 0.18284, 0.216784, 0.284537, 0.3522", \
            "0.114531, 0.131695, 0.148785, 0.182826, 0.216772, 0.284527, 0.352191", \
            "0.114385, 0.131609, 0.148737, 0.182808, 0.216765, 0.284526, 0.352189", \
            "0.113759, 0.131279, 0.148531, 0.182737, 0.216738, 0.28452, 0.352191", \
            "0.115882, 0.132115, 0.148608, 0.182185, 0.216443, 0.28447, 0.352188", \
            "0.127615, 0.141982, 0.156886, 0.18729, 0.218932, 0.284433, 0.352107" \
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
            "0.174995, 0.190799, 0.206642, 0.238402, 0.270212, 0.333893, 0.397605", \
            "0.158591, 0.174391, 0.190235, 0.221998, 0.253811, 0.317494, 0.381209", \
            "0.134038, 0.149382, 0.165016, 0.196639, 0.228426, 0.292108, 0.355826", \
            "0.0840055, 0.0999812, 0.115972, 0.147978, 0.180002, 0.243603, 0.306715", \
            "0.0405939, 0.0565209, 0.0724388, 0.104291, 0.13618, 0.200037, 0.263947", \
            "-0.0144107, 0.00198102, 0.0181275, 0.0500455, 0.0817678, 0.145208, 0.208792", \
            "-0.10178, -0.0831989, -0.0654739, -0.0315873, 0.00111948, 0.0649225, 0.128098" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.187618, 0.220809, 0.254116, 0.320825, 0.387539, 0.52088, 0.654125", \
            "0.187232, 0.220606, 0.254006, 0.320792, 0.387523, 0.520872, 0.654119", \
            "0.18053, 0.215209, 0.249833, 0.318912, 0.386863, 0.520804, 0.654121", \
            "0.174877, 0.207618, 0.24218, 0.310681, 0.378794, 0.514603, 0.650142", \
            "0.179809, 0.211911, 0.244042, 0.308508, 0.375752, 0.510964, 0.645848", \
            "0.189312, 0.220252, 0.251682, 0.31524, 0.379461, 0.509017, 0.643315", \
            "0.212215, 0.241772, 0.271114, 0.330813, 0.392213, 0.518474, 0.647085" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000386245, 0.000388469, 0.000390034, 0.000391728, 0.000393257, 0.000394642, 0.000395576", \
            "0.000382007, 0.000384407, 0.000386452, 0.00038915, 0.000390838, 0.000393022, 0.000394271", \
            "0.000376155, 0.000379613, 0.000382139, 0.000385586, 0.00038781, 0.000390515, 0.000392343", \
            "0.000369684, 0.000373216, 0.000375783, 0.000380188, 0.000383095, 0.000386625, 0.000389717", \
            "0.000362951, 0.000366724, 0.000371177, 0.000375471, 0.000379388, 0.000383682, 0.000386379", \
            "0.000356123, 0.000360731, 0.000362091, 0.000368352, 0.000371279, 0.000378007, 0.000381456", \
            "0.000350375, 0.000355936, 0.00035701, 0.00036191, 0.000365738, 0.000371402, 0.000375403" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00272384, 0.00274229, 0.00275885, 0.00278487, 0.00280622, 0.00283771, 0.00286165", \
            "0.00271759, 0.00273638, 0.00275238, 0.00277937, 0.00280051, 0.00283274, 0.00285662", \
            "0.00270987, 0.00272813, 0.00274479, 0.00277269, 0.00279382, 0.00282663, 0.00285139", \
            "0.00269972, 0.00272039, 0.00273791, 0.00276484, 0.0027874, 0.00282141, 0.00284559", \
            "0.00269265, 0.00271242, 0.00272927, 0.00275892, 0.00278045, 0.00281585, 0.0028408", \
            "0.00268235, 0.0027049, 0.00271974, 0.00274819, 0.0027738, 0.00280776, 0.00283313", \
            "0.00268249, 0.00270316, 0.00271478, 0.0027458, 0.0027662, 0.00280157, 0.00282808" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000622218, 0.000623028, 0.000622738, 0.000622664, 0.000622275, 0.000621754, 0.000620963", \
            "0.000622479, 0.000623258, 0.000623506, 0.000622512, 0.000622138, 0.000621889, 0.000621071", \
            "0.000623393, 0.000623207, 0.000624477, 0.000624273, 0.000623707, 0.000622563, 0.000621636", \
            "0.000630878, 0.00063248, 0.000629846, 0.000631305, 0.000629204, 0.000628394, 0.000629539", \
            "0.00067301, 0.000671288, 0.000669504, 0.000674419, 0.000673194, 0.00067105, 0.000669499", \
            "0.000882376, 0.00084516, 0.00082775, 0.000777409, 0.000785715, 0.000787827, 0.000785117", \
            "0.00182371, 0.00156184, 0.00136642, 0.00116223, 0.00110082, 0.00102339, 0.0010332" \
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
            "0.239828, 0.266867, 0.293831, 0.347645, 0.401361, 0.508668, 0.615889", \
            "0.244614, 0.271713, 0.298723, 0.352592, 0.406352, 0.513712, 0.620968", \
            "0.252963, 0.280127, 0.307189, 0.361139, 0.414958, 0.522393, 0.629696", \
            "0.264524, 0.291732, 0.318832, 0.372855, 0.426729, 0.534249, 0.641607", \
            "0.278789, 0.306008, 0.333137, 0.387212, 0.44113, 0.54872, 0.656131", \
            "0.305639, 0.332839, 0.359959, 0.414048, 0.468002, 0.57567, 0.683155", \
            "0.337574, 0.364719, 0.391832, 0.445887, 0.49985, 0.607543, 0.715058" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.184398, 0.218467, 0.252401, 0.31992, 0.387095, 0.520873, 0.654295", \
            "0.18458, 0.21865, 0.252587, 0.320111, 0.387288, 0.521065, 0.654485", \
            "0.184839, 0.218908, 0.252849, 0.320378, 0.387556, 0.521328, 0.654744", \
            "0.185097, 0.219169, 0.253113, 0.320655, 0.38784, 0.52162, 0.655033", \
            "0.185307, 0.219389, 0.25334, 0.320898, 0.388092, 0.521873, 0.655284", \
            "0.185563, 0.219644, 0.253596, 0.321168, 0.388364, 0.522165, 0.655572", \
            "0.18621, 0.220097, 0.253924, 0.321389, 0.388558, 0.522362, 0.655771" \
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
            "0.110819, 0.124222, 0.137403, 0.163313, 0.188819, 0.23914, 0.288927", \
            "0.116115, 0.129541, 0.14273, 0.168644, 0.194159, 0.244492, 0.294288", \
            "0.125511, 0.138941, 0.152142, 0.178082, 0.20362, 0.253989, 0.303802", \
            "0.139749, 0.153199, 0.166417, 0.192385, 0.217941, 0.268331, 0.318164", \
            "0.158887, 0.172343, 0.185572, 0.211563, 0.237141, 0.287563, 0.337418", \
            "0.197598, 0.210961, 0.224155, 0.250133, 0.275718, 0.326172, 0.376054", \
            "0.247075, 0.259983, 0.272883, 0.29864, 0.324167, 0.374601, 0.424489" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.113767, 0.130929, 0.148023, 0.182067, 0.216015, 0.283778, 0.35145", \
            "0.113745, 0.13092, 0.148015, 0.182063, 0.216013, 0.283778, 0.351449", \
            "0.1137, 0.130884, 0.147982, 0.182043, 0.216001, 0.283774, 0.351444", \
            "0.113539, 0.130797, 0.147928, 0.182023, 0.215993, 0.283766, 0.351439", \
            "0.112883, 0.130422, 0.147733, 0.181951, 0.215963, 0.283765, 0.351444", \
            "0.115093, 0.131266, 0.147801, 0.181375, 0.215668, 0.283718, 0.351433", \
            "0.126901, 0.141193, 0.156135, 0.186563, 0.218158, 0.283687, 0.351359" \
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
            "0.178888, 0.194984, 0.211024, 0.243027, 0.274979, 0.33882, 0.40262", \
            "0.162796, 0.178897, 0.19494, 0.226947, 0.258902, 0.322746, 0.386547", \
            "0.137925, 0.153826, 0.169784, 0.201734, 0.233681, 0.297527, 0.36133", \
            "0.0856783, 0.102136, 0.118536, 0.151257, 0.183927, 0.248583, 0.312141", \
            "0.0409477, 0.0572895, 0.0735447, 0.105954, 0.138322, 0.203036, 0.267745", \
            "-0.0154377, 0.00141949, 0.0179115, 0.0503562, 0.0824949, 0.146623, 0.210807", \
            "-0.104445, -0.0852725, -0.0671219, -0.0325661, 0.000589556, 0.0650411, 0.128727" \
          );
        }
        fall_transition (delay_data) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.185552, 0.218833, 0.25219, 0.318963, 0.385718, 0.519107, 0.652379", \
            "0.185443, 0.218773, 0.252161, 0.318957, 0.385715, 0.5191, 0.652373", \
            "0.182038, 0.216202, 0.250332, 0.318296, 0.385495, 0.519086, 0.652381", \
            "0.178215, 0.211701, 0.245839, 0.313703, 0.38127, 0.516036, 0.650541", \
            "0.181482, 0.214093, 0.246855, 0.312431, 0.379696, 0.514145, 0.648289", \
            "0.189639, 0.221015, 0.252898, 0.317302, 0.382281, 0.513451, 0.647162", \
            "0.211736, 0.241499, 0.271107, 0.331335, 0.393325, 0.520644, 0.650343" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000337931, 0.000340193, 0.000341419, 0.000343499, 0.00034478, 0.000346406, 0.000347314", \
            "0.000333298, 0.000336221, 0.00033828, 0.000340986, 0.000342672, 0.000344833, 0.000345912", \
            "0.00032746, 0.000331022, 0.000333611, 0.000337131, 0.000339397, 0.000342455, 0.000343993", \
            "0.000321495, 0.000325118, 0.000328661, 0.000332101, 0.000335007, 0.000338508, 0.000341574", \
            "0.000316248, 0.000319927, 0.000322811, 0.000328344, 0.000331131, 0.000335459, 0.000338758", \
            "0.000309759, 0.000311586, 0.000315522, 0.00032151, 0.000324315, 0.000329521, 0.000333087", \
            "0.000304342, 0.000305818, 0.000310704, 0.000315383, 0.000319034, 0.000324431, 0.00032824" \
          );
        }
        rise_power (delay_clock_power) {
          index_1 ("0.0186, 0.03, 0.05, 0.08, 0.12, 0.2, 0.3");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.00274992, 0.00276854, 0.00278439, 0.00281124, 0.00283219, 0.00286422, 0.00288796", \
            "0.00274372, 0.00276284, 0.00277888, 0.00280581, 0.00282696, 0.00285928, 0.00288322", \
            "0.00273549, 0.00275517, 0.00277181, 0.00279878, 0.00282016, 0.00285381, 0.00287799", \
            "0.002727, 0.00274764, 0.00276332, 0.00279199, 0.00281452, 0.00284848, 0.00287268", \
            "0.00272023, 0.00273993, 0.00275672, 0.00278414, 0.00280776, 0.00284176, 0.00286692", \
            "0.00271032, 0.00273287, 0.00274759, 0.00277592, 0.00279854, 0.00283532, 0.00286058", \
            "0.00271083, 0.00273152, 0.00274297, 0.00277398, 0.00279422, 0.00282944, 0.00285584" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        fall_power (delay_data_power) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3, 0.45, 0.7");
          index_2 ("0.001, 0.0015, 0.002, 0.003, 0.004, 0.006, 0.008");
          values ( \
            "0.000558692, 0.000558847, 0.000559114, 0.000558986, 0.000558559, 0.000557641, 0.000557176", \
            "0.000559183, 0.000558901, 0.000559153, 0.000559009, 0.00055858, 0.000557661, 0.000557384", \
            "0.000559928, 0.000559697, 0.000560927, 0.000559002, 0.000558551, 0.000558782, 0.000557825", \
            "0.000566396, 0.000567944, 0.000565327, 0.000566684, 0.000564596, 0.000563729, 0.000562794", \
            "0.00060245, 0.000606563, 0.000604526, 0.000604149, 0.00060326, 0.000601634, 0.00060043", \
            "0.000807358, 0.00077253, 0.0007561, 0.000710113, 0.000718285, 0.000715974, 0.000713676", \
            "0.00174168, 0.00148062, 0.00128685, 0.00108703, 0.00102813, 0.000957918, 0.000963726" \
          );
        }
      }
    }
  }
}
