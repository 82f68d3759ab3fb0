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
    area : 4515.8400;
    cell_leakage_power : 16393387.3;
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
      capacitance : 0.02063;
      clock : true;
      min_pulse_width_high : 0.01154;
      min_pulse_width_low : 0.01495;
    }
    pin (CLK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.02063;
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
            "0.01810, 0.01836, 0.01893", \
            "0.01864, 0.01890, 0.01948", \
            "0.01936, 0.01961, 0.02017" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01373, 0.01365, 0.01351", \
            "0.01364, 0.01357, 0.01348", \
            "0.01776, 0.01771, 0.01766" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01797, 0.01826, 0.01902", \
            "0.01833, 0.01863, 0.01937", \
            "0.01846, 0.01873, 0.01937" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.01145, 0.01136, 0.01129", \
            "0.01147, 0.01141, 0.01139", \
            "0.01542, 0.01540, 0.01541" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01810, 0.01836, 0.01893", \
            "0.01864, 0.01890, 0.01948", \
            "0.01936, 0.01961, 0.02017" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01373, 0.01365, 0.01351", \
            "0.01364, 0.01357, 0.01348", \
            "0.01776, 0.01771, 0.01766" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01797, 0.01826, 0.01902", \
            "0.01833, 0.01863, 0.01937", \
            "0.01846, 0.01873, 0.01937" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.01145, 0.01136, 0.01129", \
            "0.01147, 0.01141, 0.01139", \
            "0.01542, 0.01540, 0.01541" );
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
            "0.01750, 0.01776, 0.01833", \
            "0.01793, 0.01819, 0.01877", \
            "0.01822, 0.01847, 0.01903" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01383, 0.01375, 0.01364", \
            "0.01368, 0.01362, 0.01354", \
            "0.01770, 0.01766, 0.01761" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01828, 0.01857, 0.01931", \
            "0.01873, 0.01903, 0.01975", \
            "0.01925, 0.01953, 0.02017" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.01212, 0.01205, 0.01200", \
            "0.01214, 0.01209, 0.01207", \
            "0.01590, 0.01588, 0.01588" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.01750, 0.01776, 0.01833", \
            "0.01793, 0.01819, 0.01877", \
            "0.01822, 0.01847, 0.01903" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01383, 0.01375, 0.01364", \
            "0.01368, 0.01362, 0.01354", \
            "0.01770, 0.01766, 0.01761" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.01828, 0.01857, 0.01931", \
            "0.01873, 0.01903, 0.01975", \
            "0.01925, 0.01953, 0.02017" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.01212, 0.01205, 0.01200", \
            "0.01214, 0.01209, 0.01207", \
            "0.01590, 0.01588, 0.01588" );
        }
      }
    }
  }
  cell (drecl_latch_x1) {
    area : 1774.0800;
    cell_leakage_power : 3255187.4;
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
      capacitance : 0.00732;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (drecl_constraint_3x3) {
          values ( \
            "0.00375, 0.00336, 0.00443", \
            "0.00277, 0.00307, 0.00346", \
            "0.00824, 0.00854, 0.00912" );
        }
        fall_constraint (drecl_constraint_3x3) {
          values ( \
            "0.00629, 0.00834, 0.01127", \
            "0.01215, 0.01400, 0.01791", \
            "0.01752, 0.02006, 0.03412" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (drecl_constraint_3x3) {
          values ( \
            "0.00541, 0.00561, 0.01664", \
            "0.00883, 0.00834, 0.01244", \
            "0.01850, 0.02123, 0.01459" );
        }
        fall_constraint (drecl_constraint_3x3) {
          values ( \
            "0.00570, 0.01254, 0.02934", \
            "0.00570, 0.01244, 0.03119", \
            "0.01156, 0.01068, 0.01361" );
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00732;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00761;
      clock : true;
      min_pulse_width_high : 0.00883;
    }
    pin (CLK_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00761;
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
            "0.00605, 0.00676, 0.00845", \
            "0.00708, 0.00791, 0.00971", \
            "0.00814, 0.00921, 0.01151" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01050, 0.01185, 0.01518", \
            "0.01471, 0.01564, 0.01813", \
            "0.02864, 0.02924, 0.03080" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00523, 0.00595, 0.00774", \
            "0.00681, 0.00767, 0.00943", \
            "0.00804, 0.00912, 0.01144" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00802, 0.00983, 0.01381", \
            "0.01146, 0.01211, 0.01502", \
            "0.02693, 0.02737, 0.02856" );
        }
      }
      timing () {
        related_pin : "D_N";
        timing_sense : negative_unate;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00605, 0.00676, 0.00845", \
            "0.00708, 0.00791, 0.00971", \
            "0.00814, 0.00921, 0.01151" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01050, 0.01185, 0.01518", \
            "0.01471, 0.01564, 0.01813", \
            "0.02864, 0.02924, 0.03080" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00523, 0.00595, 0.00774", \
            "0.00681, 0.00767, 0.00943", \
            "0.00804, 0.00912, 0.01144" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00802, 0.00983, 0.01381", \
            "0.01146, 0.01211, 0.01502", \
            "0.02693, 0.02737, 0.02856" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00633, 0.00728, 0.00929", \
            "0.00639, 0.00731, 0.00933", \
            "0.00483, 0.00610, 0.00876" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01220, 0.01334, 0.01635", \
            "0.01531, 0.01623, 0.01863", \
            "0.02131, 0.02261, 0.02552" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00926, 0.01015, 0.01209", \
            "0.00970, 0.01062, 0.01246", \
            "0.00731, 0.00876, 0.01169" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00788, 0.00966, 0.01367", \
            "0.00822, 0.00932, 0.01254", \
            "0.01471, 0.01621, 0.01943" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00633, 0.00728, 0.00929", \
            "0.00639, 0.00731, 0.00933", \
            "0.00483, 0.00610, 0.00876" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01220, 0.01334, 0.01635", \
            "0.01531, 0.01623, 0.01863", \
            "0.02131, 0.02261, 0.02552" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00926, 0.01015, 0.01209", \
            "0.00970, 0.01062, 0.01246", \
            "0.00731, 0.00876, 0.01169" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00788, 0.00966, 0.01367", \
            "0.00822, 0.00932, 0.01254", \
            "0.01471, 0.01621, 0.01943" );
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
            "0.00647, 0.00716, 0.00882", \
            "0.00748, 0.00830, 0.01007", \
            "0.00857, 0.00964, 0.01191" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01087, 0.01231, 0.01573", \
            "0.01492, 0.01592, 0.01855", \
            "0.02877, 0.02941, 0.03104" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00556, 0.00630, 0.00812", \
            "0.00720, 0.00803, 0.00976", \
            "0.00848, 0.00955, 0.01185" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00872, 0.01051, 0.01447", \
            "0.01164, 0.01245, 0.01562", \
            "0.02702, 0.02750, 0.02874" );
        }
      }
      timing () {
        related_pin : "D_N";
        timing_sense : positive_unate;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00647, 0.00716, 0.00882", \
            "0.00748, 0.00830, 0.01007", \
            "0.00857, 0.00964, 0.01191" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01087, 0.01231, 0.01573", \
            "0.01492, 0.01592, 0.01855", \
            "0.02877, 0.02941, 0.03104" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00556, 0.00630, 0.00812", \
            "0.00720, 0.00803, 0.00976", \
            "0.00848, 0.00955, 0.01185" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00872, 0.01051, 0.01447", \
            "0.01164, 0.01245, 0.01562", \
            "0.02702, 0.02750, 0.02874" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00688, 0.00777, 0.00970", \
            "0.00680, 0.00771, 0.00970", \
            "0.00524, 0.00651, 0.00916" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01266, 0.01387, 0.01693", \
            "0.01562, 0.01657, 0.01903", \
            "0.02144, 0.02279, 0.02577" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00960, 0.01049, 0.01242", \
            "0.01002, 0.01091, 0.01273", \
            "0.00763, 0.00906, 0.01197" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00842, 0.01021, 0.01424", \
            "0.00844, 0.00962, 0.01301", \
            "0.01488, 0.01641, 0.01968" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_type : falling_edge;
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00688, 0.00777, 0.00970", \
            "0.00680, 0.00771, 0.00970", \
            "0.00524, 0.00651, 0.00916" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01266, 0.01387, 0.01693", \
            "0.01562, 0.01657, 0.01903", \
            "0.02144, 0.02279, 0.02577" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00960, 0.01049, 0.01242", \
            "0.01002, 0.01091, 0.01273", \
            "0.00763, 0.00906, 0.01197" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00842, 0.01021, 0.01424", \
            "0.00844, 0.00962, 0.01301", \
            "0.01488, 0.01641, 0.01968" );
        }
      }
    }
  }
  cell (drecl_mux2_x1) {
    area : 1935.3600;
    cell_leakage_power : 3255180.1;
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
      capacitance : 0.00731;
    }
    pin (A1_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00731;
    }
    pin (S) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00751;
    }
    pin (S_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00751;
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
            "0.00397, 0.00473, 0.00644", \
            "0.00478, 0.00572, 0.00769", \
            "0.00546, 0.00661, 0.00906" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00705, 0.00824, 0.01138", \
            "0.01260, 0.01335, 0.01530", \
            "0.02756, 0.02799, 0.02921" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00409, 0.00470, 0.00613", \
            "0.00485, 0.00582, 0.00776", \
            "0.00542, 0.00657, 0.00906" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00429, 0.00562, 0.00941", \
            "0.01007, 0.01062, 0.01206", \
            "0.02587, 0.02618, 0.02714" );
        }
      }
      timing () {
        related_pin : "A0_N";
        timing_sense : negative_unate;
        when : "!S";
        sdf_cond : "S == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00397, 0.00473, 0.00644", \
            "0.00478, 0.00572, 0.00769", \
            "0.00546, 0.00661, 0.00906" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00705, 0.00824, 0.01138", \
            "0.01260, 0.01335, 0.01530", \
            "0.02756, 0.02799, 0.02921" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00409, 0.00470, 0.00613", \
            "0.00485, 0.00582, 0.00776", \
            "0.00542, 0.00657, 0.00906" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00429, 0.00562, 0.00941", \
            "0.01007, 0.01062, 0.01206", \
            "0.02587, 0.02618, 0.02714" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00394, 0.00471, 0.00642", \
            "0.00476, 0.00571, 0.00767", \
            "0.00545, 0.00660, 0.00905" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00708, 0.00827, 0.01139", \
            "0.01268, 0.01342, 0.01534", \
            "0.02761, 0.02804, 0.02926" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00409, 0.00470, 0.00612", \
            "0.00485, 0.00581, 0.00775", \
            "0.00541, 0.00657, 0.00906" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00426, 0.00555, 0.00933", \
            "0.01004, 0.01059, 0.01201", \
            "0.02585, 0.02616, 0.02710" );
        }
      }
      timing () {
        related_pin : "A1_N";
        timing_sense : negative_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00394, 0.00471, 0.00642", \
            "0.00476, 0.00571, 0.00767", \
            "0.00545, 0.00660, 0.00905" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00708, 0.00827, 0.01139", \
            "0.01268, 0.01342, 0.01534", \
            "0.02761, 0.02804, 0.02926" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00409, 0.00470, 0.00612", \
            "0.00485, 0.00581, 0.00775", \
            "0.00541, 0.00657, 0.00906" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00426, 0.00555, 0.00933", \
            "0.01004, 0.01059, 0.01201", \
            "0.02585, 0.02616, 0.02710" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00707, 0.00803, 0.01009", \
            "0.00808, 0.00906, 0.01114", \
            "0.00881, 0.00997, 0.01245" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00983, 0.01108, 0.01420", \
            "0.01466, 0.01546, 0.01772", \
            "0.02857, 0.02907, 0.03049" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00858, 0.00941, 0.01125", \
            "0.00939, 0.01030, 0.01215", \
            "0.00915, 0.01042, 0.01308" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00594, 0.00741, 0.01096", \
            "0.00775, 0.00860, 0.01117", \
            "0.02168, 0.02218, 0.02358" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00707, 0.00803, 0.01009", \
            "0.00808, 0.00906, 0.01114", \
            "0.00881, 0.00997, 0.01245" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00983, 0.01108, 0.01420", \
            "0.01466, 0.01546, 0.01772", \
            "0.02857, 0.02907, 0.03049" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00858, 0.00941, 0.01125", \
            "0.00939, 0.01030, 0.01215", \
            "0.00915, 0.01042, 0.01308" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00594, 0.00741, 0.01096", \
            "0.00775, 0.00860, 0.01117", \
            "0.02168, 0.02218, 0.02358" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00715, 0.00811, 0.01017", \
            "0.00815, 0.00913, 0.01121", \
            "0.00887, 0.01003, 0.01252" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00989, 0.01115, 0.01427", \
            "0.01470, 0.01551, 0.01777", \
            "0.02861, 0.02911, 0.03054" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00872, 0.00955, 0.01139", \
            "0.00953, 0.01044, 0.01228", \
            "0.00928, 0.01054, 0.01321" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00601, 0.00749, 0.01101", \
            "0.00772, 0.00857, 0.01116", \
            "0.02152, 0.02202, 0.02344" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00715, 0.00811, 0.01017", \
            "0.00815, 0.00913, 0.01121", \
            "0.00887, 0.01003, 0.01252" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00989, 0.01115, 0.01427", \
            "0.01470, 0.01551, 0.01777", \
            "0.02861, 0.02911, 0.03054" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00872, 0.00955, 0.01139", \
            "0.00953, 0.01044, 0.01228", \
            "0.00928, 0.01054, 0.01321" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00601, 0.00749, 0.01101", \
            "0.00772, 0.00857, 0.01116", \
            "0.02152, 0.02202, 0.02344" );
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
            "0.00397, 0.00473, 0.00644", \
            "0.00478, 0.00572, 0.00768", \
            "0.00546, 0.00661, 0.00906" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00706, 0.00825, 0.01139", \
            "0.01261, 0.01336, 0.01530", \
            "0.02757, 0.02800, 0.02922" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00409, 0.00470, 0.00613", \
            "0.00485, 0.00582, 0.00776", \
            "0.00542, 0.00657, 0.00906" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00429, 0.00562, 0.00941", \
            "0.01007, 0.01062, 0.01206", \
            "0.02587, 0.02618, 0.02714" );
        }
      }
      timing () {
        related_pin : "A0_N";
        timing_sense : positive_unate;
        when : "!S";
        sdf_cond : "S == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00397, 0.00473, 0.00644", \
            "0.00478, 0.00572, 0.00768", \
            "0.00546, 0.00661, 0.00906" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00706, 0.00825, 0.01139", \
            "0.01261, 0.01336, 0.01530", \
            "0.02757, 0.02800, 0.02922" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00409, 0.00470, 0.00613", \
            "0.00485, 0.00582, 0.00776", \
            "0.00542, 0.00657, 0.00906" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00429, 0.00562, 0.00941", \
            "0.01007, 0.01062, 0.01206", \
            "0.02587, 0.02618, 0.02714" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00396, 0.00472, 0.00643", \
            "0.00478, 0.00572, 0.00768", \
            "0.00547, 0.00661, 0.00907" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00709, 0.00827, 0.01140", \
            "0.01268, 0.01342, 0.01535", \
            "0.02761, 0.02804, 0.02926" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00410, 0.00471, 0.00613", \
            "0.00486, 0.00582, 0.00776", \
            "0.00543, 0.00658, 0.00907" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00427, 0.00557, 0.00935", \
            "0.01004, 0.01060, 0.01202", \
            "0.02585, 0.02616, 0.02711" );
        }
      }
      timing () {
        related_pin : "A1_N";
        timing_sense : positive_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00396, 0.00472, 0.00643", \
            "0.00478, 0.00572, 0.00768", \
            "0.00547, 0.00661, 0.00907" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00709, 0.00827, 0.01140", \
            "0.01268, 0.01342, 0.01535", \
            "0.02761, 0.02804, 0.02926" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00410, 0.00471, 0.00613", \
            "0.00486, 0.00582, 0.00776", \
            "0.00543, 0.00658, 0.00907" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00427, 0.00557, 0.00935", \
            "0.01004, 0.01060, 0.01202", \
            "0.02585, 0.02616, 0.02711" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00716, 0.00812, 0.01018", \
            "0.00817, 0.00914, 0.01122", \
            "0.00889, 0.01004, 0.01253" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00991, 0.01116, 0.01428", \
            "0.01471, 0.01552, 0.01778", \
            "0.02862, 0.02911, 0.03055" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00873, 0.00956, 0.01140", \
            "0.00954, 0.01045, 0.01229", \
            "0.00929, 0.01056, 0.01322" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00603, 0.00750, 0.01103", \
            "0.00772, 0.00858, 0.01118", \
            "0.02153, 0.02203, 0.02345" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00716, 0.00812, 0.01018", \
            "0.00817, 0.00914, 0.01122", \
            "0.00889, 0.01004, 0.01253" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00991, 0.01116, 0.01428", \
            "0.01471, 0.01552, 0.01778", \
            "0.02862, 0.02911, 0.03055" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00873, 0.00956, 0.01140", \
            "0.00954, 0.01045, 0.01229", \
            "0.00929, 0.01056, 0.01322" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00603, 0.00750, 0.01103", \
            "0.00772, 0.00858, 0.01118", \
            "0.02153, 0.02203, 0.02345" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00707, 0.00803, 0.01009", \
            "0.00808, 0.00905, 0.01114", \
            "0.00881, 0.00997, 0.01245" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00983, 0.01108, 0.01420", \
            "0.01466, 0.01546, 0.01772", \
            "0.02858, 0.02907, 0.03050" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00858, 0.00941, 0.01124", \
            "0.00939, 0.01030, 0.01215", \
            "0.00915, 0.01041, 0.01308" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00594, 0.00741, 0.01096", \
            "0.00775, 0.00860, 0.01117", \
            "0.02168, 0.02218, 0.02358" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00707, 0.00803, 0.01009", \
            "0.00808, 0.00905, 0.01114", \
            "0.00881, 0.00997, 0.01245" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00983, 0.01108, 0.01420", \
            "0.01466, 0.01546, 0.01772", \
            "0.02858, 0.02907, 0.03050" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00858, 0.00941, 0.01124", \
            "0.00939, 0.01030, 0.01215", \
            "0.00915, 0.01041, 0.01308" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00594, 0.00741, 0.01096", \
            "0.00775, 0.00860, 0.01117", \
            "0.02168, 0.02218, 0.02358" );
        }
      }
    }
  }
}
