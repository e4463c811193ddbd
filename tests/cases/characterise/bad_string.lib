library (case_lib) {
  time_unit : "1ns";
  cell (gs_case_ff) {
    area : 29.03;
    pin (D) {
      direction : input;
      related_pin : "CLK;
    }
  }
}
