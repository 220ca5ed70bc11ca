/* kadelo_tt_1p20V_27C: Kadelo cells, characterised by make lib (python -m kadelo.characterise --limits signoff/kadelo.limits.toml)
   from the netlists that signoff extract writes; rebuilt, not edited. */

library (kadelo_tt_1p20V_27C) {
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
  nom_temperature : 27;
  nom_voltage : 1.2;
  default_operating_conditions : tt_1p20V_27C;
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
  operating_conditions (tt_1p20V_27C) {
    process : 1;
    temperature : 27;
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
    cell_leakage_power : 197.227;
    leakage_power () {
      value : 98.8603;
      when : "!A&!B0&!B1";
    }
    leakage_power () {
      value : 162.751;
      when : "!A&!B0&B1";
    }
    leakage_power () {
      value : 150.33;
      when : "!A&B0&!B1";
    }
    leakage_power () {
      value : 196.434;
      when : "!A&B0&B1";
    }
    leakage_power () {
      value : 170.728;
      when : "A&!B0&!B1";
    }
    leakage_power () {
      value : 259.151;
      when : "A&!B0&B1";
    }
    leakage_power () {
      value : 246.728;
      when : "A&B0&!B1";
    }
    leakage_power () {
      value : 292.834;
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
      capacitance : 0.00714438;
      rise_capacitance : 0.00715686;
      fall_capacitance : 0.0071319;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B0) {
      direction : input;
      capacitance : 0.00259893;
      rise_capacitance : 0.00261864;
      fall_capacitance : 0.00257923;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.000803913" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0025028" \
          );
        }
      }
    }
    pin (B1) {
      direction : input;
      capacitance : 0.00388313;
      rise_capacitance : 0.00392532;
      fall_capacitance : 0.00384094;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00167576" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00316058" \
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
            "0.0189197, 0.0215861, 0.0267939, 0.0368715, 0.0564655, 0.0951049, 0.172043", \
            "0.023176, 0.0257189, 0.0308209, 0.0409009, 0.0606454, 0.0994871, 0.176577", \
            "0.0319254, 0.034582, 0.0394742, 0.0493229, 0.0690077, 0.107992, 0.185277", \
            "0.0435576, 0.0477728, 0.055041, 0.0667768, 0.0861279, 0.125022, 0.202459", \
            "0.0587196, 0.064969, 0.0757708, 0.0932425, 0.119673, 0.159574, 0.236888", \
            "0.0776433, 0.0866362, 0.102386, 0.128235, 0.167723, 0.224595, 0.306366", \
            "0.100333, 0.112953, 0.135245, 0.172365, 0.230343, 0.315321, 0.43388" \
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
            "0.0160381, 0.019871, 0.0274586, 0.0423086, 0.0711829, 0.127728, 0.239835", \
            "0.0160075, 0.0198176, 0.0273942, 0.042263, 0.0711635, 0.127727, 0.239834", \
            "0.0195943, 0.0224123, 0.028579, 0.042101, 0.0710325, 0.127683, 0.239818", \
            "0.0297155, 0.0328591, 0.0374444, 0.0478287, 0.0724218, 0.127462, 0.239746", \
            "0.0434065, 0.0476564, 0.0552862, 0.0677149, 0.0868017, 0.132646, 0.239458", \
            "0.0647962, 0.0710427, 0.0819199, 0.0996419, 0.126196, 0.164679, 0.252737", \
            "0.0983577, 0.107314, 0.122933, 0.148576, 0.187719, 0.242766, 0.320095" \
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
            "0.0176535, 0.0197343, 0.0237437, 0.0314581, 0.0465031, 0.0763353, 0.135933", \
            "0.0219194, 0.0239363, 0.027923, 0.0356896, 0.0508689, 0.0808392, 0.140533", \
            "0.0304619, 0.0328384, 0.0367603, 0.0444191, 0.0596418, 0.0897447, 0.149571", \
            "0.0421985, 0.0458017, 0.0520263, 0.061995, 0.0775315, 0.107631, 0.16759", \
            "0.0578824, 0.0633657, 0.0728523, 0.0880739, 0.110939, 0.143881, 0.203745", \
            "0.0781961, 0.0863524, 0.100545, 0.12362, 0.158482, 0.208137, 0.276727", \
            "0.104083, 0.115864, 0.136536, 0.170542, 0.222863, 0.298344, 0.402219" \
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
            "0.0114824, 0.0141807, 0.0195622, 0.0302321, 0.051142, 0.0921113, 0.17325", \
            "0.0113807, 0.0140496, 0.0194376, 0.0301389, 0.0510832, 0.0920805, 0.173233", \
            "0.0145922, 0.0163658, 0.0206035, 0.0301219, 0.050929, 0.0919959, 0.173205", \
            "0.023149, 0.0254063, 0.0293885, 0.0361318, 0.0530439, 0.0917643, 0.173105", \
            "0.0362409, 0.0394692, 0.0452062, 0.0545294, 0.0685741, 0.0989735, 0.173196", \
            "0.0573456, 0.0624196, 0.0709968, 0.0847203, 0.105119, 0.133873, 0.190941", \
            "0.0910713, 0.098705, 0.111736, 0.132522, 0.163224, 0.205997, 0.263828" \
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
            "0.00839348, 0.00851918, 0.00870522, 0.00892227, 0.00911662, 0.00925165, 0.0093345", \
            "0.00826434, 0.00836685, 0.00853613, 0.00877023, 0.0090205, 0.00922321, 0.0093567", \
            "0.00814514, 0.00821575, 0.00834785, 0.00855831, 0.00882838, 0.00909744, 0.00930161", \
            "0.00816699, 0.00820048, 0.00826204, 0.00839618, 0.00862533, 0.00891612, 0.00919049", \
            "0.0083517, 0.00835396, 0.00836463, 0.00840301, 0.008513, 0.0087241, 0.00900675", \
            "0.00892701, 0.00888555, 0.00882564, 0.00875674, 0.00871085, 0.00873932, 0.00888841", \
            "0.0103008, 0.0102003, 0.010042, 0.00982193, 0.00956208, 0.00931491, 0.00916076" \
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
            "-0.00144447, -0.00132087, -0.00115131, -0.000971772, -0.000828009, -0.000734349, -0.000678999", \
            "-0.0016581, -0.00154087, -0.00136045, -0.00113633, -0.000924804, -0.000770173, -0.000674806", \
            "-0.00185459, -0.00176251, -0.00160283, -0.00137033, -0.00110435, -0.000873638, -0.000714991", \
            "-0.00196445, -0.00190908, -0.00180445, -0.00161913, -0.0013523, -0.00106185, -0.000824163", \
            "-0.0018696, -0.00185678, -0.00182183, -0.00173509, -0.00155939, -0.00129082, -0.00100132", \
            "-0.00137087, -0.00140569, -0.00145203, -0.00149311, -0.00148798, -0.00138082, -0.00116114", \
            "-4.58026e-05, -0.000145188, -0.000301383, -0.000512882, -0.000747593, -0.00093927, -0.00100328" \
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
            "0.0175166, 0.0197558, 0.0240961, 0.0324165, 0.0484404, 0.0797811, 0.141892", \
            "0.0212576, 0.0233822, 0.0275959, 0.035898, 0.052046, 0.0835661, 0.145825", \
            "0.0285205, 0.0311527, 0.0354919, 0.0435634, 0.0596228, 0.0912565, 0.153699", \
            "0.0373904, 0.0412717, 0.0479948, 0.0588658, 0.0755796, 0.107097, 0.169637", \
            "0.0484144, 0.053977, 0.0637343, 0.0796808, 0.104089, 0.139627, 0.202004", \
            "0.0618297, 0.069568, 0.0832459, 0.105991, 0.141544, 0.193796, 0.267689", \
            "0.0778668, 0.0884154, 0.107147, 0.13862, 0.188684, 0.26429, 0.372773" \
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
            "0.0127583, 0.0156464, 0.0213692, 0.032672, 0.0550414, 0.099529, 0.188336", \
            "0.0128068, 0.0155256, 0.0212887, 0.0326291, 0.0550289, 0.0995285, 0.188339", \
            "0.0175489, 0.0193033, 0.0234928, 0.0332394, 0.0549481, 0.0995181, 0.188342", \
            "0.0265644, 0.029126, 0.0337331, 0.0410302, 0.058498, 0.0995688, 0.188342", \
            "0.0393531, 0.0430715, 0.0495379, 0.0601511, 0.0764924, 0.109417, 0.189301", \
            "0.0586429, 0.0640197, 0.0733387, 0.0887652, 0.112398, 0.147399, 0.21153", \
            "0.0893202, 0.0967167, 0.109826, 0.131663, 0.165915, 0.216424, 0.288558" \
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
            "0.0151673, 0.0168927, 0.0202182, 0.0265807, 0.0388658, 0.0629879, 0.11089", \
            "0.0191319, 0.0207822, 0.0240533, 0.0304489, 0.0428539, 0.0671087, 0.115107", \
            "0.0261008, 0.0283944, 0.0322979, 0.0386239, 0.051014, 0.0753818, 0.123508", \
            "0.0350924, 0.0384444, 0.0442718, 0.0536595, 0.0678895, 0.0921609, 0.140379", \
            "0.0465689, 0.0515213, 0.0601276, 0.0740838, 0.095305, 0.125981, 0.174402", \
            "0.0610566, 0.0681215, 0.0804776, 0.100818, 0.132187, 0.177802, 0.241714", \
            "0.0789893, 0.0888717, 0.106249, 0.135132, 0.180351, 0.247407, 0.342331" \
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
            "0.00891159, 0.010991, 0.0151198, 0.0233068, 0.0395031, 0.0716641, 0.135813", \
            "0.00926109, 0.0110671, 0.01502, 0.0232693, 0.0394948, 0.0716685, 0.135815", \
            "0.0139892, 0.0151234, 0.0178846, 0.0243529, 0.039413, 0.0716588, 0.135826", \
            "0.021777, 0.0238042, 0.0272033, 0.0327113, 0.0441548, 0.0723428, 0.135826", \
            "0.0339705, 0.0369231, 0.04193, 0.0500453, 0.0626267, 0.0842545, 0.138521", \
            "0.0531421, 0.0575405, 0.0650872, 0.0772516, 0.0955519, 0.1222, 0.164909", \
            "0.0839909, 0.0904173, 0.101549, 0.119551, 0.146898, 0.186204, 0.241378" \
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
            "0.00830392, 0.00843836, 0.00863595, 0.00886608, 0.00907241, 0.00921592, 0.00930109", \
            "0.00811736, 0.00821835, 0.00838767, 0.00862787, 0.00889229, 0.00911224, 0.00925861", \
            "0.00800845, 0.00805947, 0.00816866, 0.00835811, 0.00861976, 0.00890055, 0.00912517", \
            "0.00811336, 0.00812867, 0.00815785, 0.00823246, 0.00840567, 0.0086645, 0.00894192", \
            "0.00851023, 0.00848352, 0.00844776, 0.00841472, 0.0084257, 0.00853176, 0.00874606", \
            "0.00958136, 0.00949689, 0.00936596, 0.00919049, 0.00899686, 0.00884361, 0.0088065", \
            "0.0120661, 0.011901, 0.0116321, 0.011241, 0.0107446, 0.010198, 0.00969815" \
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
            "-0.00179513, -0.00165765, -0.00146567, -0.00125759, -0.00108791, -0.000977428, -0.000914344", \
            "-0.00200895, -0.00189254, -0.00170663, -0.00146413, -0.00122421, -0.00104306, -0.000930331", \
            "-0.00214758, -0.0020764, -0.00193908, -0.0017195, -0.00144552, -0.00119017, -0.00100643", \
            "-0.00211709, -0.00209093, -0.00202956, -0.00190398, -0.00168314, -0.0014053, -0.00115277", \
            "-0.00175813, -0.00178009, -0.00180342, -0.00180503, -0.0017395, -0.00156782, -0.00132476", \
            "-0.000721086, -0.000804438, -0.000931577, -0.0010954, -0.00125868, -0.00135123, -0.00131028", \
            "0.00175087, 0.0015844, 0.00131056, 0.000911717, 0.000414411, -0.000106216, -0.000537718" \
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
            "0.016339, 0.0183465, 0.0222249, 0.0296566, 0.0439639, 0.0719508, 0.127421", \
            "0.0201614, 0.0220522, 0.0258118, 0.0332199, 0.0476165, 0.075758, 0.131362", \
            "0.0270207, 0.0295437, 0.0338206, 0.0410067, 0.0553079, 0.0835396, 0.139294", \
            "0.0353862, 0.0390706, 0.0454371, 0.055788, 0.071462, 0.0995463, 0.155364", \
            "0.0456253, 0.0509154, 0.0601869, 0.0753553, 0.0985593, 0.132319, 0.187987", \
            "0.0580574, 0.0653977, 0.0783692, 0.0999741, 0.133752, 0.183426, 0.253548", \
            "0.0726309, 0.0826477, 0.100413, 0.130291, 0.177815, 0.249623, 0.35273" \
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
            "0.011265, 0.0137971, 0.0188255, 0.0288138, 0.0487017, 0.0883692, 0.167628", \
            "0.0116736, 0.0138543, 0.0187931, 0.0288033, 0.0486972, 0.0883712, 0.167632", \
            "0.0166803, 0.0181592, 0.0216745, 0.0298971, 0.0486862, 0.0883821, 0.167632", \
            "0.0252968, 0.0276894, 0.0319181, 0.0384811, 0.0532918, 0.0888949, 0.167644", \
            "0.0376566, 0.0411599, 0.0472506, 0.0570608, 0.0724604, 0.10047, 0.169691", \
            "0.0564409, 0.0614558, 0.0702748, 0.0847543, 0.106886, 0.139486, 0.195145", \
            "0.08626, 0.0932657, 0.10564, 0.126235, 0.15852, 0.206032, 0.273533" \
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
            "0.014202, 0.0157425, 0.0187018, 0.0243485, 0.0352184, 0.0565346, 0.0988565", \
            "0.0182509, 0.0197245, 0.0226233, 0.0282942, 0.0392606, 0.060692, 0.1031", \
            "0.0248416, 0.0269682, 0.0306871, 0.0365975, 0.0475408, 0.0690619, 0.111575", \
            "0.0333288, 0.036551, 0.0420829, 0.0510137, 0.0644791, 0.0860624, 0.128634", \
            "0.0443349, 0.049037, 0.057203, 0.0704565, 0.0905775, 0.119556, 0.163079", \
            "0.0582154, 0.0649174, 0.076664, 0.0959965, 0.125775, 0.169023, 0.229379", \
            "0.0755277, 0.0849084, 0.101419, 0.128869, 0.171822, 0.235498, 0.325489" \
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
            "0.0078779, 0.00968457, 0.0132871, 0.0204415, 0.0346737, 0.0630517, 0.119755", \
            "0.00853327, 0.0100726, 0.0132726, 0.0204309, 0.0346791, 0.0630584, 0.119759", \
            "0.013434, 0.0145475, 0.0165916, 0.0220852, 0.0348483, 0.0630799, 0.119774", \
            "0.0209908, 0.0227441, 0.0259309, 0.0311579, 0.0405089, 0.064435, 0.119776", \
            "0.0328481, 0.0355129, 0.0403271, 0.0478598, 0.0593546, 0.0779822, 0.12399", \
            "0.0514548, 0.0556134, 0.062716, 0.0741498, 0.0912994, 0.115965, 0.153405", \
            "0.0814382, 0.0875348, 0.098058, 0.115098, 0.140918, 0.177845, 0.229186" \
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
            "0.0082553, 0.00838346, 0.00857439, 0.00880091, 0.00900784, 0.00915374, 0.00924131", \
            "0.00806794, 0.00816082, 0.00831914, 0.00854903, 0.00880888, 0.00903014, 0.00917986", \
            "0.00797556, 0.00801544, 0.00810986, 0.00828346, 0.00852999, 0.00880478, 0.00903106", \
            "0.00809929, 0.00810903, 0.00813157, 0.00818337, 0.0083333, 0.00857209, 0.00884085", \
            "0.00853512, 0.00850167, 0.00845759, 0.00840943, 0.00839785, 0.00847223, 0.00865903", \
            "0.00969209, 0.00959997, 0.00945631, 0.00926236, 0.00904269, 0.00885487, 0.00877383", \
            "0.0123514, 0.0121769, 0.011891, 0.0114727, 0.0109386, 0.0103452, 0.00978776" \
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
            "-0.00180871, -0.00167536, -0.00148745, -0.00128117, -0.00111043, -0.000997958, -0.000933476", \
            "-0.00203472, -0.00192417, -0.00174553, -0.00150839, -0.00126911, -0.00108535, -0.000969699", \
            "-0.00216771, -0.00210581, -0.0019815, -0.00177354, -0.00150687, -0.00125152, -0.00106415", \
            "-0.00211707, -0.00209879, -0.00204815, -0.00194207, -0.00174108, -0.00147485, -0.00122354", \
            "-0.00171432, -0.00174344, -0.00177825, -0.00179855, -0.00176005, -0.00161781, -0.00139297", \
            "-0.000588084, -0.000679971, -0.000821595, -0.00100726, -0.00120132, -0.00133457, -0.00133656", \
            "0.00205818, 0.00188199, 0.00159064, 0.00116276, 0.000623399, 4.92859e-05, -0.000446989" \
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
            "0.0156824, 0.0175529, 0.0211708, 0.0281086, 0.0414676, 0.0676065, 0.119419", \
            "0.0195617, 0.0213309, 0.024845, 0.0317446, 0.045182, 0.07146, 0.123395", \
            "0.0262311, 0.0286772, 0.0328707, 0.0396567, 0.0529928, 0.0793345, 0.131404", \
            "0.0343237, 0.0379103, 0.0441267, 0.0541445, 0.0693081, 0.0955263, 0.147641", \
            "0.044288, 0.0494334, 0.0584445, 0.0731893, 0.0957089, 0.12839, 0.18059", \
            "0.0562806, 0.0634417, 0.076056, 0.097067, 0.129913, 0.178148, 0.246068", \
            "0.0702024, 0.0799491, 0.0972731, 0.12638, 0.172646, 0.242475, 0.342623" \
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
            "0.0104909, 0.0128327, 0.0174947, 0.0268044, 0.0453709, 0.082452, 0.156582", \
            "0.0110394, 0.013034, 0.0174931, 0.026799, 0.0453726, 0.0824575, 0.156583", \
            "0.0163317, 0.0176936, 0.0207987, 0.0281271, 0.0453702, 0.0824745, 0.156595", \
            "0.0247459, 0.026905, 0.0308855, 0.0372217, 0.0506322, 0.0832823, 0.156587", \
            "0.0367993, 0.0401682, 0.0460272, 0.0555332, 0.0701661, 0.095838, 0.159416", \
            "0.0553915, 0.0602589, 0.0687726, 0.0827392, 0.104081, 0.135274, 0.186616", \
            "0.0848295, 0.0916731, 0.103649, 0.123652, 0.154873, 0.20069, 0.265469" \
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
            "0.0136751, 0.0151123, 0.0178656, 0.0231151, 0.0332173, 0.0530281, 0.0923637", \
            "0.0177794, 0.0191504, 0.0218654, 0.0271286, 0.0373192, 0.0572357, 0.0966505", \
            "0.0241677, 0.0262608, 0.0298533, 0.035543, 0.0457225, 0.065716, 0.105227", \
            "0.0325234, 0.0356747, 0.0410212, 0.049666, 0.0627056, 0.0829524, 0.122511", \
            "0.0433006, 0.0478957, 0.0558555, 0.0687824, 0.0883153, 0.116349, 0.157406", \
            "0.0569827, 0.0635443, 0.0749988, 0.0938305, 0.122846, 0.164871, 0.223308", \
            "0.0740744, 0.0832233, 0.0993505, 0.126145, 0.168062, 0.230104, 0.317596" \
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
            "0.00734318, 0.00901357, 0.0123319, 0.0189661, 0.0321893, 0.0586009, 0.111404", \
            "0.00823802, 0.00949983, 0.0124273, 0.0189522, 0.032201, 0.0586022, 0.111406", \
            "0.0132078, 0.0141911, 0.0161538, 0.0209486, 0.0325885, 0.0586248, 0.111424", \
            "0.0206506, 0.0222932, 0.0252852, 0.0302013, 0.0387151, 0.0604718, 0.111432", \
            "0.0322166, 0.03495, 0.0394388, 0.0467225, 0.0577547, 0.0749446, 0.116601", \
            "0.0506368, 0.0546719, 0.0615875, 0.0726765, 0.0891983, 0.11286, 0.147671", \
            "0.0803006, 0.0862068, 0.0964849, 0.113044, 0.138107, 0.173807, 0.223037" \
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
            "0.00824018, 0.00836424, 0.00855037, 0.00877353, 0.00897973, 0.00912645, 0.00921506", \
            "0.0080542, 0.00814262, 0.00829429, 0.00851757, 0.00877321, 0.00899409, 0.00914497", \
            "0.0079721, 0.00800582, 0.0080916, 0.00825668, 0.0084942, 0.00876405, 0.00898981", \
            "0.00810351, 0.0081103, 0.00813131, 0.00817159, 0.00830891, 0.00853615, 0.00879876", \
            "0.00855726, 0.00852041, 0.00847281, 0.00841793, 0.00839625, 0.00845489, 0.00862666", \
            "0.00975184, 0.00965635, 0.00950717, 0.00930517, 0.00907397, 0.00887089, 0.00876917", \
            "0.0124863, 0.0123081, 0.0120154, 0.0115853, 0.0110349, 0.0104211, 0.00983852" \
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
            "-0.00182713, -0.0016966, -0.00151171, -0.0013072, -0.00113654, -0.00102323, -0.000957946", \
            "-0.00205759, -0.00195056, -0.00177665, -0.00154355, -0.00130573, -0.00112122, -0.00100427", \
            "-0.00218398, -0.00212706, -0.00201102, -0.00181024, -0.00154909, -0.00129518, -0.00110672", \
            "-0.00212314, -0.00210859, -0.00206329, -0.00196689, -0.00177775, -0.00151944, -0.00127046", \
            "-0.00170054, -0.00173292, -0.00177283, -0.00180168, -0.00177628, -0.00164967, -0.00143593", \
            "-0.000536488, -0.00063197, -0.000779655, -0.00097468, -0.00118217, -0.00133406, -0.00135738", \
            "0.00218311, 0.00200294, 0.00170451, 0.00126478, 0.000707828, 0.000110823, -0.000414102" \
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
    cell_leakage_power : 62.0572;
    leakage_power () {
      value : 39.7019;
      when : "!A";
    }
    leakage_power () {
      value : 84.4126;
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
      capacitance : 0.00361533;
      rise_capacitance : 0.00361509;
      fall_capacitance : 0.00361558;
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
            "0.0170792, 0.0200964, 0.0259298, 0.0372634, 0.0595434, 0.103779, 0.192037", \
            "0.0211023, 0.0240609, 0.0298926, 0.0412871, 0.0636685, 0.107995, 0.196311", \
            "0.0288531, 0.0324366, 0.0382577, 0.0496215, 0.0720442, 0.116475, 0.204879", \
            "0.0389618, 0.0443693, 0.0532187, 0.0667805, 0.0891465, 0.133611, 0.222112", \
            "0.0516455, 0.0597176, 0.0730437, 0.0934725, 0.123064, 0.168235, 0.25675", \
            "0.0669606, 0.0785457, 0.0979894, 0.12844, 0.17301, 0.235237, 0.326405", \
            "0.084623, 0.100797, 0.128252, 0.172095, 0.23797, 0.331512, 0.459339" \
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
            "0.0124988, 0.0164911, 0.0244983, 0.0405, 0.0725147, 0.136541, 0.264606", \
            "0.0128131, 0.0165255, 0.0245051, 0.0405095, 0.0725223, 0.136547, 0.264601", \
            "0.0173288, 0.0198875, 0.0262136, 0.0407004, 0.0725461, 0.136555, 0.264616", \
            "0.0268379, 0.0301682, 0.0354504, 0.0465184, 0.0739641, 0.136563, 0.264618", \
            "0.041043, 0.0459896, 0.0540304, 0.0665367, 0.0878122, 0.140772, 0.264617", \
            "0.0624441, 0.0699244, 0.082188, 0.100882, 0.128055, 0.170738, 0.274678", \
            "0.0955965, 0.106459, 0.124617, 0.152883, 0.193858, 0.250911, 0.3368" \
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
            "0.0152473, 0.0176489, 0.0222768, 0.0312671, 0.0489725, 0.0841691, 0.154429", \
            "0.0194833, 0.0218716, 0.0265265, 0.0355869, 0.0533752, 0.0886347, 0.158933", \
            "0.0271491, 0.0302863, 0.0353437, 0.0444098, 0.0622586, 0.0975967, 0.167954", \
            "0.037617, 0.0424153, 0.050204, 0.0620558, 0.0802827, 0.115659, 0.186085", \
            "0.0515602, 0.0587956, 0.0706657, 0.0887704, 0.114732, 0.152073, 0.222468", \
            "0.0696336, 0.0802748, 0.0979627, 0.125318, 0.164925, 0.219678, 0.295657", \
            "0.0928774, 0.10804, 0.133575, 0.173815, 0.233355, 0.316702, 0.429316" \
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
            "0.00928399, 0.0122592, 0.0181998, 0.0300916, 0.0538773, 0.101445, 0.196595", \
            "0.00978682, 0.0123892, 0.0182269, 0.0301042, 0.0538825, 0.101451, 0.196591", \
            "0.0142786, 0.0159565, 0.0202438, 0.030628, 0.0538878, 0.101472, 0.196603", \
            "0.0228087, 0.0254022, 0.0295881, 0.0370694, 0.0561388, 0.101483, 0.19661", \
            "0.0362531, 0.0401563, 0.0465314, 0.0562066, 0.0712065, 0.107534, 0.196617", \
            "0.057146, 0.063291, 0.0732769, 0.0881862, 0.109402, 0.14001, 0.210721", \
            "0.0901549, 0.0995585, 0.114901, 0.138137, 0.170974, 0.215646, 0.27793" \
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
            "0.00443749, 0.00450885, 0.00459659, 0.0046796, 0.00474235, 0.00478131, 0.00480343", \
            "0.00432174, 0.00438427, 0.00447614, 0.00458276, 0.00467754, 0.00474387, 0.00478351", \
            "0.0042397, 0.00427723, 0.00434818, 0.00445136, 0.00456822, 0.00466767, 0.00473527", \
            "0.00427741, 0.00428809, 0.00430514, 0.00436544, 0.00446562, 0.00458138, 0.00467947", \
            "0.00444708, 0.004429, 0.0044089, 0.00440119, 0.00442734, 0.00450314, 0.00460398", \
            "0.0049508, 0.00488788, 0.00480063, 0.00469974, 0.00461128, 0.00456637, 0.00458813", \
            "0.00614899, 0.00602173, 0.00583194, 0.00558508, 0.00530762, 0.00504467, 0.00485031" \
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
            "-0.000495537, -0.000425638, -0.00034564, -0.00027538, -0.00022624, -0.000196573, -0.000180369", \
            "-0.000627668, -0.000556973, -0.000461361, -0.000361079, -0.000280354, -0.000227422, -0.000196745", \
            "-0.000727404, -0.000677963, -0.000590832, -0.000478106, -0.000366109, -0.00028073, -0.000226842", \
            "-0.000734225, -0.000711057, -0.000669851, -0.000587072, -0.000472732, -0.000360242, -0.000276311", \
            "-0.000579637, -0.000594561, -0.000604415, -0.000591536, -0.000535628, -0.000439904, -0.000340187", \
            "-9.71544e-05, -0.000158411, -0.000240797, -0.00033033, -0.000397104, -0.000408216, -0.00036177", \
            "0.00108492, 0.000955926, 0.000764017, 0.00051769, 0.000250444, 1.36767e-05, -0.00014016" \
          );
        }
      }
    }
  }
  cell (NAND2_X1) {
    area : 13.104;
    cell_leakage_power : 77.9375;
    leakage_power () {
      value : 41.9396;
      when : "!A&!B";
    }
    leakage_power () {
      value : 63.7051;
      when : "!A&B";
    }
    leakage_power () {
      value : 37.2802;
      when : "A&!B";
    }
    leakage_power () {
      value : 168.825;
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
      capacitance : 0.00371248;
      rise_capacitance : 0.00371242;
      fall_capacitance : 0.00371253;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00354172;
      rise_capacitance : 0.00357281;
      fall_capacitance : 0.00351064;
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
            "0.0196014, 0.0226184, 0.0284468, 0.0397701, 0.0620385, 0.106264, 0.194516", \
            "0.023532, 0.0265395, 0.0324026, 0.0438254, 0.0662065, 0.110522, 0.198827", \
            "0.0317066, 0.034862, 0.0406849, 0.0521188, 0.0745936, 0.119028, 0.207425", \
            "0.04296, 0.0479168, 0.0562194, 0.0691401, 0.0916344, 0.136161, 0.224671", \
            "0.05721, 0.0646368, 0.0771319, 0.0967654, 0.125645, 0.170697, 0.259285", \
            "0.0742567, 0.0850375, 0.103474, 0.132815, 0.176402, 0.237854, 0.328833", \
            "0.0933333, 0.108573, 0.134877, 0.177485, 0.242202, 0.334788, 0.461898" \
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
            "0.0151007, 0.0190979, 0.0271005, 0.0431047, 0.0751174, 0.139144, 0.267209", \
            "0.0151174, 0.0190982, 0.0271159, 0.0431157, 0.0751208, 0.139151, 0.267205", \
            "0.0186565, 0.0215833, 0.0282082, 0.0431613, 0.0751399, 0.139156, 0.267217", \
            "0.0287962, 0.0317455, 0.0367122, 0.0482589, 0.0762041, 0.139169, 0.26722", \
            "0.0442694, 0.0487069, 0.0561019, 0.0679914, 0.0893483, 0.142919, 0.267221", \
            "0.0680026, 0.0747002, 0.0859258, 0.103502, 0.12973, 0.172225, 0.276781", \
            "0.10468, 0.114537, 0.131312, 0.157909, 0.197216, 0.252934, 0.33836" \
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
            "0.0272267, 0.0316266, 0.0401583, 0.0567958, 0.0895974, 0.154817, 0.284999", \
            "0.030446, 0.0348674, 0.0434871, 0.06028, 0.0932486, 0.158594, 0.288858", \
            "0.0378562, 0.0421848, 0.0507516, 0.0676009, 0.10073, 0.166249, 0.29664", \
            "0.0507994, 0.056515, 0.0663553, 0.0830324, 0.116128, 0.181776, 0.312324", \
            "0.068037, 0.076251, 0.0902894, 0.112911, 0.147909, 0.21335, 0.343927", \
            "0.091002, 0.102606, 0.122674, 0.155186, 0.204764, 0.277843, 0.407871", \
            "0.121943, 0.137983, 0.165919, 0.211853, 0.283002, 0.387653, 0.537793" \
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
            "0.0208269, 0.0262556, 0.0370989, 0.0587834, 0.102137, 0.188844, 0.362251", \
            "0.0208543, 0.0262597, 0.0371128, 0.0587891, 0.102145, 0.188848, 0.362248", \
            "0.022503, 0.0271326, 0.0371486, 0.0588285, 0.102166, 0.188855, 0.362259", \
            "0.0317387, 0.0350713, 0.0428014, 0.0609075, 0.102173, 0.188856, 0.362256", \
            "0.0467972, 0.0520353, 0.0609797, 0.0759257, 0.109467, 0.189265, 0.362261", \
            "0.0702508, 0.0777462, 0.0905125, 0.111031, 0.143318, 0.207371, 0.363985", \
            "0.106442, 0.117168, 0.135583, 0.165251, 0.210294, 0.277621, 0.40357" \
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
            "0.00555899, 0.00562933, 0.00571399, 0.00579212, 0.00584983, 0.00588483, 0.00590443", \
            "0.00541832, 0.00549177, 0.00559398, 0.00570488, 0.00579762, 0.00585927, 0.00589507", \
            "0.00528195, 0.00534072, 0.00543642, 0.00556508, 0.00569178, 0.00579147, 0.00585487", \
            "0.00526561, 0.00528549, 0.00533325, 0.00543392, 0.00557022, 0.00570422, 0.00580447", \
            "0.00538124, 0.00537582, 0.00537773, 0.00540271, 0.00547854, 0.0056003, 0.00572466", \
            "0.00581887, 0.00577035, 0.00570321, 0.00563034, 0.00558352, 0.00559765, 0.00567473", \
            "0.00691033, 0.00680325, 0.00663989, 0.0064234, 0.00618326, 0.00597311, 0.00585087" \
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
            "-0.000422148, -0.00036341, -0.000293394, -0.000228431, -0.0001805, -0.000150525, -0.000134023", \
            "-0.000565085, -0.000500472, -0.000411923, -0.000316417, -0.000236822, -0.000183073, -0.000151089", \
            "-0.000689427, -0.000636897, -0.000552174, -0.000440343, -0.000327483, -0.000239668, -0.000183395", \
            "-0.000731767, -0.000706553, -0.000654447, -0.000564992, -0.000444854, -0.000326363, -0.000237286", \
            "-0.000619163, -0.000624513, -0.000622635, -0.00059715, -0.000528222, -0.000420697, -0.000310789", \
            "-0.000208171, -0.000252364, -0.000313544, -0.000380698, -0.000426445, -0.000418014, -0.000353823", \
            "0.000839389, 0.000736716, 0.000581366, 0.000377487, 0.000149996, -5.31319e-05, -0.000177503" \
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
            "0.0221269, 0.0250783, 0.0308466, 0.0421472, 0.0644423, 0.108726, 0.197037", \
            "0.0261232, 0.0290954, 0.0349124, 0.0462783, 0.0686401, 0.112974, 0.201317", \
            "0.0345217, 0.0374817, 0.0433035, 0.0547028, 0.0771315, 0.121532, 0.20993", \
            "0.0478677, 0.0522116, 0.0597226, 0.0718667, 0.0943277, 0.138789, 0.227249", \
            "0.0652171, 0.071729, 0.0830073, 0.1012, 0.128761, 0.173498, 0.261996", \
            "0.0866741, 0.0961981, 0.112854, 0.140107, 0.181614, 0.241333, 0.331723", \
            "0.111926, 0.125455, 0.149329, 0.189002, 0.250682, 0.340567, 0.465634" \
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
            "0.0179744, 0.0219945, 0.0300348, 0.0460886, 0.0781718, 0.14228, 0.270432", \
            "0.0179854, 0.0220173, 0.0300512, 0.046102, 0.078174, 0.142284, 0.270431", \
            "0.0204394, 0.0237619, 0.0308297, 0.0461574, 0.0781869, 0.14229, 0.270439", \
            "0.0300101, 0.0328485, 0.0380978, 0.05046, 0.0790501, 0.142302, 0.270437", \
            "0.0459117, 0.0501837, 0.0573822, 0.0691859, 0.0913985, 0.145749, 0.270439", \
            "0.0703045, 0.0767546, 0.0877349, 0.104995, 0.131039, 0.174196, 0.279645", \
            "0.107008, 0.116833, 0.133488, 0.15987, 0.198835, 0.254323, 0.340321" \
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
            "0.0305283, 0.034804, 0.0431861, 0.0596847, 0.0923861, 0.157544, 0.287692", \
            "0.0343332, 0.0386548, 0.0471242, 0.0637458, 0.0965674, 0.161813, 0.292018", \
            "0.0415954, 0.0459112, 0.0543993, 0.0711126, 0.104078, 0.169459, 0.299759", \
            "0.054326, 0.0594476, 0.0686712, 0.0854149, 0.118491, 0.184039, 0.314491", \
            "0.0722767, 0.0792715, 0.0915679, 0.112399, 0.147289, 0.213015, 0.343671", \
            "0.095818, 0.106176, 0.123998, 0.152951, 0.198531, 0.271103, 0.402067", \
            "0.126357, 0.141432, 0.16741, 0.209467, 0.273865, 0.370237, 0.518689" \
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
            "0.0208276, 0.0262565, 0.037102, 0.0587851, 0.102136, 0.188844, 0.362251", \
            "0.0208349, 0.0262738, 0.0371063, 0.0587869, 0.102145, 0.188848, 0.362248", \
            "0.0212741, 0.0264125, 0.0371409, 0.0588298, 0.102166, 0.188853, 0.362259", \
            "0.0266226, 0.0309561, 0.0401214, 0.0599257, 0.102177, 0.188867, 0.362263", \
            "0.0380928, 0.0430845, 0.0524506, 0.0697987, 0.107017, 0.189227, 0.36226", \
            "0.0594941, 0.0656291, 0.0766627, 0.0961197, 0.131093, 0.20217, 0.363943", \
            "0.0957872, 0.103986, 0.118434, 0.142901, 0.183588, 0.253835, 0.393057" \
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
            "0.00669173, 0.00672228, 0.00676222, 0.00680517, 0.00684607, 0.00688143, 0.00691244", \
            "0.00658142, 0.00662075, 0.00667653, 0.00674109, 0.00680263, 0.00685335, 0.00689348", \
            "0.00646101, 0.00649956, 0.00656085, 0.00664364, 0.00672715, 0.00680115, 0.0068582", \
            "0.0064356, 0.00644874, 0.00648657, 0.0065588, 0.0066531, 0.00674871, 0.0068276", \
            "0.00653625, 0.00653591, 0.00654057, 0.00655892, 0.0066117, 0.00669554, 0.00678487", \
            "0.00694411, 0.00690981, 0.0068588, 0.00679867, 0.00675233, 0.00674677, 0.0067881", \
            "0.00798024, 0.00790336, 0.00777702, 0.00759377, 0.00737343, 0.00716483, 0.00702244" \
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
            "-0.000306044, -0.000269049, -0.000224908, -0.000183329, -0.000151907, -0.000131805, -0.000120701", \
            "-0.000418282, -0.000372161, -0.000310741, -0.000245617, -0.000191507, -0.000154764, -0.000132623", \
            "-0.000536118, -0.00049173, -0.000424546, -0.000340552, -0.000258762, -0.000196138, -0.000156222", \
            "-0.000622481, -0.000590896, -0.000536231, -0.000455172, -0.000356717, -0.000265037, -0.000198087", \
            "-0.000643558, -0.000627162, -0.00059641, -0.000542886, -0.000459954, -0.000358006, -0.000264222", \
            "-0.000476496, -0.000486921, -0.000496113, -0.000495223, -0.000471301, -0.000413158, -0.000328847", \
            "0.000268877, 0.000195624, 9.17973e-05, -3.02818e-05, -0.000146298, -0.000229251, -0.000257846" \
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
    cell_leakage_power : 42.4928;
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
