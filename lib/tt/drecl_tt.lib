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
      capacitance : 0.00824;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00824;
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
  cell (drecl_mux2_x1) {
    area : 1471.6800;
    cell_leakage_power : 3260264.2;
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
      capacitance : 0.00840;
    }
    pin (A0_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00840;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00828;
    }
    pin (A1_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00828;
    }
    pin (S) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00818;
    }
    pin (S_N) {
      direction : input;
      related_power_pin : VCC;
      related_ground_pin : VEE;
      capacitance : 0.00818;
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
            "0.00317, 0.00398, 0.00571", \
            "0.00416, 0.00493, 0.00661", \
            "0.00515, 0.00615, 0.00822" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00673, 0.00783, 0.01100", \
            "0.00853, 0.00970, 0.01259", \
            "0.01519, 0.01595, 0.01798" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00329, 0.00383, 0.00501", \
            "0.00423, 0.00500, 0.00660", \
            "0.00514, 0.00615, 0.00824" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00286, 0.00411, 0.00884", \
            "0.00608, 0.00686, 0.00898", \
            "0.01372, 0.01433, 0.01599" );
        }
      }
      timing () {
        related_pin : "A0_N";
        timing_sense : negative_unate;
        when : "!S";
        sdf_cond : "S == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00317, 0.00398, 0.00571", \
            "0.00416, 0.00493, 0.00661", \
            "0.00515, 0.00615, 0.00822" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00673, 0.00783, 0.01100", \
            "0.00853, 0.00970, 0.01259", \
            "0.01519, 0.01595, 0.01798" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00329, 0.00383, 0.00501", \
            "0.00423, 0.00500, 0.00660", \
            "0.00514, 0.00615, 0.00824" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00286, 0.00411, 0.00884", \
            "0.00608, 0.00686, 0.00898", \
            "0.01372, 0.01433, 0.01599" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00313, 0.00394, 0.00567", \
            "0.00414, 0.00491, 0.00659", \
            "0.00515, 0.00615, 0.00821" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00681, 0.00790, 0.01102", \
            "0.00862, 0.00977, 0.01264", \
            "0.01524, 0.01599, 0.01803" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00329, 0.00382, 0.00498", \
            "0.00422, 0.00499, 0.00658", \
            "0.00514, 0.00614, 0.00823" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00280, 0.00396, 0.00872", \
            "0.00604, 0.00680, 0.00889", \
            "0.01369, 0.01429, 0.01594" );
        }
      }
      timing () {
        related_pin : "A1_N";
        timing_sense : negative_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00313, 0.00394, 0.00567", \
            "0.00414, 0.00491, 0.00659", \
            "0.00515, 0.00615, 0.00821" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00681, 0.00790, 0.01102", \
            "0.00862, 0.00977, 0.01264", \
            "0.01524, 0.01599, 0.01803" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00329, 0.00382, 0.00498", \
            "0.00422, 0.00499, 0.00658", \
            "0.00514, 0.00614, 0.00823" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00280, 0.00396, 0.00872", \
            "0.00604, 0.00680, 0.00889", \
            "0.01369, 0.01429, 0.01594" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00496, 0.00590, 0.00789", \
            "0.00601, 0.00690, 0.00879", \
            "0.00731, 0.00829, 0.01038" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00854, 0.00974, 0.01292", \
            "0.01036, 0.01152, 0.01439", \
            "0.01624, 0.01707, 0.01929" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00698, 0.00771, 0.00955", \
            "0.00804, 0.00874, 0.01031", \
            "0.00858, 0.00963, 0.01178" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00447, 0.00625, 0.01020", \
            "0.00421, 0.00536, 0.00834", \
            "0.00891, 0.01002, 0.01261" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00496, 0.00590, 0.00789", \
            "0.00601, 0.00690, 0.00879", \
            "0.00731, 0.00829, 0.01038" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00854, 0.00974, 0.01292", \
            "0.01036, 0.01152, 0.01439", \
            "0.01624, 0.01707, 0.01929" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00698, 0.00771, 0.00955", \
            "0.00804, 0.00874, 0.01031", \
            "0.00858, 0.00963, 0.01178" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00447, 0.00625, 0.01020", \
            "0.00421, 0.00536, 0.00834", \
            "0.00891, 0.01002, 0.01261" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00501, 0.00594, 0.00793", \
            "0.00607, 0.00695, 0.00884", \
            "0.00733, 0.00831, 0.01041" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00857, 0.00978, 0.01297", \
            "0.01039, 0.01156, 0.01443", \
            "0.01624, 0.01708, 0.01932" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00714, 0.00788, 0.00971", \
            "0.00819, 0.00889, 0.01045", \
            "0.00874, 0.00979, 0.01192" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00453, 0.00629, 0.01022", \
            "0.00419, 0.00533, 0.00834", \
            "0.00876, 0.00988, 0.01249" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00501, 0.00594, 0.00793", \
            "0.00607, 0.00695, 0.00884", \
            "0.00733, 0.00831, 0.01041" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00857, 0.00978, 0.01297", \
            "0.01039, 0.01156, 0.01443", \
            "0.01624, 0.01708, 0.01932" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00714, 0.00788, 0.00971", \
            "0.00819, 0.00889, 0.01045", \
            "0.00874, 0.00979, 0.01192" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00453, 0.00629, 0.01022", \
            "0.00419, 0.00533, 0.00834", \
            "0.00876, 0.00988, 0.01249" );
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
            "0.00318, 0.00399, 0.00572", \
            "0.00417, 0.00494, 0.00662", \
            "0.00517, 0.00616, 0.00823" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00674, 0.00784, 0.01101", \
            "0.00854, 0.00971, 0.01260", \
            "0.01520, 0.01596, 0.01799" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00330, 0.00383, 0.00502", \
            "0.00424, 0.00501, 0.00661", \
            "0.00515, 0.00616, 0.00825" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00287, 0.00414, 0.00886", \
            "0.00609, 0.00687, 0.00899", \
            "0.01373, 0.01433, 0.01600" );
        }
      }
      timing () {
        related_pin : "A0_N";
        timing_sense : positive_unate;
        when : "!S";
        sdf_cond : "S == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00318, 0.00399, 0.00572", \
            "0.00417, 0.00494, 0.00662", \
            "0.00517, 0.00616, 0.00823" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00674, 0.00784, 0.01101", \
            "0.00854, 0.00971, 0.01260", \
            "0.01520, 0.01596, 0.01799" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00330, 0.00383, 0.00502", \
            "0.00424, 0.00501, 0.00661", \
            "0.00515, 0.00616, 0.00825" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00287, 0.00414, 0.00886", \
            "0.00609, 0.00687, 0.00899", \
            "0.01373, 0.01433, 0.01600" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00315, 0.00395, 0.00569", \
            "0.00416, 0.00493, 0.00660", \
            "0.00517, 0.00616, 0.00823" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00682, 0.00791, 0.01104", \
            "0.00863, 0.00978, 0.01266", \
            "0.01524, 0.01600, 0.01804" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00330, 0.00383, 0.00499", \
            "0.00424, 0.00501, 0.00660", \
            "0.00515, 0.00616, 0.00825" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00282, 0.00401, 0.00876", \
            "0.00605, 0.00682, 0.00891", \
            "0.01370, 0.01431, 0.01596" );
        }
      }
      timing () {
        related_pin : "A1_N";
        timing_sense : positive_unate;
        when : "S";
        sdf_cond : "S == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00315, 0.00395, 0.00569", \
            "0.00416, 0.00493, 0.00660", \
            "0.00517, 0.00616, 0.00823" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00682, 0.00791, 0.01104", \
            "0.00863, 0.00978, 0.01266", \
            "0.01524, 0.01600, 0.01804" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00330, 0.00383, 0.00499", \
            "0.00424, 0.00501, 0.00660", \
            "0.00515, 0.00616, 0.00825" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00282, 0.00401, 0.00876", \
            "0.00605, 0.00682, 0.00891", \
            "0.01370, 0.01431, 0.01596" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00503, 0.00596, 0.00795", \
            "0.00608, 0.00696, 0.00885", \
            "0.00735, 0.00833, 0.01042" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00859, 0.00980, 0.01299", \
            "0.01041, 0.01158, 0.01445", \
            "0.01626, 0.01710, 0.01933" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00715, 0.00789, 0.00973", \
            "0.00820, 0.00890, 0.01046", \
            "0.00876, 0.00980, 0.01194" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00456, 0.00631, 0.01025", \
            "0.00421, 0.00535, 0.00837", \
            "0.00877, 0.00990, 0.01251" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        when : "!A0 & A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00503, 0.00596, 0.00795", \
            "0.00608, 0.00696, 0.00885", \
            "0.00735, 0.00833, 0.01042" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00859, 0.00980, 0.01299", \
            "0.01041, 0.01158, 0.01445", \
            "0.01626, 0.01710, 0.01933" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00715, 0.00789, 0.00973", \
            "0.00820, 0.00890, 0.01046", \
            "0.00876, 0.00980, 0.01194" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00456, 0.00631, 0.01025", \
            "0.00421, 0.00535, 0.00837", \
            "0.00877, 0.00990, 0.01251" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00497, 0.00590, 0.00789", \
            "0.00602, 0.00690, 0.00880", \
            "0.00732, 0.00829, 0.01038" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00855, 0.00975, 0.01294", \
            "0.01037, 0.01154, 0.01440", \
            "0.01625, 0.01708, 0.01931" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00699, 0.00772, 0.00956", \
            "0.00805, 0.00875, 0.01031", \
            "0.00859, 0.00964, 0.01179" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00449, 0.00626, 0.01021", \
            "0.00423, 0.00537, 0.00835", \
            "0.00892, 0.01003, 0.01262" );
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        when : "A0 & !A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (drecl_delay_3x3) {
          values ( \
            "0.00497, 0.00590, 0.00789", \
            "0.00602, 0.00690, 0.00880", \
            "0.00732, 0.00829, 0.01038" );
        }
        rise_transition (drecl_delay_3x3) {
          values ( \
            "0.00855, 0.00975, 0.01294", \
            "0.01037, 0.01154, 0.01440", \
            "0.01625, 0.01708, 0.01931" );
        }
        cell_fall (drecl_delay_3x3) {
          values ( \
            "0.00699, 0.00772, 0.00956", \
            "0.00805, 0.00875, 0.01031", \
            "0.00859, 0.00964, 0.01179" );
        }
        fall_transition (drecl_delay_3x3) {
          values ( \
            "0.00449, 0.00626, 0.01021", \
            "0.00423, 0.00537, 0.00835", \
            "0.00892, 0.01003, 0.01262" );
        }
      }
    }
  }
}
