/* kadelo_tt_1p20V_m40C: Kadelo cells, characterised by make lib (python -m kadelo.characterise --limits signoff/kadelo.limits.toml)
   from the netlists that signoff extract writes; rebuilt, not edited. */

library (kadelo_tt_1p20V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.2;
  default_operating_conditions : tt_1p20V_m40C;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.64;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  operating_conditions (tt_1p20V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.2;
  }
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
    );
    index_2 ( \
      "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
    );
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
    );
    index_2 ( \
      "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
    );
  }
  cell (DLYP_X1) {
    area : 34.0704;
    cell_leakage_power : 55.5009;
    leakage_power () {
      value : 38.1362;
      when : "!A&!B0&!B1";
    }
    leakage_power () {
      value : 54.8306;
      when : "!A&!B0&B1";
    }
    leakage_power () {
      value : 46.783;
      when : "!A&B0&!B1";
    }
    leakage_power () {
      value : 63.1661;
      when : "!A&B0&B1";
    }
    leakage_power () {
      value : 47.2541;
      when : "A&!B0&!B1";
    }
    leakage_power () {
      value : 64.5166;
      when : "A&!B0&B1";
    }
    leakage_power () {
      value : 56.4689;
      when : "A&B0&!B1";
    }
    leakage_power () {
      value : 72.8519;
      when : "A&B0&B1";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00715874;
      rise_capacitance : 0.00717353;
      fall_capacitance : 0.00714395;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B0) {
      direction : input;
      capacitance : 0.00260333;
      rise_capacitance : 0.00262311;
      fall_capacitance : 0.00258354;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.000781719" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00249572" \
          );
        }
      }
    }
    pin (B1) {
      direction : input;
      capacitance : 0.00388734;
      rise_capacitance : 0.00393084;
      fall_capacitance : 0.00384383;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00166198" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00316208" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.064;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B1&!B0";
        sdf_cond : "B1==1'b0 && B0==1'b0";
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0183766, 0.0209295, 0.0258936, 0.0354486, 0.0539754, 0.0904744, 0.16313", \
            "0.0228184, 0.0252671, 0.0301318, 0.0396951, 0.0583739, 0.0950732, 0.167885", \
            "0.0318836, 0.0344362, 0.039102, 0.0484569, 0.0671282, 0.103983, 0.176991", \
            "0.0443513, 0.0484331, 0.0554309, 0.0666134, 0.0849675, 0.121795, 0.194969", \
            "0.0610207, 0.0672062, 0.0777944, 0.0947157, 0.120012, 0.157852, 0.230958", \
            "0.0819507, 0.0911941, 0.107166, 0.132875, 0.17138, 0.225945, 0.303489", \
            "0.106813, 0.120151, 0.143501, 0.18177, 0.240089, 0.323333, 0.437261" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0148535, 0.0184239, 0.0255061, 0.0394071, 0.0665092, 0.119609, 0.224867", \
            "0.0148291, 0.0183845, 0.0254333, 0.039371, 0.0664938, 0.11961, 0.224869", \
            "0.018233, 0.0207605, 0.0264884, 0.0392321, 0.0663939, 0.119571, 0.22486", \
            "0.0279983, 0.0307901, 0.0350147, 0.0447128, 0.0676903, 0.11938, 0.22479", \
            "0.0419185, 0.0458971, 0.0526769, 0.0639111, 0.0816138, 0.124333, 0.224536", \
            "0.0642292, 0.0701094, 0.0800964, 0.0960832, 0.120162, 0.155474, 0.237352", \
            "0.098533, 0.107432, 0.122635, 0.146802, 0.182523, 0.232453, 0.303024" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0176287, 0.0196613, 0.0235638, 0.031036, 0.0455839, 0.0744153, 0.132007", \
            "0.0221313, 0.0241098, 0.0280048, 0.0355458, 0.050236, 0.0792033, 0.136891", \
            "0.0313392, 0.0335604, 0.0373309, 0.0447906, 0.0595557, 0.0886671, 0.146495", \
            "0.0447178, 0.0482078, 0.0541393, 0.0636244, 0.0785165, 0.107668, 0.165644", \
            "0.0633252, 0.0688087, 0.0780972, 0.092877, 0.114714, 0.146072, 0.204033", \
            "0.0881428, 0.0966146, 0.111173, 0.134309, 0.168481, 0.216182, 0.281354", \
            "0.12044, 0.133121, 0.155142, 0.190772, 0.244091, 0.318659, 0.41878" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0108672, 0.0134247, 0.0185395, 0.0287265, 0.0487993, 0.0881828, 0.166126", \
            "0.0108108, 0.0133478, 0.0184544, 0.0286523, 0.0487526, 0.0881612, 0.166118", \
            "0.0134307, 0.0152576, 0.0193134, 0.0285661, 0.0486359, 0.0880953, 0.166091", \
            "0.0216938, 0.023633, 0.0272938, 0.033821, 0.0502319, 0.0878941, 0.166018", \
            "0.035011, 0.0380025, 0.0431601, 0.0515156, 0.0644277, 0.0939246, 0.165915", \
            "0.0566746, 0.0614677, 0.0694979, 0.081953, 0.100309, 0.126315, 0.181369", \
            "0.090625, 0.0983149, 0.111254, 0.131134, 0.159358, 0.197819, 0.249928" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B1&!B0";
        rise_power (energy_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.00840249, 0.00853185, 0.00872121, 0.00893829, 0.00912799, 0.00925659, 0.00933272", \
            "0.00826287, 0.00837045, 0.00854589, 0.00878397, 0.00903283, 0.00923019, 0.00935804", \
            "0.00811442, 0.00819259, 0.00833589, 0.00855728, 0.00883291, 0.00910143, 0.00930164", \
            "0.00808045, 0.00812267, 0.00819885, 0.008354, 0.00860322, 0.00890571, 0.00918343", \
            "0.0081309, 0.00814975, 0.00818613, 0.00826148, 0.00841386, 0.00866318, 0.00897055", \
            "0.00841515, 0.0083999, 0.00838256, 0.00837655, 0.00841229, 0.00852889, 0.00875406", \
            "0.00914395, 0.00908683, 0.00900137, 0.00889109, 0.00877815, 0.00870671, 0.00873328" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "-0.00149252, -0.00136102, -0.00118378, -0.0010006, -0.000857901, -0.000767422, -0.000716056", \
            "-0.00171493, -0.00159002, -0.00140019, -0.00116902, -0.000955863, -0.000803075, -0.000710535", \
            "-0.00193751, -0.00183625, -0.0016644, -0.00141936, -0.00114508, -0.000911697, -0.000753643", \
            "-0.00210081, -0.00203544, -0.00191508, -0.00170872, -0.001422, -0.00111776, -0.00087324", \
            "-0.00213886, -0.00210979, -0.00204793, -0.00192462, -0.00170729, -0.00140112, -0.0010843", \
            "-0.00194701, -0.00195263, -0.00195187, -0.00192557, -0.00183679, -0.00164253, -0.0013472", \
            "-0.0013125, -0.0013634, -0.00143699, -0.00152427, -0.00159699, -0.00160349, -0.00148531" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B1&B0";
        sdf_cond : "B1==1'b0 && B0==1'b1";
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0170898, 0.0192244, 0.0233412, 0.0312219, 0.0463988, 0.0760935, 0.13496", \
            "0.0210264, 0.0230585, 0.0270722, 0.0349476, 0.0502423, 0.0801056, 0.139109", \
            "0.0287108, 0.0312155, 0.0353542, 0.0430324, 0.0582563, 0.0882477, 0.14743", \
            "0.0384909, 0.0422592, 0.0487352, 0.0591486, 0.0750464, 0.104946, 0.164247", \
            "0.050728, 0.0563692, 0.0660599, 0.0816758, 0.105207, 0.139085, 0.198289", \
            "0.0652913, 0.0733676, 0.0875051, 0.110619, 0.145869, 0.19653, 0.267145", \
            "0.0819791, 0.0932159, 0.113041, 0.146016, 0.197522, 0.273127, 0.378701" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0119334, 0.0146342, 0.0200145, 0.0306398, 0.0516853, 0.0935549, 0.177147", \
            "0.011983, 0.0145563, 0.0199391, 0.0305912, 0.0516786, 0.0935578, 0.17715", \
            "0.0164504, 0.0181208, 0.0220288, 0.0311638, 0.0516115, 0.0935494, 0.177152", \
            "0.0253956, 0.0275929, 0.0318331, 0.0385656, 0.0549214, 0.0936191, 0.177149", \
            "0.0385446, 0.0419228, 0.0478693, 0.0575251, 0.0724755, 0.103043, 0.178057", \
            "0.0584514, 0.063706, 0.0726368, 0.0869955, 0.108457, 0.140298, 0.199571", \
            "0.0889539, 0.096493, 0.109705, 0.131272, 0.163834, 0.210028, 0.275468" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0151577, 0.0168459, 0.0200866, 0.0262625, 0.0381708, 0.0615442, 0.107963", \
            "0.0193836, 0.0210005, 0.0241936, 0.0304184, 0.0424499, 0.0659565, 0.112469", \
            "0.0271295, 0.0293156, 0.0330443, 0.0391485, 0.0511858, 0.0748178, 0.121462", \
            "0.0376332, 0.0409485, 0.0466225, 0.0556603, 0.0691488, 0.0927455, 0.139515", \
            "0.0515587, 0.0566388, 0.0652823, 0.0790831, 0.0996756, 0.128981, 0.175822", \
            "0.0694078, 0.076882, 0.0898444, 0.110813, 0.142291, 0.186881, 0.248131", \
            "0.0923548, 0.103002, 0.121673, 0.152383, 0.19958, 0.267549, 0.360766" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.00852828, 0.0105147, 0.0144798, 0.0223363, 0.037904, 0.0688472, 0.130581", \
            "0.00874486, 0.0105227, 0.0144114, 0.0223021, 0.0379035, 0.0688527, 0.130585", \
            "0.0131097, 0.0140586, 0.0167918, 0.0230955, 0.0378203, 0.0688562, 0.130595", \
            "0.0208493, 0.0226106, 0.0258003, 0.0307779, 0.0418855, 0.0693296, 0.1306", \
            "0.0333331, 0.0360663, 0.0407562, 0.0481052, 0.0595531, 0.0800095, 0.132643", \
            "0.0526524, 0.0570414, 0.0644227, 0.0758686, 0.0926637, 0.116802, 0.156766", \
            "0.0826801, 0.0893018, 0.100653, 0.118728, 0.145174, 0.181519, 0.231424" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B1&B0";
        rise_power (energy_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.00833999, 0.00847497, 0.00867093, 0.00889593, 0.00909559, 0.00923319, 0.00931471", \
            "0.00814042, 0.00824505, 0.00841737, 0.00865724, 0.00891715, 0.00913071, 0.00927187", \
            "0.00799108, 0.00804918, 0.00816993, 0.00837044, 0.00863646, 0.00891627, 0.00913723", \
            "0.00800056, 0.00803131, 0.00807861, 0.00817916, 0.00838038, 0.00865778, 0.00894355", \
            "0.0081737, 0.00816926, 0.00816944, 0.00818876, 0.0082635, 0.00843182, 0.00869322", \
            "0.00873695, 0.0086906, 0.00862219, 0.00853915, 0.00846869, 0.00845713, 0.00855533", \
            "0.0101132, 0.0100067, 0.00984017, 0.00960928, 0.00933363, 0.00905975, 0.00886059" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "-0.00183693, -0.00169375, -0.00149596, -0.00128509, -0.00111627, -0.00100782, -0.000946189", \
            "-0.00206781, -0.00194476, -0.00175029, -0.00150042, -0.00125744, -0.00107666, -0.000965192", \
            "-0.00224743, -0.00216694, -0.00201591, -0.00178147, -0.00149517, -0.00123303, -0.00104689", \
            "-0.00231199, -0.00226935, -0.00218735, -0.00203339, -0.00178229, -0.00147951, -0.00121102", \
            "-0.00218031, -0.00217823, -0.00216271, -0.0021096, -0.00197896, -0.0017427, -0.00144699", \
            "-0.00167699, -0.00171796, -0.00177529, -0.00183693, -0.00186902, -0.00181602, -0.00163783", \
            "-0.00036788, -0.00047546, -0.000641316, -0.000862754, -0.00111301, -0.00133791, -0.00145768" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B1&!B0";
        sdf_cond : "B1==1'b1 && B0==1'b0";
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0159647, 0.0178668, 0.0215484, 0.0285885, 0.0421438, 0.068674, 0.121272", \
            "0.0199901, 0.0217942, 0.0253729, 0.032389, 0.0460399, 0.0727156, 0.125437", \
            "0.0272863, 0.0296914, 0.0337637, 0.040609, 0.0541816, 0.0809465, 0.133816", \
            "0.0365327, 0.0401399, 0.0463047, 0.0562154, 0.0711386, 0.097804, 0.150754", \
            "0.0480124, 0.0533728, 0.0626306, 0.0775172, 0.0999317, 0.132154, 0.185027", \
            "0.0615535, 0.0692407, 0.0826957, 0.104718, 0.138328, 0.186607, 0.253723", \
            "0.0768025, 0.0875066, 0.106392, 0.137785, 0.186839, 0.258891, 0.359492" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0105542, 0.0129299, 0.0176655, 0.0270682, 0.0457865, 0.0831339, 0.157763", \
            "0.0109048, 0.0129565, 0.0176267, 0.0270554, 0.045784, 0.0831377, 0.157765", \
            "0.0157062, 0.0170617, 0.0203936, 0.0281035, 0.0457792, 0.083136, 0.157777", \
            "0.0241346, 0.0264382, 0.0302417, 0.036312, 0.0500866, 0.0836147, 0.157769", \
            "0.0370228, 0.0402359, 0.0457947, 0.054785, 0.068807, 0.0947151, 0.159741", \
            "0.0563366, 0.0612494, 0.0697356, 0.0832896, 0.103478, 0.133082, 0.184362", \
            "0.0860159, 0.0931734, 0.105669, 0.126075, 0.156893, 0.200462, 0.261692" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0142121, 0.0157189, 0.0186043, 0.0240912, 0.03464, 0.055326, 0.0964007", \
            "0.0185247, 0.0199709, 0.0228073, 0.028326, 0.0389779, 0.0597796, 0.100937", \
            "0.0259393, 0.0280138, 0.0315515, 0.0371719, 0.0478233, 0.0687276, 0.110001", \
            "0.0360097, 0.0391853, 0.0445379, 0.053106, 0.0659489, 0.0868588, 0.128215", \
            "0.0493544, 0.0541648, 0.0624286, 0.0755984, 0.0951604, 0.122895, 0.164902", \
            "0.0665747, 0.0736972, 0.0860688, 0.106067, 0.136082, 0.178468, 0.236442", \
            "0.0888515, 0.0990096, 0.116837, 0.146131, 0.191166, 0.255961, 0.344596" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.00757164, 0.00930782, 0.0127653, 0.0196491, 0.0333509, 0.0606904, 0.115322", \
            "0.00808339, 0.0095524, 0.0127556, 0.0196315, 0.0333567, 0.0606938, 0.115326", \
            "0.012563, 0.0135777, 0.0157331, 0.0209952, 0.0334423, 0.0606947, 0.115338", \
            "0.0202375, 0.0218198, 0.0245697, 0.0294008, 0.0384412, 0.0617588, 0.115349", \
            "0.0323167, 0.0348655, 0.0392198, 0.046081, 0.0565889, 0.0740691, 0.1187", \
            "0.0510652, 0.0552044, 0.0621715, 0.072998, 0.0887307, 0.111077, 0.145769", \
            "0.0803085, 0.0865495, 0.0973346, 0.114493, 0.139543, 0.173738, 0.22017" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B1&!B0";
        rise_power (energy_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.00829391, 0.00842237, 0.00861141, 0.00883268, 0.0090327, 0.0091727, 0.00925638", \
            "0.00809398, 0.00819041, 0.00835161, 0.00858128, 0.00883638, 0.00905126, 0.00919566", \
            "0.00795828, 0.00800487, 0.00811113, 0.00829712, 0.0085491, 0.0088235, 0.00904625", \
            "0.00797717, 0.00800394, 0.00804741, 0.00812528, 0.0083061, 0.00856609, 0.00884501", \
            "0.00817077, 0.00816207, 0.00815576, 0.00816355, 0.00822065, 0.00836269, 0.00860201", \
            "0.00877777, 0.00872633, 0.00864991, 0.00855522, 0.00846688, 0.0084312, 0.00849711", \
            "0.0102452, 0.0101317, 0.00995321, 0.00970492, 0.00940658, 0.00910377, 0.00886825" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "-0.00184872, -0.00171008, -0.00151667, -0.00130773, -0.00113795, -0.00102749, -0.000964442", \
            "-0.0020894, -0.00197298, -0.00178663, -0.00154272, -0.00130053, -0.00111703, -0.00100253", \
            "-0.00226406, -0.00219344, -0.00205553, -0.00183297, -0.0015541, -0.00129169, -0.00110158", \
            "-0.00231632, -0.00228115, -0.00220776, -0.00207284, -0.00184019, -0.0015478, -0.00127928", \
            "-0.00216265, -0.00216485, -0.00215802, -0.00211967, -0.00201121, -0.00179991, -0.00151839", \
            "-0.0016161, -0.00166269, -0.00172903, -0.00180439, -0.00185715, -0.00183353, -0.00168718", \
            "-0.000218365, -0.000333854, -0.000512872, -0.000753356, -0.00102828, -0.00128505, -0.00144579" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B1&B0";
        sdf_cond : "B1==1'b1 && B0==1'b1";
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0153307, 0.0171061, 0.0205395, 0.0271099, 0.0397673, 0.0645433, 0.113668", \
            "0.0194124, 0.0210981, 0.0244386, 0.0309833, 0.0437227, 0.0686309, 0.11787", \
            "0.0265332, 0.028872, 0.0328567, 0.0393143, 0.0519644, 0.0769534, 0.126324", \
            "0.0355608, 0.039057, 0.0450366, 0.0546581, 0.0690903, 0.0939826, 0.143416", \
            "0.0466874, 0.0519204, 0.0609237, 0.0754211, 0.097207, 0.12842, 0.177994", \
            "0.0598382, 0.0673423, 0.0804373, 0.101898, 0.13462, 0.18155, 0.246606", \
            "0.0744755, 0.0849253, 0.103358, 0.133998, 0.18181, 0.251981, 0.349805" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.00983567, 0.0120395, 0.0164313, 0.0251892, 0.0426663, 0.0775777, 0.147371", \
            "0.0103675, 0.0122217, 0.0164157, 0.0251876, 0.042671, 0.0775792, 0.147374", \
            "0.0153189, 0.0166226, 0.019512, 0.0264913, 0.0426879, 0.077593, 0.147387", \
            "0.0236421, 0.025705, 0.029348, 0.0351494, 0.0476483, 0.0783691, 0.147391", \
            "0.0363092, 0.0394034, 0.0447523, 0.0533323, 0.066666, 0.0904646, 0.150072", \
            "0.0552979, 0.0601038, 0.0683163, 0.0813891, 0.100825, 0.129176, 0.176416", \
            "0.0846746, 0.0916486, 0.103797, 0.123592, 0.153423, 0.195503, 0.254219" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0136969, 0.0151022, 0.0177864, 0.0228876, 0.0326969, 0.0519311, 0.0901251", \
            "0.0180713, 0.0194171, 0.0220618, 0.0271883, 0.0370919, 0.0564318, 0.0947029", \
            "0.0253501, 0.0273178, 0.0307393, 0.0361498, 0.0460571, 0.0654833, 0.103859", \
            "0.0352583, 0.0382901, 0.043559, 0.0518657, 0.0642656, 0.0838302, 0.122281", \
            "0.0483854, 0.0530922, 0.0611553, 0.0739693, 0.0930026, 0.119844, 0.15938", \
            "0.0653628, 0.0723442, 0.084437, 0.103979, 0.133248, 0.174496, 0.230659", \
            "0.0874025, 0.0973663, 0.114805, 0.143485, 0.187513, 0.250754, 0.337036" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.00706648, 0.00866896, 0.011869, 0.0182497, 0.03099, 0.0564464, 0.107337", \
            "0.00773432, 0.00901115, 0.0118876, 0.0182584, 0.0309977, 0.0564529, 0.107341", \
            "0.0123074, 0.0133243, 0.0151698, 0.0199543, 0.0312213, 0.0564821, 0.10735", \
            "0.0197662, 0.0213277, 0.024117, 0.0285827, 0.0367359, 0.0579171, 0.107349", \
            "0.0317986, 0.0342526, 0.0384829, 0.04504, 0.0550301, 0.0710364, 0.111596", \
            "0.0503043, 0.0543318, 0.061123, 0.0716229, 0.0867727, 0.108162, 0.14025", \
            "0.0792492, 0.0853767, 0.0958895, 0.112581, 0.136897, 0.169952, 0.214428" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B1&B0";
        rise_power (energy_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.00828005, 0.00840438, 0.00858861, 0.00880676, 0.00900582, 0.00914666, 0.00923141", \
            "0.00808137, 0.00817344, 0.00832833, 0.00855152, 0.00880242, 0.00901694, 0.00916253", \
            "0.00795486, 0.00799496, 0.00809241, 0.00827108, 0.00851466, 0.00878462, 0.00900701", \
            "0.00797661, 0.00800074, 0.00804453, 0.008111, 0.00828054, 0.00853057, 0.00880421", \
            "0.00817923, 0.00816823, 0.0081596, 0.00816235, 0.00821201, 0.00834073, 0.0085678", \
            "0.00880497, 0.00875141, 0.00867151, 0.0085719, 0.00847588, 0.00842976, 0.00848043", \
            "0.0103108, 0.0101944, 0.010011, 0.00975544, 0.00944737, 0.00913233, 0.00888121" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "-0.00186615, -0.00173052, -0.00154025, -0.00133312, -0.00116341, -0.00105208, -0.000988259", \
            "-0.00211005, -0.00199746, -0.00181616, -0.00157656, -0.00133586, -0.0011516, -0.00103576", \
            "-0.00227834, -0.00221315, -0.00208361, -0.00186809, -0.00159482, -0.00133378, -0.0011424", \
            "-0.00232455, -0.00229349, -0.00222371, -0.00209831, -0.00187671, -0.00159166, -0.00132489", \
            "-0.00216139, -0.00216546, -0.00216243, -0.00213069, -0.00203294, -0.0018351, -0.0015628", \
            "-0.00159695, -0.0016459, -0.00171597, -0.00179712, -0.00185877, -0.00184862, -0.00171853", \
            "-0.000163211, -0.000281828, -0.000466122, -0.000714385, -0.000999488, -0.00126961, -0.00144842" \
          );
        }
      }
    }
  }
  cell (FILL1) {
    area : 2.6208;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (INV_X1) {
    area : 10.4832;
    cell_leakage_power : 15.1219;
    leakage_power () {
      value : 13.1591;
      when : "!A";
    }
    leakage_power () {
      value : 17.0848;
      when : "A";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00362651;
      rise_capacitance : 0.00362628;
      fall_capacitance : 0.00362675;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.064;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0166265, 0.019476, 0.0249922, 0.0357081, 0.0567807, 0.0986271, 0.182125", \
            "0.0208542, 0.0236725, 0.0291783, 0.0399622, 0.0611284, 0.10306, 0.186612", \
            "0.0290357, 0.0324358, 0.0379666, 0.0487111, 0.0699396, 0.111962, 0.1956", \
            "0.0401076, 0.0453119, 0.0537829, 0.0666713, 0.0878558, 0.129932, 0.213663", \
            "0.0543932, 0.0624028, 0.0754287, 0.0951289, 0.123352, 0.166153, 0.24993", \
            "0.0717079, 0.0836704, 0.103406, 0.133579, 0.176817, 0.236313, 0.322747", \
            "0.0914011, 0.108608, 0.13743, 0.182538, 0.248461, 0.339574, 0.461987" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0117139, 0.0154725, 0.0229896, 0.0380342, 0.0681248, 0.128305, 0.24868", \
            "0.0119604, 0.0154726, 0.0229985, 0.0380456, 0.0681315, 0.128313, 0.248676", \
            "0.0162474, 0.0186528, 0.0245933, 0.0382262, 0.0681409, 0.128312, 0.248691", \
            "0.0255362, 0.0285806, 0.0334102, 0.0437398, 0.0695038, 0.128334, 0.248694", \
            "0.039988, 0.0444804, 0.0517897, 0.0631579, 0.0827763, 0.132344, 0.248687", \
            "0.0621766, 0.0692594, 0.0805926, 0.0975169, 0.122151, 0.161326, 0.258371", \
            "0.0958825, 0.106771, 0.124515, 0.151149, 0.188475, 0.240056, 0.318641" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0151948, 0.0175232, 0.022002, 0.0306992, 0.0478234, 0.0818689, 0.149833", \
            "0.0197131, 0.0220291, 0.0265418, 0.0353117, 0.0525164, 0.0866253, 0.154627", \
            "0.0281996, 0.0311436, 0.03591, 0.0446932, 0.0619713, 0.0961633, 0.164224", \
            "0.0402834, 0.0448993, 0.0523698, 0.0636204, 0.0811128, 0.11536, 0.183497", \
            "0.0569961, 0.0642645, 0.075969, 0.0934854, 0.11826, 0.153986, 0.222144", \
            "0.0791466, 0.0903092, 0.108533, 0.136001, 0.174707, 0.227144, 0.299734", \
            "0.108165, 0.124639, 0.151989, 0.194173, 0.254613, 0.336524, 0.44464" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.00892053, 0.0117719, 0.0174862, 0.0289162, 0.0517829, 0.0975135, 0.188987", \
            "0.00927726, 0.011828, 0.0174996, 0.0289243, 0.0517864, 0.0975217, 0.188982", \
            "0.0132791, 0.0150054, 0.0192448, 0.0292859, 0.0518275, 0.0975376, 0.189001", \
            "0.0217452, 0.0239267, 0.0279405, 0.0350096, 0.0535457, 0.0975323, 0.189006", \
            "0.0353089, 0.0389239, 0.044716, 0.0534593, 0.0672936, 0.102562, 0.189007", \
            "0.0568666, 0.062825, 0.0720854, 0.0855735, 0.104616, 0.132557, 0.200958", \
            "0.0899972, 0.0995671, 0.114813, 0.137001, 0.166945, 0.20695, 0.263411" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.00445364, 0.00452423, 0.00460992, 0.00469007, 0.0047503, 0.00478749, 0.00480858", \
            "0.00433538, 0.00439902, 0.00449074, 0.00459539, 0.0046873, 0.00475113, 0.00478926", \
            "0.00423551, 0.00427776, 0.00435436, 0.00446051, 0.00457726, 0.00467517, 0.00474102", \
            "0.00422963, 0.00424998, 0.00427815, 0.00435287, 0.00446338, 0.00458421, 0.00468366", \
            "0.00428668, 0.00428663, 0.0042928, 0.0043177, 0.00437602, 0.00447705, 0.00459318", \
            "0.00453528, 0.00450349, 0.00446314, 0.00442498, 0.00440962, 0.00443528, 0.00451278", \
            "0.00516953, 0.00509229, 0.00498298, 0.00484929, 0.00471273, 0.00460532, 0.00455873" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "-0.000511031, -0.000439329, -0.000358538, -0.000288787, -0.000240574, -0.000211559, -0.000195785", \
            "-0.000646972, -0.000573709, -0.000475968, -0.000374902, -0.000294515, -0.000242205, -0.000211967", \
            "-0.000763101, -0.000707978, -0.000614894, -0.00049764, -0.000383079, -0.000296745, -0.000242625", \
            "-0.000811437, -0.000779576, -0.000726218, -0.000629284, -0.000503781, -0.000383977, -0.000296036", \
            "-0.000771667, -0.000767238, -0.000750164, -0.000704713, -0.000616999, -0.000495447, -0.000378171", \
            "-0.000554693, -0.000581637, -0.000613079, -0.000636075, -0.000628432, -0.000569468, -0.000467083", \
            "3.52268e-05, -3.97583e-05, -0.000143089, -0.000264284, -0.000379864, -0.00045591, -0.000462176" \
          );
        }
      }
    }
  }
  cell (NAND2_X1) {
    area : 13.104;
    cell_leakage_power : 25.2613;
    leakage_power () {
      value : 25.3588;
      when : "!A&!B";
    }
    leakage_power () {
      value : 28.5509;
      when : "!A&B";
    }
    leakage_power () {
      value : 12.9656;
      when : "A&!B";
    }
    leakage_power () {
      value : 34.1699;
      when : "A&B";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0037237;
      rise_capacitance : 0.00372369;
      fall_capacitance : 0.00372371;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00354558;
      rise_capacitance : 0.00358291;
      fall_capacitance : 0.00350826;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      max_capacitance : 0.064;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.018978, 0.0218297, 0.0273411, 0.0380488, 0.0591126, 0.100951, 0.184444", \
            "0.0231284, 0.0259698, 0.031529, 0.042327, 0.0634982, 0.10542, 0.188962", \
            "0.0317066, 0.0347061, 0.0402302, 0.0510506, 0.0723132, 0.114348, 0.197976", \
            "0.0439432, 0.0486851, 0.0566087, 0.0688807, 0.090179, 0.132309, 0.216054", \
            "0.0599867, 0.067285, 0.0794393, 0.0982784, 0.125788, 0.168463, 0.2523", \
            "0.0796323, 0.0906097, 0.109106, 0.138013, 0.180154, 0.23883, 0.325041", \
            "0.102003, 0.117973, 0.145241, 0.188675, 0.253049, 0.34296, 0.464518" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0141492, 0.0179082, 0.0254342, 0.0404774, 0.0705691, 0.130749, 0.251124", \
            "0.0141829, 0.0179332, 0.0254439, 0.0404888, 0.0705747, 0.130759, 0.25112", \
            "0.0175746, 0.0201464, 0.0264152, 0.0405262, 0.0705974, 0.130766, 0.251133", \
            "0.0273722, 0.0300469, 0.034549, 0.045344, 0.0715954, 0.130781, 0.25114", \
            "0.042878, 0.0468397, 0.0535593, 0.0644786, 0.0842232, 0.134338, 0.251132", \
            "0.0671352, 0.0733862, 0.0837366, 0.0997094, 0.123577, 0.162672, 0.260324", \
            "0.104158, 0.113883, 0.130127, 0.155147, 0.191045, 0.241625, 0.319958" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0271033, 0.0314235, 0.0397961, 0.056121, 0.0883119, 0.152324, 0.280103", \
            "0.0306109, 0.0349586, 0.043424, 0.0599062, 0.0922612, 0.156397, 0.284255", \
            "0.0385362, 0.0428112, 0.0512346, 0.0677928, 0.10032, 0.164631, 0.292617", \
            "0.0529626, 0.0584939, 0.0678748, 0.0842749, 0.116818, 0.181289, 0.309448", \
            "0.072921, 0.0810526, 0.0948031, 0.116725, 0.150664, 0.215028, 0.343287", \
            "0.0997276, 0.111753, 0.132164, 0.164515, 0.212914, 0.283604, 0.411521", \
            "0.135472, 0.152696, 0.182339, 0.23004, 0.301727, 0.404407, 0.549569" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0201408, 0.0254158, 0.0359581, 0.0570317, 0.0991692, 0.183441, 0.351981", \
            "0.0201695, 0.0254323, 0.0359689, 0.0570354, 0.0991733, 0.183446, 0.35198", \
            "0.0214043, 0.0260329, 0.0360182, 0.0570561, 0.0991971, 0.183458, 0.351987", \
            "0.0299754, 0.0332158, 0.0407986, 0.0586597, 0.0992099, 0.183457, 0.351993", \
            "0.0453184, 0.0500811, 0.0583503, 0.0723974, 0.105303, 0.183618, 0.351993", \
            "0.0696675, 0.0767328, 0.0885763, 0.107344, 0.136982, 0.199417, 0.352999", \
            "0.106346, 0.117155, 0.135272, 0.163364, 0.204718, 0.266453, 0.388127" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.00556799, 0.0056377, 0.00572075, 0.00579671, 0.0058525, 0.00588597, 0.0059049", \
            "0.00542507, 0.00549914, 0.00560108, 0.00571043, 0.0058009, 0.00586077, 0.0058953", \
            "0.00527522, 0.00533769, 0.00543682, 0.00556775, 0.00569398, 0.00579249, 0.00585462", \
            "0.00522467, 0.00525042, 0.0053068, 0.00541859, 0.00556282, 0.00570081, 0.00580242", \
            "0.00524223, 0.00525162, 0.00527552, 0.00532738, 0.00542938, 0.00557193, 0.0057093", \
            "0.00545001, 0.00542811, 0.00540219, 0.00538534, 0.00540298, 0.00547808, 0.0056031", \
            "0.00602393, 0.00596075, 0.00586926, 0.00575673, 0.00564741, 0.00557972, 0.00558905" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "-0.000437135, -0.000378101, -0.000308451, -0.000244636, -0.000197891, -0.000168803, -0.000152777", \
            "-0.000581578, -0.000515959, -0.000426949, -0.000331985, -0.000253546, -0.000200795, -0.000169531", \
            "-0.000716863, -0.000661364, -0.000573437, -0.000459288, -0.000345577, -0.000257874, -0.000201957", \
            "-0.000796928, -0.000763838, -0.000701656, -0.000601963, -0.000473685, -0.0003502, -0.000258597", \
            "-0.000781241, -0.000771948, -0.000748272, -0.000695813, -0.000599984, -0.000470997, -0.000346888", \
            "-0.000602373, -0.000619844, -0.000639891, -0.000651004, -0.000631771, -0.000561216, -0.000447862", \
            "-8.41131e-05, -0.000140318, -0.000220969, -0.000319662, -0.000415612, -0.000474461, -0.000464705" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0213114, 0.0241047, 0.0295636, 0.0402603, 0.0613611, 0.103268, 0.186833", \
            "0.0255331, 0.0283509, 0.0338532, 0.0446124, 0.0657748, 0.10773, 0.191324", \
            "0.0343395, 0.0371486, 0.0426625, 0.0534653, 0.0746842, 0.11671, 0.200353", \
            "0.048564, 0.0527291, 0.0598943, 0.0714267, 0.0926906, 0.134786, 0.218497", \
            "0.0677307, 0.0740875, 0.0849919, 0.102465, 0.128716, 0.171094, 0.254863", \
            "0.0920521, 0.101648, 0.118265, 0.145002, 0.185095, 0.24211, 0.327773", \
            "0.120924, 0.13502, 0.159663, 0.19996, 0.261185, 0.348445, 0.468052" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.016699, 0.0204806, 0.0280352, 0.0431227, 0.0732699, 0.133519, 0.253962", \
            "0.0167328, 0.0205049, 0.0280405, 0.0431336, 0.0732757, 0.133523, 0.253963", \
            "0.0190361, 0.0220585, 0.028735, 0.0431844, 0.0732937, 0.133529, 0.253968", \
            "0.0281906, 0.0307693, 0.0357292, 0.0472957, 0.0741062, 0.133545, 0.253975", \
            "0.0438297, 0.0477382, 0.0544257, 0.0653255, 0.0859187, 0.136837, 0.253966", \
            "0.0686014, 0.074691, 0.0848108, 0.100592, 0.124473, 0.164261, 0.262813", \
            "0.106325, 0.115854, 0.131803, 0.156455, 0.192078, 0.242589, 0.32154" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0303798, 0.0345694, 0.042789, 0.0589759, 0.0910682, 0.155021, 0.282766", \
            "0.0345614, 0.0387917, 0.0470922, 0.0633942, 0.0955996, 0.159636, 0.287437", \
            "0.0425809, 0.0467958, 0.0551068, 0.071497, 0.10384, 0.168003, 0.295894", \
            "0.057123, 0.0620147, 0.0707849, 0.0871903, 0.119632, 0.183955, 0.311989", \
            "0.0787325, 0.0854753, 0.0973005, 0.117347, 0.151099, 0.215598, 0.343839", \
            "0.108434, 0.118721, 0.136257, 0.164514, 0.208718, 0.278873, 0.407462", \
            "0.146172, 0.162117, 0.189217, 0.232133, 0.296253, 0.390522, 0.534479" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.0201394, 0.0254171, 0.0359571, 0.0570319, 0.0991685, 0.183441, 0.351982", \
            "0.0201599, 0.0254216, 0.0359729, 0.0570337, 0.0991732, 0.183446, 0.351979", \
            "0.0203638, 0.0255284, 0.0359991, 0.0570669, 0.0991957, 0.183458, 0.351987", \
            "0.0248872, 0.0291622, 0.038368, 0.0578094, 0.0991934, 0.183464, 0.351991", \
            "0.0357319, 0.0405696, 0.0496821, 0.0665306, 0.103107, 0.183587, 0.351993", \
            "0.056426, 0.0624333, 0.0731267, 0.0918233, 0.125277, 0.194785, 0.353007", \
            "0.0926009, 0.100924, 0.115304, 0.138834, 0.177241, 0.243739, 0.3789" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "0.00665337, 0.00668289, 0.00672119, 0.00676163, 0.00679942, 0.00683109, 0.00685842", \
            "0.00654332, 0.00658205, 0.00663647, 0.00669863, 0.00675694, 0.00680397, 0.0068403", \
            "0.00641341, 0.00645338, 0.00651551, 0.00659867, 0.00668002, 0.00675117, 0.00680454", \
            "0.00635673, 0.00637332, 0.00641711, 0.00649691, 0.00659626, 0.00669357, 0.00677178", \
            "0.00636508, 0.00637607, 0.00639863, 0.00643871, 0.0065137, 0.00661509, 0.0067149", \
            "0.00655036, 0.006537, 0.00652066, 0.0065101, 0.00652306, 0.00657428, 0.00666066", \
            "0.00708659, 0.00704212, 0.00697282, 0.00688041, 0.00678345, 0.00671444, 0.00670205" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64" \
          );
          index_2 ( \
            "0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064" \
          );
          values ( \
            "-0.000318802, -0.000283012, -0.000240344, -0.000200197, -0.000169781, -0.000150361, -0.0001396", \
            "-0.000427456, -0.000382961, -0.000323679, -0.000260772, -0.000208382, -0.000172696, -0.000151196", \
            "-0.000538387, -0.000495993, -0.000431855, -0.000351491, -0.000272932, -0.000212558, -0.000173971", \
            "-0.00062627, -0.000594381, -0.000540975, -0.000462748, -0.000367914, -0.000279412, -0.000214602", \
            "-0.000682594, -0.000661425, -0.000624868, -0.000566039, -0.000479834, -0.00037678, -0.000282893", \
            "-0.000673558, -0.00066504, -0.000647903, -0.000615893, -0.000561109, -0.000477275, -0.000374551", \
            "-0.000442306, -0.000462779, -0.000487099, -0.00050769, -0.000513777, -0.000492947, -0.000435327" \
          );
        }
      }
    }
  }
  cell (TAP) {
    area : 2.6208;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (TIEHL) {
    area : 13.104;
    cell_leakage_power : 27.8711;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (H) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (L) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
