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
  lu_table_template (constraint_template_2x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 80");
    index_2 ("5, 20, 80");
  }
  lu_table_template (constraint_template_3x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 20, 80");
    index_2 ("5, 80");
  }
  lu_table_template (delay_template_11x15) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 14.4, 17.28, 20.16, 21.6, 23.04, 46.08");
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
        rise_constraint (constraint_template_2x3) {
          index_1 ("5, 80");
          index_2 ("5, 20, 80");
          values ( \
            "9.54111, 6.14328, -0.545087", \
            "22.5542, 18.1695, 9.92044" \
          );
        }
        fall_constraint (constraint_template_2x3) {
          index_1 ("5, 80");
          index_2 ("5, 20, 80");
          values ( \
            "2.5951, -1.7811, -17.7395", \
            "17.7562, 12.7454, -2.79791" \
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
            "-3.64389, 5.14545", \
            "-6.64389, 1.9883", \
            "-14.0775, -4.7449" \
          );
        }
        fall_constraint (constraint_template_3x2) {
          index_1 ("5, 20, 80");
          index_2 ("5, 80");
          values ( \
            "11.7726, 29.7707", \
            "8.44165, 26.7362", \
            "2.75836, 21.9631" \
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
            "52.7684, 56.5184, 62.4635, 71.7412, 86.4856, 111.702, 159.193", \
            "54.2364, 57.9876, 63.9325, 73.2094, 87.9534, 113.17, 160.661", \
            "57.2755, 61.0252, 66.967, 76.2421, 90.9878, 116.198, 163.688", \
            "62.9874, 66.7365, 72.6703, 81.9428, 96.6973, 121.894, 169.38", \
            "71.829, 75.5801, 81.5166, 90.7894, 105.545, 130.743, 178.23", \
            "84.2768, 88.0284, 93.9663, 103.235, 117.988, 143.188, 190.675", \
            "101.552, 105.307, 111.249, 120.52, 135.281, 160.483, 207.972" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.7645, 22.1942, 29.8163, 42.8555, 67.1267, 115.734, 215.146", \
            "17.7873, 22.2107, 29.8318, 42.8641, 67.1315, 115.729, 215.143", \
            "17.8904, 22.306, 29.898, 42.9116, 67.1534, 115.734, 215.135", \
            "18.0377, 22.4416, 29.9521, 42.995, 67.2015, 115.755, 215.135", \
            "18.0962, 22.4812, 29.9778, 43.0019, 67.1984, 115.755, 215.138", \
            "18.0566, 22.4497, 29.9937, 42.9946, 67.2159, 115.762, 215.143", \
            "18.1943, 22.5582, 30.0597, 43.0356, 67.2317, 115.768, 215.149" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "56.6412, 60.6463, 67.0246, 76.8844, 91.209, 114.252, 155.47", \
            "58.1277, 62.1331, 68.51, 78.3673, 92.6925, 115.734, 156.955", \
            "61.1951, 65.2015, 71.5778, 81.4292, 95.7586, 118.8, 160.025", \
            "66.9682, 70.971, 77.3444, 87.1832, 101.527, 124.563, 165.793", \
            "76.012, 80.0129, 86.3828, 96.2185, 110.564, 133.602, 174.839", \
            "88.7646, 92.7668, 99.1377, 108.986, 123.327, 146.372, 187.611", \
            "106.499, 110.492, 116.851, 126.679, 141.028, 164.08, 205.33" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.8388, 24.8239, 31.7061, 42.5477, 61.9364, 99.6128, 176.653", \
            "20.8639, 24.8494, 31.7273, 42.5604, 61.9431, 99.6078, 176.647", \
            "20.9791, 24.9093, 31.8019, 42.6155, 61.9681, 99.6178, 176.636", \
            "21.1843, 25.1353, 31.9534, 42.738, 62.0516, 99.656, 176.63", \
            "21.1664, 25.1226, 31.9529, 42.7388, 62.0548, 99.6564, 176.629", \
            "21.1841, 25.0971, 32.0221, 42.7832, 62.0886, 99.6664, 176.645", \
            "21.1422, 25.1112, 32.0052, 42.7622, 62.1075, 99.6878, 176.663" \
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
        cell_rise (delay_template_11x15) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 14.4, 17.28, 20.16, 21.6, 23.04, 46.08");
          values ( \
            "6.74704, 8.26664, 9.76602, 12.7325, 15.6782, 21.5439, 27.3945, 39.0792, 50.7548, 62.4264, 74.096, 85.7642, 91.5981, 97.4317, 190.762", \
            "8.26148, 9.77975, 11.2857, 14.2658, 17.2225, 23.106, 28.9672, 40.6649, 52.3475, 64.0235, 75.6963, 87.367, 93.2019, 99.0363, 192.374", \
            "11.2648, 12.9253, 14.4192, 17.4042, 20.3643, 26.2618, 32.1338, 43.8478, 55.5397, 67.2238, 78.9018, 90.5755, 96.4126, 102.248, 195.597", \
            "13.6103, 15.6999, 17.5035, 20.5898, 23.5417, 29.4437, 35.3223, 47.0442, 58.7417, 70.4289, 82.112, 93.7898, 99.6271, 105.464, 198.822", \
            "15.6064, 18.0488, 20.1423, 23.7118, 26.7638, 32.6654, 38.5442, 50.2712, 61.9748, 73.6694, 85.3554, 97.0358, 102.875, 108.713, 202.079", \
            "18.9084, 21.9581, 24.5669, 28.9958, 32.7534, 39.1083, 45.0003, 56.7386, 68.4523, 80.1538, 91.8456, 103.531, 109.372, 115.212, 208.596", \
            "21.6246, 25.206, 28.2666, 33.4567, 37.8388, 45.2081, 51.443, 63.2035, 74.9263, 86.6343, 98.3307, 110.02, 115.863, 121.704, 215.104", \
            "26.0396, 30.4966, 34.345, 40.8509, 46.3433, 55.5092, 63.2038, 76.114, 87.8693, 99.5933, 111.301, 122.998, 128.843, 134.688, 228.113", \
            "29.6155, 34.8228, 39.3217, 46.9663, 53.4148, 64.1736, 73.1716, 88.1587, 100.781, 112.537, 124.261, 135.968, 141.818, 147.666, 241.119", \
            "35.429, 41.8189, 47.3917, 56.9163, 65.0013, 78.512, 89.7924, 108.48, 124.069, 137.746, 150.112, 161.87, 167.737, 173.598, 267.133", \
            "40.1744, 47.5306, 53.9672, 65.04, 74.4814, 90.3346, 103.598, 125.548, 143.787, 159.713, 174.042, 187.195, 193.418, 199.441, 293.134" \
          );
        }
        rise_transition (delay_template_11x15) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 14.4, 17.28, 20.16, 21.6, 23.04, 46.08");
          values ( \
            "8.85724, 12.0524, 15.2459, 21.6323, 28.0198, 40.7966, 53.5724, 79.1258, 104.679, 130.233, 155.787, 181.34, 194.117, 206.894, 411.325", \
            "9.35276, 12.34, 15.3942, 21.6382, 28.0232, 40.799, 53.5747, 79.1257, 104.68, 130.233, 155.786, 181.34, 194.116, 206.893, 411.324", \
            "11.3943, 14.066, 16.868, 22.6799, 28.6706, 41.0221, 53.6064, 79.132, 104.684, 130.235, 155.787, 181.339, 194.116, 206.893, 411.321", \
            "14.1396, 16.454, 18.9111, 24.442, 30.1689, 42.0206, 54.2519, 79.2415, 104.684, 130.24, 155.793, 181.343, 194.121, 206.891, 411.32", \
            "16.7243, 19.0011, 21.3671, 26.4983, 31.936, 43.4103, 55.3071, 79.7956, 104.875, 130.242, 155.794, 181.346, 194.121, 206.897, 411.319", \
            "20.6695, 23.7256, 26.433, 31.1411, 36.1702, 46.9381, 58.2819, 81.8868, 106.23, 131.025, 156.104, 181.423, 194.143, 206.897, 411.319", \
            "24.2252, 27.7187, 30.7929, 36.1269, 40.8947, 51.1347, 61.9675, 84.792, 108.493, 132.739, 157.353, 182.254, 194.773, 207.359, 411.319", \
            "30.2828, 34.6605, 38.4575, 44.9527, 50.6215, 60.5006, 70.6229, 92.0971, 114.672, 137.944, 161.714, 185.851, 198.027, 210.264, 411.321", \
            "35.4935, 40.6672, 45.1023, 52.6742, 59.1691, 70.3258, 80.1407, 100.618, 122.241, 144.67, 167.684, 191.135, 202.996, 214.934, 412.351", \
            "44.5183, 50.9982, 56.5642, 66.0171, 74.0467, 87.5952, 99.2042, 119.416, 139.684, 160.765, 182.518, 204.799, 216.112, 227.52, 418.373", \
            "52.3567, 59.9562, 66.4469, 77.5563, 86.9535, 102.738, 116.082, 138.775, 158.69, 178.862, 199.656, 220.993, 231.844, 242.803, 427.878" \
          );
        }
        cell_fall (delay_template_11x15) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 14.4, 17.28, 20.16, 21.6, 23.04, 46.08");
          values ( \
            "6.01921, 7.29149, 8.54747, 11.0349, 13.5073, 18.4316, 23.3282, 32.9501, 42.2222, 51.1025, 62.5833, 72.3627, 77.2477, 82.1296, 159.905", \
            "7.50452, 8.78503, 10.0492, 12.5496, 15.0323, 19.9706, 24.8773, 34.5243, 43.8317, 52.7531, 64.1502, 73.9323, 78.8186, 83.7016, 161.492", \
            "10.2094, 11.7792, 13.1127, 15.6213, 18.1138, 23.0652, 27.9863, 37.676, 47.046, 56.045, 67.2866, 77.073, 81.9612, 86.8463, 164.664", \
            "12.2726, 14.1923, 15.8705, 18.726, 21.2243, 26.1877, 31.1102, 40.8305, 50.2563, 59.3246, 70.4253, 80.2167, 85.1062, 89.994, 167.836", \
            "14.0245, 16.2626, 18.2017, 21.4991, 24.331, 29.3354, 34.2687, 44.0097, 53.4883, 62.6228, 73.5977, 83.3922, 88.2834, 93.1729, 171.041", \
            "16.9042, 19.7046, 22.0984, 26.1828, 29.662, 35.5337, 40.5827, 50.3734, 59.9337, 69.184, 79.9448, 89.7453, 94.6391, 99.5322, 177.447", \
            "19.2968, 22.5445, 25.3525, 30.111, 34.1538, 40.9646, 46.7211, 56.7217, 66.3498, 75.6992, 86.2867, 96.0923, 100.988, 105.884, 183.842", \
            "23.1497, 27.1885, 30.6792, 36.613, 41.6446, 50.0845, 57.1786, 69.0683, 79.1164, 88.6315, 98.9695, 108.784, 113.686, 118.586, 196.619", \
            "26.2806, 30.9911, 35.0563, 41.9744, 47.8541, 57.713, 65.9911, 79.8041, 91.3647, 101.449, 111.642, 121.471, 126.379, 131.283, 209.388", \
            "31.291, 37.0863, 42.1086, 50.7131, 58.0264, 70.3157, 80.6328, 97.8009, 112.134, 124.63, 136.217, 146.722, 151.708, 156.635, 234.905", \
            "35.2882, 41.9831, 47.8191, 57.8169, 66.3463, 80.7017, 92.7663, 112.845, 129.595, 144.205, 157.517, 169.65, 175.39, 180.944, 260.395" \
          );
        }
        fall_transition (delay_template_11x15) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 14.4, 17.28, 20.16, 21.6, 23.04, 46.08");
          values ( \
            "6.89259, 9.37536, 11.8635, 16.8364, 21.8091, 31.7565, 41.704, 61.5993, 81.495, 101.391, 121.287, 141.182, 151.131, 161.079, 320.247", \
            "7.48696, 9.76183, 12.1076, 16.9146, 21.8167, 31.7579, 41.7074, 61.6002, 81.4957, 101.392, 121.287, 141.183, 151.131, 161.079, 320.246", \
            "9.64055, 11.6027, 13.691, 18.1118, 22.7179, 32.1771, 41.8563, 61.6102, 81.5034, 101.395, 121.291, 141.185, 151.133, 161.082, 320.246", \
            "12.1954, 14.0398, 15.8051, 19.9307, 24.2527, 33.3198, 42.7046, 61.9228, 81.5824, 101.406, 121.289, 141.193, 151.141, 161.085, 320.247", \
            "14.1576, 16.351, 18.2057, 21.9287, 26.1377, 34.8281, 43.9155, 62.7334, 82.0744, 101.671, 121.3, 141.191, 151.142, 161.082, 320.246", \
            "17.6116, 20.1982, 22.4535, 26.552, 30.366, 38.4993, 47.1049, 65.1347, 83.8859, 103.093, 122.022, 141.528, 151.358, 161.192, 320.247", \
            "20.6228, 23.5195, 26.1704, 30.8013, 34.9182, 42.6748, 50.8982, 68.2537, 86.4523, 105.264, 123.651, 142.78, 152.429, 162.102, 320.247", \
            "26.03, 29.631, 32.7307, 38.2777, 43.1006, 51.7305, 59.5051, 75.7831, 93.0283, 111.032, 128.605, 147.061, 156.386, 165.766, 320.576", \
            "30.8875, 35.0075, 38.655, 44.9328, 50.3855, 59.9969, 68.5093, 84.2583, 100.757, 118.036, 135.015, 152.867, 161.908, 171.021, 322.561", \
            "39.5005, 44.6425, 49.0608, 56.7193, 63.3519, 74.7242, 84.6705, 102.116, 117.974, 134.188, 150.326, 167.176, 175.735, 184.391, 330.14", \
            "47.1853, 53.1954, 58.3878, 67.2502, 74.8479, 87.8719, 99.0941, 118.57, 135.766, 151.75, 167.416, 183.578, 191.794, 200.072, 340.82" \
          );
        }
      }
    }
  }
}
