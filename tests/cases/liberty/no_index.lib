library (case_no_index) {
  cell (RXBUF_EN) {
    pin (Y) {
      direction : output;
      function : "(IN&EN)";
      timing () {
        related_pin : "IN";
        cell_rise (delay_RXBUF_EN) {
          values ( \
            "0.3, 0.4", \
            "0.31, 0.41" \
          );
        }
      }
    }
  }
}
