/* drecl_ss : drecl cells at ss, written by the drecl characteriser */
library (drecl_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.135;
  nom_temperature : 85;
  operating_conditions (ss) {
    process : 1;
    voltage : 3.135;
    temperature : 85;
  }
  default_operating_conditions : ss;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  voltage_map (VCC, 3.135);
  voltage_map (VEE, 0);
  lu_table_template (drecl_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.015, 0.04");
    index_2 ("0.002, 0.006, 0.015");
  }
  cell (drecl_buf_x1) {
    area : 745.9200;
    cell_leakage_power : 2693047.6;
    pg_pin (VCC) {
      pg_type : primary_power;
      voltage_name : VCC;
    }
    pg_pin (VEE) {
      pg_type : primary_ground;
      voltage_name : VEE;
    }
    pin (A) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00912;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00912;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00232, 0.00325, 0.00521", \
            "0.00328, 0.00421, 0.00614", \
            "0.00405, 0.00523, 0.00765" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00554, 0.00654, 0.00971", \
            "0.00935, 0.01004, 0.01248", \
            "0.01687, 0.01749, 0.01936" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00299, 0.00364, 0.00488", \
            "0.00323, 0.00419, 0.00605", \
            "0.00311, 0.00430, 0.00676" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00229, 0.00284, 0.00601", \
            "0.00572, 0.00634, 0.00811", \
            "0.01466, 0.01512, 0.01657" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00232, 0.00325, 0.00521", \
            "0.00328, 0.00421, 0.00614", \
            "0.00405, 0.00523, 0.00765" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00554, 0.00654, 0.00971", \
            "0.00935, 0.01004, 0.01248", \
            "0.01687, 0.01749, 0.01936" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00299, 0.00364, 0.00488", \
            "0.00323, 0.00419, 0.00605", \
            "0.00311, 0.00430, 0.00676" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00229, 0.00284, 0.00601", \
            "0.00572, 0.00634, 0.00811", \
            "0.01466, 0.01512, 0.01657" );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00222, 0.00315, 0.00512", \
            "0.00289, 0.00382, 0.00575", \
            "0.00303, 0.00421, 0.00663" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00548, 0.00649, 0.00969", \
            "0.00931, 0.00999, 0.01247", \
            "0.01690, 0.01751, 0.01936" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00311, 0.00377, 0.00501", \
            "0.00360, 0.00456, 0.00642", \
            "0.00410, 0.00530, 0.00775" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00227, 0.00284, 0.00620", \
            "0.00571, 0.00633, 0.00810", \
            "0.01464, 0.01511, 0.01657" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00222, 0.00315, 0.00512", \
            "0.00289, 0.00382, 0.00575", \
            "0.00303, 0.00421, 0.00663" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00548, 0.00649, 0.00969", \
            "0.00931, 0.00999, 0.01247", \
            "0.01690, 0.01751, 0.01936" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00311, 0.00377, 0.00501", \
            "0.00360, 0.00456, 0.00642", \
            "0.00410, 0.00530, 0.00775" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00227, 0.00284, 0.00620", \
            "0.00571, 0.00633, 0.00810", \
            "0.01464, 0.01511, 0.01657" );
        }
      }
    }
  }
}
