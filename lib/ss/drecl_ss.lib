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
  cell (drecl_mux2_x1) {
    area : 1471.6800;
    cell_leakage_power : 2681119.3;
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
      capacitance : 0.00927;
    }
    pin (A0_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00927;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00915;
    }
    pin (A1_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00915;
    }
    pin (S) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00908;
    }
    pin (S_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00908;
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
            "0.00382, 0.00469, 0.00658", \
            "0.00483, 0.00568, 0.00754", \
            "0.00591, 0.00699, 0.00925" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00752, 0.00885, 0.01235", \
            "0.01039, 0.01157, 0.01438", \
            "0.01773, 0.01856, 0.02078" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00395, 0.00449, 0.00578", \
            "0.00495, 0.00579, 0.00751", \
            "0.00590, 0.00699, 0.00927" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00316, 0.00469, 0.00985", \
            "0.00676, 0.00755, 0.00968", \
            "0.01552, 0.01616, 0.01792" );
        }
      }
      timing () {
        related_pin : "A0_N";
        timing_sense : negative_unate;
        when : "!S";
        sdf_cond : "S == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00382, 0.00469, 0.00658", \
            "0.00483, 0.00568, 0.00754", \
            "0.00591, 0.00699, 0.00925" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00752, 0.00885, 0.01235", \
            "0.01039, 0.01157, 0.01438", \
            "0.01773, 0.01856, 0.02078" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00395, 0.00449, 0.00578", \
            "0.00495, 0.00579, 0.00751", \
            "0.00590, 0.00699, 0.00927" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00316, 0.00469, 0.00985", \
            "0.00676, 0.00755, 0.00968", \
            "0.01552, 0.01616, 0.01792" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00378, 0.00465, 0.00654", \
            "0.00480, 0.00565, 0.00751", \
            "0.00590, 0.00699, 0.00924" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00757, 0.00889, 0.01238", \
            "0.01055, 0.01169, 0.01445", \
            "0.01779, 0.01863, 0.02085" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00395, 0.00449, 0.00575", \
            "0.00495, 0.00578, 0.00749", \
            "0.00590, 0.00699, 0.00927" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00310, 0.00453, 0.00973", \
            "0.00671, 0.00749, 0.00959", \
            "0.01548, 0.01612, 0.01787" );
        }
      }
      timing () {
        related_pin : "A1_N";
        timing_sense : negative_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00378, 0.00465, 0.00654", \
            "0.00480, 0.00565, 0.00751", \
            "0.00590, 0.00699, 0.00924" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00757, 0.00889, 0.01238", \
            "0.01055, 0.01169, 0.01445", \
            "0.01779, 0.01863, 0.02085" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00395, 0.00449, 0.00575", \
            "0.00495, 0.00578, 0.00749", \
            "0.00590, 0.00699, 0.00927" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00310, 0.00453, 0.00973", \
            "0.00671, 0.00749, 0.00959", \
            "0.01548, 0.01612, 0.01787" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00615, 0.00719, 0.00943", \
            "0.00721, 0.00821, 0.01035", \
            "0.00867, 0.00974, 0.01204" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01000, 0.01142, 0.01496", \
            "0.01295, 0.01406, 0.01700", \
            "0.01939, 0.02032, 0.02277" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00876, 0.00959, 0.01155", \
            "0.00977, 0.01050, 0.01213", \
            "0.01037, 0.01148, 0.01376" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00550, 0.00734, 0.01153", \
            "0.00477, 0.00588, 0.00949", \
            "0.00994, 0.01112, 0.01388" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00615, 0.00719, 0.00943", \
            "0.00721, 0.00821, 0.01035", \
            "0.00867, 0.00974, 0.01204" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01000, 0.01142, 0.01496", \
            "0.01295, 0.01406, 0.01700", \
            "0.01939, 0.02032, 0.02277" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00876, 0.00959, 0.01155", \
            "0.00977, 0.01050, 0.01213", \
            "0.01037, 0.01148, 0.01376" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00550, 0.00734, 0.01153", \
            "0.00477, 0.00588, 0.00949", \
            "0.00994, 0.01112, 0.01388" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00620, 0.00725, 0.00949", \
            "0.00728, 0.00827, 0.01041", \
            "0.00871, 0.00978, 0.01208" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01005, 0.01147, 0.01502", \
            "0.01300, 0.01411, 0.01706", \
            "0.01941, 0.02035, 0.02281" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00894, 0.00977, 0.01173", \
            "0.00993, 0.01066, 0.01229", \
            "0.01057, 0.01166, 0.01393" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00557, 0.00738, 0.01155", \
            "0.00476, 0.00587, 0.00952", \
            "0.00979, 0.01098, 0.01376" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00620, 0.00725, 0.00949", \
            "0.00728, 0.00827, 0.01041", \
            "0.00871, 0.00978, 0.01208" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01005, 0.01147, 0.01502", \
            "0.01300, 0.01411, 0.01706", \
            "0.01941, 0.02035, 0.02281" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00894, 0.00977, 0.01173", \
            "0.00993, 0.01066, 0.01229", \
            "0.01057, 0.01166, 0.01393" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00557, 0.00738, 0.01155", \
            "0.00476, 0.00587, 0.00952", \
            "0.00979, 0.01098, 0.01376" );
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
            "0.00384, 0.00470, 0.00660", \
            "0.00484, 0.00569, 0.00755", \
            "0.00593, 0.00701, 0.00926" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00754, 0.00886, 0.01237", \
            "0.01040, 0.01158, 0.01439", \
            "0.01774, 0.01857, 0.02079" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00396, 0.00450, 0.00579", \
            "0.00497, 0.00580, 0.00751", \
            "0.00591, 0.00701, 0.00929" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00317, 0.00471, 0.00988", \
            "0.00677, 0.00756, 0.00969", \
            "0.01552, 0.01617, 0.01793" );
        }
      }
      timing () {
        related_pin : "A0_N";
        timing_sense : positive_unate;
        when : "!S";
        sdf_cond : "S == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00384, 0.00470, 0.00660", \
            "0.00484, 0.00569, 0.00755", \
            "0.00593, 0.00701, 0.00926" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00754, 0.00886, 0.01237", \
            "0.01040, 0.01158, 0.01439", \
            "0.01774, 0.01857, 0.02079" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00396, 0.00450, 0.00579", \
            "0.00497, 0.00580, 0.00751", \
            "0.00591, 0.00701, 0.00929" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00317, 0.00471, 0.00988", \
            "0.00677, 0.00756, 0.00969", \
            "0.01552, 0.01617, 0.01793" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00380, 0.00467, 0.00656", \
            "0.00482, 0.00567, 0.00753", \
            "0.00592, 0.00700, 0.00926" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00758, 0.00890, 0.01240", \
            "0.01055, 0.01169, 0.01446", \
            "0.01780, 0.01864, 0.02086" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00397, 0.00450, 0.00577", \
            "0.00497, 0.00580, 0.00751", \
            "0.00591, 0.00701, 0.00928" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00311, 0.00458, 0.00978", \
            "0.00673, 0.00751, 0.00961", \
            "0.01549, 0.01613, 0.01788" );
        }
      }
      timing () {
        related_pin : "A1_N";
        timing_sense : positive_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00380, 0.00467, 0.00656", \
            "0.00482, 0.00567, 0.00753", \
            "0.00592, 0.00700, 0.00926" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00758, 0.00890, 0.01240", \
            "0.01055, 0.01169, 0.01446", \
            "0.01780, 0.01864, 0.02086" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00397, 0.00450, 0.00577", \
            "0.00497, 0.00580, 0.00751", \
            "0.00591, 0.00701, 0.00928" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00311, 0.00458, 0.00978", \
            "0.00673, 0.00751, 0.00961", \
            "0.01549, 0.01613, 0.01788" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00622, 0.00726, 0.00951", \
            "0.00729, 0.00829, 0.01043", \
            "0.00873, 0.00980, 0.01210" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01007, 0.01149, 0.01505", \
            "0.01302, 0.01413, 0.01708", \
            "0.01942, 0.02037, 0.02283" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00896, 0.00979, 0.01175", \
            "0.00995, 0.01068, 0.01230", \
            "0.01059, 0.01168, 0.01395" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00560, 0.00741, 0.01158", \
            "0.00478, 0.00589, 0.00955", \
            "0.00981, 0.01100, 0.01378" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00622, 0.00726, 0.00951", \
            "0.00729, 0.00829, 0.01043", \
            "0.00873, 0.00980, 0.01210" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01007, 0.01149, 0.01505", \
            "0.01302, 0.01413, 0.01708", \
            "0.01942, 0.02037, 0.02283" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00896, 0.00979, 0.01175", \
            "0.00995, 0.01068, 0.01230", \
            "0.01059, 0.01168, 0.01395" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00560, 0.00741, 0.01158", \
            "0.00478, 0.00589, 0.00955", \
            "0.00981, 0.01100, 0.01378" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00615, 0.00720, 0.00944", \
            "0.00722, 0.00822, 0.01036", \
            "0.00868, 0.00975, 0.01205" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01002, 0.01143, 0.01498", \
            "0.01296, 0.01407, 0.01702", \
            "0.01940, 0.02033, 0.02279" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00877, 0.00959, 0.01155", \
            "0.00977, 0.01051, 0.01214", \
            "0.01039, 0.01149, 0.01377" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00552, 0.00736, 0.01155", \
            "0.00478, 0.00590, 0.00951", \
            "0.00995, 0.01113, 0.01389" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00615, 0.00720, 0.00944", \
            "0.00722, 0.00822, 0.01036", \
            "0.00868, 0.00975, 0.01205" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.01002, 0.01143, 0.01498", \
            "0.01296, 0.01407, 0.01702", \
            "0.01940, 0.02033, 0.02279" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00877, 0.00959, 0.01155", \
            "0.00977, 0.01051, 0.01214", \
            "0.01039, 0.01149, 0.01377" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00552, 0.00736, 0.01155", \
            "0.00478, 0.00590, 0.00951", \
            "0.00995, 0.01113, 0.01389" );
        }
      }
    }
  }
}
