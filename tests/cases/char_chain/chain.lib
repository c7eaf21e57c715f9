/* Scalar delays for the chain check's tests: and2 0.40 ns from a rising rail of the output's other
   network, 0.35 ns rise and 0.10 ns fall from a rail of its own; xor2 0.50, 0.45 and 0.15 ns. */
library (chain_test) {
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
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") { process : 1; voltage : 1.8; temperature : 25; }
  voltage_map (VPWR, 1.8);
  voltage_map (VPB, 1.8);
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
      timing () { related_pin : "A"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.400"); } rise_transition (scalar) { values ("0.100"); } }
      timing () { related_pin : "B"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.400"); } rise_transition (scalar) { values ("0.100"); } }
      timing () { related_pin : "A_N"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.350"); } rise_transition (scalar) { values ("0.100"); } cell_fall (scalar) { values ("0.100"); } fall_transition (scalar) { values ("0.050"); } }
      timing () { related_pin : "B_N"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.350"); } rise_transition (scalar) { values ("0.100"); } cell_fall (scalar) { values ("0.100"); } fall_transition (scalar) { values ("0.050"); } }
    }
    pin ("Y_N") {
      direction : output;
      function : "!(A&B)";
      timing () { related_pin : "A_N"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.400"); } rise_transition (scalar) { values ("0.100"); } }
      timing () { related_pin : "B_N"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.400"); } rise_transition (scalar) { values ("0.100"); } }
      timing () { related_pin : "A"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.350"); } rise_transition (scalar) { values ("0.100"); } cell_fall (scalar) { values ("0.100"); } fall_transition (scalar) { values ("0.050"); } }
      timing () { related_pin : "B"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.350"); } rise_transition (scalar) { values ("0.100"); } cell_fall (scalar) { values ("0.100"); } fall_transition (scalar) { values ("0.050"); } }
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
      timing () { related_pin : "A"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.500"); } rise_transition (scalar) { values ("0.100"); } }
      timing () { related_pin : "A"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.450"); } rise_transition (scalar) { values ("0.100"); } cell_fall (scalar) { values ("0.150"); } fall_transition (scalar) { values ("0.050"); } }
      timing () { related_pin : "A_N"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.500"); } rise_transition (scalar) { values ("0.100"); } }
      timing () { related_pin : "A_N"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.450"); } rise_transition (scalar) { values ("0.100"); } cell_fall (scalar) { values ("0.150"); } fall_transition (scalar) { values ("0.050"); } }
      timing () { related_pin : "B"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.500"); } rise_transition (scalar) { values ("0.100"); } }
      timing () { related_pin : "B"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.450"); } rise_transition (scalar) { values ("0.100"); } cell_fall (scalar) { values ("0.150"); } fall_transition (scalar) { values ("0.050"); } }
      timing () { related_pin : "B_N"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.500"); } rise_transition (scalar) { values ("0.100"); } }
      timing () { related_pin : "B_N"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.450"); } rise_transition (scalar) { values ("0.100"); } cell_fall (scalar) { values ("0.150"); } fall_transition (scalar) { values ("0.050"); } }
    }
    pin ("Y_N") {
      direction : output;
      function : "!(A^B)";
      timing () { related_pin : "A"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.500"); } rise_transition (scalar) { values ("0.100"); } }
      timing () { related_pin : "A"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.450"); } rise_transition (scalar) { values ("0.100"); } cell_fall (scalar) { values ("0.150"); } fall_transition (scalar) { values ("0.050"); } }
      timing () { related_pin : "A_N"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.500"); } rise_transition (scalar) { values ("0.100"); } }
      timing () { related_pin : "A_N"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.450"); } rise_transition (scalar) { values ("0.100"); } cell_fall (scalar) { values ("0.150"); } fall_transition (scalar) { values ("0.050"); } }
      timing () { related_pin : "B"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.500"); } rise_transition (scalar) { values ("0.100"); } }
      timing () { related_pin : "B"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.450"); } rise_transition (scalar) { values ("0.100"); } cell_fall (scalar) { values ("0.150"); } fall_transition (scalar) { values ("0.050"); } }
      timing () { related_pin : "B_N"; timing_sense : positive_unate; timing_type : combinational_rise; cell_rise (scalar) { values ("0.500"); } rise_transition (scalar) { values ("0.100"); } }
      timing () { related_pin : "B_N"; timing_sense : negative_unate; timing_type : combinational; cell_rise (scalar) { values ("0.450"); } rise_transition (scalar) { values ("0.100"); } cell_fall (scalar) { values ("0.150"); } fall_transition (scalar) { values ("0.050"); } }
    }
  }
}
