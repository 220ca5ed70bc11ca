/* Hand-made tables for the Verilog writer. Entry KA.RC is table K (1 cell_rise, 2 cell_fall,
   3 rise_transition, 4 fall_transition) of arc A at row R and column C. */

library (specify) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (INV_X1) {
    area : 1.81;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "10.00, 10.01, 10.02, 10.03, 10.04, 10.05, 10.06", \
            "10.10, 10.11, 10.12, 10.13, 10.14, 10.15, 10.16", \
            "10.20, 10.21, 10.22, 10.23, 10.24, 10.25, 10.26", \
            "10.30, 10.31, 10.32, 10.33, 10.34, 10.35, 10.36", \
            "10.40, 10.41, 10.42, 10.43, 10.44, 10.45, 10.46", \
            "10.50, 10.51, 10.52, 10.53, 10.54, 10.55, 10.56", \
            "10.60, 10.61, 10.62, 10.63, 10.64, 10.65, 10.66" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "30.00, 30.01, 30.02, 30.03, 30.04, 30.05, 30.06", \
            "30.10, 30.11, 30.12, 30.13, 30.14, 30.15, 30.16", \
            "30.20, 30.21, 30.22, 30.23, 30.24, 30.25, 30.26", \
            "30.30, 30.31, 30.32, 30.33, 30.34, 30.35, 30.36", \
            "30.40, 30.41, 30.42, 30.43, 30.44, 30.45, 30.46", \
            "30.50, 30.51, 30.52, 30.53, 30.54, 30.55, 30.56", \
            "30.60, 30.61, 30.62, 30.63, 30.64, 30.65, 30.66" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "20.00, 20.01, 20.02, 20.03, 20.04, 20.05, 20.06", \
            "20.10, 20.11, 20.12, 20.13, 20.14, 20.15, 20.16", \
            "20.20, 20.21, 20.22, 20.23, 20.24, 20.25, 20.26", \
            "20.30, 20.31, 20.32, 20.33, 20.34, 20.35, 20.36", \
            "20.40, 20.41, 20.42, 20.43, 20.44, 20.45, 20.46", \
            "20.50, 20.51, 20.52, 20.53, 20.54, 20.55, 20.56", \
            "20.60, 20.61, 20.62, 20.63, 20.64, 20.65, 20.66" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "40.00, 40.01, 40.02, 40.03, 40.04, 40.05, 40.06", \
            "40.10, 40.11, 40.12, 40.13, 40.14, 40.15, 40.16", \
            "40.20, 40.21, 40.22, 40.23, 40.24, 40.25, 40.26", \
            "40.30, 40.31, 40.32, 40.33, 40.34, 40.35, 40.36", \
            "40.40, 40.41, 40.42, 40.43, 40.44, 40.45, 40.46", \
            "40.50, 40.51, 40.52, 40.53, 40.54, 40.55, 40.56", \
            "40.60, 40.61, 40.62, 40.63, 40.64, 40.65, 40.66" \
          );
        }
      }
    }
  }
  cell (DLYP_X1) {
    area : 11.8;
    pin (A) {
      direction : input;
    }
    pin (B0) {
      direction : input;
    }
    pin (B1) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B1&!B0";
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "11.00, 11.01, 11.02, 11.03, 11.04, 11.05, 11.06", \
            "11.10, 11.11, 11.12, 11.13, 11.14, 11.15, 11.16", \
            "11.20, 11.21, 11.22, 11.23, 11.24, 11.25, 11.26", \
            "11.30, 11.31, 11.32, 11.33, 11.34, 11.35, 11.36", \
            "11.40, 11.41, 11.42, 11.43, 11.44, 11.45, 11.46", \
            "11.50, 11.51, 11.52, 11.53, 11.54, 11.55, 11.56", \
            "11.60, 11.61, 11.62, 11.63, 11.64, 11.65, 11.66" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "21.00, 21.01, 21.02, 21.03, 21.04, 21.05, 21.06", \
            "21.10, 21.11, 21.12, 21.13, 21.14, 21.15, 21.16", \
            "21.20, 21.21, 21.22, 21.23, 21.24, 21.25, 21.26", \
            "21.30, 21.31, 21.32, 21.33, 21.34, 21.35, 21.36", \
            "21.40, 21.41, 21.42, 21.43, 21.44, 21.45, 21.46", \
            "21.50, 21.51, 21.52, 21.53, 21.54, 21.55, 21.56", \
            "21.60, 21.61, 21.62, 21.63, 21.64, 21.65, 21.66" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B1&B0";
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "12.00, 12.01, 12.02, 12.03, 12.04, 12.05, 12.06", \
            "12.10, 12.11, 12.12, 12.13, 12.14, 12.15, 12.16", \
            "12.20, 12.21, 12.22, 12.23, 12.24, 12.25, 12.26", \
            "12.30, 12.31, 12.32, 12.33, 12.34, 12.35, 12.36", \
            "12.40, 12.41, 12.42, 12.43, 12.44, 12.45, 12.46", \
            "12.50, 12.51, 12.52, 12.53, 12.54, 12.55, 12.56", \
            "12.60, 12.61, 12.62, 12.63, 12.64, 12.65, 12.66" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "22.00, 22.01, 22.02, 22.03, 22.04, 22.05, 22.06", \
            "22.10, 22.11, 22.12, 22.13, 22.14, 22.15, 22.16", \
            "22.20, 22.21, 22.22, 22.23, 22.24, 22.25, 22.26", \
            "22.30, 22.31, 22.32, 22.33, 22.34, 22.35, 22.36", \
            "22.40, 22.41, 22.42, 22.43, 22.44, 22.45, 22.46", \
            "22.50, 22.51, 22.52, 22.53, 22.54, 22.55, 22.56", \
            "22.60, 22.61, 22.62, 22.63, 22.64, 22.65, 22.66" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B1&!B0";
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "13.00, 13.01, 13.02, 13.03, 13.04, 13.05, 13.06", \
            "13.10, 13.11, 13.12, 13.13, 13.14, 13.15, 13.16", \
            "13.20, 13.21, 13.22, 13.23, 13.24, 13.25, 13.26", \
            "13.30, 13.31, 13.32, 13.33, 13.34, 13.35, 13.36", \
            "13.40, 13.41, 13.42, 13.43, 13.44, 13.45, 13.46", \
            "13.50, 13.51, 13.52, 13.53, 13.54, 13.55, 13.56", \
            "13.60, 13.61, 13.62, 13.63, 13.64, 13.65, 13.66" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "23.00, 23.01, 23.02, 23.03, 23.04, 23.05, 23.06", \
            "23.10, 23.11, 23.12, 23.13, 23.14, 23.15, 23.16", \
            "23.20, 23.21, 23.22, 23.23, 23.24, 23.25, 23.26", \
            "23.30, 23.31, 23.32, 23.33, 23.34, 23.35, 23.36", \
            "23.40, 23.41, 23.42, 23.43, 23.44, 23.45, 23.46", \
            "23.50, 23.51, 23.52, 23.53, 23.54, 23.55, 23.56", \
            "23.60, 23.61, 23.62, 23.63, 23.64, 23.65, 23.66" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B1&B0";
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "14.00, 14.01, 14.02, 14.03, 14.04, 14.05, 14.06", \
            "14.10, 14.11, 14.12, 14.13, 14.14, 14.15, 14.16", \
            "14.20, 14.21, 14.22, 14.23, 14.24, 14.25, 14.26", \
            "14.30, 14.31, 14.32, 14.33, 14.34, 14.35, 14.36", \
            "14.40, 14.41, 14.42, 14.43, 14.44, 14.45, 14.46", \
            "14.50, 14.51, 14.52, 14.53, 14.54, 14.55, 14.56", \
            "14.60, 14.61, 14.62, 14.63, 14.64, 14.65, 14.66" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "24.00, 24.01, 24.02, 24.03, 24.04, 24.05, 24.06", \
            "24.10, 24.11, 24.12, 24.13, 24.14, 24.15, 24.16", \
            "24.20, 24.21, 24.22, 24.23, 24.24, 24.25, 24.26", \
            "24.30, 24.31, 24.32, 24.33, 24.34, 24.35, 24.36", \
            "24.40, 24.41, 24.42, 24.43, 24.44, 24.45, 24.46", \
            "24.50, 24.51, 24.52, 24.53, 24.54, 24.55, 24.56", \
            "24.60, 24.61, 24.62, 24.63, 24.64, 24.65, 24.66" \
          );
        }
      }
    }
  }
  cell (TIEHL) {
    area : 2.72;
    pin (H) {
      direction : output;
      function : "1";
    }
    pin (L) {
      direction : output;
      function : "0";
    }
  }
  cell (FILL1) {
    area : 0.68;
  }
}
