/* code order case: DLYP_X1 alone, 4 x 4 tables in ns. Code 11 has a cell_rise of 50 ps and a
   cell_fall of 45 ps at the first point, plus 10 ps a slew step and 5 ps a load step. Each slower code
   adds a step, at the first point 3, 2 and 1 ps (rise) and 4, 3 and 2 ps (fall) for 00 > 01, 01 > 10
   and 10 > 11, and 0.1 ps more a slew step and 0.2 ps more a load step. */

library (kadelo_tt_1p20V_27C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (DLYP_X1) {
    area : 34.0704;
    pin (A) {
      direction : input;
      capacitance : 0.0071;
    }
    pin (B0) {
      direction : input;
      capacitance : 0.0026;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.0039;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B1&!B0";
        cell_rise (delay_4x4) {
          index_1 ("0.01, 0.02, 0.04, 0.08");
          index_2 ("0.001, 0.002, 0.004, 0.008");
          values ( \
            "0.056, 0.0616, 0.0672, 0.0728", \
            "0.0663, 0.0719, 0.0775, 0.0831", \
            "0.0766, 0.0822, 0.0878, 0.0934", \
            "0.0869, 0.0925, 0.0981, 0.1037" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.02, 0.04, 0.08");
          index_2 ("0.001, 0.002, 0.004, 0.008");
          values ( \
            "0.054, 0.0596, 0.0652, 0.0708", \
            "0.0643, 0.0699, 0.0755, 0.0811", \
            "0.0746, 0.0802, 0.0858, 0.0914", \
            "0.0849, 0.0905, 0.0961, 0.1017" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B1&B0";
        cell_rise (delay_4x4) {
          index_1 ("0.01, 0.02, 0.04, 0.08");
          index_2 ("0.001, 0.002, 0.004, 0.008");
          values ( \
            "0.053, 0.0584, 0.0638, 0.0692", \
            "0.0632, 0.0686, 0.074, 0.0794", \
            "0.0734, 0.0788, 0.0842, 0.0896", \
            "0.0836, 0.089, 0.0944, 0.0998" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.02, 0.04, 0.08");
          index_2 ("0.001, 0.002, 0.004, 0.008");
          values ( \
            "0.05, 0.0554, 0.0608, 0.0662", \
            "0.0602, 0.0656, 0.071, 0.0764", \
            "0.0704, 0.0758, 0.0812, 0.0866", \
            "0.0806, 0.086, 0.0914, 0.0968" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B1&!B0";
        cell_rise (delay_4x4) {
          index_1 ("0.01, 0.02, 0.04, 0.08");
          index_2 ("0.001, 0.002, 0.004, 0.008");
          values ( \
            "0.051, 0.0562, 0.0614, 0.0666", \
            "0.0611, 0.0663, 0.0715, 0.0767", \
            "0.0712, 0.0764, 0.0816, 0.0868", \
            "0.0813, 0.0865, 0.0917, 0.0969" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.02, 0.04, 0.08");
          index_2 ("0.001, 0.002, 0.004, 0.008");
          values ( \
            "0.047, 0.0522, 0.0574, 0.0626", \
            "0.0571, 0.0623, 0.0675, 0.0727", \
            "0.0672, 0.0724, 0.0776, 0.0828", \
            "0.0773, 0.0825, 0.0877, 0.0929" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B1&B0";
        cell_rise (delay_4x4) {
          index_1 ("0.01, 0.02, 0.04, 0.08");
          index_2 ("0.001, 0.002, 0.004, 0.008");
          values ( \
            "0.05, 0.055, 0.06, 0.065", \
            "0.06, 0.065, 0.07, 0.075", \
            "0.07, 0.075, 0.08, 0.085", \
            "0.08, 0.085, 0.09, 0.095" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.02, 0.04, 0.08");
          index_2 ("0.001, 0.002, 0.004, 0.008");
          values ( \
            "0.045, 0.05, 0.055, 0.06", \
            "0.055, 0.06, 0.065, 0.07", \
            "0.065, 0.07, 0.075, 0.08", \
            "0.075, 0.08, 0.085, 0.09" \
          );
        }
      }
    }
  }
}
