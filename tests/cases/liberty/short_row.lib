library (case_short_row) {
  cell (RXBUF_EN) {
    pin (Y) {
      direction : output;
      function : "(IN&EN)";
      timing () {
        related_pin : "IN";
        cell_rise (delay_RXBUF_EN) {
          index_1 ("0.03, 0.06");
          index_2 ("0.01, 0.065");
          values ( \
            "0.3, 0.4", \
            "0.31" \
          );
        }
      }
    }
  }
}
