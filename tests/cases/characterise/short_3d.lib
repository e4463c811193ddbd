/* a setup over the load whose rows miss one pair of slews */
library (short_3d) {
  pin (A) {
    timing () {
      related_pin : "CLK";
      timing_type : setup_falling;
      related_output_pin : "Q";
      rise_constraint (constraint_load_template) {
        index_1 ("0.01, 0.3");
        index_2 ("0.01, 0.3");
        index_3 ("0.001, 0.004");
        values ("0.06, 0.11", "0.26, 0.29", \
          "0.03, 0.07");
      }
    }
  }
}
