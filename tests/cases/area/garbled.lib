library (cells) {
  cell (sg13g2_inv_1) {
    leakage : 1;
  }
}
