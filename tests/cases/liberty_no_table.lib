library (small) {
  time_unit : "1ns";
  cell (inv) {
    area : 4.8384;
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
    }
  }
}
