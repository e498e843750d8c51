library (small) {
  cell (inv_small) {
    pin (Y) {
      timing () {
        cell_rise (delay_3x2) {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.3");
          values ("0.02, 0.5", "0.04, 0.6");
        }
      }
    }
  }
}
