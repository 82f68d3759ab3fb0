/* -----------------------------------------------------------------------------
   no_related_pin.lib : timing group without related_pin
   ----------------------------------------------------------------------------- */
library (drecl_cases) {
  cell (drecl_case_x1) {
    pin (A) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "A";
      timing () {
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
