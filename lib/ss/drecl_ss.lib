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
  lu_table_template (drecl_constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.005, 0.015, 0.04");
    index_2 ("0.005, 0.015, 0.04");
  }
  cell (drecl_bias) {
    area : 1411.2000;
    cell_leakage_power : 3726116.8;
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
    cell_leakage_power : 2689659.4;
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
      capacitance : 0.00807;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00807;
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
            "0.00301, 0.00403, 0.00592", \
            "0.00358, 0.00471, 0.00703", \
            "0.00411, 0.00540, 0.00816" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00564, 0.00669, 0.00987", \
            "0.01285, 0.01329, 0.01489", \
            "0.02840, 0.02875, 0.02987" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00360, 0.00439, 0.00590", \
            "0.00387, 0.00504, 0.00731", \
            "0.00412, 0.00541, 0.00822" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00325, 0.00408, 0.00736", \
            "0.00938, 0.00988, 0.01127", \
            "0.02588, 0.02610, 0.02695" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00301, 0.00403, 0.00592", \
            "0.00358, 0.00471, 0.00703", \
            "0.00411, 0.00540, 0.00816" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00564, 0.00669, 0.00987", \
            "0.01285, 0.01329, 0.01489", \
            "0.02840, 0.02875, 0.02987" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00360, 0.00439, 0.00590", \
            "0.00387, 0.00504, 0.00731", \
            "0.00412, 0.00541, 0.00822" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00325, 0.00408, 0.00736", \
            "0.00938, 0.00988, 0.01127", \
            "0.02588, 0.02610, 0.02695" );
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
            "0.00301, 0.00403, 0.00592", \
            "0.00358, 0.00471, 0.00703", \
            "0.00411, 0.00540, 0.00816" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00564, 0.00669, 0.00987", \
            "0.01285, 0.01329, 0.01489", \
            "0.02840, 0.02875, 0.02987" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00360, 0.00439, 0.00590", \
            "0.00387, 0.00504, 0.00731", \
            "0.00412, 0.00541, 0.00822" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00325, 0.00408, 0.00736", \
            "0.00938, 0.00988, 0.01127", \
            "0.02588, 0.02610, 0.02695" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00301, 0.00403, 0.00592", \
            "0.00358, 0.00471, 0.00703", \
            "0.00411, 0.00540, 0.00816" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00564, 0.00669, 0.00987", \
            "0.01285, 0.01329, 0.01489", \
            "0.02840, 0.02875, 0.02987" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00360, 0.00439, 0.00590", \
            "0.00387, 0.00504, 0.00731", \
            "0.00412, 0.00541, 0.00822" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00325, 0.00408, 0.00736", \
            "0.00938, 0.00988, 0.01127", \
            "0.02588, 0.02610, 0.02695" );
        }
      }
    }
  }
  cell (drecl_div2_x1) {
    area : 4515.8400;
    cell_leakage_power : 13439563.5;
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
      capacitance : 0.02229;
      clock : true;
      min_pulse_width_high : 0.01189;
      min_pulse_width_low : 0.01870;
    }
    pin (CLK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.02229;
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
            "0.02216, 0.02249, 0.02323", \
            "0.02261, 0.02294, 0.02368", \
            "0.02331, 0.02364, 0.02436" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01757, 0.01746, 0.01729", \
            "0.01744, 0.01734, 0.01722", \
            "0.02176, 0.02169, 0.02162" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.02207, 0.02245, 0.02339", \
            "0.02234, 0.02273, 0.02366", \
            "0.02255, 0.02290, 0.02373" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.01494, 0.01485, 0.01476", \
            "0.01482, 0.01475, 0.01472", \
            "0.01883, 0.01879, 0.01880" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.02216, 0.02249, 0.02323", \
            "0.02261, 0.02294, 0.02368", \
            "0.02331, 0.02364, 0.02436" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01757, 0.01746, 0.01729", \
            "0.01744, 0.01734, 0.01722", \
            "0.02176, 0.02169, 0.02162" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.02207, 0.02245, 0.02339", \
            "0.02234, 0.02273, 0.02366", \
            "0.02255, 0.02290, 0.02373" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.01494, 0.01485, 0.01476", \
            "0.01482, 0.01475, 0.01472", \
            "0.01883, 0.01879, 0.01880" );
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
            "0.02153, 0.02185, 0.02259", \
            "0.02185, 0.02218, 0.02292", \
            "0.02223, 0.02255, 0.02327" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01762, 0.01752, 0.01739", \
            "0.01744, 0.01736, 0.01726", \
            "0.02172, 0.02167, 0.02160" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.02236, 0.02273, 0.02365", \
            "0.02272, 0.02310, 0.02401", \
            "0.02321, 0.02356, 0.02439" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.01572, 0.01564, 0.01557", \
            "0.01562, 0.01555, 0.01554", \
            "0.01938, 0.01934, 0.01935" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.02153, 0.02185, 0.02259", \
            "0.02185, 0.02218, 0.02292", \
            "0.02223, 0.02255, 0.02327" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01762, 0.01752, 0.01739", \
            "0.01744, 0.01736, 0.01726", \
            "0.02172, 0.02167, 0.02160" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.02236, 0.02273, 0.02365", \
            "0.02272, 0.02310, 0.02401", \
            "0.02321, 0.02356, 0.02439" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.01572, 0.01564, 0.01557", \
            "0.01562, 0.01555, 0.01554", \
            "0.01938, 0.01934, 0.01935" );
        }
      }
    }
  }
  cell (drecl_latch_x1) {
    area : 1774.0800;
    cell_leakage_power : 2677834.3;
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
      capacitance : 0.00813;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (drecl_constraint_3x3) {
          values ( \
            "0.00404, 0.00355, 0.00463", \
            "0.00248, 0.00248, 0.00326", \
            "0.00736, 0.00736, 0.00736" );
        }
        fall_constraint (drecl_constraint_3x3) {
          values ( \
            "0.00727, 0.00883, 0.01312", \
            "0.01342, 0.01459, 0.01957", \
            "0.02445, 0.02152, 0.03520" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (drecl_constraint_3x3) {
          values ( \
            "0.00609, 0.00678, 0.01742", \
            "0.00941, 0.00990, 0.01391", \
            "0.01859, 0.02191, 0.01547" );
        }
        fall_constraint (drecl_constraint_3x3) {
          values ( \
            "0.00521, 0.01078, 0.02338", \
            "0.00658, 0.01312, 0.03090", \
            "0.01068, 0.00971, 0.01615" );
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00813;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00845;
      clock : true;
      min_pulse_width_high : 0.00883;
    }
    pin (CLK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00845;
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
            "0.00720, 0.00798, 0.00985", \
            "0.00833, 0.00921, 0.01116", \
            "0.00949, 0.01063, 0.01306" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01227, 0.01376, 0.01740", \
            "0.01636, 0.01744, 0.02029", \
            "0.03033, 0.03107, 0.03295" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00617, 0.00701, 0.00903", \
            "0.00790, 0.00880, 0.01066", \
            "0.00935, 0.01050, 0.01296" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00950, 0.01151, 0.01594", \
            "0.01190, 0.01299, 0.01672", \
            "0.02772, 0.02825, 0.02963" );
        }
      }
      timing () {
        related_pin : "D_N";
        timing_sense : negative_unate;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00720, 0.00798, 0.00985", \
            "0.00833, 0.00921, 0.01116", \
            "0.00949, 0.01063, 0.01306" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01227, 0.01376, 0.01740", \
            "0.01636, 0.01744, 0.02029", \
            "0.03033, 0.03107, 0.03295" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00617, 0.00701, 0.00903", \
            "0.00790, 0.00880, 0.01066", \
            "0.00935, 0.01050, 0.01296" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00950, 0.01151, 0.01594", \
            "0.01190, 0.01299, 0.01672", \
            "0.02772, 0.02825, 0.02963" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00779, 0.00887, 0.01112", \
            "0.00807, 0.00908, 0.01130", \
            "0.00667, 0.00798, 0.01076" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01451, 0.01575, 0.01901", \
            "0.01797, 0.01888, 0.02146", \
            "0.02417, 0.02547, 0.02844" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01166, 0.01267, 0.01483", \
            "0.01203, 0.01298, 0.01492", \
            "0.00999, 0.01147, 0.01452" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00952, 0.01141, 0.01573", \
            "0.00899, 0.01043, 0.01435", \
            "0.01579, 0.01732, 0.02057" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00779, 0.00887, 0.01112", \
            "0.00807, 0.00908, 0.01130", \
            "0.00667, 0.00798, 0.01076" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01451, 0.01575, 0.01901", \
            "0.01797, 0.01888, 0.02146", \
            "0.02417, 0.02547, 0.02844" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01166, 0.01267, 0.01483", \
            "0.01203, 0.01298, 0.01492", \
            "0.00999, 0.01147, 0.01452" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00952, 0.01141, 0.01573", \
            "0.00899, 0.01043, 0.01435", \
            "0.01579, 0.01732, 0.02057" );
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
            "0.00767, 0.00842, 0.01027", \
            "0.00878, 0.00965, 0.01157", \
            "0.00996, 0.01109, 0.01350" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01268, 0.01426, 0.01799", \
            "0.01657, 0.01776, 0.02075", \
            "0.03049, 0.03127, 0.03323" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00656, 0.00742, 0.00946", \
            "0.00831, 0.00918, 0.01100", \
            "0.00983, 0.01096, 0.01340" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.01026, 0.01225, 0.01668", \
            "0.01223, 0.01353, 0.01740", \
            "0.02784, 0.02840, 0.02985" );
        }
      }
      timing () {
        related_pin : "D_N";
        timing_sense : positive_unate;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00767, 0.00842, 0.01027", \
            "0.00878, 0.00965, 0.01157", \
            "0.00996, 0.01109, 0.01350" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01268, 0.01426, 0.01799", \
            "0.01657, 0.01776, 0.02075", \
            "0.03049, 0.03127, 0.03323" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00656, 0.00742, 0.00946", \
            "0.00831, 0.00918, 0.01100", \
            "0.00983, 0.01096, 0.01340" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.01026, 0.01225, 0.01668", \
            "0.01223, 0.01353, 0.01740", \
            "0.02784, 0.02840, 0.02985" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00842, 0.00942, 0.01158", \
            "0.00856, 0.00955, 0.01173", \
            "0.00713, 0.00844, 0.01120" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01502, 0.01633, 0.01965", \
            "0.01827, 0.01925, 0.02192", \
            "0.02432, 0.02566, 0.02873" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01203, 0.01303, 0.01519", \
            "0.01235, 0.01328, 0.01521", \
            "0.01034, 0.01181, 0.01483" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.01007, 0.01198, 0.01633", \
            "0.00934, 0.01087, 0.01491", \
            "0.01601, 0.01756, 0.02085" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00842, 0.00942, 0.01158", \
            "0.00856, 0.00955, 0.01173", \
            "0.00713, 0.00844, 0.01120" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01502, 0.01633, 0.01965", \
            "0.01827, 0.01925, 0.02192", \
            "0.02432, 0.02566, 0.02873" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01203, 0.01303, 0.01519", \
            "0.01235, 0.01328, 0.01521", \
            "0.01034, 0.01181, 0.01483" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.01007, 0.01198, 0.01633", \
            "0.00934, 0.01087, 0.01491", \
            "0.01601, 0.01756, 0.02085" );
        }
      }
    }
  }
  cell (drecl_mux2_x1) {
    area : 1935.3600;
    cell_leakage_power : 2677800.2;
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
      capacitance : 0.00823;
    }
    pin (A0_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00823;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00811;
    }
    pin (A1_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00811;
    }
    pin (S) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00835;
    }
    pin (S_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00835;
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
            "0.00465, 0.00547, 0.00739", \
            "0.00555, 0.00656, 0.00868", \
            "0.00631, 0.00754, 0.01016" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00781, 0.00919, 0.01269", \
            "0.01383, 0.01449, 0.01668", \
            "0.02882, 0.02934, 0.03077" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00476, 0.00541, 0.00703", \
            "0.00568, 0.00669, 0.00872", \
            "0.00625, 0.00750, 0.01016" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00472, 0.00624, 0.01045", \
            "0.01026, 0.01088, 0.01260", \
            "0.02629, 0.02667, 0.02780" );
        }
      }
      timing () {
        related_pin : "A0_N";
        timing_sense : negative_unate;
        when : "!S";
        sdf_cond : "S == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00465, 0.00547, 0.00739", \
            "0.00555, 0.00656, 0.00868", \
            "0.00631, 0.00754, 0.01016" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00781, 0.00919, 0.01269", \
            "0.01383, 0.01449, 0.01668", \
            "0.02882, 0.02934, 0.03077" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00476, 0.00541, 0.00703", \
            "0.00568, 0.00669, 0.00872", \
            "0.00625, 0.00750, 0.01016" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00472, 0.00624, 0.01045", \
            "0.01026, 0.01088, 0.01260", \
            "0.02629, 0.02667, 0.02780" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00463, 0.00545, 0.00737", \
            "0.00553, 0.00654, 0.00866", \
            "0.00630, 0.00753, 0.01015" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00783, 0.00921, 0.01270", \
            "0.01392, 0.01457, 0.01673", \
            "0.02888, 0.02941, 0.03084" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00476, 0.00542, 0.00703", \
            "0.00568, 0.00669, 0.00872", \
            "0.00625, 0.00749, 0.01015" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00468, 0.00618, 0.01036", \
            "0.01022, 0.01084, 0.01254", \
            "0.02626, 0.02664, 0.02776" );
        }
      }
      timing () {
        related_pin : "A1_N";
        timing_sense : negative_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00463, 0.00545, 0.00737", \
            "0.00553, 0.00654, 0.00866", \
            "0.00630, 0.00753, 0.01015" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00783, 0.00921, 0.01270", \
            "0.01392, 0.01457, 0.01673", \
            "0.02888, 0.02941, 0.03084" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00476, 0.00542, 0.00703", \
            "0.00568, 0.00669, 0.00872", \
            "0.00625, 0.00749, 0.01015" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00468, 0.00618, 0.01036", \
            "0.01022, 0.01084, 0.01254", \
            "0.02626, 0.02664, 0.02776" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00852, 0.00961, 0.01193", \
            "0.00959, 0.01067, 0.01299", \
            "0.01054, 0.01177, 0.01442" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01153, 0.01295, 0.01645", \
            "0.01661, 0.01753, 0.02008", \
            "0.03063, 0.03124, 0.03292" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01053, 0.01146, 0.01349", \
            "0.01138, 0.01231, 0.01422", \
            "0.01125, 0.01258, 0.01537" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00720, 0.00877, 0.01254", \
            "0.00808, 0.00913, 0.01224", \
            "0.02125, 0.02189, 0.02360" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00852, 0.00961, 0.01193", \
            "0.00959, 0.01067, 0.01299", \
            "0.01054, 0.01177, 0.01442" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01153, 0.01295, 0.01645", \
            "0.01661, 0.01753, 0.02008", \
            "0.03063, 0.03124, 0.03292" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01053, 0.01146, 0.01349", \
            "0.01138, 0.01231, 0.01422", \
            "0.01125, 0.01258, 0.01537" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00720, 0.00877, 0.01254", \
            "0.00808, 0.00913, 0.01224", \
            "0.02125, 0.02189, 0.02360" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00861, 0.00970, 0.01203", \
            "0.00967, 0.01076, 0.01308", \
            "0.01061, 0.01184, 0.01450" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01162, 0.01304, 0.01654", \
            "0.01667, 0.01760, 0.02016", \
            "0.03069, 0.03130, 0.03299" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01069, 0.01163, 0.01366", \
            "0.01153, 0.01247, 0.01437", \
            "0.01142, 0.01275, 0.01553" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00731, 0.00886, 0.01261", \
            "0.00807, 0.00914, 0.01226", \
            "0.02110, 0.02174, 0.02346" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00861, 0.00970, 0.01203", \
            "0.00967, 0.01076, 0.01308", \
            "0.01061, 0.01184, 0.01450" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01162, 0.01304, 0.01654", \
            "0.01667, 0.01760, 0.02016", \
            "0.03069, 0.03130, 0.03299" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01069, 0.01163, 0.01366", \
            "0.01153, 0.01247, 0.01437", \
            "0.01142, 0.01275, 0.01553" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00731, 0.00886, 0.01261", \
            "0.00807, 0.00914, 0.01226", \
            "0.02110, 0.02174, 0.02346" );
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
            "0.00465, 0.00547, 0.00739", \
            "0.00555, 0.00656, 0.00868", \
            "0.00631, 0.00754, 0.01016" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00782, 0.00920, 0.01269", \
            "0.01383, 0.01450, 0.01669", \
            "0.02882, 0.02935, 0.03078" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00476, 0.00541, 0.00703", \
            "0.00568, 0.00669, 0.00872", \
            "0.00625, 0.00750, 0.01016" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00472, 0.00624, 0.01045", \
            "0.01026, 0.01088, 0.01260", \
            "0.02629, 0.02667, 0.02780" );
        }
      }
      timing () {
        related_pin : "A0_N";
        timing_sense : positive_unate;
        when : "!S";
        sdf_cond : "S == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00465, 0.00547, 0.00739", \
            "0.00555, 0.00656, 0.00868", \
            "0.00631, 0.00754, 0.01016" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00782, 0.00920, 0.01269", \
            "0.01383, 0.01450, 0.01669", \
            "0.02882, 0.02935, 0.03078" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00476, 0.00541, 0.00703", \
            "0.00568, 0.00669, 0.00872", \
            "0.00625, 0.00750, 0.01016" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00472, 0.00624, 0.01045", \
            "0.01026, 0.01088, 0.01260", \
            "0.02629, 0.02667, 0.02780" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00464, 0.00546, 0.00738", \
            "0.00554, 0.00655, 0.00867", \
            "0.00632, 0.00754, 0.01017" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00784, 0.00922, 0.01271", \
            "0.01392, 0.01457, 0.01674", \
            "0.02888, 0.02941, 0.03084" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00477, 0.00543, 0.00704", \
            "0.00569, 0.00670, 0.00873", \
            "0.00626, 0.00750, 0.01017" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00470, 0.00620, 0.01039", \
            "0.01022, 0.01084, 0.01255", \
            "0.02626, 0.02664, 0.02777" );
        }
      }
      timing () {
        related_pin : "A1_N";
        timing_sense : positive_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00464, 0.00546, 0.00738", \
            "0.00554, 0.00655, 0.00867", \
            "0.00632, 0.00754, 0.01017" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00784, 0.00922, 0.01271", \
            "0.01392, 0.01457, 0.01674", \
            "0.02888, 0.02941, 0.03084" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00477, 0.00543, 0.00704", \
            "0.00569, 0.00670, 0.00873", \
            "0.00626, 0.00750, 0.01017" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00470, 0.00620, 0.01039", \
            "0.01022, 0.01084, 0.01255", \
            "0.02626, 0.02664, 0.02777" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00863, 0.00971, 0.01204", \
            "0.00969, 0.01077, 0.01309", \
            "0.01063, 0.01186, 0.01451" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01163, 0.01305, 0.01655", \
            "0.01668, 0.01761, 0.02017", \
            "0.03070, 0.03130, 0.03300" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01070, 0.01164, 0.01368", \
            "0.01155, 0.01248, 0.01439", \
            "0.01143, 0.01276, 0.01555" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00732, 0.00888, 0.01263", \
            "0.00808, 0.00915, 0.01228", \
            "0.02110, 0.02175, 0.02347" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00863, 0.00971, 0.01204", \
            "0.00969, 0.01077, 0.01309", \
            "0.01063, 0.01186, 0.01451" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01163, 0.01305, 0.01655", \
            "0.01668, 0.01761, 0.02017", \
            "0.03070, 0.03130, 0.03300" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01070, 0.01164, 0.01368", \
            "0.01155, 0.01248, 0.01439", \
            "0.01143, 0.01276, 0.01555" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00732, 0.00888, 0.01263", \
            "0.00808, 0.00915, 0.01228", \
            "0.02110, 0.02175, 0.02347" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00852, 0.00960, 0.01193", \
            "0.00958, 0.01067, 0.01299", \
            "0.01054, 0.01177, 0.01442" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01153, 0.01295, 0.01646", \
            "0.01661, 0.01753, 0.02009", \
            "0.03064, 0.03124, 0.03292" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01053, 0.01146, 0.01349", \
            "0.01138, 0.01231, 0.01422", \
            "0.01125, 0.01258, 0.01537" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00720, 0.00877, 0.01254", \
            "0.00808, 0.00913, 0.01224", \
            "0.02125, 0.02189, 0.02360" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00852, 0.00960, 0.01193", \
            "0.00958, 0.01067, 0.01299", \
            "0.01054, 0.01177, 0.01442" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01153, 0.01295, 0.01646", \
            "0.01661, 0.01753, 0.02009", \
            "0.03064, 0.03124, 0.03292" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01053, 0.01146, 0.01349", \
            "0.01138, 0.01231, 0.01422", \
            "0.01125, 0.01258, 0.01537" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00720, 0.00877, 0.01254", \
            "0.00808, 0.00913, 0.01224", \
            "0.02125, 0.02189, 0.02360" );
        }
      }
    }
  }
}
