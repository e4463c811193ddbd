library (case_lib) {
  cell (gs_case_ff) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.05");
          index_2 ("0.001, 0.004");
          values ("0.101, 0.102", \
                  "0.201, fast");
        }
      }
    }
  }
}
