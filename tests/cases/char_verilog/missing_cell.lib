/* small.lib without prism_dr_xor2_1 */
library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.2");
    index_2 ("0.001, 0.006, 0.03");
  }
  cell (prism_dr_and2_1) {
    area : 10.0096;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (A_N) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (B_N) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (grid) { values ("1.00, 1.01, 1.02", "1.10, 1.11, 1.12", "1.20, 1.21, 1.22"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (grid) { values ("2.00, 2.01, 2.02", "2.10, 2.11, 2.12", "2.20, 2.21, 2.22"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid) {
          index_1 ("0.02, 0.06, 0.2");
          index_2 ("0.002, 0.0045, 0.006");
          values ("3.00, 3.01, 3.02", \
                  "3.10, 3.11, 3.12", \
                  "3.20, 3.21, 3.22");
        }
        cell_fall (grid) { values ("4.00, 4.01, 4.02", "4.10, 4.11, 4.12", "4.20, 4.21, 4.22"); }
        rise_transition (grid) { values ("5.00, 5.01, 5.02", "5.10, 5.11, 5.12", "5.20, 5.21, 5.22"); }
        fall_transition (grid) { values ("6.00, 6.01, 6.02", "6.10, 6.11, 6.12", "6.20, 6.21, 6.22"); }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid) { values ("7.00, 7.01, 7.02", "7.10, 7.11, 7.12", "7.20, 7.21, 7.22"); }
        cell_fall (grid) { values ("8.00, 8.01, 8.02", "8.10, 8.11, 8.12", "8.20, 8.21, 8.22"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (grid) { values ("9.00, 9.01, 9.02", "9.10, 9.11, 9.12", "9.20, 9.21, 9.22"); }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (grid) { values ("10.00, 10.01, 10.02", "10.10, 10.11, 10.12", "10.20, 10.21, 10.22"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid) { values ("11.00, 11.01, 11.02", "11.10, 11.11, 11.12", "11.20, 11.21, 11.22"); }
        cell_fall (grid) { values ("12.00, 12.01, 12.02", "12.10, 12.11, 12.12", "12.20, 12.21, 12.22"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid) { values ("13.00, 13.01, 13.02", "13.10, 13.11, 13.12", "13.20, 13.21, 13.22"); }
        cell_fall (grid) { values ("14.00, 14.01, 14.02", "14.10, 14.11, 14.12", "14.20, 14.21, 14.22"); }
      }
    }
  }
}
