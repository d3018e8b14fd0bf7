library (extra_brace) {
  cell (inv) {
    pin (A) {
      direction : input;
    }
  }
  }
}
