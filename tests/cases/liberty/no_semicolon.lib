library (small) {
  cell (inv_small) {
    area : 3.6288
    cell_footprint : "inv";
  }
}
