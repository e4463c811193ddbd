library (case_lib) {
  time_unit : "1ns";
  /* this comment is never closed
  cell (gs_case_ff) {
  }
}
