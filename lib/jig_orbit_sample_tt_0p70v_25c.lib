library (jig_orbit_tt_0p70v_25c) {
  comment : "Written by jig-orbit from run 'make sample'.";
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  operating_conditions (tt_0p70v_25c) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : tt_0p70v_25c;
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 80");
    index_2 ("5, 80");
  }
  lu_table_template (constraint_template_3x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 20, 80");
    index_2 ("5, 80");
  }
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (DFFHQNx2_ASAP7_75t_R) {
    area : 0.30618;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.470028;
      rise_capacitance : 0.470028;
      rise_capacitance_range (0.470021, 0.470028);
      fall_capacitance : 0.469403;
      fall_capacitance_range (0.469374, 0.469403);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.545158;
      rise_capacitance : 0.545158;
      rise_capacitance_range (0.496158, 0.545158);
      fall_capacitance : 0.54452;
      fall_capacitance_range (0.460866, 0.54452);
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 80");
          index_2 ("5, 80");
          values ( \
            "9.6875, -0.625", \
            "22.1875, 10" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 80");
          index_2 ("5, 80");
          values ( \
            "2.8125, -17.8125", \
            "17.8125, -3.125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x2) {
          index_1 ("5, 20, 80");
          index_2 ("5, 80");
          values ( \
            "-3.75, 5", \
            "-6.875, 1.875", \
            "-14.0625, -4.6875" \
          );
        }
        fall_constraint (constraint_template_3x2) {
          index_1 ("5, 20, 80");
          index_2 ("5, 80");
          values ( \
            "11.875, 30", \
            "8.125, 26.5625", \
            "2.8125, 21.875" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "52.77, 56.5221, 62.4675, 71.7423, 86.4874, 111.703, 159.197", \
            "54.2379, 57.9905, 63.9357, 73.2095, 87.9541, 113.17, 160.664", \
            "57.2764, 61.0269, 66.9688, 76.2407, 90.9868, 116.197, 163.689", \
            "62.9874, 66.7367, 72.6704, 81.9398, 96.6944, 121.892, 169.379", \
            "71.829, 75.58, 81.5164, 90.7864, 105.542, 130.741, 178.228", \
            "84.2768, 88.0282, 93.966, 103.232, 117.986, 143.186, 190.673", \
            "101.552, 105.306, 111.249, 120.518, 135.279, 160.481, 207.97" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.7651, 22.1949, 29.814, 42.8534, 67.1235, 115.733, 215.147", \
            "17.7878, 22.2115, 29.8296, 42.8618, 67.1284, 115.727, 215.143", \
            "17.8908, 22.3065, 29.8956, 42.9093, 67.1505, 115.732, 215.136", \
            "18.0377, 22.4415, 29.9492, 42.9926, 67.1986, 115.754, 215.136", \
            "18.0962, 22.4812, 29.9756, 42.9997, 67.1959, 115.754, 215.138", \
            "18.0566, 22.4497, 29.9915, 42.9928, 67.2139, 115.761, 215.144", \
            "18.1943, 22.5582, 30.0582, 43.0342, 67.2304, 115.767, 215.149" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "56.6482, 60.6552, 67.0333, 76.8925, 91.2186, 114.261, 155.502", \
            "58.1338, 62.1411, 68.5177, 78.3744, 92.701, 115.742, 156.983", \
            "61.1984, 65.2065, 71.5825, 81.4332, 95.7639, 118.805, 160.043", \
            "66.9682, 70.9723, 77.3453, 87.1834, 101.528, 124.564, 165.801", \
            "76.012, 80.0139, 86.3833, 96.2184, 110.565, 133.603, 174.842", \
            "88.7646, 92.7674, 99.1378, 108.985, 123.328, 146.372, 187.612", \
            "106.499, 110.493, 116.851, 126.678, 141.028, 164.08, 205.33" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.8396, 24.8234, 31.7053, 42.5474, 61.9364, 99.6144, 176.645", \
            "20.8649, 24.8488, 31.7266, 42.5603, 61.9428, 99.6093, 176.641", \
            "20.9796, 24.9084, 31.8006, 42.6148, 61.9681, 99.6194, 176.632", \
            "21.1843, 25.1341, 31.952, 42.7373, 62.0513, 99.6573, 176.628", \
            "21.1664, 25.1215, 31.9516, 42.7382, 62.0546, 99.6577, 176.629", \
            "21.1841, 25.0961, 32.0209, 42.7827, 62.0883, 99.6675, 176.646", \
            "21.1422, 25.1106, 32.0043, 42.7619, 62.1073, 99.6887, 176.663" \
          );
        }
      }
    }
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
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
      capacitance : 0.620278;
      rise_capacitance : 0.620278;
      rise_capacitance_range (0.620278, 0.620278);
      fall_capacitance : 0.619736;
      fall_capacitance_range (0.619736, 0.619736);
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.74704, 8.26664, 9.76603, 12.7325, 15.6782, 21.5439, 27.3945, 39.0793, 50.7552, 74.0974, 97.4346, 190.77", \
            "8.26138, 9.77976, 11.2857, 14.2658, 17.2225, 23.106, 28.9672, 40.665, 52.3479, 75.6977, 99.0392, 192.382", \
            "11.2648, 12.9253, 14.4192, 17.4042, 20.3643, 26.2618, 32.1338, 43.8479, 55.54, 78.9029, 102.251, 195.605", \
            "13.6108, 15.6999, 17.5035, 20.5898, 23.5417, 29.4437, 35.3223, 47.0443, 58.7419, 82.1131, 105.466, 198.829", \
            "15.6064, 18.0488, 20.1423, 23.7118, 26.7638, 32.6654, 38.5442, 50.2712, 61.975, 85.3563, 108.715, 202.086", \
            "18.9084, 21.9581, 24.5669, 28.9958, 32.7534, 39.1083, 44.9993, 56.7387, 68.4524, 91.8463, 115.213, 208.602", \
            "21.6246, 25.206, 28.2666, 33.4567, 37.8388, 45.2081, 51.443, 63.2035, 74.9264, 98.3313, 121.706, 215.109", \
            "26.0396, 30.4966, 34.345, 40.8509, 46.3433, 55.5092, 63.2041, 76.114, 87.8693, 111.301, 134.689, 228.118", \
            "29.6155, 34.8228, 39.3217, 46.9663, 53.4148, 64.1736, 73.1716, 88.1587, 100.781, 124.261, 147.667, 241.123", \
            "35.429, 41.8189, 47.3917, 56.9163, 65.0013, 78.512, 89.7924, 108.48, 124.069, 150.112, 173.598, 267.136", \
            "40.1744, 47.5306, 53.9672, 65.04, 74.4814, 90.3346, 103.598, 125.548, 143.788, 174.042, 199.442, 293.136" \
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "8.85724, 12.0524, 15.2459, 21.6323, 28.0198, 40.7966, 53.5724, 79.1258, 104.679, 155.787, 206.894, 411.325", \
            "9.34819, 12.34, 15.3942, 21.6382, 28.0232, 40.799, 53.5747, 79.1257, 104.68, 155.786, 206.893, 411.324", \
            "11.3943, 14.066, 16.868, 22.6799, 28.6706, 41.0221, 53.6064, 79.132, 104.684, 155.787, 206.893, 411.321", \
            "14.1314, 16.454, 18.9111, 24.442, 30.1689, 42.0206, 54.2513, 79.2435, 104.684, 155.793, 206.891, 411.32", \
            "16.7243, 19.0011, 21.3671, 26.4983, 31.936, 43.4103, 55.307, 79.7956, 104.875, 155.794, 206.897, 411.319", \
            "20.6695, 23.7256, 26.433, 31.1411, 36.1702, 46.9381, 58.2608, 81.8867, 106.23, 156.104, 206.897, 411.319", \
            "24.2252, 27.7187, 30.7929, 36.1269, 40.8947, 51.1347, 61.9675, 84.792, 108.493, 157.353, 207.359, 411.319", \
            "30.2828, 34.6605, 38.4575, 44.9527, 50.6215, 60.5006, 70.6244, 92.0971, 114.672, 161.713, 210.263, 411.321", \
            "35.4935, 40.6672, 45.1023, 52.6742, 59.1691, 70.3258, 80.1407, 100.618, 122.241, 167.684, 214.934, 412.355", \
            "44.5183, 50.9982, 56.5642, 66.0171, 74.0467, 87.5952, 99.2042, 119.416, 139.684, 182.518, 227.52, 418.372", \
            "52.3567, 59.9562, 66.4469, 77.5563, 86.9535, 102.738, 116.082, 138.775, 158.69, 199.656, 242.802, 427.876" \
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.01921, 7.29149, 8.54746, 11.0348, 13.5068, 18.4314, 23.3413, 33.1416, 42.9202, 62.4594, 81.9696, 160.004", \
            "7.50109, 8.78504, 10.0492, 12.5496, 15.0321, 19.971, 24.8901, 34.7028, 44.4905, 64.0414, 83.5583, 161.612", \
            "10.2094, 11.7792, 13.1127, 15.6212, 18.1137, 23.0662, 27.9981, 37.8307, 47.6319, 67.2034, 86.7328, 164.824", \
            "12.2726, 14.2022, 15.8705, 18.726, 21.2243, 26.1887, 31.1207, 40.9652, 50.7767, 70.3624, 89.9052, 168.031", \
            "14.0245, 16.2626, 18.2017, 21.4991, 24.331, 29.3362, 34.2774, 44.1263, 53.9474, 73.5529, 93.1047, 171.264", \
            "16.9042, 19.7046, 22.0984, 26.1828, 29.662, 35.5341, 40.5883, 50.4569, 60.2945, 79.9262, 99.4988, 177.717", \
            "19.2968, 22.5445, 25.3525, 30.111, 34.1538, 40.9649, 46.7248, 56.7817, 66.6325, 86.2834, 105.877, 184.155", \
            "23.1497, 27.1885, 30.6792, 36.613, 41.6446, 50.0845, 57.1803, 69.102, 79.2874, 98.9771, 118.606, 196.988", \
            "26.2806, 30.9911, 35.0563, 41.9744, 47.8541, 57.713, 65.9929, 79.825, 91.4776, 111.65, 131.311, 209.773", \
            "31.291, 37.0863, 42.1086, 50.7131, 58.0264, 70.3157, 80.633, 97.8073, 112.184, 136.222, 156.658, 235.254", \
            "35.2882, 41.9831, 47.8191, 57.8169, 66.3463, 80.7017, 92.7663, 112.847, 129.616, 157.52, 180.96, 260.68" \
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.89259, 9.37536, 11.8635, 16.8364, 21.8091, 31.7565, 41.704, 61.5992, 81.4948, 121.286, 161.078, 320.247", \
            "7.49089, 9.76183, 12.1076, 16.9146, 21.8167, 31.7579, 41.7074, 61.6017, 81.4959, 121.287, 161.079, 320.247", \
            "9.64055, 11.6027, 13.691, 18.113, 22.7179, 32.1768, 41.8537, 61.6114, 81.4997, 121.292, 161.082, 320.246", \
            "12.1954, 13.9961, 15.8051, 19.9307, 24.2527, 33.319, 42.699, 61.9057, 81.5399, 121.291, 161.084, 320.246", \
            "14.1576, 16.351, 18.2057, 21.9287, 26.1377, 34.8272, 43.9082, 62.6876, 81.966, 121.3, 161.081, 320.244", \
            "17.6116, 20.1982, 22.4535, 26.552, 30.366, 38.4987, 47.098, 65.0678, 83.6806, 122.027, 161.197, 320.248", \
            "20.6228, 23.5195, 26.1704, 30.8013, 34.9182, 42.6744, 50.8931, 68.188, 86.2339, 123.652, 162.101, 320.245", \
            "26.03, 29.631, 32.7307, 38.2777, 43.1006, 51.7303, 59.5022, 75.7323, 92.8029, 128.598, 165.753, 320.537", \
            "30.8875, 35.0075, 38.655, 44.9328, 50.3855, 59.9968, 68.5023, 84.2281, 100.573, 135.005, 170.998, 322.454", \
            "39.5005, 44.6425, 49.0608, 56.7193, 63.3519, 74.7242, 84.6702, 102.104, 117.883, 150.318, 184.361, 329.933", \
            "47.1853, 53.1954, 58.3878, 67.2502, 74.8479, 87.8719, 99.0941, 118.566, 135.725, 167.411, 200.045, 340.567" \
          );
        }
      }
    }
  }
}
