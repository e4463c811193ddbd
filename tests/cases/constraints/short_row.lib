/* a setup over the load with a row short of its index, for the constraint testbench's tests */
library (case_constraints) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.3");
    index_2 ("0.01, 0.3");
  }
  lu_table_template (clock_first_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.3");
    index_2 ("0.01, 0.3");
  }
  lu_table_template (constraint_load_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("0.01, 0.3");
    index_2 ("0.01, 0.3");
    index_3 ("0.001, 0.004, 0.016");
  }
  lu_table_template (width_template) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.3");
  }
  lu_table_template (width_load_template) {
    variable_1 : related_pin_transition;
    variable_2 : related_out_total_output_net_capacitance;
    index_1 ("0.01, 0.3");
    index_2 ("0.001, 0.004, 0.016");
  }
  cell (gs_nlatch_nand2_x1) {
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        related_output_pin : "Q";
        rise_constraint (width_load_template) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.09, 0.15, 0.39", \
            "0.5, 0.5, 0.6");
        }
      }
    }
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        related_output_pin : "Q";
        rise_constraint (constraint_load_template) {
          index_1 ("0.01, 0.3");
          index_2 ("0.01, 0.3");
          index_3 ("0.001, 0.004, 0.016");
          values ("0.062, 0.11, 0.302", "0.264, 0.31", \
            "0.036, 0.08, 0.27", "0.225, 0.27, 0.46");
        }
      }
    }
  }
  cell (gs_platch_nor2_x1) {
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (width_template) {
          index_1 ("0.01, 0.3");
          values ("0.0717, 0.5");
        }
      }
    }
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.3");
          index_2 ("0.01, 0.3");
          values ("0.0489, 0.21", \
            "0.035, 0.19");
        }
      }
    }
  }
  cell (gs_dfftspc_r_x1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (clock_first_template) {
          index_1 ("0.01, 0.3");
          index_2 ("0.01, 0.3");
          values ("0.033, 0.07", \
            "0.02, 0.05");
        }
      }
    }
  }
}
