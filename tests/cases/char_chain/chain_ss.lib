/* chain.lib at ss_100C_1v60, every delay and transition 1.5 times as long: and2 0.60 ns from a rising
   rail of the output's other network, 0.525 ns rise and 0.15 ns fall from a rail of its own; xor2 0.75,
   0.675 and 0.225 ns. */
library (chain_test_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_voltage : 1.6;
  nom_temperature : 100;
  default_operating_conditions : "ss_100C_1v60";
  operating_conditions ("ss_100C_1v60") { process : 1; voltage : 1.6; temperature : 100; }
  voltage_map (VPWR, 1.6);
  voltage_map (VPB, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  cell (prism_dr_and2_1) {
    area : 10.0;
    pg_pin ("VGND") { voltage_name : "VGND"; pg_type : primary_ground; }
    pg_pin ("VNB") { voltage_name : "VNB"; pg_type : pwell; }
    pg_pin ("VPB") { voltage_name : "VPB"; pg_type : nwell; }
    pg_pin ("VPWR") { voltage_name : "VPWR"; pg_type : primary_power; }
    pin ("A") { direction : input; capacitance : 0.002; }
    pin ("A_N") { direction : input; capacitance : 0.002; }
    pin ("B") { direction : input; capacitance : 0.002; }
    pin ("B_N") { direction : input; capacitance : 0.002; }
    pin ("Y") {
      direction : output;
      function : "(A&B)";
      timing () { related_pin : "A"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.600"); } rise_transition (scalar) { values ("0.150"); } }
      timing () { related_pin : "B"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.600"); } rise_transition (scalar) { values ("0.150"); } }
      timing () { related_pin : "A_N"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.525"); } rise_transition (scalar) { values ("0.150"); } cell_fall (scalar) { values ("0.150"); } fall_transition (scalar) { values ("0.075"); } }
      timing () { related_pin : "B_N"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.525"); } rise_transition (scalar) { values ("0.150"); } cell_fall (scalar) { values ("0.150"); } fall_transition (scalar) { values ("0.075"); } }
    }
    pin ("Y_N") {
      direction : output;
      function : "!(A&B)";
      timing () { related_pin : "A_N"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.600"); } rise_transition (scalar) { values ("0.150"); } }
      timing () { related_pin : "B_N"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.600"); } rise_transition (scalar) { values ("0.150"); } }
      timing () { related_pin : "A"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.525"); } rise_transition (scalar) { values ("0.150"); } cell_fall (scalar) { values ("0.150"); } fall_transition (scalar) { values ("0.075"); } }
      timing () { related_pin : "B"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.525"); } rise_transition (scalar) { values ("0.150"); } cell_fall (scalar) { values ("0.150"); } fall_transition (scalar) { values ("0.075"); } }
    }
  }
  cell (prism_dr_xor2_1) {
    area : 20.0;
    pg_pin ("VGND") { voltage_name : "VGND"; pg_type : primary_ground; }
    pg_pin ("VNB") { voltage_name : "VNB"; pg_type : pwell; }
    pg_pin ("VPB") { voltage_name : "VPB"; pg_type : nwell; }
    pg_pin ("VPWR") { voltage_name : "VPWR"; pg_type : primary_power; }
    pin ("A") { direction : input; capacitance : 0.002; }
    pin ("A_N") { direction : input; capacitance : 0.002; }
    pin ("B") { direction : input; capacitance : 0.002; }
    pin ("B_N") { direction : input; capacitance : 0.002; }
    pin ("Y") {
      direction : output;
      function : "(A^B)";
      timing () { related_pin : "A"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.750"); } rise_transition (scalar) { values ("0.150"); } }
      timing () { related_pin : "A"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.675"); } rise_transition (scalar) { values ("0.150"); } cell_fall (scalar) { values ("0.225"); } fall_transition (scalar) { values ("0.075"); } }
      timing () { related_pin : "A_N"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.750"); } rise_transition (scalar) { values ("0.150"); } }
      timing () { related_pin : "A_N"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.675"); } rise_transition (scalar) { values ("0.150"); } cell_fall (scalar) { values ("0.225"); } fall_transition (scalar) { values ("0.075"); } }
      timing () { related_pin : "B"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.750"); } rise_transition (scalar) { values ("0.150"); } }
      timing () { related_pin : "B"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.675"); } rise_transition (scalar) { values ("0.150"); } cell_fall (scalar) { values ("0.225"); } fall_transition (scalar) { values ("0.075"); } }
      timing () { related_pin : "B_N"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.750"); } rise_transition (scalar) { values ("0.150"); } }
      timing () { related_pin : "B_N"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.675"); } rise_transition (scalar) { values ("0.150"); } cell_fall (scalar) { values ("0.225"); } fall_transition (scalar) { values ("0.075"); } }
    }
    pin ("Y_N") {
      direction : output;
      function : "!(A^B)";
      timing () { related_pin : "A"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.750"); } rise_transition (scalar) { values ("0.150"); } }
      timing () { related_pin : "A"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.675"); } rise_transition (scalar) { values ("0.150"); } cell_fall (scalar) { values ("0.225"); } fall_transition (scalar) { values ("0.075"); } }
      timing () { related_pin : "A_N"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.750"); } rise_transition (scalar) { values ("0.150"); } }
      timing () { related_pin : "A_N"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.675"); } rise_transition (scalar) { values ("0.150"); } cell_fall (scalar) { values ("0.225"); } fall_transition (scalar) { values ("0.075"); } }
      timing () { related_pin : "B"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.750"); } rise_transition (scalar) { values ("0.150"); } }
      timing () { related_pin : "B"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.675"); } rise_transition (scalar) { values ("0.150"); } cell_fall (scalar) { values ("0.225"); } fall_transition (scalar) { values ("0.075"); } }
      timing () { related_pin : "B_N"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.750"); } rise_transition (scalar) { values ("0.150"); } }
      timing () { related_pin : "B_N"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.675"); } rise_transition (scalar) { values ("0.150"); } cell_fall (scalar) { values ("0.225"); } fall_transition (scalar) { values ("0.075"); } }
    }
  }
}
