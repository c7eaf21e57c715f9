library (garbled) {
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (prism_dr_and2_1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A_N";
        cell_fall (grid) {
          values ("0.1, 0.2", \
                  "0.3");
        }
      }
    }
  }
}
