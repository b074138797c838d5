library (jig_orbit_tt_0p70v_25c) {
  comment : "Written by jig-orbit from runs 'test case, 2x2 tables', 'test case, small tables'.";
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
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 80");
    index_2 ("0.72, 1.44");
  }
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 40, 80");
    index_2 ("0.72, 1.44, 2.88");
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
      capacitance : 0.52;
      rise_capacitance : 0.52;
      rise_capacitance_range (0.447, 0.52);
      fall_capacitance : 0.48;
      fall_capacitance_range (0.432, 0.48);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.64;
      rise_capacitance : 0.61;
      rise_capacitance_range (0.525, 0.61);
      fall_capacitance : 0.64;
      fall_capacitance_range (0.576, 0.64);
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 80");
          index_2 ("5, 80");
          values ( \
            "12.5, 9.4", \
            "21.7, 18.2" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 80");
          index_2 ("5, 80");
          values ( \
            "15.1, 11.8", \
            "26.3, 22.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 80");
          index_2 ("5, 80");
          values ( \
            "-4.2, 1.3", \
            "-9.6, -3.8" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 80");
          index_2 ("5, 80");
          values ( \
            "-2.7, 3.5", \
            "-8.1, -1.9" \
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
        cell_rise (delay_template_2x2) {
          index_1 ("5, 80");
          index_2 ("0.72, 1.44");
          values ( \
            "nan, 24.9", \
            "27.3, 31.2" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("5, 80");
          index_2 ("0.72, 1.44");
          values ( \
            "8.1, 12.6", \
            "9, 13.4" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("5, 80");
          index_2 ("0.72, 1.44");
          values ( \
            "19.8, 22.7", \
            "25.5, 28.6" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("5, 80");
          index_2 ("0.72, 1.44");
          values ( \
            "6.9, 10.3", \
            "7.6, 11.1" \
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
      capacitance : 0.52;
      rise_capacitance : 0.52;
      rise_capacitance_range (0.52, 0.52);
      fall_capacitance : 0.5;
      fall_capacitance_range (0.5, 0.5);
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
        cell_rise (delay_template_3x3) {
          index_1 ("5, 40, 80");
          index_2 ("0.72, 1.44, 2.88");
          values ( \
            "6.1, 7.9, 11.2", \
            "9.4, 11.3, 14.8", \
            "12.8, 14.9, 18.6" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("5, 40, 80");
          index_2 ("0.72, 1.44, 2.88");
          values ( \
            "5.2, 7.8, 12.9", \
            "8.3, 10.4, 15.1", \
            "11.6, 13.5, 18" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("5, 40, 80");
          index_2 ("0.72, 1.44, 2.88");
          values ( \
            "5.4, 6.9, 9.8", \
            "8.7, 10.2, 13.2", \
            "11.9, 13.6, 16.9" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("5, 40, 80");
          index_2 ("0.72, 1.44, 2.88");
          values ( \
            "4.1, 6, 9.9", \
            "6.8, 8.5, 12.2", \
            "9.6, 11.2, 14.9" \
          );
        }
      }
    }
  }
}
