library (garbled) {
  time_unit : "1ns";
  cell (prism_dr_and2_1) {
    area : 10.0096;
    pin (A) { direction : input; }
}
