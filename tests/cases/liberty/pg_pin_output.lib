/* -----------------------------------------------------------------------------
   pg_pin_output.lib : pg_pin that would read as a timed output
   ----------------------------------------------------------------------------- */
library (drecl_cases) {
  cell (drecl_case_x1) {
    pg_pin (VCCV) {
      pg_type : internal_power;
      direction : output;
      timing () {
        related_pin : "EN";
        cell_rise (scalar) {
          values ( "0.90000" );
        }
        cell_fall (scalar) {
          values ( "0.80000" );
        }
      }
    }
    pin (A) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) {
          values ( "0.05000" );
        }
        cell_fall (scalar) {
          values ( "0.03000" );
        }
      }
    }
  }
}
