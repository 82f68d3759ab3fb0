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
    area : 6471.3600;
    cell_leakage_power : 21656323.9;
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
      capacitance : 0.03768;
      clock : true;
      min_pulse_width_high : 0.01001;
      min_pulse_width_low : 0.01474;
    }
    pin (CLK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.03768;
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
            "0.01869, 0.01901, 0.01972", \
            "0.01924, 0.01956, 0.02027", \
            "0.01958, 0.01989, 0.02057" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01445, 0.01438, 0.01433", \
            "0.01462, 0.01457, 0.01455", \
            "0.01980, 0.01977, 0.01975" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01864, 0.01901, 0.01995", \
            "0.01902, 0.01939, 0.02028", \
            "0.01884, 0.01918, 0.01998" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.01239, 0.01234, 0.01239", \
            "0.01239, 0.01236, 0.01247", \
            "0.01728, 0.01727, 0.01736" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01869, 0.01901, 0.01972", \
            "0.01924, 0.01956, 0.02027", \
            "0.01958, 0.01989, 0.02057" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01445, 0.01438, 0.01433", \
            "0.01462, 0.01457, 0.01455", \
            "0.01980, 0.01977, 0.01975" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01864, 0.01901, 0.01995", \
            "0.01902, 0.01939, 0.02028", \
            "0.01884, 0.01918, 0.01998" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.01239, 0.01234, 0.01239", \
            "0.01239, 0.01236, 0.01247", \
            "0.01728, 0.01727, 0.01736" );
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
            "0.01833, 0.01865, 0.01936", \
            "0.01874, 0.01906, 0.01977", \
            "0.01865, 0.01897, 0.01965" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01454, 0.01448, 0.01445", \
            "0.01469, 0.01464, 0.01463", \
            "0.01977, 0.01974, 0.01973" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01900, 0.01936, 0.02027", \
            "0.01946, 0.01982, 0.02070", \
            "0.01964, 0.01999, 0.02078" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.01303, 0.01299, 0.01304", \
            "0.01302, 0.01300, 0.01310", \
            "0.01770, 0.01769, 0.01778" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01833, 0.01865, 0.01936", \
            "0.01874, 0.01906, 0.01977", \
            "0.01865, 0.01897, 0.01965" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01454, 0.01448, 0.01445", \
            "0.01469, 0.01464, 0.01463", \
            "0.01977, 0.01974, 0.01973" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01900, 0.01936, 0.02027", \
            "0.01946, 0.01982, 0.02070", \
            "0.01964, 0.01999, 0.02078" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.01303, 0.01299, 0.01304", \
            "0.01302, 0.01300, 0.01310", \
            "0.01770, 0.01769, 0.01778" );
        }
      }
    }
  }
  cell (drecl_latch_x1) {
    area : 3870.7200;
    cell_leakage_power : 9622368.6;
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
      capacitance : 0.01515;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (drecl_constraint_3x3) {
          values ( \
            "0.00814, 0.00883, 0.01078", \
            "0.01127, 0.00980, 0.01078", \
            "0.01576, 0.01234, 0.01264" );
        }
        fall_constraint (drecl_constraint_3x3) {
          values ( \
            "0.00951, 0.01029, 0.01244", \
            "0.01244, 0.01166, 0.01186", \
            "0.01664, 0.01342, 0.01303" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (drecl_constraint_3x3) {
          values ( \
            "-0.00260, -0.00289, -0.00182", \
            "-0.00143, -0.00162, -0.00104", \
            "-0.00074, -0.00074, -0.00270" );
        }
        fall_constraint (drecl_constraint_3x3) {
          values ( \
            "-0.00084, -0.00211, -0.00123", \
            "-0.00025, -0.00113, -0.00074", \
            "-0.00045, -0.00045, -0.00260" );
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.01515;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.01512;
      clock : true;
      min_pulse_width_high : 0.01182;
    }
    pin (CLK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.01512;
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
            "0.01341, 0.01389, 0.01495", \
            "0.01492, 0.01539, 0.01640", \
            "0.01795, 0.01848, 0.01963" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01183, 0.01207, 0.01278", \
            "0.01059, 0.01097, 0.01196", \
            "0.01477, 0.01509, 0.01593" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01404, 0.01458, 0.01570", \
            "0.01529, 0.01579, 0.01685", \
            "0.01802, 0.01857, 0.01973" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00738, 0.00778, 0.00886", \
            "0.00750, 0.00789, 0.00888", \
            "0.01236, 0.01260, 0.01326" );
        }
      }
      timing () {
        related_pin : "D_N";
        timing_sense : negative_unate;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01341, 0.01389, 0.01495", \
            "0.01492, 0.01539, 0.01640", \
            "0.01795, 0.01848, 0.01963" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01183, 0.01207, 0.01278", \
            "0.01059, 0.01097, 0.01196", \
            "0.01477, 0.01509, 0.01593" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01404, 0.01458, 0.01570", \
            "0.01529, 0.01579, 0.01685", \
            "0.01802, 0.01857, 0.01973" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00738, 0.00778, 0.00886", \
            "0.00750, 0.00789, 0.00888", \
            "0.01236, 0.01260, 0.01326" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01816, 0.01866, 0.01974", \
            "0.01859, 0.01908, 0.02014", \
            "0.01931, 0.01981, 0.02088" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01101, 0.01131, 0.01221", \
            "0.01037, 0.01073, 0.01173", \
            "0.01254, 0.01286, 0.01372" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01864, 0.01917, 0.02029", \
            "0.01895, 0.01946, 0.02055", \
            "0.01942, 0.01994, 0.02102" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00777, 0.00816, 0.00918", \
            "0.00754, 0.00792, 0.00892", \
            "0.00987, 0.01011, 0.01078" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01816, 0.01866, 0.01974", \
            "0.01859, 0.01908, 0.02014", \
            "0.01931, 0.01981, 0.02088" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01101, 0.01131, 0.01221", \
            "0.01037, 0.01073, 0.01173", \
            "0.01254, 0.01286, 0.01372" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01864, 0.01917, 0.02029", \
            "0.01895, 0.01946, 0.02055", \
            "0.01942, 0.01994, 0.02102" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00777, 0.00816, 0.00918", \
            "0.00754, 0.00792, 0.00892", \
            "0.00987, 0.01011, 0.01078" );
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
            "0.01339, 0.01387, 0.01493", \
            "0.01491, 0.01538, 0.01639", \
            "0.01794, 0.01848, 0.01962" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01183, 0.01208, 0.01279", \
            "0.01059, 0.01097, 0.01196", \
            "0.01477, 0.01509, 0.01593" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01405, 0.01459, 0.01571", \
            "0.01530, 0.01580, 0.01687", \
            "0.01803, 0.01857, 0.01974" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00738, 0.00779, 0.00886", \
            "0.00751, 0.00789, 0.00889", \
            "0.01236, 0.01260, 0.01326" );
        }
      }
      timing () {
        related_pin : "D_N";
        timing_sense : positive_unate;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01339, 0.01387, 0.01493", \
            "0.01491, 0.01538, 0.01639", \
            "0.01794, 0.01848, 0.01962" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01183, 0.01208, 0.01279", \
            "0.01059, 0.01097, 0.01196", \
            "0.01477, 0.01509, 0.01593" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01405, 0.01459, 0.01571", \
            "0.01530, 0.01580, 0.01687", \
            "0.01803, 0.01857, 0.01974" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00738, 0.00779, 0.00886", \
            "0.00751, 0.00789, 0.00889", \
            "0.01236, 0.01260, 0.01326" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01813, 0.01863, 0.01972", \
            "0.01856, 0.01905, 0.02011", \
            "0.01929, 0.01978, 0.02085" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01100, 0.01130, 0.01220", \
            "0.01035, 0.01072, 0.01171", \
            "0.01254, 0.01286, 0.01372" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01866, 0.01920, 0.02032", \
            "0.01897, 0.01949, 0.02057", \
            "0.01945, 0.01997, 0.02105" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00779, 0.00818, 0.00920", \
            "0.00756, 0.00793, 0.00894", \
            "0.00988, 0.01012, 0.01079" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01813, 0.01863, 0.01972", \
            "0.01856, 0.01905, 0.02011", \
            "0.01929, 0.01978, 0.02085" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01100, 0.01130, 0.01220", \
            "0.01035, 0.01072, 0.01171", \
            "0.01254, 0.01286, 0.01372" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01866, 0.01920, 0.02032", \
            "0.01897, 0.01949, 0.02057", \
            "0.01945, 0.01997, 0.02105" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00779, 0.00818, 0.00920", \
            "0.00756, 0.00793, 0.00894", \
            "0.00988, 0.01012, 0.01079" );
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
