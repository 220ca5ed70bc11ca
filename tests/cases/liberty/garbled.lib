/* cut short inside a pin */
library (kadelo_tt_1p20V_27C) {
  time_unit : "1ns";
  cell (INV_X1) {
    area : 1.81;
    pin (A) {
      direction : input
      capacitance : 0.0021;
