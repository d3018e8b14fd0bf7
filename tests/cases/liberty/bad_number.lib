library (bad_number) {
  cell (inv) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.05");
          values ( \
            "1, 2", \
            "3, 4x" \
          );
        }
      }
    }
  }
}
