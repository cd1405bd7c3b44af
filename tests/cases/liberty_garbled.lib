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
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0195, 0.08x6", \
            "0.0414, 0.1235" \
          );
        }
      }
    }
  }
}
