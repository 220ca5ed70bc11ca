/* code order case: a library without DLYP_X1 */
library (kadelo_tt_1p20V_27C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (INV_X1) {
    area : 10.4832;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.02");
          index_2 ("0.001, 0.002");
          values ("0.02, 0.03", "0.025, 0.035");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.02");
          index_2 ("0.001, 0.002");
          values ("0.02, 0.03", "0.025, 0.035");
        }
      }
    }
  }
}
