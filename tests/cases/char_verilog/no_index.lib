library (garbled) {
  /* a template that names its variables and gives no index */
  lu_table_template (bare) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (prism_dr_and2_1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A_N";
        cell_fall (bare) {
          index_1 ("0.01, 0.1");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
