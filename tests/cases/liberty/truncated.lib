/* -----------------------------------------------------------------------------
   truncated.lib : library cut off inside a timing group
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
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) {
          values ( "0.05000" );
        }
