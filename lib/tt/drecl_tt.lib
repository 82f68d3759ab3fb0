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
    cell_leakage_power : 3265472.7;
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
      capacitance : 0.00826;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00826;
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
            "0.00195, 0.00273, 0.00452", \
            "0.00286, 0.00371, 0.00544", \
            "0.00354, 0.00463, 0.00686" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00526, 0.00601, 0.00875", \
            "0.00728, 0.00816, 0.01072", \
            "0.01441, 0.01496, 0.01668" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00238, 0.00299, 0.00420", \
            "0.00257, 0.00345, 0.00517", \
            "0.00238, 0.00348, 0.00573" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00207, 0.00264, 0.00544", \
            "0.00512, 0.00571, 0.00747", \
            "0.01299, 0.01342, 0.01479" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00195, 0.00273, 0.00452", \
            "0.00286, 0.00371, 0.00544", \
            "0.00354, 0.00463, 0.00686" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00526, 0.00601, 0.00875", \
            "0.00728, 0.00816, 0.01072", \
            "0.01441, 0.01496, 0.01668" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00238, 0.00299, 0.00420", \
            "0.00257, 0.00345, 0.00517", \
            "0.00238, 0.00348, 0.00573" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00207, 0.00264, 0.00544", \
            "0.00512, 0.00571, 0.00747", \
            "0.01299, 0.01342, 0.01479" );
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
            "0.00181, 0.00260, 0.00441", \
            "0.00240, 0.00325, 0.00498", \
            "0.00234, 0.00343, 0.00565" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00517, 0.00594, 0.00873", \
            "0.00728, 0.00815, 0.01069", \
            "0.01443, 0.01498, 0.01667" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00253, 0.00314, 0.00435", \
            "0.00301, 0.00390, 0.00561", \
            "0.00356, 0.00466, 0.00692" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00206, 0.00263, 0.00564", \
            "0.00511, 0.00571, 0.00747", \
            "0.01297, 0.01341, 0.01479" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00181, 0.00260, 0.00441", \
            "0.00240, 0.00325, 0.00498", \
            "0.00234, 0.00343, 0.00565" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00517, 0.00594, 0.00873", \
            "0.00728, 0.00815, 0.01069", \
            "0.01443, 0.01498, 0.01667" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00253, 0.00314, 0.00435", \
            "0.00301, 0.00390, 0.00561", \
            "0.00356, 0.00466, 0.00692" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00206, 0.00263, 0.00564", \
            "0.00511, 0.00571, 0.00747", \
            "0.01297, 0.01341, 0.01479" );
        }
      }
    }
  }
}
