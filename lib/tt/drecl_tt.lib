/* drecl_tt : drecl cells at tt, written by the drecl characteriser */
library (drecl_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 27;
  operating_conditions (tt) {
    process : 1;
    voltage : 3.3;
    temperature : 27;
  }
  default_operating_conditions : tt;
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
  voltage_map (VCC, 3.3);
  voltage_map (VEE, 0);
  lu_table_template (drecl_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.015, 0.04");
    index_2 ("0.002, 0.006, 0.015");
  }
  cell (drecl_buf_x1) {
    area : 745.9200;
    cell_leakage_power : 3311551.4;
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
      capacitance : 0.00831;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00831;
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
            "0.00198, 0.00276, 0.00454", \
            "0.00289, 0.00374, 0.00548", \
            "0.00355, 0.00464, 0.00688" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00525, 0.00599, 0.00874", \
            "0.00715, 0.00806, 0.01065", \
            "0.01443, 0.01498, 0.01668" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00237, 0.00298, 0.00418", \
            "0.00256, 0.00345, 0.00517", \
            "0.00238, 0.00348, 0.00573" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00207, 0.00264, 0.00553", \
            "0.00517, 0.00576, 0.00754", \
            "0.01308, 0.01351, 0.01488" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00198, 0.00276, 0.00454", \
            "0.00289, 0.00374, 0.00548", \
            "0.00355, 0.00464, 0.00688" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00525, 0.00599, 0.00874", \
            "0.00715, 0.00806, 0.01065", \
            "0.01443, 0.01498, 0.01668" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00237, 0.00298, 0.00418", \
            "0.00256, 0.00345, 0.00517", \
            "0.00238, 0.00348, 0.00573" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00207, 0.00264, 0.00553", \
            "0.00517, 0.00576, 0.00754", \
            "0.01308, 0.01351, 0.01488" );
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
            "0.00184, 0.00262, 0.00442", \
            "0.00242, 0.00328, 0.00501", \
            "0.00234, 0.00343, 0.00566" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00516, 0.00593, 0.00872", \
            "0.00716, 0.00805, 0.01063", \
            "0.01445, 0.01499, 0.01668" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00252, 0.00312, 0.00432", \
            "0.00301, 0.00390, 0.00562", \
            "0.00357, 0.00467, 0.00692" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00206, 0.00262, 0.00573", \
            "0.00516, 0.00576, 0.00754", \
            "0.01306, 0.01349, 0.01488" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00184, 0.00262, 0.00442", \
            "0.00242, 0.00328, 0.00501", \
            "0.00234, 0.00343, 0.00566" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00516, 0.00593, 0.00872", \
            "0.00716, 0.00805, 0.01063", \
            "0.01445, 0.01499, 0.01668" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00252, 0.00312, 0.00432", \
            "0.00301, 0.00390, 0.00562", \
            "0.00357, 0.00467, 0.00692" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00206, 0.00262, 0.00573", \
            "0.00516, 0.00576, 0.00754", \
            "0.01306, 0.01349, 0.01488" );
        }
      }
    }
  }
}
