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
    cell_leakage_power : 3017229.1;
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
      capacitance : 0.00953;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00953;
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
            "0.00246, 0.00337, 0.00530", \
            "0.00341, 0.00435, 0.00630", \
            "0.00412, 0.00531, 0.00777" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00542, 0.00643, 0.00964", \
            "0.00884, 0.00967, 0.01224", \
            "0.01720, 0.01779, 0.01961" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00297, 0.00363, 0.00490", \
            "0.00321, 0.00418, 0.00607", \
            "0.00310, 0.00430, 0.00678" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00240, 0.00297, 0.00640", \
            "0.00603, 0.00665, 0.00847", \
            "0.01536, 0.01581, 0.01725" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00246, 0.00337, 0.00530", \
            "0.00341, 0.00435, 0.00630", \
            "0.00412, 0.00531, 0.00777" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00542, 0.00643, 0.00964", \
            "0.00884, 0.00967, 0.01224", \
            "0.01720, 0.01779, 0.01961" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00297, 0.00363, 0.00490", \
            "0.00321, 0.00418, 0.00607", \
            "0.00310, 0.00430, 0.00678" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00240, 0.00297, 0.00640", \
            "0.00603, 0.00665, 0.00847", \
            "0.01536, 0.01581, 0.01725" );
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
            "0.00235, 0.00325, 0.00520", \
            "0.00300, 0.00394, 0.00590", \
            "0.00305, 0.00424, 0.00670" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00536, 0.00639, 0.00963", \
            "0.00883, 0.00964, 0.01225", \
            "0.01722, 0.01781, 0.01960" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00310, 0.00376, 0.00503", \
            "0.00360, 0.00458, 0.00647", \
            "0.00414, 0.00534, 0.00783" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00238, 0.00297, 0.00657", \
            "0.00601, 0.00664, 0.00846", \
            "0.01534, 0.01580, 0.01724" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00235, 0.00325, 0.00520", \
            "0.00300, 0.00394, 0.00590", \
            "0.00305, 0.00424, 0.00670" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00536, 0.00639, 0.00963", \
            "0.00883, 0.00964, 0.01225", \
            "0.01722, 0.01781, 0.01960" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00310, 0.00376, 0.00503", \
            "0.00360, 0.00458, 0.00647", \
            "0.00414, 0.00534, 0.00783" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00238, 0.00297, 0.00657", \
            "0.00601, 0.00664, 0.00846", \
            "0.01534, 0.01580, 0.01724" );
        }
      }
    }
  }
}
