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
            "9.7358, -0.415662", \
            "22.2991, 10.1822" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 80");
          index_2 ("5, 80");
          values ( \
            "2.929, -17.7897", \
            "17.6243, -2.72777" \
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
            "-3.82226, 5.29659", \
            "-6.75673, 1.99256", \
            "-14.1523, -4.74659" \
          );
        }
        fall_constraint (constraint_template_3x2) {
          index_1 ("5, 20, 80");
          index_2 ("5, 80");
          values ( \
            "11.6262, 30.1942", \
            "8.27343, 26.6029", \
            "2.78631, 21.9799" \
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
            "52.771, 56.5212, 62.4664, 71.7382, 86.4835, 111.699, 159.192", \
            "54.2384, 57.9897, 63.9343, 73.2057, 87.9507, 113.166, 160.659", \
            "57.2765, 61.0263, 66.9681, 76.2377, 90.9838, 116.194, 163.685", \
            "62.9877, 66.7368, 72.6704, 81.938, 96.6926, 121.889, 169.376", \
            "71.8289, 75.58, 81.5163, 90.7851, 105.54, 130.739, 178.226", \
            "84.2766, 88.0282, 93.9659, 103.231, 117.985, 143.184, 190.671", \
            "101.551, 105.306, 111.249, 120.518, 135.278, 160.48, 207.968" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.7646, 22.1946, 29.811, 42.851, 67.121, 115.731, 215.148", \
            "17.7864, 22.2112, 29.8261, 42.8596, 67.1264, 115.726, 215.144", \
            "17.8906, 22.3062, 29.8932, 42.9074, 67.1484, 115.731, 215.137", \
            "18.0376, 22.4415, 29.9475, 42.9912, 67.1969, 115.753, 215.137", \
            "18.0963, 22.4812, 29.9748, 42.9987, 67.1945, 115.753, 215.14", \
            "18.0565, 22.4497, 29.9911, 42.9923, 67.213, 115.76, 215.144", \
            "18.1943, 22.5582, 30.0582, 43.0341, 67.2299, 115.767, 215.15" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "56.6442, 60.6493, 67.0271, 76.8856, 91.2122, 114.255, 155.496", \
            "58.1305, 62.1359, 68.5122, 78.3682, 92.6954, 115.737, 156.978", \
            "61.1974, 65.2039, 71.5796, 81.4298, 95.761, 118.802, 160.041", \
            "66.9699, 70.9727, 77.3455, 87.1832, 101.528, 124.565, 165.802", \
            "76.0131, 80.014, 86.3834, 96.2182, 110.565, 133.604, 174.842", \
            "88.7652, 92.7674, 99.1378, 108.985, 123.328, 146.372, 187.612", \
            "106.499, 110.493, 116.851, 126.678, 141.028, 164.08, 205.33" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.8387, 24.8218, 31.7037, 42.5467, 61.9357, 99.6164, 176.646", \
            "20.8639, 24.8474, 31.725, 42.5594, 61.9424, 99.611, 176.642", \
            "20.9791, 24.9075, 31.7997, 42.6143, 61.9676, 99.621, 176.633", \
            "21.1841, 25.1336, 31.9514, 42.737, 62.0512, 99.6588, 176.63", \
            "21.1662, 25.1213, 31.9513, 42.738, 62.0545, 99.6589, 176.63", \
            "21.1841, 25.0961, 32.0208, 42.7826, 62.0882, 99.6685, 176.647", \
            "21.1421, 25.1107, 32.0044, 42.7618, 62.1073, 99.6894, 176.664" \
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
            "6.74704, 8.26664, 9.76602, 12.7325, 15.6782, 21.5439, 27.3945, 39.0793, 50.7552, 74.0974, 97.4346, 190.77", \
            "8.26148, 9.77975, 11.2857, 14.2658, 17.2225, 23.106, 28.9672, 40.665, 52.3479, 75.6977, 99.039, 192.382", \
            "11.2648, 12.9253, 14.4192, 17.4042, 20.3643, 26.2618, 32.1338, 43.8479, 55.54, 78.9029, 102.251, 195.605", \
            "13.6103, 15.6999, 17.5035, 20.5898, 23.5417, 29.4437, 35.3223, 47.0443, 58.7419, 82.1131, 105.466, 198.829", \
            "15.6064, 18.0488, 20.1423, 23.7118, 26.7638, 32.6654, 38.5442, 50.2712, 61.975, 85.3563, 108.715, 202.086", \
            "18.9084, 21.9581, 24.5669, 28.9958, 32.7534, 39.1083, 45.0003, 56.7387, 68.4524, 91.8463, 115.213, 208.602", \
            "21.6246, 25.206, 28.2666, 33.4567, 37.8388, 45.2081, 51.443, 63.2035, 74.9264, 98.3313, 121.706, 215.109", \
            "26.0396, 30.4966, 34.345, 40.8509, 46.3433, 55.5092, 63.2038, 76.114, 87.8693, 111.301, 134.689, 228.118", \
            "29.6155, 34.8228, 39.3217, 46.9663, 53.4148, 64.1736, 73.1716, 88.1587, 100.781, 124.261, 147.667, 241.123", \
            "35.429, 41.8189, 47.3917, 56.9163, 65.0013, 78.512, 89.7924, 108.48, 124.069, 150.112, 173.599, 267.136", \
            "40.1744, 47.5306, 53.9672, 65.04, 74.4814, 90.3346, 103.598, 125.548, 143.787, 174.042, 199.441, 293.136" \
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "8.85724, 12.0524, 15.2459, 21.6323, 28.0198, 40.7966, 53.5724, 79.1258, 104.679, 155.787, 206.894, 411.325", \
            "9.35276, 12.34, 15.3942, 21.6382, 28.0232, 40.799, 53.5747, 79.1257, 104.68, 155.786, 206.893, 411.324", \
            "11.3943, 14.066, 16.868, 22.6799, 28.6706, 41.0221, 53.6064, 79.132, 104.684, 155.787, 206.893, 411.321", \
            "14.1396, 16.454, 18.9111, 24.442, 30.1689, 42.0206, 54.2519, 79.2415, 104.684, 155.793, 206.891, 411.32", \
            "16.7243, 19.0011, 21.3671, 26.4983, 31.936, 43.4103, 55.307, 79.7956, 104.875, 155.794, 206.897, 411.319", \
            "20.6695, 23.7256, 26.433, 31.1411, 36.1702, 46.9381, 58.2819, 81.8867, 106.23, 156.104, 206.897, 411.319", \
            "24.2252, 27.7187, 30.7929, 36.1269, 40.8947, 51.1347, 61.9675, 84.792, 108.493, 157.353, 207.359, 411.319", \
            "30.2828, 34.6605, 38.4575, 44.9527, 50.6215, 60.5006, 70.6229, 92.0971, 114.672, 161.713, 210.263, 411.321", \
            "35.4935, 40.6672, 45.1023, 52.6742, 59.1691, 70.3258, 80.1407, 100.618, 122.241, 167.684, 214.934, 412.35", \
            "44.5183, 50.9982, 56.5642, 66.0171, 74.0467, 87.5952, 99.2042, 119.416, 139.684, 182.518, 227.52, 418.372", \
            "52.3567, 59.9562, 66.4469, 77.5563, 86.9535, 102.738, 116.082, 138.775, 158.69, 199.656, 242.802, 427.876" \
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.01921, 7.29149, 8.54747, 11.0349, 13.5074, 18.4345, 23.3516, 33.175, 42.9925, 62.6216, 82.2475, 160.743", \
            "7.50452, 8.78503, 10.0492, 12.5496, 15.0324, 19.973, 24.8978, 34.7298, 44.5525, 64.1869, 83.8156, 162.315", \
            "10.2094, 11.7792, 13.1127, 15.6213, 18.1138, 23.0669, 28.002, 37.8478, 47.6776, 67.32, 86.953, 165.46", \
            "12.2726, 14.1923, 15.8705, 18.726, 21.2243, 26.1889, 31.1224, 40.9751, 50.8094, 70.456, 90.0937, 168.607", \
            "14.0245, 16.2626, 18.2017, 21.4991, 24.331, 29.3363, 34.2781, 44.1318, 53.9698, 73.6256, 93.266, 171.785", \
            "16.9042, 19.7046, 22.0984, 26.1828, 29.662, 35.5341, 40.5884, 50.4584, 60.3044, 79.9682, 99.6137, 178.142", \
            "19.2968, 22.5445, 25.3525, 30.111, 34.1538, 40.9649, 46.7248, 56.7821, 66.6366, 86.3064, 105.956, 184.492", \
            "23.1497, 27.1885, 30.6792, 36.613, 41.6446, 50.0845, 57.1803, 69.102, 79.288, 98.9834, 118.641, 197.189", \
            "26.2806, 30.9911, 35.0563, 41.9744, 47.8541, 57.713, 65.9918, 79.8239, 91.4777, 111.652, 131.325, 209.887", \
            "31.291, 37.0863, 42.1086, 50.7131, 58.0264, 70.3157, 80.633, 97.8073, 112.184, 136.222, 156.66, 235.287", \
            "35.2882, 41.9831, 47.8191, 57.8169, 66.3463, 80.7017, 92.7663, 112.847, 129.616, 157.52, 180.96, 260.689" \
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.89259, 9.37536, 11.8635, 16.8364, 21.8091, 31.7565, 41.704, 61.5993, 81.4947, 121.287, 161.078, 320.247", \
            "7.48696, 9.76183, 12.1076, 16.9146, 21.8167, 31.758, 41.7074, 61.6018, 81.4963, 121.286, 161.079, 320.247", \
            "9.64055, 11.6027, 13.691, 18.1118, 22.7178, 32.1765, 41.8531, 61.6115, 81.499, 121.291, 161.082, 320.245", \
            "12.1954, 14.0398, 15.8051, 19.9307, 24.2527, 33.3188, 42.698, 61.9044, 81.5372, 121.29, 161.086, 320.247", \
            "14.1576, 16.351, 18.2057, 21.9287, 26.1377, 34.8271, 43.9076, 62.6854, 81.9605, 121.301, 161.084, 320.248", \
            "17.6116, 20.1982, 22.4535, 26.552, 30.366, 38.4986, 47.0979, 65.0666, 83.6758, 122.016, 161.184, 320.247", \
            "20.6228, 23.5195, 26.1704, 30.8013, 34.9182, 42.6744, 50.8931, 68.1875, 86.2307, 123.643, 162.08, 320.246", \
            "26.03, 29.631, 32.7307, 38.2777, 43.1006, 51.7303, 59.5022, 75.7323, 92.802, 128.593, 165.732, 320.515", \
            "30.8875, 35.0075, 38.655, 44.9328, 50.3855, 59.9968, 68.5079, 84.2221, 100.573, 135.004, 170.986, 322.422", \
            "39.5005, 44.6425, 49.0608, 56.7193, 63.3519, 74.7242, 84.6702, 102.104, 117.883, 150.318, 184.358, 329.914", \
            "47.1853, 53.1954, 58.3878, 67.2502, 74.8479, 87.8719, 99.0941, 118.566, 135.727, 167.411, 200.044, 340.559" \
          );
        }
      }
    }
  }
}
