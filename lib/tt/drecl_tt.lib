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
  lu_table_template (drecl_constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.005, 0.015, 0.04");
    index_2 ("0.005, 0.015, 0.04");
  }
  cell (drecl_bias) {
    area : 1411.2000;
    cell_leakage_power : 4584657.0;
    pg_pin (VCC) {
      pg_type : primary_power;
      voltage_name : VCC;
    }
    pg_pin (VEE) {
      pg_type : primary_ground;
      voltage_name : VEE;
    }
    pin (VB) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
    }
  }
  cell (drecl_buf_x1) {
    area : 987.8400;
    cell_leakage_power : 3260383.7;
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
      capacitance : 0.00725;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00725;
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
            "0.00250, 0.00342, 0.00519", \
            "0.00307, 0.00413, 0.00627", \
            "0.00354, 0.00473, 0.00730" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00538, 0.00620, 0.00898", \
            "0.01177, 0.01224, 0.01382", \
            "0.02718, 0.02745, 0.02840" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00296, 0.00374, 0.00516", \
            "0.00319, 0.00428, 0.00645", \
            "0.00354, 0.00473, 0.00733" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00318, 0.00384, 0.00671", \
            "0.00933, 0.00974, 0.01102", \
            "0.02555, 0.02572, 0.02642" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00250, 0.00342, 0.00519", \
            "0.00307, 0.00413, 0.00627", \
            "0.00354, 0.00473, 0.00730" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00538, 0.00620, 0.00898", \
            "0.01177, 0.01224, 0.01382", \
            "0.02718, 0.02745, 0.02840" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00296, 0.00374, 0.00516", \
            "0.00319, 0.00428, 0.00645", \
            "0.00354, 0.00473, 0.00733" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00318, 0.00384, 0.00671", \
            "0.00933, 0.00974, 0.01102", \
            "0.02555, 0.02572, 0.02642" );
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
            "0.00250, 0.00342, 0.00519", \
            "0.00307, 0.00413, 0.00627", \
            "0.00354, 0.00473, 0.00730" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00538, 0.00620, 0.00898", \
            "0.01177, 0.01224, 0.01382", \
            "0.02718, 0.02745, 0.02840" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00296, 0.00374, 0.00516", \
            "0.00319, 0.00428, 0.00645", \
            "0.00354, 0.00473, 0.00733" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00318, 0.00384, 0.00671", \
            "0.00933, 0.00974, 0.01102", \
            "0.02555, 0.02572, 0.02642" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00250, 0.00342, 0.00519", \
            "0.00307, 0.00413, 0.00627", \
            "0.00354, 0.00473, 0.00730" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00538, 0.00620, 0.00898", \
            "0.01177, 0.01224, 0.01382", \
            "0.02718, 0.02745, 0.02840" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00296, 0.00374, 0.00516", \
            "0.00319, 0.00428, 0.00645", \
            "0.00354, 0.00473, 0.00733" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00318, 0.00384, 0.00671", \
            "0.00933, 0.00974, 0.01102", \
            "0.02555, 0.02572, 0.02642" );
        }
      }
    }
  }
  cell (drecl_div2_x1) {
    area : 6471.3600;
    cell_leakage_power : 26211648.4;
    pg_pin (VCC) {
      pg_type : primary_power;
      voltage_name : VCC;
    }
    pg_pin (VEE) {
      pg_type : primary_ground;
      voltage_name : VEE;
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "IQN";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.03441;
      clock : true;
      min_pulse_width_high : 0.00883;
      min_pulse_width_low : 0.01168;
    }
    pin (CLK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.03441;
    }
    pin (Q) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01526, 0.01551, 0.01606", \
            "0.01591, 0.01615, 0.01670", \
            "0.01631, 0.01656, 0.01708" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01116, 0.01111, 0.01106", \
            "0.01141, 0.01136, 0.01134", \
            "0.01604, 0.01601, 0.01600" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01517, 0.01547, 0.01624", \
            "0.01562, 0.01591, 0.01662", \
            "0.01543, 0.01569, 0.01631" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00931, 0.00926, 0.00930", \
            "0.00953, 0.00951, 0.00960", \
            "0.01404, 0.01404, 0.01411" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01526, 0.01551, 0.01606", \
            "0.01591, 0.01615, 0.01670", \
            "0.01631, 0.01656, 0.01708" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01116, 0.01111, 0.01106", \
            "0.01141, 0.01136, 0.01134", \
            "0.01604, 0.01601, 0.01600" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01517, 0.01547, 0.01624", \
            "0.01562, 0.01591, 0.01662", \
            "0.01543, 0.01569, 0.01631" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00931, 0.00926, 0.00930", \
            "0.00953, 0.00951, 0.00960", \
            "0.01404, 0.01404, 0.01411" );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01492, 0.01517, 0.01571", \
            "0.01544, 0.01569, 0.01623", \
            "0.01531, 0.01556, 0.01609" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01130, 0.01125, 0.01122", \
            "0.01149, 0.01145, 0.01144", \
            "0.01597, 0.01595, 0.01594" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01554, 0.01583, 0.01657", \
            "0.01608, 0.01636, 0.01706", \
            "0.01635, 0.01662, 0.01723" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00985, 0.00982, 0.00987", \
            "0.01005, 0.01002, 0.01011", \
            "0.01442, 0.01442, 0.01448" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01492, 0.01517, 0.01571", \
            "0.01544, 0.01569, 0.01623", \
            "0.01531, 0.01556, 0.01609" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01130, 0.01125, 0.01122", \
            "0.01149, 0.01145, 0.01144", \
            "0.01597, 0.01595, 0.01594" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01554, 0.01583, 0.01657", \
            "0.01608, 0.01636, 0.01706", \
            "0.01635, 0.01662, 0.01723" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00985, 0.00982, 0.00987", \
            "0.01005, 0.01002, 0.01011", \
            "0.01442, 0.01442, 0.01448" );
        }
      }
    }
  }
  cell (drecl_latch_x1) {
    area : 3870.7200;
    cell_leakage_power : 11572887.5;
    pg_pin (VCC) {
      pg_type : primary_power;
      voltage_name : VCC;
    }
    pg_pin (VEE) {
      pg_type : primary_ground;
      voltage_name : VEE;
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.01360;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (drecl_constraint_3x3) {
          values ( \
            "0.00766, 0.00844, 0.01020", \
            "0.01049, 0.00912, 0.00932", \
            "0.01488, 0.01146, 0.01176" );
        }
        fall_constraint (drecl_constraint_3x3) {
          values ( \
            "0.00795, 0.00873, 0.01010", \
            "0.01049, 0.00941, 0.00902", \
            "0.01391, 0.01127, 0.01176" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (drecl_constraint_3x3) {
          values ( \
            "-0.00270, -0.00309, -0.00211", \
            "-0.00172, -0.00221, -0.00172", \
            "-0.00182, -0.00201, -0.00426" );
        }
        fall_constraint (drecl_constraint_3x3) {
          values ( \
            "-0.00133, -0.00260, -0.00182", \
            "-0.00104, -0.00191, -0.00152", \
            "-0.00162, -0.00191, -0.00426" );
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.01360;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.01349;
      clock : true;
      min_pulse_width_high : 0.01036;
    }
    pin (CLK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.01349;
    }
    pin (Q) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01113, 0.01154, 0.01244", \
            "0.01281, 0.01322, 0.01409", \
            "0.01549, 0.01597, 0.01700" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00927, 0.00948, 0.01010", \
            "0.00796, 0.00834, 0.00936", \
            "0.01148, 0.01180, 0.01264" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01159, 0.01206, 0.01302", \
            "0.01298, 0.01343, 0.01435", \
            "0.01551, 0.01600, 0.01705" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00539, 0.00578, 0.00678", \
            "0.00567, 0.00601, 0.00691", \
            "0.00985, 0.01008, 0.01072" );
        }
      }
      timing () {
        related_pin : "D_N";
        timing_sense : negative_unate;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01113, 0.01154, 0.01244", \
            "0.01281, 0.01322, 0.01409", \
            "0.01549, 0.01597, 0.01700" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00927, 0.00948, 0.01010", \
            "0.00796, 0.00834, 0.00936", \
            "0.01148, 0.01180, 0.01264" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01159, 0.01206, 0.01302", \
            "0.01298, 0.01343, 0.01435", \
            "0.01551, 0.01600, 0.01705" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00539, 0.00578, 0.00678", \
            "0.00567, 0.00601, 0.00691", \
            "0.00985, 0.01008, 0.01072" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01476, 0.01518, 0.01611", \
            "0.01536, 0.01578, 0.01667", \
            "0.01593, 0.01636, 0.01728" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00861, 0.00883, 0.00963", \
            "0.00795, 0.00829, 0.00925", \
            "0.00942, 0.00975, 0.01066" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01512, 0.01559, 0.01656", \
            "0.01558, 0.01602, 0.01696", \
            "0.01595, 0.01640, 0.01734" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00564, 0.00601, 0.00698", \
            "0.00554, 0.00589, 0.00682", \
            "0.00753, 0.00775, 0.00837" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01476, 0.01518, 0.01611", \
            "0.01536, 0.01578, 0.01667", \
            "0.01593, 0.01636, 0.01728" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00861, 0.00883, 0.00963", \
            "0.00795, 0.00829, 0.00925", \
            "0.00942, 0.00975, 0.01066" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01512, 0.01559, 0.01656", \
            "0.01558, 0.01602, 0.01696", \
            "0.01595, 0.01640, 0.01734" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00564, 0.00601, 0.00698", \
            "0.00554, 0.00589, 0.00682", \
            "0.00753, 0.00775, 0.00837" );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01112, 0.01152, 0.01242", \
            "0.01280, 0.01321, 0.01408", \
            "0.01548, 0.01597, 0.01700" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00928, 0.00949, 0.01011", \
            "0.00796, 0.00834, 0.00935", \
            "0.01148, 0.01180, 0.01264" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01160, 0.01207, 0.01303", \
            "0.01299, 0.01344, 0.01437", \
            "0.01551, 0.01601, 0.01706" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00540, 0.00578, 0.00678", \
            "0.00567, 0.00601, 0.00691", \
            "0.00985, 0.01008, 0.01072" );
        }
      }
      timing () {
        related_pin : "D_N";
        timing_sense : positive_unate;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01112, 0.01152, 0.01242", \
            "0.01280, 0.01321, 0.01408", \
            "0.01548, 0.01597, 0.01700" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00928, 0.00949, 0.01011", \
            "0.00796, 0.00834, 0.00935", \
            "0.01148, 0.01180, 0.01264" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01160, 0.01207, 0.01303", \
            "0.01299, 0.01344, 0.01437", \
            "0.01551, 0.01601, 0.01706" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00540, 0.00578, 0.00678", \
            "0.00567, 0.00601, 0.00691", \
            "0.00985, 0.01008, 0.01072" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01474, 0.01516, 0.01608", \
            "0.01534, 0.01575, 0.01665", \
            "0.01590, 0.01634, 0.01726" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00861, 0.00883, 0.00963", \
            "0.00795, 0.00828, 0.00924", \
            "0.00942, 0.00975, 0.01065" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01514, 0.01561, 0.01658", \
            "0.01560, 0.01605, 0.01698", \
            "0.01598, 0.01643, 0.01737" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00565, 0.00602, 0.00699", \
            "0.00555, 0.00590, 0.00683", \
            "0.00754, 0.00775, 0.00837" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01474, 0.01516, 0.01608", \
            "0.01534, 0.01575, 0.01665", \
            "0.01590, 0.01634, 0.01726" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00861, 0.00883, 0.00963", \
            "0.00795, 0.00828, 0.00924", \
            "0.00942, 0.00975, 0.01065" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01514, 0.01561, 0.01658", \
            "0.01560, 0.01605, 0.01698", \
            "0.01598, 0.01643, 0.01737" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00565, 0.00602, 0.00699", \
            "0.00555, 0.00590, 0.00683", \
            "0.00754, 0.00775, 0.00837" );
        }
      }
    }
  }
  cell (drecl_mux2_x1) {
    area : 2923.2000;
    cell_leakage_power : 6523560.3;
    pg_pin (VCC) {
      pg_type : primary_power;
      voltage_name : VCC;
    }
    pg_pin (VEE) {
      pg_type : primary_ground;
      voltage_name : VEE;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00742;
    }
    pin (A0_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00742;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00729;
    }
    pin (A1_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00729;
    }
    pin (S) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00753;
    }
    pin (S_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00753;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "(S & A1) | (!S & A0)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        when : "!S";
        sdf_cond : "S == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00832, 0.00910, 0.01081", \
            "0.01038, 0.01111, 0.01271", \
            "0.01262, 0.01352, 0.01536" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00750, 0.00838, 0.01108", \
            "0.00856, 0.00932, 0.01174", \
            "0.01198, 0.01276, 0.01490" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00912, 0.00984, 0.01136", \
            "0.01059, 0.01135, 0.01287", \
            "0.01262, 0.01354, 0.01542" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00411, 0.00507, 0.00770", \
            "0.00515, 0.00588, 0.00807", \
            "0.00991, 0.01048, 0.01208" );
        }
      }
      timing () {
        related_pin : "A0_N";
        timing_sense : negative_unate;
        when : "!S";
        sdf_cond : "S == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00832, 0.00910, 0.01081", \
            "0.01038, 0.01111, 0.01271", \
            "0.01262, 0.01352, 0.01536" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00750, 0.00838, 0.01108", \
            "0.00856, 0.00932, 0.01174", \
            "0.01198, 0.01276, 0.01490" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00912, 0.00984, 0.01136", \
            "0.01059, 0.01135, 0.01287", \
            "0.01262, 0.01354, 0.01542" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00411, 0.00507, 0.00770", \
            "0.00515, 0.00588, 0.00807", \
            "0.00991, 0.01048, 0.01208" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00831, 0.00909, 0.01081", \
            "0.01038, 0.01110, 0.01271", \
            "0.01262, 0.01352, 0.01536" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00747, 0.00836, 0.01106", \
            "0.00856, 0.00932, 0.01173", \
            "0.01198, 0.01276, 0.01491" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00911, 0.00983, 0.01135", \
            "0.01059, 0.01134, 0.01287", \
            "0.01262, 0.01354, 0.01542" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00410, 0.00506, 0.00769", \
            "0.00515, 0.00588, 0.00806", \
            "0.00991, 0.01048, 0.01208" );
        }
      }
      timing () {
        related_pin : "A1_N";
        timing_sense : negative_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00831, 0.00909, 0.01081", \
            "0.01038, 0.01110, 0.01271", \
            "0.01262, 0.01352, 0.01536" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00747, 0.00836, 0.01106", \
            "0.00856, 0.00932, 0.01173", \
            "0.01198, 0.01276, 0.01491" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00911, 0.00983, 0.01135", \
            "0.01059, 0.01134, 0.01287", \
            "0.01262, 0.01354, 0.01542" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00410, 0.00506, 0.00769", \
            "0.00515, 0.00588, 0.00806", \
            "0.00991, 0.01048, 0.01208" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01322, 0.01399, 0.01569", \
            "0.01447, 0.01522, 0.01687", \
            "0.01631, 0.01719, 0.01903" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00818, 0.00902, 0.01155", \
            "0.00842, 0.00920, 0.01168", \
            "0.01192, 0.01272, 0.01485" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01371, 0.01448, 0.01608", \
            "0.01473, 0.01549, 0.01707", \
            "0.01631, 0.01724, 0.01913" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00482, 0.00573, 0.00824", \
            "0.00522, 0.00603, 0.00836", \
            "0.00958, 0.01018, 0.01188" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01322, 0.01399, 0.01569", \
            "0.01447, 0.01522, 0.01687", \
            "0.01631, 0.01719, 0.01903" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00818, 0.00902, 0.01155", \
            "0.00842, 0.00920, 0.01168", \
            "0.01192, 0.01272, 0.01485" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01371, 0.01448, 0.01608", \
            "0.01473, 0.01549, 0.01707", \
            "0.01631, 0.01724, 0.01913" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00482, 0.00573, 0.00824", \
            "0.00522, 0.00603, 0.00836", \
            "0.00958, 0.01018, 0.01188" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01315, 0.01392, 0.01562", \
            "0.01441, 0.01516, 0.01680", \
            "0.01627, 0.01715, 0.01899" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00821, 0.00904, 0.01156", \
            "0.00846, 0.00924, 0.01170", \
            "0.01195, 0.01275, 0.01488" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01376, 0.01453, 0.01613", \
            "0.01478, 0.01555, 0.01712", \
            "0.01635, 0.01728, 0.01917" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00483, 0.00574, 0.00825", \
            "0.00521, 0.00602, 0.00836", \
            "0.00954, 0.01014, 0.01184" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01315, 0.01392, 0.01562", \
            "0.01441, 0.01516, 0.01680", \
            "0.01627, 0.01715, 0.01899" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00821, 0.00904, 0.01156", \
            "0.00846, 0.00924, 0.01170", \
            "0.01195, 0.01275, 0.01488" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01376, 0.01453, 0.01613", \
            "0.01478, 0.01555, 0.01712", \
            "0.01635, 0.01728, 0.01917" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00483, 0.00574, 0.00825", \
            "0.00521, 0.00602, 0.00836", \
            "0.00954, 0.01014, 0.01184" );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      function : "!((S & A1) | (!S & A0))";
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        when : "!S";
        sdf_cond : "S == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00832, 0.00909, 0.01081", \
            "0.01038, 0.01110, 0.01271", \
            "0.01262, 0.01351, 0.01536" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00749, 0.00838, 0.01107", \
            "0.00856, 0.00932, 0.01173", \
            "0.01198, 0.01276, 0.01490" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00912, 0.00985, 0.01136", \
            "0.01060, 0.01135, 0.01288", \
            "0.01262, 0.01355, 0.01542" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00411, 0.00507, 0.00770", \
            "0.00515, 0.00588, 0.00807", \
            "0.00991, 0.01047, 0.01207" );
        }
      }
      timing () {
        related_pin : "A0_N";
        timing_sense : positive_unate;
        when : "!S";
        sdf_cond : "S == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00832, 0.00909, 0.01081", \
            "0.01038, 0.01110, 0.01271", \
            "0.01262, 0.01351, 0.01536" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00749, 0.00838, 0.01107", \
            "0.00856, 0.00932, 0.01173", \
            "0.01198, 0.01276, 0.01490" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00912, 0.00985, 0.01136", \
            "0.01060, 0.01135, 0.01288", \
            "0.01262, 0.01355, 0.01542" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00411, 0.00507, 0.00770", \
            "0.00515, 0.00588, 0.00807", \
            "0.00991, 0.01047, 0.01207" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00830, 0.00908, 0.01080", \
            "0.01037, 0.01110, 0.01270", \
            "0.01262, 0.01351, 0.01536" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00746, 0.00836, 0.01105", \
            "0.00856, 0.00932, 0.01173", \
            "0.01198, 0.01276, 0.01490" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00912, 0.00984, 0.01135", \
            "0.01059, 0.01134, 0.01287", \
            "0.01262, 0.01354, 0.01542" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00410, 0.00507, 0.00770", \
            "0.00515, 0.00588, 0.00806", \
            "0.00991, 0.01047, 0.01208" );
        }
      }
      timing () {
        related_pin : "A1_N";
        timing_sense : positive_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00830, 0.00908, 0.01080", \
            "0.01037, 0.01110, 0.01270", \
            "0.01262, 0.01351, 0.01536" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00746, 0.00836, 0.01105", \
            "0.00856, 0.00932, 0.01173", \
            "0.01198, 0.01276, 0.01490" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00912, 0.00984, 0.01135", \
            "0.01059, 0.01134, 0.01287", \
            "0.01262, 0.01354, 0.01542" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00410, 0.00507, 0.00770", \
            "0.00515, 0.00588, 0.00806", \
            "0.00991, 0.01047, 0.01208" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01314, 0.01391, 0.01562", \
            "0.01440, 0.01515, 0.01680", \
            "0.01627, 0.01715, 0.01899" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00820, 0.00904, 0.01156", \
            "0.00846, 0.00923, 0.01170", \
            "0.01195, 0.01275, 0.01488" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01377, 0.01454, 0.01614", \
            "0.01479, 0.01556, 0.01713", \
            "0.01636, 0.01728, 0.01917" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00483, 0.00574, 0.00825", \
            "0.00521, 0.00602, 0.00836", \
            "0.00953, 0.01013, 0.01184" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01314, 0.01391, 0.01562", \
            "0.01440, 0.01515, 0.01680", \
            "0.01627, 0.01715, 0.01899" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00820, 0.00904, 0.01156", \
            "0.00846, 0.00923, 0.01170", \
            "0.01195, 0.01275, 0.01488" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01377, 0.01454, 0.01614", \
            "0.01479, 0.01556, 0.01713", \
            "0.01636, 0.01728, 0.01917" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00483, 0.00574, 0.00825", \
            "0.00521, 0.00602, 0.00836", \
            "0.00953, 0.01013, 0.01184" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01321, 0.01398, 0.01568", \
            "0.01446, 0.01521, 0.01686", \
            "0.01630, 0.01718, 0.01902" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00817, 0.00901, 0.01155", \
            "0.00841, 0.00920, 0.01168", \
            "0.01192, 0.01272, 0.01485" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01371, 0.01449, 0.01608", \
            "0.01473, 0.01550, 0.01707", \
            "0.01632, 0.01724, 0.01913" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00483, 0.00573, 0.00824", \
            "0.00522, 0.00603, 0.00836", \
            "0.00957, 0.01017, 0.01187" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01321, 0.01398, 0.01568", \
            "0.01446, 0.01521, 0.01686", \
            "0.01630, 0.01718, 0.01902" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00817, 0.00901, 0.01155", \
            "0.00841, 0.00920, 0.01168", \
            "0.01192, 0.01272, 0.01485" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01371, 0.01449, 0.01608", \
            "0.01473, 0.01550, 0.01707", \
            "0.01632, 0.01724, 0.01913" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00483, 0.00573, 0.00824", \
            "0.00522, 0.00603, 0.00836", \
            "0.00957, 0.01017, 0.01187" );
        }
      }
    }
  }
}
