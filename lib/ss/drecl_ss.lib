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
    area : 2761.9200;
    cell_leakage_power : 5376056.3;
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
      capacitance : 0.00811;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (drecl_constraint_3x3) {
          values ( \
            "0.00766, 0.00844, 0.01000", \
            "0.01039, 0.00922, 0.00922", \
            "0.01479, 0.01166, 0.01186" );
        }
        fall_constraint (drecl_constraint_3x3) {
          values ( \
            "0.00873, 0.00961, 0.01127", \
            "0.01146, 0.01039, 0.00990", \
            "0.01449, 0.01195, 0.01195" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (drecl_constraint_3x3) {
          values ( \
            "-0.00143, -0.00143, 0.00063", \
            "-0.00006, -0.00035, 0.00121", \
            "0.00150, 0.00150, -0.00064" );
        }
        fall_constraint (drecl_constraint_3x3) {
          values ( \
            "0.00121, 0.00023, 0.00189", \
            "0.00209, 0.00072, 0.00199", \
            "0.00355, 0.00238, -0.00045" );
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00811;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00844;
      clock : true;
      min_pulse_width_high : 0.01085;
    }
    pin (CLK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00844;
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
            "0.01270, 0.01365, 0.01570", \
            "0.01448, 0.01534, 0.01724", \
            "0.01736, 0.01838, 0.02051" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01159, 0.01242, 0.01480", \
            "0.01124, 0.01207, 0.01456", \
            "0.01546, 0.01626, 0.01843" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01351, 0.01447, 0.01642", \
            "0.01482, 0.01574, 0.01763", \
            "0.01740, 0.01845, 0.02060" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00700, 0.00801, 0.01065", \
            "0.00742, 0.00831, 0.01076", \
            "0.01258, 0.01319, 0.01493" );
        }
      }
      timing () {
        related_pin : "D_N";
        timing_sense : negative_unate;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01270, 0.01365, 0.01570", \
            "0.01448, 0.01534, 0.01724", \
            "0.01736, 0.01838, 0.02051" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01159, 0.01242, 0.01480", \
            "0.01124, 0.01207, 0.01456", \
            "0.01546, 0.01626, 0.01843" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01351, 0.01447, 0.01642", \
            "0.01482, 0.01574, 0.01763", \
            "0.01740, 0.01845, 0.02060" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00700, 0.00801, 0.01065", \
            "0.00742, 0.00831, 0.01076", \
            "0.01258, 0.01319, 0.01493" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01667, 0.01763, 0.01969", \
            "0.01701, 0.01792, 0.01988", \
            "0.01638, 0.01731, 0.01924" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01108, 0.01194, 0.01450", \
            "0.01071, 0.01161, 0.01421", \
            "0.01279, 0.01362, 0.01596" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01695, 0.01789, 0.01983", \
            "0.01704, 0.01795, 0.01983", \
            "0.01595, 0.01689, 0.01879" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00713, 0.00809, 0.01064", \
            "0.00715, 0.00803, 0.01043", \
            "0.00967, 0.01026, 0.01202" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01667, 0.01763, 0.01969", \
            "0.01701, 0.01792, 0.01988", \
            "0.01638, 0.01731, 0.01924" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01108, 0.01194, 0.01450", \
            "0.01071, 0.01161, 0.01421", \
            "0.01279, 0.01362, 0.01596" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01695, 0.01789, 0.01983", \
            "0.01704, 0.01795, 0.01983", \
            "0.01595, 0.01689, 0.01879" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00713, 0.00809, 0.01064", \
            "0.00715, 0.00803, 0.01043", \
            "0.00967, 0.01026, 0.01202" );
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
            "0.01267, 0.01362, 0.01568", \
            "0.01446, 0.01533, 0.01722", \
            "0.01736, 0.01838, 0.02050" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01159, 0.01242, 0.01480", \
            "0.01125, 0.01208, 0.01456", \
            "0.01546, 0.01626, 0.01843" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01353, 0.01449, 0.01644", \
            "0.01484, 0.01575, 0.01764", \
            "0.01741, 0.01845, 0.02060" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00701, 0.00802, 0.01066", \
            "0.00742, 0.00832, 0.01076", \
            "0.01257, 0.01319, 0.01493" );
        }
      }
      timing () {
        related_pin : "D_N";
        timing_sense : positive_unate;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01267, 0.01362, 0.01568", \
            "0.01446, 0.01533, 0.01722", \
            "0.01736, 0.01838, 0.02050" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01159, 0.01242, 0.01480", \
            "0.01125, 0.01208, 0.01456", \
            "0.01546, 0.01626, 0.01843" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01353, 0.01449, 0.01644", \
            "0.01484, 0.01575, 0.01764", \
            "0.01741, 0.01845, 0.02060" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00701, 0.00802, 0.01066", \
            "0.00742, 0.00832, 0.01076", \
            "0.01257, 0.01319, 0.01493" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01628, 0.01723, 0.01928", \
            "0.01662, 0.01753, 0.01948", \
            "0.01583, 0.01676, 0.01870" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01065, 0.01155, 0.01419", \
            "0.01044, 0.01136, 0.01400", \
            "0.01285, 0.01365, 0.01595" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01734, 0.01830, 0.02027", \
            "0.01743, 0.01836, 0.02025", \
            "0.01648, 0.01742, 0.01933" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00734, 0.00831, 0.01088", \
            "0.00729, 0.00819, 0.01062", \
            "0.00959, 0.01021, 0.01204" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01628, 0.01723, 0.01928", \
            "0.01662, 0.01753, 0.01948", \
            "0.01583, 0.01676, 0.01870" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01065, 0.01155, 0.01419", \
            "0.01044, 0.01136, 0.01400", \
            "0.01285, 0.01365, 0.01595" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01734, 0.01830, 0.02027", \
            "0.01743, 0.01836, 0.02025", \
            "0.01648, 0.01742, 0.01933" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00734, 0.00831, 0.01088", \
            "0.00729, 0.00819, 0.01062", \
            "0.00959, 0.01021, 0.01204" );
        }
      }
    }
  }
  cell (drecl_mux2_x1) {
    area : 2923.2000;
    cell_leakage_power : 5375996.4;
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
      capacitance : 0.00822;
    }
    pin (A0_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00822;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00809;
    }
    pin (A1_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00809;
    }
    pin (S) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00837;
    }
    pin (S_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00837;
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
            "0.01002, 0.01096, 0.01296", \
            "0.01212, 0.01297, 0.01480", \
            "0.01459, 0.01559, 0.01768" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00905, 0.01008, 0.01299", \
            "0.01045, 0.01122, 0.01371", \
            "0.01511, 0.01590, 0.01806" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01107, 0.01192, 0.01368", \
            "0.01248, 0.01334, 0.01508", \
            "0.01464, 0.01567, 0.01778" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00542, 0.00647, 0.00926", \
            "0.00641, 0.00724, 0.00964", \
            "0.01212, 0.01271, 0.01441" );
        }
      }
      timing () {
        related_pin : "A0_N";
        timing_sense : negative_unate;
        when : "!S";
        sdf_cond : "S == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01002, 0.01096, 0.01296", \
            "0.01212, 0.01297, 0.01480", \
            "0.01459, 0.01559, 0.01768" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00905, 0.01008, 0.01299", \
            "0.01045, 0.01122, 0.01371", \
            "0.01511, 0.01590, 0.01806" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01107, 0.01192, 0.01368", \
            "0.01248, 0.01334, 0.01508", \
            "0.01464, 0.01567, 0.01778" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00542, 0.00647, 0.00926", \
            "0.00641, 0.00724, 0.00964", \
            "0.01212, 0.01271, 0.01441" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01001, 0.01095, 0.01295", \
            "0.01212, 0.01296, 0.01480", \
            "0.01459, 0.01559, 0.01767" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00902, 0.01005, 0.01297", \
            "0.01045, 0.01122, 0.01370", \
            "0.01511, 0.01590, 0.01806" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01106, 0.01191, 0.01367", \
            "0.01247, 0.01333, 0.01507", \
            "0.01464, 0.01567, 0.01778" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00541, 0.00646, 0.00925", \
            "0.00641, 0.00723, 0.00963", \
            "0.01212, 0.01271, 0.01441" );
        }
      }
      timing () {
        related_pin : "A1_N";
        timing_sense : negative_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01001, 0.01095, 0.01295", \
            "0.01212, 0.01296, 0.01480", \
            "0.01459, 0.01559, 0.01767" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00902, 0.01005, 0.01297", \
            "0.01045, 0.01122, 0.01370", \
            "0.01511, 0.01590, 0.01806" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01106, 0.01191, 0.01367", \
            "0.01247, 0.01333, 0.01507", \
            "0.01464, 0.01567, 0.01778" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00541, 0.00646, 0.00925", \
            "0.00641, 0.00723, 0.00963", \
            "0.01212, 0.01271, 0.01441" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01622, 0.01714, 0.01912", \
            "0.01731, 0.01820, 0.02012", \
            "0.01933, 0.02033, 0.02243" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01017, 0.01111, 0.01380", \
            "0.01023, 0.01115, 0.01381", \
            "0.01494, 0.01571, 0.01785" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01682, 0.01773, 0.01960", \
            "0.01771, 0.01860, 0.02044", \
            "0.01942, 0.02046, 0.02259" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00652, 0.00750, 0.01014", \
            "0.00680, 0.00771, 0.01022", \
            "0.01161, 0.01226, 0.01411" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01622, 0.01714, 0.01912", \
            "0.01731, 0.01820, 0.02012", \
            "0.01933, 0.02033, 0.02243" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01017, 0.01111, 0.01380", \
            "0.01023, 0.01115, 0.01381", \
            "0.01494, 0.01571, 0.01785" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01682, 0.01773, 0.01960", \
            "0.01771, 0.01860, 0.02044", \
            "0.01942, 0.02046, 0.02259" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00652, 0.00750, 0.01014", \
            "0.00680, 0.00771, 0.01022", \
            "0.01161, 0.01226, 0.01411" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01614, 0.01706, 0.01904", \
            "0.01723, 0.01812, 0.02004", \
            "0.01927, 0.02027, 0.02237" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01020, 0.01113, 0.01381", \
            "0.01027, 0.01118, 0.01383", \
            "0.01500, 0.01577, 0.01791" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01688, 0.01779, 0.01966", \
            "0.01778, 0.01867, 0.02050", \
            "0.01947, 0.02051, 0.02264" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00653, 0.00751, 0.01015", \
            "0.00679, 0.00771, 0.01022", \
            "0.01155, 0.01221, 0.01406" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01614, 0.01706, 0.01904", \
            "0.01723, 0.01812, 0.02004", \
            "0.01927, 0.02027, 0.02237" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01020, 0.01113, 0.01381", \
            "0.01027, 0.01118, 0.01383", \
            "0.01500, 0.01577, 0.01791" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01688, 0.01779, 0.01966", \
            "0.01778, 0.01867, 0.02050", \
            "0.01947, 0.02051, 0.02264" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00653, 0.00751, 0.01015", \
            "0.00679, 0.00771, 0.01022", \
            "0.01155, 0.01221, 0.01406" );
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
            "0.01001, 0.01095, 0.01295", \
            "0.01212, 0.01296, 0.01480", \
            "0.01459, 0.01559, 0.01767" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00904, 0.01007, 0.01299", \
            "0.01045, 0.01122, 0.01371", \
            "0.01511, 0.01590, 0.01806" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01107, 0.01192, 0.01369", \
            "0.01248, 0.01334, 0.01508", \
            "0.01464, 0.01567, 0.01778" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00542, 0.00647, 0.00926", \
            "0.00641, 0.00724, 0.00964", \
            "0.01211, 0.01271, 0.01441" );
        }
      }
      timing () {
        related_pin : "A0_N";
        timing_sense : positive_unate;
        when : "!S";
        sdf_cond : "S == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01001, 0.01095, 0.01295", \
            "0.01212, 0.01296, 0.01480", \
            "0.01459, 0.01559, 0.01767" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00904, 0.01007, 0.01299", \
            "0.01045, 0.01122, 0.01371", \
            "0.01511, 0.01590, 0.01806" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01107, 0.01192, 0.01369", \
            "0.01248, 0.01334, 0.01508", \
            "0.01464, 0.01567, 0.01778" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00542, 0.00647, 0.00926", \
            "0.00641, 0.00724, 0.00964", \
            "0.01211, 0.01271, 0.01441" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01000, 0.01094, 0.01294", \
            "0.01211, 0.01296, 0.01479", \
            "0.01459, 0.01559, 0.01767" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00901, 0.01004, 0.01296", \
            "0.01044, 0.01121, 0.01370", \
            "0.01511, 0.01590, 0.01806" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01107, 0.01192, 0.01368", \
            "0.01248, 0.01333, 0.01507", \
            "0.01464, 0.01567, 0.01778" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00541, 0.00646, 0.00926", \
            "0.00641, 0.00723, 0.00963", \
            "0.01212, 0.01271, 0.01441" );
        }
      }
      timing () {
        related_pin : "A1_N";
        timing_sense : positive_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01000, 0.01094, 0.01294", \
            "0.01211, 0.01296, 0.01479", \
            "0.01459, 0.01559, 0.01767" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00901, 0.01004, 0.01296", \
            "0.01044, 0.01121, 0.01370", \
            "0.01511, 0.01590, 0.01806" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01107, 0.01192, 0.01368", \
            "0.01248, 0.01333, 0.01507", \
            "0.01464, 0.01567, 0.01778" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00541, 0.00646, 0.00926", \
            "0.00641, 0.00723, 0.00963", \
            "0.01212, 0.01271, 0.01441" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01613, 0.01705, 0.01903", \
            "0.01722, 0.01811, 0.02004", \
            "0.01927, 0.02027, 0.02237" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01020, 0.01113, 0.01381", \
            "0.01027, 0.01118, 0.01383", \
            "0.01501, 0.01578, 0.01791" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01689, 0.01780, 0.01967", \
            "0.01779, 0.01868, 0.02051", \
            "0.01948, 0.02052, 0.02264" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00653, 0.00752, 0.01015", \
            "0.00679, 0.00771, 0.01022", \
            "0.01155, 0.01221, 0.01406" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01613, 0.01705, 0.01903", \
            "0.01722, 0.01811, 0.02004", \
            "0.01927, 0.02027, 0.02237" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01020, 0.01113, 0.01381", \
            "0.01027, 0.01118, 0.01383", \
            "0.01501, 0.01578, 0.01791" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01689, 0.01780, 0.01967", \
            "0.01779, 0.01868, 0.02051", \
            "0.01948, 0.02052, 0.02264" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00653, 0.00752, 0.01015", \
            "0.00679, 0.00771, 0.01022", \
            "0.01155, 0.01221, 0.01406" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01621, 0.01713, 0.01911", \
            "0.01730, 0.01819, 0.02011", \
            "0.01932, 0.02032, 0.02242" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01017, 0.01110, 0.01380", \
            "0.01022, 0.01114, 0.01381", \
            "0.01495, 0.01572, 0.01785" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01682, 0.01774, 0.01960", \
            "0.01772, 0.01861, 0.02045", \
            "0.01942, 0.02046, 0.02259" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00652, 0.00750, 0.01014", \
            "0.00680, 0.00771, 0.01022", \
            "0.01160, 0.01226, 0.01411" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01621, 0.01713, 0.01911", \
            "0.01730, 0.01819, 0.02011", \
            "0.01932, 0.02032, 0.02242" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01017, 0.01110, 0.01380", \
            "0.01022, 0.01114, 0.01381", \
            "0.01495, 0.01572, 0.01785" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01682, 0.01774, 0.01960", \
            "0.01772, 0.01861, 0.02045", \
            "0.01942, 0.02046, 0.02259" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00652, 0.00750, 0.01014", \
            "0.00680, 0.00771, 0.01022", \
            "0.01160, 0.01226, 0.01411" );
        }
      }
    }
  }
}
