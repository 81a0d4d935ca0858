library (cells) {
  cell ("sg13g2_inv_1") {
    area : 5.4432;
  }
  cell (sg13g2_buf_2) {
    area : 9.072;
  }
}
