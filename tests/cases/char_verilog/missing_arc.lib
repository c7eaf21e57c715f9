/* small.lib without the timing of prism_dr_and2_1's Y from B_N */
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
  cell (prism_dr_xor2_1) {
    area : 20.0192;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (A_N) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (B_N) { direction : input; capacitance : 0.002; }
    /* Y with a when on every group, in the several forms that Liberty allows */
    pin (Y) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        when : "!B";
        cell_rise (grid) { values ("20.00, 20.01, 20.02", "20.10, 20.11, 20.12", "20.20, 20.21, 20.22"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (grid) { values ("21.00, 21.01, 21.02", "21.10, 21.11, 21.12", "21.20, 21.21, 21.22"); }
        cell_fall (grid) { values ("21.50, 21.51, 21.52", "21.60, 21.61, 21.62", "21.70, 21.71, 21.72"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        when : "B";
        cell_rise (grid) { values ("22.00, 22.01, 22.02", "22.10, 22.11, 22.12", "22.20, 22.21, 22.22"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B'";
        cell_rise (grid) { values ("23.00, 23.01, 23.02", "23.10, 23.11, 23.12", "23.20, 23.21, 23.22"); }
        cell_fall (grid) { values ("23.50, 23.51, 23.52", "23.60, 23.61, 23.62", "23.70, 23.71, 23.72"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        when : "A_N";
        cell_rise (grid) { values ("24.00, 24.01, 24.02", "24.10, 24.11, 24.12", "24.20, 24.21, 24.22"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A A_N'";
        cell_rise (grid) { values ("25.00, 25.01, 25.02", "25.10, 25.11, 25.12", "25.20, 25.21, 25.22"); }
        cell_fall (grid) { values ("25.50, 25.51, 25.52", "25.60, 25.61, 25.62", "25.70, 25.71, 25.72"); }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        when : "!(A_N+!A)";
        cell_rise (grid) { values ("26.00, 26.01, 26.02", "26.10, 26.11, 26.12", "26.20, 26.21, 26.22"); }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A*!A_N";
        cell_rise (grid) { values ("27.00, 27.01, 27.02", "27.10, 27.11, 27.12", "27.20, 27.21, 27.22"); }
        cell_fall (grid) { values ("27.50, 27.51, 27.52", "27.60, 27.61, 27.62", "27.70, 27.71, 27.72"); }
      }
    }
    /* Y_N without a when: each rail's two groups become one path, slowest edge by edge */
    pin (Y_N) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (grid) { values ("31.00, 31.01, 31.02", "31.10, 31.11, 31.12", "31.20, 31.21, 31.22"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid) { values ("30.00, 30.01, 30.02", "30.10, 30.11, 30.12", "30.20, 30.21, 30.22"); }
        cell_fall (grid) { values ("71.00, 71.01, 71.02", "71.10, 71.11, 71.12", "71.20, 71.21, 71.22"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (grid) { values ("32.00, 32.01, 32.02", "32.10, 32.11, 32.12", "32.20, 32.21, 32.22"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid) { values ("33.00, 33.01, 33.02", "33.10, 33.11, 33.12", "33.20, 33.21, 33.22"); }
        cell_fall (grid) { values ("72.00, 72.01, 72.02", "72.10, 72.11, 72.12", "72.20, 72.21, 72.22"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (grid) { values ("35.00, 35.01, 35.02", "35.10, 35.11, 35.12", "35.20, 35.21, 35.22"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid) { values ("34.00, 34.01, 34.02", "34.10, 34.11, 34.12", "34.20, 34.21, 34.22"); }
        cell_fall (grid) { values ("75.00, 75.01, 75.02", "75.10, 75.11, 75.12", "75.20, 75.21, 75.22"); }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (grid) { values ("36.00, 36.01, 36.02", "36.10, 36.11, 36.12", "36.20, 36.21, 36.22"); }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid) { values ("37.00, 37.01, 37.02", "37.10, 37.11, 37.12", "37.20, 37.21, 37.22"); }
        cell_fall (grid) { values ("76.00, 76.01, 76.02", "76.10, 76.11, 76.12", "76.20, 76.21, 76.22"); }
      }
    }
  }
}
