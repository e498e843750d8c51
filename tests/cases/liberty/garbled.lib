library (small) {
  time_unit : "1ns";
  #%@! 0x7f &&& ~~
  cell (inv_small) {
    area : 3.6288;
  }
}
