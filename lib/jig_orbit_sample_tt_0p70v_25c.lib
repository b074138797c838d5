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
      capacitance : 0.472367;
      rise_capacitance : 0.470024;
      fall_capacitance : 0.472367;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.52096;
      rise_capacitance : 0.52096;
      fall_capacitance : 0.502897;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 80");
          index_2 ("5, 80");
          values ( \
            "9.6875, -0.9375", \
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
            "-3.75, 5.3125", \
            "-6.875, 1.875", \
            "-14.0625, -4.6875" \
          );
        }
        fall_constraint (constraint_template_3x2) {
          index_1 ("5, 20, 80");
          index_2 ("5, 80");
          values ( \
            "11.875, 30.3125", \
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
            "52.7695, 56.5221, 62.4683, 71.7433, 86.4894, 111.705, 159.199", \
            "54.2397, 57.9915, 63.9363, 73.211, 87.9586, 113.174, 160.667", \
            "57.278, 61.028, 66.9688, 76.2407, 90.9917, 116.205, 163.695", \
            "62.9874, 66.7367, 72.6704, 81.9398, 96.6968, 121.904, 169.391", \
            "71.8288, 75.58, 81.5163, 90.7864, 105.544, 130.753, 178.239", \
            "84.2768, 88.0282, 93.966, 103.232, 117.988, 143.197, 190.684", \
            "101.552, 105.306, 111.249, 120.518, 135.281, 160.492, 207.98" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.7656, 22.1953, 29.8151, 42.8568, 67.1331, 115.738, 215.149", \
            "17.7922, 22.2127, 29.8303, 42.865, 67.1388, 115.742, 215.151", \
            "17.8924, 22.3077, 29.8956, 42.9093, 67.1617, 115.751, 215.155", \
            "18.0377, 22.4415, 29.9492, 42.9926, 67.2015, 115.776, 215.161", \
            "18.0965, 22.4812, 29.9756, 42.9997, 67.1988, 115.776, 215.163", \
            "18.0566, 22.4497, 29.9915, 42.9932, 67.2169, 115.781, 215.169", \
            "18.1943, 22.5582, 30.0582, 43.0342, 67.2331, 115.788, 215.172" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "56.646, 60.6542, 67.0318, 76.8911, 91.2189, 114.262, 155.503", \
            "58.1322, 62.1403, 68.5173, 78.3749, 92.7043, 115.748, 156.989", \
            "61.2002, 65.2065, 71.5825, 81.4332, 95.7698, 118.814, 160.054", \
            "66.9682, 70.9723, 77.3453, 87.1834, 101.533, 124.581, 165.818", \
            "76.012, 80.0139, 86.3833, 96.2184, 110.57, 133.62, 174.858", \
            "88.7646, 92.7674, 99.1378, 108.985, 123.335, 146.388, 187.63", \
            "106.499, 110.493, 116.851, 126.678, 141.035, 164.093, 205.336" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.844, 24.8227, 31.7084, 42.5519, 61.9449, 99.6231, 176.65", \
            "20.8657, 24.848, 31.726, 42.5635, 61.9528, 99.6279, 176.653", \
            "20.9844, 24.9084, 31.8006, 42.6148, 61.9799, 99.6469, 176.662", \
            "21.1843, 25.1341, 31.952, 42.7373, 62.0587, 99.6903, 176.676", \
            "21.1664, 25.1216, 31.9516, 42.7382, 62.0619, 99.6906, 176.677", \
            "21.1841, 25.0961, 32.0213, 42.783, 62.0981, 99.7011, 176.694", \
            "21.1422, 25.1108, 32.0043, 42.7618, 62.1171, 99.7182, 176.698" \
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
      fall_capacitance : 0.619736;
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
            "6.74704, 8.26664, 9.7661, 12.7325, 15.6783, 21.5439, 27.3946, 39.0794, 50.7552, 74.0974, 97.4346, 190.77", \
            "8.26138, 9.77976, 11.2857, 14.2658, 17.2225, 23.1061, 28.9672, 40.6651, 52.3479, 75.6978, 99.039, 192.382", \
            "11.2648, 12.9253, 14.4192, 17.4042, 20.3643, 26.2618, 32.1338, 43.848, 55.5402, 78.9031, 102.251, 195.605", \
            "13.6108, 15.6999, 17.5035, 20.5898, 23.5417, 29.4437, 35.3223, 47.0443, 58.7422, 82.1132, 105.466, 198.83", \
            "15.6064, 18.0488, 20.1423, 23.7118, 26.7638, 32.6654, 38.5442, 50.2712, 61.9753, 85.3566, 108.715, 202.087", \
            "18.9084, 21.9581, 24.5669, 28.9958, 32.7534, 39.1083, 44.9993, 56.7387, 68.4524, 91.8466, 115.214, 208.603", \
            "21.6246, 25.206, 28.2666, 33.4567, 37.8388, 45.2081, 51.443, 63.2035, 74.9264, 98.3316, 121.706, 215.11", \
            "26.0396, 30.4966, 34.345, 40.8509, 46.3433, 55.5092, 63.2041, 76.114, 87.8693, 111.301, 134.689, 228.119", \
            "29.6155, 34.8228, 39.3217, 46.9663, 53.4148, 64.1736, 73.1716, 88.1592, 100.782, 124.262, 147.667, 241.123", \
            "35.429, 41.8189, 47.3917, 56.9163, 65.0034, 78.512, 89.7926, 108.481, 124.07, 150.115, 173.601, 267.136", \
            "40.1744, 47.5306, 53.9672, 65.04, 74.4814, 90.3357, 103.599, 125.548, 143.788, 174.043, 199.444, 293.136" \
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "8.85724, 12.0524, 15.2459, 21.6323, 28.0198, 40.7967, 53.5725, 79.126, 104.679, 155.787, 206.894, 411.325", \
            "9.34819, 12.34, 15.3942, 21.6382, 28.0232, 40.7991, 53.5747, 79.1261, 104.68, 155.786, 206.894, 411.324", \
            "11.3943, 14.066, 16.868, 22.6799, 28.6706, 41.0221, 53.6064, 79.1322, 104.684, 155.788, 206.894, 411.323", \
            "14.1314, 16.454, 18.9111, 24.442, 30.1689, 42.0206, 54.2513, 79.2435, 104.685, 155.793, 206.893, 411.323", \
            "16.7243, 19.0011, 21.3671, 26.4983, 31.936, 43.4103, 55.307, 79.7956, 104.876, 155.795, 206.899, 411.322", \
            "20.6695, 23.7256, 26.433, 31.1411, 36.1702, 46.9381, 58.2574, 81.8867, 106.23, 156.104, 206.899, 411.322", \
            "24.2252, 27.7187, 30.7929, 36.1269, 40.8947, 51.1347, 61.9675, 84.792, 108.493, 157.353, 207.361, 411.322", \
            "30.2828, 34.6605, 38.4575, 44.9527, 50.6215, 60.5006, 70.6243, 92.0971, 114.672, 161.714, 210.266, 411.325", \
            "35.4935, 40.6672, 45.1023, 52.6742, 59.1691, 70.3258, 80.1407, 100.618, 122.242, 167.684, 214.936, 412.358", \
            "44.5183, 50.9982, 56.5642, 66.0171, 74.0481, 87.5952, 99.2044, 119.416, 139.684, 182.52, 227.524, 418.375", \
            "52.3567, 59.9562, 66.4469, 77.5563, 86.9544, 102.739, 116.083, 138.775, 158.69, 199.657, 242.807, 427.88" \
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.02062, 7.29318, 8.54873, 11.0359, 13.5079, 18.4322, 23.3419, 33.142, 42.9204, 62.4595, 81.9696, 160.004", \
            "7.5012, 8.78566, 10.0501, 12.5519, 15.0344, 19.9727, 24.8918, 34.7041, 44.4911, 64.0416, 83.5584, 161.612", \
            "10.2094, 11.7792, 13.1127, 15.6216, 18.1146, 23.0697, 28.0019, 37.8334, 47.6337, 67.2039, 86.7328, 164.824", \
            "12.2726, 14.2022, 15.8705, 18.726, 21.2243, 26.1904, 31.1244, 40.969, 50.7781, 70.3628, 89.9054, 168.031", \
            "14.0245, 16.2626, 18.2017, 21.4991, 24.331, 29.3367, 34.2785, 44.1299, 53.9483, 73.5534, 93.1053, 171.264", \
            "16.9042, 19.7046, 22.0984, 26.1828, 29.662, 35.5341, 40.5883, 50.4598, 60.2954, 79.9272, 99.4995, 177.718", \
            "19.2968, 22.5445, 25.3525, 30.111, 34.1538, 40.9649, 46.7248, 56.7818, 66.6333, 86.2839, 105.878, 184.155", \
            "23.1497, 27.1885, 30.6792, 36.613, 41.6446, 50.0845, 57.1803, 69.102, 79.2875, 98.9771, 118.606, 196.988", \
            "26.2806, 30.9911, 35.0563, 41.9744, 47.8541, 57.713, 65.9929, 79.825, 91.4776, 111.651, 131.311, 209.773", \
            "31.291, 37.0863, 42.1086, 50.7131, 58.0264, 70.3157, 80.633, 97.8073, 112.184, 136.222, 156.659, 235.255", \
            "35.2873, 41.9831, 47.8182, 57.8169, 66.3463, 80.7017, 92.7663, 112.847, 129.617, 157.522, 180.96, 260.68" \
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.89409, 9.377, 11.8647, 16.8375, 21.8101, 31.7573, 41.705, 61.6003, 81.4958, 121.287, 161.079, 320.247", \
            "7.49101, 9.76245, 12.1086, 16.9169, 21.819, 31.7597, 41.709, 61.603, 81.4972, 121.288, 161.08, 320.247", \
            "9.64055, 11.6027, 13.691, 18.1134, 22.7188, 32.1804, 41.8577, 61.614, 81.5015, 121.292, 161.083, 320.248", \
            "12.1954, 13.9961, 15.8051, 19.9307, 24.2527, 33.3207, 42.7027, 61.9096, 81.5412, 121.291, 161.085, 320.248", \
            "14.1576, 16.351, 18.2057, 21.9287, 26.1377, 34.8278, 43.9093, 62.6912, 81.9669, 121.3, 161.082, 320.247", \
            "17.6116, 20.1982, 22.4535, 26.552, 30.366, 38.4987, 47.098, 65.0707, 83.6816, 122.028, 161.197, 320.247", \
            "20.6228, 23.5195, 26.1704, 30.8013, 34.9182, 42.6744, 50.8931, 68.1881, 86.2347, 123.653, 162.1, 320.247", \
            "26.03, 29.631, 32.7307, 38.2777, 43.1006, 51.7303, 59.5022, 75.7323, 92.803, 128.598, 165.753, 320.539", \
            "30.8875, 35.0075, 38.655, 44.9328, 50.3855, 59.9968, 68.5023, 84.2281, 100.573, 135.006, 170.998, 322.456", \
            "39.5005, 44.6425, 49.0608, 56.7193, 63.3519, 74.7242, 84.6702, 102.104, 117.883, 150.318, 184.362, 329.936", \
            "47.1848, 53.1954, 58.3872, 67.2502, 74.8479, 87.8719, 99.0941, 118.566, 135.726, 167.412, 200.046, 340.57" \
          );
        }
      }
    }
  }
}
