/* kadelo_tt_1p20V_125C: Kadelo cells, characterised by make lib (python -m kadelo.characterise --limits signoff/kadelo.limits.toml)
   from the netlists that signoff extract writes; rebuilt, not edited. */

library (kadelo_tt_1p20V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.2;
  default_operating_conditions : tt_1p20V_125C;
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
  operating_conditions (tt_1p20V_125C) {
    process : 1;
    temperature : 125;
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
    cell_leakage_power : 6952.21;
    leakage_power () {
      value : 2941.06;
      when : "!A&!B0&!B1";
    }
    leakage_power () {
      value : 5053.85;
      when : "!A&!B0&B1";
    }
    leakage_power () {
      value : 5033.83;
      when : "!A&B0&!B1";
    }
    leakage_power () {
      value : 6076.33;
      when : "!A&B0&B1";
    }
    leakage_power () {
      value : 6389.7;
      when : "A&!B0&!B1";
    }
    leakage_power () {
      value : 9706.93;
      when : "A&!B0&B1";
    }
    leakage_power () {
      value : 9686.42;
      when : "A&B0&!B1";
    }
    leakage_power () {
      value : 10729.6;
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
      capacitance : 0.00714976;
      rise_capacitance : 0.00715812;
      fall_capacitance : 0.00714141;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B0) {
      direction : input;
      capacitance : 0.00259872;
      rise_capacitance : 0.00261756;
      fall_capacitance : 0.00257988;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.000869476" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.002565" \
          );
        }
      }
    }
    pin (B1) {
      direction : input;
      capacitance : 0.00388705;
      rise_capacitance : 0.00392502;
      fall_capacitance : 0.00384909;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00172769" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00321764" \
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
            "0.0193141, 0.0220318, 0.0273686, 0.0377504, 0.0580382, 0.0981351, 0.177995", \
            "0.023215, 0.0258031, 0.0310294, 0.0413929, 0.0617923, 0.10205, 0.18203", \
            "0.0312199, 0.0340811, 0.0390608, 0.0491588, 0.0694521, 0.109792, 0.189906", \
            "0.0411464, 0.045434, 0.0529423, 0.0652777, 0.0852871, 0.125442, 0.205604", \
            "0.0538312, 0.0598644, 0.0705164, 0.0881907, 0.115678, 0.157375, 0.237243", \
            "0.0695037, 0.0778396, 0.0926486, 0.117525, 0.156884, 0.21564, 0.301321", \
            "0.0879365, 0.0993329, 0.119646, 0.154002, 0.209043, 0.292959, 0.414972" \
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
            "0.0173755, 0.0214421, 0.0294453, 0.0450357, 0.0752679, 0.134492, 0.251946", \
            "0.0172594, 0.0213171, 0.0293279, 0.04494, 0.0752127, 0.134464, 0.251919", \
            "0.02138, 0.0243555, 0.0308449, 0.0449429, 0.0750444, 0.134392, 0.251885", \
            "0.0317814, 0.0353235, 0.0404207, 0.0514151, 0.0770096, 0.134121, 0.251774", \
            "0.0447492, 0.0494589, 0.0579473, 0.0718938, 0.0927657, 0.140611, 0.25142", \
            "0.0658275, 0.0722301, 0.0835688, 0.102787, 0.132394, 0.175104, 0.26751", \
            "0.100624, 0.109293, 0.124703, 0.15066, 0.19196, 0.252719, 0.339378" \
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
            "0.0183411, 0.0205983, 0.0249789, 0.0334488, 0.0500165, 0.0828873, 0.148553", \
            "0.0222655, 0.0244494, 0.0287725, 0.0372683, 0.0539553, 0.0869619, 0.15272", \
            "0.0301417, 0.0327113, 0.0369517, 0.045267, 0.061934, 0.0950426, 0.160927", \
            "0.0402009, 0.0439987, 0.0506101, 0.061427, 0.0783977, 0.111392, 0.177336", \
            "0.0532239, 0.058695, 0.0683488, 0.0842396, 0.10875, 0.144744, 0.210414", \
            "0.0699499, 0.077712, 0.0914412, 0.11427, 0.150001, 0.202754, 0.277555", \
            "0.091195, 0.102001, 0.121178, 0.153334, 0.204247, 0.280726, 0.390484" \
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
            "0.0132257, 0.0162934, 0.022399, 0.0344004, 0.0577838, 0.103563, 0.194269", \
            "0.0130535, 0.0160868, 0.0222158, 0.0342538, 0.0576872, 0.103504, 0.194225", \
            "0.0165933, 0.0188349, 0.0236712, 0.0343061, 0.0574833, 0.103395, 0.19417", \
            "0.0257637, 0.0285352, 0.0331789, 0.0410013, 0.0599198, 0.103089, 0.194039", \
            "0.0391459, 0.0429202, 0.0495353, 0.0604074, 0.0767128, 0.111209, 0.194164", \
            "0.0609257, 0.0663157, 0.0756967, 0.0910578, 0.11474, 0.148282, 0.213693", \
            "0.0968226, 0.104554, 0.117959, 0.139842, 0.173661, 0.222682, 0.290597" \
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
            "0.00849105, 0.00860983, 0.00878627, 0.00899556, 0.00918963, 0.00933381, 0.00943388", \
            "0.00837341, 0.0084691, 0.00862818, 0.00885079, 0.00909334, 0.00929656, 0.00943947", \
            "0.0083215, 0.00837928, 0.00849296, 0.00868138, 0.00893076, 0.0091851, 0.00938513", \
            "0.00848383, 0.00850088, 0.00853789, 0.00862994, 0.00881357, 0.00906214, 0.0093061", \
            "0.00900377, 0.00897361, 0.00893205, 0.00889559, 0.00891434, 0.00903043, 0.00922987", \
            "0.0103276, 0.0102316, 0.0100801, 0.00987412, 0.00964675, 0.00946921, 0.00941868", \
            "0.0133113, 0.0131326, 0.0128333, 0.0123825, 0.0117931, 0.0111372, 0.0105403" \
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
            "-0.00136687, -0.00125158, -0.00108958, -0.000910967, -0.000760217, -0.000656007, -0.000590872", \
            "-0.00156087, -0.00145508, -0.0012887, -0.00107456, -0.000862709, -0.000699714, -0.00059369", \
            "-0.00169597, -0.00161948, -0.00148268, -0.00127485, -0.00102561, -0.000798811, -0.00063541", \
            "-0.00164693, -0.00161496, -0.00154592, -0.00140937, -0.00119334, -0.00094057, -0.000721724", \
            "-0.00118976, -0.0012138, -0.00123851, -0.00123856, -0.0011693, -0.00100681, -0.000799188", \
            "0.000110461, 1.82795e-05, -0.000126642, -0.000319355, -0.000516634, -0.000639947, -0.000639079", \
            "0.00311834, 0.00294332, 0.00264803, 0.00219874, 0.00161021, 0.000970996, 0.000423146" \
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
            "0.0175786, 0.0198657, 0.0243098, 0.0328581, 0.0493573, 0.0816472, 0.14564", \
            "0.0210205, 0.0231895, 0.02749, 0.0360062, 0.0526101, 0.0850717, 0.149207", \
            "0.027387, 0.0301601, 0.0347908, 0.0430185, 0.059489, 0.0920259, 0.15632", \
            "0.0346904, 0.0385641, 0.0453778, 0.0566552, 0.0741177, 0.106439, 0.170756", \
            "0.0438288, 0.0491221, 0.0584967, 0.0742283, 0.0990991, 0.136283, 0.200257", \
            "0.0551262, 0.0622484, 0.0749483, 0.0963825, 0.13079, 0.183408, 0.260376", \
            "0.0684203, 0.0780124, 0.095093, 0.124049, 0.170777, 0.243212, 0.351673" \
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
            "0.0135038, 0.0165301, 0.0225245, 0.0343575, 0.05774, 0.104208, 0.19694", \
            "0.0136949, 0.0164203, 0.0224138, 0.0342935, 0.0577236, 0.104208, 0.196941", \
            "0.0189367, 0.0208731, 0.0251724, 0.0352213, 0.057643, 0.104202, 0.196949", \
            "0.0277035, 0.0306553, 0.0357151, 0.0437536, 0.061971, 0.104459, 0.196937", \
            "0.0401156, 0.0439497, 0.0508638, 0.0625579, 0.0810025, 0.115736, 0.198544", \
            "0.0601427, 0.0653254, 0.0745711, 0.090291, 0.115686, 0.154814, 0.223443", \
            "0.0931889, 0.100295, 0.112884, 0.134096, 0.16823, 0.221489, 0.30179" \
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
            "0.0157646, 0.0176356, 0.0212609, 0.0282396, 0.0417423, 0.0682527, 0.120874", \
            "0.0193934, 0.0211725, 0.024717, 0.0316935, 0.0452997, 0.0719444, 0.124669", \
            "0.0255964, 0.0280253, 0.0322637, 0.0391311, 0.0526519, 0.079374, 0.132211", \
            "0.0331025, 0.0365724, 0.04265, 0.0526435, 0.0680622, 0.0945677, 0.147419", \
            "0.0426692, 0.0475042, 0.0560307, 0.0701981, 0.092425, 0.125453, 0.178319", \
            "0.0546443, 0.0612929, 0.0730797, 0.0928156, 0.12409, 0.171304, 0.239782", \
            "0.0691621, 0.0782388, 0.0943806, 0.121561, 0.164924, 0.231114, 0.328691" \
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
            "0.0101065, 0.0124414, 0.017083, 0.0262526, 0.0443616, 0.0802904, 0.151938", \
            "0.0105605, 0.0125399, 0.0169697, 0.0261941, 0.0443474, 0.0802951, 0.151943", \
            "0.0157304, 0.0170109, 0.0200512, 0.0275032, 0.0442258, 0.0802872, 0.151954", \
            "0.0236221, 0.0259375, 0.0299269, 0.0364041, 0.0493969, 0.0811009, 0.151943", \
            "0.0362582, 0.0393283, 0.0449728, 0.0542106, 0.0688901, 0.0938806, 0.154981", \
            "0.0567438, 0.061255, 0.0691483, 0.0820929, 0.10244, 0.133295, 0.183073", \
            "0.0907684, 0.097232, 0.10854, 0.127004, 0.155632, 0.198608, 0.262086" \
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
            "0.00833151, 0.0084615, 0.00865411, 0.00888055, 0.00908478, 0.00922661, 0.00931082", \
            "0.0081849, 0.00827875, 0.00843874, 0.00866866, 0.00892426, 0.00913736, 0.0092793", \
            "0.00817824, 0.00821477, 0.00830106, 0.00846473, 0.00870185, 0.0089602, 0.00916849", \
            "0.00851853, 0.00850507, 0.00849704, 0.00851588, 0.00862327, 0.00882066, 0.0090472", \
            "0.00947553, 0.00940154, 0.00929089, 0.00914593, 0.00901597, 0.00897035, 0.00904605", \
            "0.0117947, 0.0116372, 0.0113794, 0.0110059, 0.0105408, 0.0100625, 0.00968971", \
            "0.0168911, 0.0166342, 0.016193, 0.0155004, 0.0145408, 0.0133849, 0.0121824" \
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
            "-0.00174769, -0.0016182, -0.00143313, -0.00122572, -0.00105025, -0.000932661, -0.000864636", \
            "-0.00191427, -0.00181048, -0.00164097, -0.00141257, -0.00117762, -0.00099375, -0.000876601", \
            "-0.00194131, -0.0018882, -0.00178005, -0.0015963, -0.00135383, -0.00111666, -0.000939697", \
            "-0.00165501, -0.00165861, -0.00164581, -0.00158698, -0.0014446, -0.00123649, -0.00103136", \
            "-0.000709731, -0.000780622, -0.000885177, -0.00100824, -0.00109968, -0.00109793, -0.00100446", \
            "0.0016136, 0.0014604, 0.00120752, 0.000839157, 0.000387229, -5.48965e-05, -0.000374709", \
            "0.00673294, 0.00648722, 0.00605992, 0.00537948, 0.0044187, 0.00325757, 0.00207981" \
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
            "0.0163814, 0.0184342, 0.0224125, 0.0300494, 0.0447687, 0.073578, 0.130686", \
            "0.019892, 0.0218198, 0.0256631, 0.0332578, 0.0480566, 0.0770107, 0.134245", \
            "0.0258076, 0.0284302, 0.0329968, 0.0403862, 0.0550313, 0.0840462, 0.141407", \
            "0.0325887, 0.0362623, 0.0427162, 0.0533829, 0.0698497, 0.0986368, 0.155984", \
            "0.0410708, 0.0460511, 0.0549288, 0.0697923, 0.09332, 0.128531, 0.185785", \
            "0.05142, 0.0581383, 0.0701251, 0.0903814, 0.122891, 0.172633, 0.245388", \
            "0.0633351, 0.0723646, 0.0884874, 0.115833, 0.159983, 0.228432, 0.330953" \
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
            "0.0118854, 0.0145221, 0.0197852, 0.0302247, 0.0509909, 0.0923987, 0.175122", \
            "0.0124811, 0.0147196, 0.0197267, 0.030188, 0.050979, 0.0924005, 0.175125", \
            "0.018117, 0.019547, 0.0231664, 0.0316542, 0.0509296, 0.0924077, 0.175128", \
            "0.0263475, 0.029003, 0.0336361, 0.0409904, 0.0564598, 0.0932455, 0.175117", \
            "0.0383724, 0.0418962, 0.0483754, 0.0591206, 0.0763777, 0.106326, 0.178071", \
            "0.0577852, 0.0626728, 0.0713513, 0.0859858, 0.10962, 0.145994, 0.206184", \
            "0.0899361, 0.0966026, 0.108433, 0.128383, 0.160411, 0.21018, 0.285087" \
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
            "0.0147318, 0.0164071, 0.0196426, 0.0258426, 0.0377967, 0.0612342, 0.107751", \
            "0.0184201, 0.0200116, 0.023166, 0.0293545, 0.0413971, 0.0649496, 0.111556", \
            "0.0241593, 0.0264703, 0.0304869, 0.0369094, 0.0488614, 0.0724713, 0.119171", \
            "0.0312788, 0.0345286, 0.0402754, 0.0497192, 0.0643236, 0.0878928, 0.134579", \
            "0.0403226, 0.0448921, 0.0529404, 0.0663133, 0.0872846, 0.118408, 0.165931", \
            "0.051712, 0.0579866, 0.0691183, 0.0877691, 0.117283, 0.161817, 0.226293", \
            "0.0656096, 0.0741732, 0.0894107, 0.115066, 0.156025, 0.218523, 0.310546" \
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
            "0.00889846, 0.0109295, 0.0149619, 0.0229726, 0.0388936, 0.0706206, 0.134007", \
            "0.00972321, 0.0113561, 0.014933, 0.0229487, 0.0388947, 0.0706223, 0.134009", \
            "0.0150163, 0.0162573, 0.0188207, 0.0248395, 0.0391028, 0.0706198, 0.134025", \
            "0.0227574, 0.0248555, 0.0284921, 0.0345057, 0.0453636, 0.0722314, 0.134007", \
            "0.0349169, 0.0378938, 0.0430347, 0.0515748, 0.0650608, 0.086762, 0.13874", \
            "0.0548149, 0.0590584, 0.0664915, 0.078622, 0.0975433, 0.126092, 0.169953", \
            "0.0879227, 0.0940079, 0.104619, 0.122016, 0.148929, 0.189145, 0.248109" \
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
            "0.0082799, 0.00840465, 0.00859182, 0.00881526, 0.00902021, 0.00916454, 0.00925102", \
            "0.00813055, 0.00821692, 0.00836686, 0.00858777, 0.00883904, 0.00905358, 0.00919862", \
            "0.0081484, 0.00817397, 0.00824393, 0.00838985, 0.00861135, 0.00886285, 0.00907149", \
            "0.00853149, 0.00851045, 0.00849068, 0.00848407, 0.00856158, 0.008734, 0.00894779", \
            "0.00958382, 0.00950005, 0.00937357, 0.00920376, 0.00903827, 0.00894693, 0.0089818", \
            "0.0121019, 0.0119327, 0.0116539, 0.011247, 0.0107341, 0.0101939, 0.00974666", \
            "0.0175864, 0.0173176, 0.0168537, 0.0161204, 0.0150946, 0.0138472, 0.0125318" \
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
            "-0.00176532, -0.00163947, -0.00145812, -0.00125242, -0.00107596, -0.000956457, -0.000886976", \
            "-0.00194494, -0.00184659, -0.0016839, -0.00146081, -0.001227, -0.00104108, -0.000921305", \
            "-0.00195989, -0.00191581, -0.00182076, -0.0016502, -0.00141713, -0.00118232, -0.00100343", \
            "-0.00162906, -0.00164158, -0.00164355, -0.00160821, -0.00149108, -0.0013008, -0.00110266", \
            "-0.000579758, -0.000661335, -0.000784239, -0.000936067, -0.00106735, -0.00110955, -0.00104925", \
            "0.00194736, 0.00178262, 0.00150874, 0.00110483, 0.000599663, 8.80326e-05, -0.000306955", \
            "0.00745646, 0.00719904, 0.0067499, 0.00603024, 0.00500364, 0.00374463, 0.00244289" \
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
            "0.015711, 0.0176267, 0.0213407, 0.0284738, 0.0422205, 0.0691305, 0.122478", \
            "0.01926, 0.0210684, 0.0246679, 0.0317491, 0.0455613, 0.0726019, 0.126068", \
            "0.0249627, 0.0274907, 0.0319224, 0.038982, 0.0526626, 0.079737, 0.133315", \
            "0.0315407, 0.0350914, 0.0413284, 0.0516734, 0.0676461, 0.094519, 0.148065", \
            "0.0396899, 0.0445531, 0.0531288, 0.0675547, 0.0903405, 0.124387, 0.17821", \
            "0.049584, 0.0561302, 0.0677744, 0.0874412, 0.118968, 0.167168, 0.237529", \
            "0.0608345, 0.0696098, 0.0852676, 0.111833, 0.154724, 0.221152, 0.320503" \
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
            "0.0110449, 0.0134935, 0.0183687, 0.0280927, 0.047476, 0.0861863, 0.163565", \
            "0.011819, 0.013879, 0.0183534, 0.0280858, 0.047479, 0.0861888, 0.163567", \
            "0.0176926, 0.0190493, 0.0222877, 0.029899, 0.0475801, 0.0862019, 0.163575", \
            "0.0255161, 0.0281003, 0.0325771, 0.0396597, 0.0537077, 0.0874586, 0.163578", \
            "0.0374669, 0.0408723, 0.0470369, 0.0574003, 0.0738403, 0.101477, 0.167405", \
            "0.0566655, 0.0613672, 0.0697389, 0.0838566, 0.10656, 0.141362, 0.197257", \
            "0.0883445, 0.094822, 0.106313, 0.125622, 0.156556, 0.204482, 0.276274" \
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
            "0.0141635, 0.0157253, 0.0187374, 0.0245049, 0.0356208, 0.057414, 0.10067", \
            "0.0178994, 0.0193871, 0.0223268, 0.0280907, 0.0392794, 0.0611783, 0.104518", \
            "0.0234308, 0.0256881, 0.0295647, 0.0357527, 0.0468802, 0.0688157, 0.112239", \
            "0.03035, 0.0335234, 0.0391263, 0.0482647, 0.0623584, 0.0844814, 0.12788", \
            "0.0392099, 0.0436533, 0.0514717, 0.0644834, 0.0848015, 0.114864, 0.159704", \
            "0.0503894, 0.0564999, 0.0673382, 0.0854341, 0.114105, 0.157278, 0.219607", \
            "0.0640779, 0.0724066, 0.0872046, 0.11216, 0.151978, 0.2127, 0.301935" \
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
            "0.00826982, 0.0101461, 0.0138737, 0.021293, 0.0360894, 0.0656304, 0.124688", \
            "0.00926065, 0.0107635, 0.013992, 0.0212972, 0.0360881, 0.0656319, 0.124693", \
            "0.0146758, 0.0159406, 0.018109, 0.0235605, 0.0365539, 0.0656368, 0.124701", \
            "0.0222923, 0.0242434, 0.0276159, 0.0334258, 0.0433, 0.0677316, 0.124694", \
            "0.0343248, 0.0371747, 0.0421474, 0.0503408, 0.0631321, 0.0832612, 0.130485", \
            "0.0539124, 0.0580381, 0.0652021, 0.0769377, 0.0951485, 0.12248, 0.163424", \
            "0.0865316, 0.092465, 0.102765, 0.119633, 0.145712, 0.18454, 0.241082" \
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
            "0.00826297, 0.00838401, 0.0085668, 0.00878724, 0.00899147, 0.00913676, 0.0092242", \
            "0.0081146, 0.00819655, 0.00834014, 0.00855458, 0.00880201, 0.00901606, 0.00916206", \
            "0.00814713, 0.00816685, 0.00822714, 0.0083631, 0.00857489, 0.00882086, 0.00902854", \
            "0.00855012, 0.00852564, 0.0085007, 0.00848174, 0.0085428, 0.00870094, 0.00890633", \
            "0.00964717, 0.0095595, 0.00942534, 0.00924401, 0.00906208, 0.00894782, 0.00896085", \
            "0.0122553, 0.0120811, 0.0117934, 0.0113716, 0.0108372, 0.0102686, 0.0097858", \
            "0.0179144, 0.0176406, 0.0171675, 0.016417, 0.0153624, 0.0140742, 0.0127077" \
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
            "-0.00178577, -0.00166262, -0.00148429, -0.00128053, -0.00110427, -0.000983963, -0.000913667", \
            "-0.00197012, -0.00187525, -0.00171718, -0.00149825, -0.00126625, -0.00107995, -0.000959076", \
            "-0.00197531, -0.00193618, -0.00184928, -0.00168684, -0.00146037, -0.00122822, -0.00104916", \
            "-0.00162145, -0.00163825, -0.00164768, -0.00162427, -0.00152168, -0.00134246, -0.00114955", \
            "-0.000524221, -0.000610442, -0.000741658, -0.000906844, -0.00105741, -0.00112226, -0.00108027", \
            "0.00209298, 0.00192343, 0.00164072, 0.0012216, 0.000692895, 0.000149249, -0.000282211", \
            "0.00777601, 0.00751352, 0.00705505, 0.00631876, 0.00526429, 0.00396271, 0.0026051" \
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
    cell_leakage_power : 2425.82;
    leakage_power () {
      value : 1339.22;
      when : "!A";
    }
    leakage_power () {
      value : 3512.41;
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
      capacitance : 0.00360861;
      rise_capacitance : 0.00360839;
      fall_capacitance : 0.00360882;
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
            "0.0171977, 0.0203036, 0.0263231, 0.0380291, 0.0610494, 0.10676, 0.197966", \
            "0.0208635, 0.0239154, 0.0299211, 0.0416799, 0.0647945, 0.110592, 0.201855", \
            "0.027681, 0.031485, 0.0376146, 0.0493004, 0.0724386, 0.118315, 0.209661", \
            "0.0359798, 0.0414812, 0.0506752, 0.0649788, 0.0881275, 0.133997, 0.225391", \
            "0.046146, 0.053925, 0.0670628, 0.0878756, 0.118838, 0.165815, 0.257115", \
            "0.0582828, 0.0689806, 0.0872698, 0.116683, 0.161469, 0.2262, 0.321176", \
            "0.0718278, 0.0863614, 0.111332, 0.151971, 0.214914, 0.308189, 0.440722" \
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
            "0.0131653, 0.0173458, 0.0257174, 0.0424651, 0.075956, 0.142943, 0.276926", \
            "0.0136614, 0.0173833, 0.0257377, 0.0424716, 0.0759637, 0.142948, 0.276922", \
            "0.0186883, 0.0213789, 0.0278617, 0.0428482, 0.0759839, 0.14296, 0.276932", \
            "0.0283086, 0.0319513, 0.0379529, 0.0495512, 0.0779304, 0.142954, 0.276933", \
            "0.0418967, 0.047246, 0.0561086, 0.0702711, 0.0933401, 0.148415, 0.276939", \
            "0.063296, 0.0707346, 0.0833751, 0.103589, 0.134176, 0.181158, 0.289593", \
            "0.0978029, 0.108194, 0.125902, 0.154317, 0.197841, 0.261735, 0.356943" \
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
            "0.0158694, 0.0184991, 0.0235832, 0.0334705, 0.0529363, 0.0916246, 0.168844", \
            "0.0197168, 0.0223119, 0.0274075, 0.0373592, 0.0569096, 0.0956638, 0.172926", \
            "0.0265499, 0.0299603, 0.0354793, 0.045391, 0.0649712, 0.103798, 0.181114", \
            "0.0354024, 0.0403721, 0.0486664, 0.0615261, 0.0814691, 0.12026, 0.197609", \
            "0.0468623, 0.0540142, 0.0660246, 0.084924, 0.112858, 0.153662, 0.230843", \
            "0.0617219, 0.071744, 0.0887114, 0.115809, 0.156606, 0.215116, 0.298058", \
            "0.080724, 0.0945046, 0.118087, 0.156134, 0.214342, 0.299513, 0.419426" \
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
            "0.0104264, 0.0137385, 0.0203775, 0.0336525, 0.0602136, 0.113333, 0.219581", \
            "0.0110061, 0.013911, 0.0203968, 0.0336596, 0.060222, 0.113341, 0.219576", \
            "0.015972, 0.0179458, 0.0228306, 0.0342902, 0.0602267, 0.113356, 0.219591", \
            "0.024918, 0.0279151, 0.0327612, 0.04126, 0.0627917, 0.113368, 0.219598", \
            "0.0384313, 0.0428354, 0.0501582, 0.06155, 0.0790435, 0.12018, 0.219619", \
            "0.0600685, 0.0665445, 0.0772614, 0.0939721, 0.118738, 0.1548, 0.235246", \
            "0.0953615, 0.104761, 0.120396, 0.144797, 0.181038, 0.232926, 0.306485" \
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
            "0.0044514, 0.00452113, 0.00460742, 0.00468936, 0.0047516, 0.00479015, 0.00481182", \
            "0.0043487, 0.00440775, 0.00449579, 0.00459874, 0.00469061, 0.00475485, 0.0047932", \
            "0.00431506, 0.00434127, 0.00439929, 0.00449033, 0.00459637, 0.00468784, 0.00475007", \
            "0.00446995, 0.00446076, 0.00445119, 0.0044756, 0.00454336, 0.00463291, 0.0047123", \
            "0.00493447, 0.00487764, 0.00479875, 0.0047153, 0.0046597, 0.00466058, 0.00470288", \
            "0.00609871, 0.00597154, 0.00578192, 0.00553695, 0.00527386, 0.00504686, 0.00490653", \
            "0.00869679, 0.00848244, 0.00813899, 0.00765087, 0.00704903, 0.00640814, 0.00582921" \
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
            "-0.000478702, -0.000410976, -0.00033104, -0.000258364, -0.000206152, -0.000174256, -0.000156698", \
            "-0.000595895, -0.000531102, -0.000440657, -0.000342303, -0.000260517, -0.000205708, -0.000173698", \
            "-0.000644287, -0.000606795, -0.000536317, -0.00043822, -0.000335457, -0.00025409, -0.000201576", \
            "-0.000521515, -0.000523344, -0.000514256, -0.000470557, -0.000391962, -0.000304839, -0.000235839", \
            "-5.97419e-05, -0.000116077, -0.000188748, -0.000257738, -0.000291029, -0.000275161, -0.000234206", \
            "0.00110678, 0.00098151, 0.000793408, 0.000552457, 0.000300019, 9.55876e-05, -2.77191e-05", \
            "0.00371673, 0.00350743, 0.00316894, 0.00268199, 0.00207698, 0.0014413, 0.000883834" \
          );
        }
      }
    }
  }
  cell (NAND2_X1) {
    area : 13.104;
    cell_leakage_power : 2492.58;
    leakage_power () {
      value : 363.35;
      when : "!A&!B";
    }
    leakage_power () {
      value : 1377.82;
      when : "!A&B";
    }
    leakage_power () {
      value : 1204.41;
      when : "A&!B";
    }
    leakage_power () {
      value : 7024.73;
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
      capacitance : 0.00370567;
      rise_capacitance : 0.00370559;
      fall_capacitance : 0.00370574;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00354339;
      rise_capacitance : 0.00356226;
      fall_capacitance : 0.00352452;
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
            "0.0198576, 0.0229576, 0.0289678, 0.0406583, 0.063663, 0.109362, 0.200558", \
            "0.0234477, 0.0265368, 0.032571, 0.0443493, 0.067458, 0.113243, 0.204491", \
            "0.0307801, 0.0341839, 0.0401722, 0.0519325, 0.0751133, 0.121, 0.212328", \
            "0.04005, 0.0451588, 0.0538467, 0.0675698, 0.090737, 0.136661, 0.228072", \
            "0.0511545, 0.0584552, 0.0710206, 0.0911807, 0.121538, 0.168352, 0.259748", \
            "0.0636692, 0.0738557, 0.0915306, 0.120334, 0.164553, 0.22877, 0.323591", \
            "0.0756966, 0.0897773, 0.114286, 0.154584, 0.217345, 0.310505, 0.442883" \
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
            "0.0158945, 0.0200742, 0.0284464, 0.0451947, 0.078686, 0.145671, 0.279653", \
            "0.0159082, 0.0201009, 0.0284529, 0.0452033, 0.0786924, 0.145675, 0.279648", \
            "0.0200866, 0.0230756, 0.0299409, 0.0452975, 0.0787145, 0.145678, 0.279658", \
            "0.0304736, 0.0337921, 0.039242, 0.0512922, 0.0802108, 0.145678, 0.279662", \
            "0.0457935, 0.0505705, 0.0587258, 0.0720467, 0.0949739, 0.15063, 0.279666", \
            "0.0698095, 0.0765523, 0.0882458, 0.107243, 0.136551, 0.18296, 0.29181", \
            "0.108415, 0.118055, 0.134644, 0.161564, 0.203211, 0.265158, 0.359144" \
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
            "0.0289785, 0.0338059, 0.0431773, 0.0614465, 0.0974437, 0.168987, 0.311769", \
            "0.031712, 0.0365425, 0.0459838, 0.0644072, 0.100582, 0.172265, 0.315139", \
            "0.0383652, 0.0430724, 0.0523957, 0.0708191, 0.107122, 0.17897, 0.321974", \
            "0.04988, 0.0559938, 0.0666157, 0.0846919, 0.12083, 0.192712, 0.335827", \
            "0.0650758, 0.0733623, 0.0878628, 0.111816, 0.149676, 0.221054, 0.363974", \
            "0.0861339, 0.0972544, 0.116823, 0.149482, 0.201209, 0.279826, 0.421592", \
            "0.115873, 0.130769, 0.157, 0.200935, 0.271244, 0.379339, 0.540225" \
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
            "0.0235307, 0.0296011, 0.0417271, 0.0659705, 0.114442, 0.211388, 0.40527", \
            "0.0235568, 0.0296174, 0.0417316, 0.065973, 0.114452, 0.211391, 0.405267", \
            "0.0253858, 0.0306008, 0.0417649, 0.0660082, 0.11447, 0.211397, 0.405272", \
            "0.0352618, 0.0391829, 0.0480111, 0.068365, 0.114471, 0.211401, 0.40528", \
            "0.050219, 0.0562071, 0.0667074, 0.0841636, 0.122483, 0.211897, 0.405275", \
            "0.0739456, 0.08192, 0.0959109, 0.119356, 0.157119, 0.231216, 0.40725", \
            "0.112522, 0.123332, 0.142171, 0.173584, 0.223913, 0.302603, 0.448991" \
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
            "0.00558384, 0.00565102, 0.00573249, 0.00580836, 0.00586472, 0.00589871, 0.00591738", \
            "0.00545986, 0.0055288, 0.005625, 0.00572998, 0.00581825, 0.00587697, 0.00591088", \
            "0.00536329, 0.00541364, 0.00549834, 0.00561329, 0.00572821, 0.00581884, 0.00587627", \
            "0.00544125, 0.00544876, 0.00547482, 0.00554624, 0.00565252, 0.00576067, 0.00584246", \
            "0.00580833, 0.00577062, 0.00572444, 0.00568778, 0.00569482, 0.0057503, 0.00582104", \
            "0.00683117, 0.0067273, 0.00657023, 0.00637023, 0.00617026, 0.0060263, 0.00596133", \
            "0.00918366, 0.00899975, 0.00869891, 0.00826299, 0.00772463, 0.0071705, 0.00670701" \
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
            "-0.000408933, -0.000349387, -0.000276846, -0.000207956, -0.000156234, -0.000123738, -0.000106296", \
            "-0.00054389, -0.000481764, -0.000394484, -0.000297576, -0.000214734, -0.000157989, -0.000124474", \
            "-0.000629688, -0.000585689, -0.00051131, -0.000408243, -0.000299723, -0.000212694, -0.000156259", \
            "-0.000563997, -0.000556566, -0.000530556, -0.000471596, -0.000378825, -0.000278769, -0.000199949", \
            "-0.000190843, -0.000228256, -0.000276334, -0.000318206, -0.000324526, -0.00028402, -0.000222207", \
            "0.000813096, 0.000715724, 0.000567772, 0.000374905, 0.000170513, 9.94124e-06, -7.41376e-05", \
            "0.00313445, 0.00295726, 0.00266905, 0.00225415, 0.00173647, 0.00118515, 0.000701208" \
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
            "0.0224585, 0.0255045, 0.0314615, 0.0431329, 0.0661618, 0.111911, 0.203157", \
            "0.0260875, 0.0291524, 0.0351537, 0.0468842, 0.0699745, 0.115769, 0.207045", \
            "0.0337996, 0.0368454, 0.0428369, 0.054584, 0.0777208, 0.123573, 0.214889", \
            "0.0450915, 0.0496291, 0.0575175, 0.0703453, 0.0934815, 0.13935, 0.2307", \
            "0.0591029, 0.0656132, 0.0770093, 0.0958201, 0.124828, 0.171199, 0.2625", \
            "0.0758212, 0.0848663, 0.100929, 0.127812, 0.170014, 0.23245, 0.326532", \
            "0.0946013, 0.10701, 0.129153, 0.166557, 0.226286, 0.316681, 0.446873" \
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
            "0.0192059, 0.0234157, 0.0318267, 0.048631, 0.0822045, 0.149293, 0.283387", \
            "0.0192357, 0.0234339, 0.0318412, 0.0486345, 0.0822114, 0.149296, 0.283385", \
            "0.0221981, 0.0256349, 0.0329034, 0.0486892, 0.0822214, 0.149303, 0.283392", \
            "0.0322772, 0.0355912, 0.0410941, 0.0539847, 0.0835416, 0.149298, 0.283393", \
            "0.0483117, 0.0528962, 0.0608159, 0.0739471, 0.0975357, 0.15395, 0.283397", \
            "0.0725906, 0.079257, 0.0907492, 0.109528, 0.138579, 0.185411, 0.295175", \
            "0.110307, 0.119931, 0.136578, 0.163619, 0.20533, 0.267161, 0.361592" \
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
            "0.0324025, 0.0371112, 0.0463306, 0.0644521, 0.100337, 0.17181, 0.314552", \
            "0.0356141, 0.0403722, 0.0496911, 0.0679555, 0.103984, 0.175564, 0.318374", \
            "0.0417822, 0.0465187, 0.0558411, 0.0741992, 0.11039, 0.182126, 0.325049", \
            "0.0522133, 0.0578551, 0.06809, 0.0864312, 0.122691, 0.194588, 0.337669", \
            "0.0661565, 0.0736109, 0.0868168, 0.109454, 0.147659, 0.219575, 0.362765", \
            "0.0851846, 0.0954062, 0.113286, 0.143171, 0.191611, 0.270446, 0.413504", \
            "0.112605, 0.126397, 0.150625, 0.190994, 0.255345, 0.355998, 0.516134" \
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
            "0.0235331, 0.0296015, 0.0417279, 0.0659722, 0.114443, 0.211388, 0.40527", \
            "0.0235531, 0.02962, 0.0417375, 0.0659763, 0.114451, 0.211391, 0.405267", \
            "0.0241419, 0.0298174, 0.0417833, 0.0660075, 0.11447, 0.211396, 0.405273", \
            "0.0306306, 0.0353409, 0.0455152, 0.0674518, 0.11448, 0.211408, 0.405274", \
            "0.0433371, 0.0487418, 0.0592131, 0.0785603, 0.120178, 0.211933, 0.40528", \
            "0.0662133, 0.0726119, 0.0845112, 0.106259, 0.145967, 0.226262, 0.407344", \
            "0.10318, 0.111745, 0.127112, 0.153718, 0.199469, 0.280088, 0.438697" \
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
            "0.00679063, 0.0068206, 0.00686033, 0.00690396, 0.0069467, 0.00698479, 0.00701811", \
            "0.00668939, 0.006727, 0.00678075, 0.00684382, 0.00690504, 0.00695705, 0.00699913", \
            "0.00660125, 0.00663491, 0.00668939, 0.00676386, 0.00684164, 0.00691177, 0.00696729", \
            "0.00666789, 0.00667071, 0.00668967, 0.00673822, 0.00680904, 0.00688529, 0.00695125", \
            "0.00701207, 0.00698485, 0.00694787, 0.00691062, 0.00689948, 0.00692292, 0.00696465", \
            "0.00799787, 0.00791865, 0.00779079, 0.0076141, 0.00741876, 0.00725608, 0.00715777", \
            "0.0102794, 0.0101417, 0.0099043, 0.00953202, 0.00902864, 0.00847104, 0.00797601" \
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
            "-0.000295776, -0.000255279, -0.000206808, -0.000160935, -0.000126208, -0.000104169, -9.25173e-05", \
            "-0.000416043, -0.000366805, -0.000300472, -0.000229422, -0.000169971, -0.000129622, -0.000105885", \
            "-0.00053325, -0.000488658, -0.000419372, -0.000330715, -0.000242822, -0.000174894, -0.000131802", \
            "-0.00058216, -0.00055659, -0.000509002, -0.000433268, -0.000336488, -0.000243369, -0.000174387", \
            "-0.000421523, -0.000427822, -0.000428916, -0.000412759, -0.000365857, -0.000291924, -0.000216317", \
            "0.000332648, 0.000261944, 0.000160976, 4.27314e-05, -6.40644e-05, -0.000128454, -0.000142799", \
            "0.0024389, 0.00227525, 0.002012, 0.00164337, 0.00121057, 0.000787743, 0.000444905" \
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
    cell_leakage_power : 66.9488;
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
