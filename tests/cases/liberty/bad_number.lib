library (small) {
  cell (inv_small) {
    pin (Y) {
      timing () {
        cell_rise (delay_1x2) {
          index_1 ("0.01");
          index_2 ("0.001, 0.3");
          values ("0.02, 0.5x");
        }
      }
    }
  }
}
