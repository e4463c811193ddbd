/* one register for the specify tests */
library (case_lib) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (gs_case_ff) {
    area : 29.03;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.01, 0.1");
          values ("0.036, 0.071", \
                  "0.052, 0.093");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.01, 0.1");
          values ("0.048, 0.081", \
                  "0.062, 0.103");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.01, 0.1");
          values ("-0.019, 0.011", \
                  "-0.032, 0.013");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.01, 0.1");
          values ("-0.007, 0.021", \
                  "-0.042, 0.023");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.101, 0.102, 0.103", \
                  "0.201, 0.202, 0.203", \
                  "0.301, 0.302, 0.303");
        }
      }
    }
  }
}
