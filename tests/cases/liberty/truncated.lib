library (small) {
  time_unit : "1ns";
  cell (inv_small) {
    area : 3.6288;
    pin (A) {
      direction : input;
