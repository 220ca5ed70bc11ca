/* kadelo_ss_1p08V_125C: Kadelo cells, characterised by make lib (python -m kadelo.characterise --limits signoff/kadelo.limits.toml)
   from the netlists that signoff extract writes; rebuilt, not edited. */

library (kadelo_ss_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  default_operating_conditions : ss_1p08V_125C;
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
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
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
    cell_leakage_power : 862.653;
    leakage_power () {
      value : 278.631;
      when : "!A&!B0&!B1";
    }
    leakage_power () {
      value : 534.126;
      when : "!A&!B0&B1";
    }
    leakage_power () {
      value : 531.264;
      when : "!A&B0&!B1";
    }
    leakage_power () {
      value : 679.61;
      when : "!A&B0&B1";
    }
    leakage_power () {
      value : 894.19;
      when : "A&!B0&!B1";
    }
    leakage_power () {
      value : 1280.26;
      when : "A&!B0&B1";
    }
    leakage_power () {
      value : 1277.39;
      when : "A&B0&!B1";
    }
    leakage_power () {
      value : 1425.75;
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
      capacitance : 0.00687088;
      rise_capacitance : 0.00688984;
      fall_capacitance : 0.00685191;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B0) {
      direction : input;
      capacitance : 0.00252831;
      rise_capacitance : 0.00255019;
      fall_capacitance : 0.00250644;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.000690353" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00203443" \
          );
        }
      }
    }
    pin (B1) {
      direction : input;
      capacitance : 0.00379087;
      rise_capacitance : 0.00383708;
      fall_capacitance : 0.00374465;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00139184" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00259064" \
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
            "0.0276763, 0.0318816, 0.0399817, 0.0555534, 0.0859532, 0.146253, 0.266695", \
            "0.0317605, 0.0358799, 0.0439837, 0.0597339, 0.0904291, 0.150987, 0.271574", \
            "0.0408558, 0.0447746, 0.0526892, 0.0683623, 0.0992365, 0.160087, 0.280908", \
            "0.0579129, 0.06287, 0.0710236, 0.086298, 0.117, 0.178022, 0.299127", \
            "0.0808986, 0.0883994, 0.101263, 0.121815, 0.153315, 0.214059, 0.335307", \
            "0.111066, 0.122449, 0.142051, 0.173439, 0.220277, 0.287135, 0.407996", \
            "0.148624, 0.16545, 0.194741, 0.2423, 0.313967, 0.415481, 0.55459" \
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
            "0.0246047, 0.0304794, 0.0421252, 0.0650289, 0.10973, 0.197244, 0.370563", \
            "0.0245731, 0.0304301, 0.042078, 0.0650054, 0.109729, 0.197256, 0.370558", \
            "0.0251573, 0.030374, 0.0419026, 0.0648836, 0.109669, 0.19723, 0.370551", \
            "0.0337191, 0.0373866, 0.0459606, 0.0657487, 0.109401, 0.1971, 0.370493", \
            "0.0519728, 0.0569767, 0.0657063, 0.0797665, 0.115019, 0.196684, 0.370319", \
            "0.0796248, 0.0868166, 0.0990874, 0.119076, 0.148576, 0.213234, 0.370814", \
            "0.123212, 0.134018, 0.152478, 0.181873, 0.225462, 0.286162, 0.409133" \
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
            "0.026651, 0.0300851, 0.0366659, 0.0493429, 0.0742257, 0.123781, 0.222958", \
            "0.0307084, 0.0341344, 0.0407856, 0.0536437, 0.0787458, 0.128476, 0.22776", \
            "0.0396799, 0.042984, 0.0495391, 0.062431, 0.0877257, 0.137687, 0.237145", \
            "0.056408, 0.0606999, 0.0679685, 0.0805943, 0.105881, 0.156032, 0.255719", \
            "0.0793808, 0.0860293, 0.0974407, 0.115671, 0.142989, 0.19297, 0.292807", \
            "0.110226, 0.120487, 0.138139, 0.166396, 0.208505, 0.268022, 0.367391", \
            "0.150145, 0.165626, 0.192485, 0.235883, 0.300983, 0.392806, 0.517763" \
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
            "0.019012, 0.0234131, 0.0322291, 0.0497656, 0.0843004, 0.152034, 0.286082", \
            "0.0189096, 0.0232993, 0.0321269, 0.0496815, 0.0842462, 0.152007, 0.286053", \
            "0.0191675, 0.023146, 0.0318868, 0.0495039, 0.084123, 0.151943, 0.286018", \
            "0.0268778, 0.0296177, 0.0358332, 0.0505412, 0.0837816, 0.151762, 0.285942", \
            "0.0432667, 0.0471467, 0.0540521, 0.0650179, 0.0905765, 0.1519, 0.285724", \
            "0.0700779, 0.0759599, 0.0859218, 0.101928, 0.126082, 0.171417, 0.288103", \
            "0.113301, 0.122555, 0.138117, 0.16239, 0.197915, 0.247383, 0.332982" \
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
            "0.00675285, 0.0068532, 0.00698709, 0.00712419, 0.0072341, 0.00730663, 0.00735394", \
            "0.00663297, 0.00672637, 0.00686753, 0.00703832, 0.00719608, 0.0073104, 0.00738299", \
            "0.00651199, 0.00658746, 0.00671406, 0.00689446, 0.00709185, 0.00725964, 0.00737423", \
            "0.00644323, 0.00649231, 0.00658714, 0.00674097, 0.00694852, 0.0071635, 0.00733393", \
            "0.00645192, 0.00647875, 0.00652856, 0.00662105, 0.00678411, 0.00700384, 0.00722351", \
            "0.00661636, 0.00661407, 0.00661813, 0.00664344, 0.00671621, 0.0068639, 0.00707548", \
            "0.00708092, 0.00704568, 0.00699544, 0.00693684, 0.0068921, 0.00689885, 0.00699519" \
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
            "-0.000899566, -0.000810814, -0.000699165, -0.000592278, -0.000512753, -0.000461566, -0.000429267", \
            "-0.00105997, -0.000965371, -0.000831199, -0.000681936, -0.000555704, -0.000469668, -0.000417069", \
            "-0.00122756, -0.00114107, -0.00100472, -0.000826904, -0.000648942, -0.000511439, -0.000423029", \
            "-0.00137276, -0.00130842, -0.00119426, -0.00102018, -0.000808053, -0.000611867, -0.00046977", \
            "-0.00143174, -0.00139672, -0.00132772, -0.00120128, -0.00100617, -0.000775768, -0.000573094", \
            "-0.00131212, -0.00130857, -0.00129324, -0.00124643, -0.00113739, -0.000949704, -0.000723601", \
            "-0.00085586, -0.000887027, -0.000931679, -0.000980675, -0.00100664, -0.000964561, -0.000827316" \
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
            "0.0259531, 0.0294797, 0.0362269, 0.0491103, 0.0740403, 0.123087, 0.220585", \
            "0.0294573, 0.0329153, 0.0396582, 0.0526762, 0.0778513, 0.127129, 0.224783", \
            "0.0376571, 0.040918, 0.0474429, 0.0603824, 0.0856861, 0.135226, 0.233118", \
            "0.051641, 0.0562415, 0.0641646, 0.0769273, 0.102048, 0.151721, 0.249879", \
            "0.0691295, 0.0760796, 0.0880444, 0.107247, 0.136107, 0.185453, 0.283698", \
            "0.0905797, 0.100835, 0.118662, 0.147548, 0.191175, 0.253708, 0.352214", \
            "0.116166, 0.13069, 0.156223, 0.198403, 0.263423, 0.357501, 0.488033" \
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
            "0.0198925, 0.0243427, 0.0331809, 0.0506668, 0.0853073, 0.154227, 0.291807", \
            "0.0197929, 0.0242572, 0.0331165, 0.050639, 0.0853047, 0.15423, 0.291809", \
            "0.0209854, 0.0247393, 0.0329589, 0.0505446, 0.0852745, 0.154236, 0.291811", \
            "0.0311971, 0.0334997, 0.0393224, 0.0532236, 0.0851782, 0.154209, 0.291818", \
            "0.0477051, 0.0518632, 0.0592078, 0.0710536, 0.0955209, 0.155806, 0.291801", \
            "0.0732386, 0.0795526, 0.0904347, 0.107856, 0.134719, 0.181158, 0.297588", \
            "0.112118, 0.12155, 0.137933, 0.164337, 0.203887, 0.260844, 0.352899" \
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
            "0.0227974, 0.0256613, 0.0311368, 0.0416209, 0.0619985, 0.102219, 0.18227", \
            "0.0264835, 0.0293163, 0.0348392, 0.0454761, 0.0660639, 0.10646, 0.186623", \
            "0.0349296, 0.0376085, 0.0429746, 0.0535846, 0.0743267, 0.114939, 0.195275", \
            "0.0482332, 0.0523581, 0.0594696, 0.0707292, 0.0912953, 0.132046, 0.212589", \
            "0.0657093, 0.0719483, 0.0826678, 0.0999098, 0.125869, 0.166741, 0.247349", \
            "0.0880757, 0.0973413, 0.113408, 0.139403, 0.178607, 0.234756, 0.317585", \
            "0.116002, 0.129375, 0.152777, 0.191125, 0.249852, 0.334512, 0.45183" \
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
            "0.0149259, 0.0183649, 0.0251967, 0.0387407, 0.065578, 0.118912, 0.225308", \
            "0.0148399, 0.0182773, 0.0251318, 0.0387162, 0.0655769, 0.118917, 0.225313", \
            "0.0166504, 0.0192361, 0.0252534, 0.0385607, 0.0655559, 0.118927, 0.22532", \
            "0.026011, 0.0284182, 0.0323524, 0.0421997, 0.0659638, 0.118859, 0.225324", \
            "0.0414393, 0.0448871, 0.050794, 0.0606551, 0.0778987, 0.122002, 0.225279", \
            "0.066225, 0.0715196, 0.0805142, 0.0948485, 0.116553, 0.150565, 0.234804", \
            "0.104999, 0.113201, 0.127196, 0.149299, 0.181922, 0.228294, 0.296588" \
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
            "0.00673295, 0.00683872, 0.00697786, 0.00711899, 0.00723084, 0.00730205, 0.0073424", \
            "0.00656266, 0.00665935, 0.00680526, 0.00698269, 0.007148, 0.00726759, 0.00734044", \
            "0.00640459, 0.00647597, 0.00659745, 0.00677661, 0.00698026, 0.00715935, 0.00728297", \
            "0.00634904, 0.00638326, 0.00645723, 0.00658919, 0.00678247, 0.00700067, 0.00718476", \
            "0.00642307, 0.00643344, 0.00645565, 0.00650683, 0.00662138, 0.00680728, 0.00702248", \
            "0.00675798, 0.00673266, 0.00669862, 0.00666674, 0.00666292, 0.00672549, 0.00687459", \
            "0.00763882, 0.00756627, 0.00745531, 0.00730722, 0.00714292, 0.00700503, 0.00695088" \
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
            "-0.0011417, -0.00104081, -0.000912673, -0.000788433, -0.000696123, -0.00063936, -0.000607727", \
            "-0.00132163, -0.00122049, -0.00107353, -0.000905067, -0.000759093, -0.000659362, -0.000600913", \
            "-0.00148702, -0.00140502, -0.0012703, -0.00108454, -0.000887818, -0.000729881, -0.000627429", \
            "-0.00157671, -0.00153043, -0.00143947, -0.00128535, -0.00107709, -0.000866697, -0.000705607", \
            "-0.00151728, -0.00150477, -0.00147233, -0.00139674, -0.00125115, -0.00104472, -0.00083781", \
            "-0.00117347, -0.00119695, -0.00122732, -0.00125087, -0.00123494, -0.00113988, -0.000969837", \
            "-0.000252261, -0.000321162, -0.000429176, -0.000575609, -0.000737363, -0.000862976, -0.000891027" \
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
            "0.0240718, 0.0272383, 0.0332873, 0.0448122, 0.0670901, 0.110917, 0.19804", \
            "0.0276674, 0.0307613, 0.0367991, 0.0484344, 0.0709194, 0.114951, 0.202217", \
            "0.0359834, 0.0389064, 0.0447255, 0.0562813, 0.0788581, 0.123114, 0.210589", \
            "0.049127, 0.0535236, 0.0610783, 0.073044, 0.0954318, 0.139763, 0.227463", \
            "0.0656034, 0.0722428, 0.0836685, 0.101977, 0.12955, 0.173801, 0.261524", \
            "0.0856997, 0.0954877, 0.112467, 0.140015, 0.181621, 0.241151, 0.330524", \
            "0.109515, 0.123328, 0.147638, 0.187805, 0.249771, 0.339452, 0.463736" \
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
            "0.0176145, 0.021519, 0.0292991, 0.0447698, 0.0755845, 0.137059, 0.259895", \
            "0.0175686, 0.0214877, 0.0292758, 0.0447615, 0.0755814, 0.137059, 0.259897", \
            "0.0194653, 0.0225171, 0.0293702, 0.0446921, 0.0755615, 0.137069, 0.259903", \
            "0.0296841, 0.0321165, 0.0368466, 0.0484792, 0.0759996, 0.137049, 0.259906", \
            "0.0456919, 0.0495674, 0.056435, 0.0676529, 0.0881217, 0.140015, 0.259891", \
            "0.0704599, 0.0764369, 0.0866464, 0.103016, 0.127935, 0.168475, 0.268686", \
            "0.108194, 0.117113, 0.13261, 0.157549, 0.194821, 0.24818, 0.329678" \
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
            "0.0211532, 0.0237125, 0.0285937, 0.0379, 0.0559335, 0.0914814, 0.162222", \
            "0.0249515, 0.0274775, 0.0323934, 0.0418333, 0.0600463, 0.0957462, 0.166586", \
            "0.033516, 0.0359024, 0.040679, 0.0500854, 0.0684185, 0.104309, 0.1753", \
            "0.0459993, 0.049925, 0.056668, 0.0674513, 0.085624, 0.121609, 0.192771", \
            "0.0626722, 0.0686407, 0.0788252, 0.0951945, 0.119782, 0.156753, 0.227918", \
            "0.0840701, 0.0929026, 0.108217, 0.132945, 0.170194, 0.223349, 0.299013", \
            "0.110882, 0.123634, 0.145931, 0.182476, 0.238384, 0.318814, 0.429843" \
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
            "0.0131942, 0.0161859, 0.0221458, 0.0339991, 0.0575962, 0.104669, 0.19873", \
            "0.0131562, 0.0161628, 0.0221289, 0.0339952, 0.0576007, 0.104669, 0.198732", \
            "0.0155196, 0.01771, 0.0227645, 0.0339299, 0.0576125, 0.104682, 0.198743", \
            "0.0249859, 0.0270849, 0.0306465, 0.0386787, 0.0587003, 0.104672, 0.19874", \
            "0.0399936, 0.0432066, 0.0486972, 0.0576451, 0.0724286, 0.109514, 0.198708", \
            "0.0640468, 0.0691022, 0.0775596, 0.0909304, 0.110989, 0.141094, 0.211805", \
            "0.101778, 0.109545, 0.122801, 0.14371, 0.174363, 0.217502, 0.279098" \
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
            "0.00670201, 0.00680489, 0.00694157, 0.00708195, 0.00719488, 0.00726727, 0.00730848", \
            "0.00652487, 0.00661669, 0.0067572, 0.00693117, 0.00709648, 0.0072179, 0.00729259", \
            "0.00636766, 0.00643341, 0.00654637, 0.00671688, 0.00691567, 0.00709531, 0.00722129", \
            "0.00632489, 0.0063524, 0.00641598, 0.00653584, 0.00671648, 0.00692852, 0.00711304", \
            "0.00641159, 0.00641818, 0.00643416, 0.00647399, 0.00657126, 0.00674053, 0.00694708", \
            "0.00677468, 0.00674541, 0.00670477, 0.00666253, 0.00664348, 0.00668444, 0.00681194", \
            "0.00771533, 0.00763717, 0.00751719, 0.00735593, 0.0071738, 0.00701269, 0.00692895" \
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
            "-0.00114187, -0.0010432, -0.000916961, -0.000793287, -0.000700321, -0.000642722, -0.000610426", \
            "-0.00133319, -0.00123549, -0.00109215, -0.00092556, -0.000779008, -0.000677657, -0.000617794", \
            "-0.00150566, -0.00142812, -0.0012997, -0.00111933, -0.000924112, -0.000764409, -0.000659483", \
            "-0.00158688, -0.00154679, -0.00146571, -0.00132242, -0.00112251, -0.000914053, -0.000750622", \
            "-0.0015106, -0.00150278, -0.00147866, -0.00141641, -0.00128786, -0.00109404, -0.000890724", \
            "-0.00113419, -0.00116209, -0.00120006, -0.00123609, -0.00123924, -0.00116783, -0.00101596", \
            "-0.000149484, -0.000223643, -0.000340644, -0.000501085, -0.000683119, -0.000836829, -0.000898259" \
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
            "0.0229856, 0.0259461, 0.0315963, 0.0423614, 0.0631683, 0.1041, 0.185474", \
            "0.0266791, 0.0295648, 0.0351945, 0.0460531, 0.0670505, 0.108171, 0.189677", \
            "0.0350841, 0.0378131, 0.0432696, 0.0540303, 0.0750952, 0.116423, 0.198121", \
            "0.0478271, 0.0520941, 0.059428, 0.0709995, 0.0918757, 0.133251, 0.215152", \
            "0.0638617, 0.0703308, 0.0814375, 0.099239, 0.125974, 0.167639, 0.249537", \
            "0.0834266, 0.0929414, 0.109497, 0.136325, 0.176789, 0.234556, 0.319169", \
            "0.106494, 0.119974, 0.143693, 0.182862, 0.243233, 0.330485, 0.451112" \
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
            "0.0164006, 0.0200246, 0.0272502, 0.0416669, 0.0704328, 0.127894, 0.242761", \
            "0.0163761, 0.0200046, 0.0272324, 0.0416631, 0.0704357, 0.127897, 0.242763", \
            "0.018568, 0.0214171, 0.027639, 0.0416519, 0.0704244, 0.1279, 0.242763", \
            "0.0289318, 0.0313416, 0.035513, 0.0460526, 0.0712189, 0.1279, 0.242769", \
            "0.0446662, 0.0484143, 0.0548828, 0.0656193, 0.0843345, 0.131742, 0.24276", \
            "0.0690763, 0.0748572, 0.0847359, 0.100453, 0.12433, 0.161916, 0.25343", \
            "0.106341, 0.115, 0.130033, 0.154193, 0.190172, 0.241404, 0.317548" \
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
            "0.0202247, 0.0226089, 0.0271488, 0.0357997, 0.0525528, 0.0855763, 0.151295", \
            "0.0241126, 0.0264777, 0.0310433, 0.0398125, 0.0567291, 0.089893, 0.155703", \
            "0.0326776, 0.035017, 0.0394672, 0.0481917, 0.0652246, 0.0985586, 0.16451", \
            "0.0448966, 0.0487109, 0.0552703, 0.0657084, 0.0826853, 0.116091, 0.182198", \
            "0.0612863, 0.067062, 0.077018, 0.0929181, 0.116722, 0.151719, 0.217801", \
            "0.0823129, 0.0909528, 0.105884, 0.129995, 0.166229, 0.217739, 0.289821", \
            "0.108737, 0.121199, 0.142992, 0.178696, 0.233249, 0.311539, 0.419204" \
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
            "0.0122716, 0.0150378, 0.0205471, 0.0315288, 0.0534512, 0.0972413, 0.184789", \
            "0.0122449, 0.0150407, 0.0205411, 0.0315383, 0.0534524, 0.0972422, 0.184791", \
            "0.0150256, 0.0170277, 0.0214437, 0.0315194, 0.0534728, 0.0972537, 0.184797", \
            "0.0242946, 0.0264696, 0.0298057, 0.0369872, 0.0550534, 0.0972396, 0.184808", \
            "0.0393244, 0.0423736, 0.047629, 0.0561181, 0.0697106, 0.10313, 0.184797", \
            "0.0630818, 0.0679034, 0.0761337, 0.0889929, 0.10818, 0.136426, 0.200016", \
            "0.100336, 0.107904, 0.120769, 0.141065, 0.170706, 0.21208, 0.270441" \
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
            "0.00669277, 0.00679353, 0.00692819, 0.00706756, 0.00718064, 0.00725365, 0.00729534", \
            "0.00651337, 0.00660217, 0.00673896, 0.00691009, 0.00707468, 0.00719661, 0.00727222", \
            "0.00635757, 0.0064205, 0.00652877, 0.00669385, 0.00688901, 0.00706786, 0.00719476", \
            "0.00632246, 0.00634667, 0.00640453, 0.00651809, 0.00669165, 0.00689901, 0.00708272", \
            "0.00641443, 0.00641935, 0.00643252, 0.00646746, 0.00655612, 0.00671618, 0.00691695", \
            "0.00678983, 0.00675888, 0.00671551, 0.0066687, 0.00664299, 0.00667366, 0.00678987", \
            "0.00775577, 0.00767528, 0.00755151, 0.00738459, 0.00719505, 0.00702387, 0.00692678" \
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
            "-0.00115141, -0.00105437, -0.000929633, -0.000806642, -0.000713547, -0.000655496, -0.000622864", \
            "-0.00134801, -0.00125259, -0.00111181, -0.000946899, -0.000800548, -0.000698547, -0.000637987", \
            "-0.00152246, -0.00144738, -0.00132284, -0.00114623, -0.000952783, -0.000792773, -0.00068681", \
            "-0.00159703, -0.00155998, -0.00148449, -0.00134752, -0.00115321, -0.000947052, -0.000783211", \
            "-0.00151266, -0.00150692, -0.00148665, -0.00143087, -0.00131147, -0.00112543, -0.000925404", \
            "-0.00112231, -0.00115207, -0.00119327, -0.00123471, -0.00124657, -0.00118693, -0.00104533", \
            "-0.000111659, -0.000187912, -0.000308513, -0.00047465, -0.000665144, -0.000831076, -0.000908201" \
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
    cell_leakage_power : 303.455;
    leakage_power () {
      value : 131.914;
      when : "!A";
    }
    leakage_power () {
      value : 474.996;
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
      capacitance : 0.00349752;
      rise_capacitance : 0.00349738;
      fall_capacitance : 0.00349767;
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
            "0.0251094, 0.0297762, 0.038797, 0.0563938, 0.0911381, 0.160287, 0.298372", \
            "0.0290919, 0.0337783, 0.0428812, 0.0606124, 0.0954917, 0.164738, 0.302881", \
            "0.0377967, 0.0423934, 0.0514461, 0.0692548, 0.104278, 0.173667, 0.311908", \
            "0.0530834, 0.0593382, 0.0693464, 0.0870554, 0.122123, 0.191654, 0.33004", \
            "0.0732465, 0.0829094, 0.0986087, 0.122367, 0.158354, 0.227897, 0.366415", \
            "0.0986507, 0.113445, 0.137666, 0.17441, 0.226812, 0.300989, 0.439455", \
            "0.129002, 0.150796, 0.187102, 0.243216, 0.324052, 0.434853, 0.586275" \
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
            "0.0196402, 0.0258168, 0.0381672, 0.0628715, 0.112278, 0.211105, 0.408757", \
            "0.0196655, 0.0258364, 0.0381773, 0.0628788, 0.112284, 0.2111, 0.408753", \
            "0.0210694, 0.0264476, 0.0382309, 0.0628811, 0.112294, 0.21112, 0.408748", \
            "0.0307092, 0.0342793, 0.0430341, 0.0641673, 0.112309, 0.211124, 0.408756", \
            "0.0486249, 0.0539206, 0.062814, 0.0781779, 0.1175, 0.211115, 0.408757", \
            "0.0767577, 0.0850589, 0.0983712, 0.118673, 0.149917, 0.224998, 0.408893", \
            "0.119859, 0.132948, 0.154024, 0.18542, 0.2299, 0.293942, 0.440455" \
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
            "0.0228352, 0.0267826, 0.0344136, 0.0493241, 0.0788113, 0.137545, 0.254861", \
            "0.0269852, 0.030973, 0.0387029, 0.0537375, 0.0833337, 0.142139, 0.259498", \
            "0.0358949, 0.0398471, 0.047575, 0.0627056, 0.0924328, 0.151349, 0.268782", \
            "0.0510257, 0.056683, 0.0659263, 0.0810533, 0.110849, 0.169887, 0.287424", \
            "0.0717714, 0.0806058, 0.0948938, 0.116546, 0.148174, 0.207187, 0.324805", \
            "0.0994677, 0.113013, 0.135181, 0.168717, 0.216482, 0.282485, 0.399881", \
            "0.135228, 0.155474, 0.189024, 0.240575, 0.314513, 0.415577, 0.551144" \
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
            "0.0156176, 0.020538, 0.0303867, 0.0500763, 0.0894552, 0.168224, 0.325762", \
            "0.0156405, 0.020557, 0.0303997, 0.0500788, 0.0894643, 0.168226, 0.32576", \
            "0.0173474, 0.0214189, 0.0304508, 0.0501185, 0.0894779, 0.168238, 0.325767", \
            "0.0266386, 0.0294426, 0.035872, 0.0518968, 0.0894926, 0.168239, 0.325769", \
            "0.0434191, 0.0478084, 0.0551399, 0.0668531, 0.0960383, 0.168422, 0.325774", \
            "0.0705212, 0.0775684, 0.0887704, 0.105605, 0.130248, 0.185191, 0.326792", \
            "0.113137, 0.124556, 0.142666, 0.169219, 0.206192, 0.257753, 0.363949" \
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
            "0.00363149, 0.00367955, 0.00373208, 0.00377643, 0.00380747, 0.00382602, 0.00383603", \
            "0.00353662, 0.00358966, 0.00365733, 0.00372415, 0.00377604, 0.00380907, 0.00382814", \
            "0.00343907, 0.00348447, 0.00355273, 0.00363559, 0.00371242, 0.00376835, 0.00380244", \
            "0.00339302, 0.00341913, 0.00346951, 0.00354507, 0.00363552, 0.0037166, 0.0037737", \
            "0.00341072, 0.00342044, 0.00343995, 0.00347961, 0.00355115, 0.00364034, 0.00372022", \
            "0.00355036, 0.00353458, 0.00351798, 0.00351089, 0.00352768, 0.00358101, 0.00365863", \
            "0.00394563, 0.00389515, 0.00382613, 0.0037467, 0.00367524, 0.00363591, 0.00364689" \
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
            "-0.0002245, -0.000180316, -0.000134039, -9.64058e-05, -7.12925e-05, -5.65359e-05, -4.88227e-05", \
            "-0.000323634, -0.000269565, -0.000204442, -0.000143938, -9.96394e-05, -7.22383e-05, -5.68057e-05", \
            "-0.000425879, -0.000374399, -0.000301058, -0.000218955, -0.000148788, -0.000100844, -7.25118e-05", \
            "-0.000492517, -0.000459252, -0.000399064, -0.000314551, -0.000223449, -0.000149238, -0.000100367", \
            "-0.000483335, -0.000472198, -0.000445303, -0.000391505, -0.000308468, -0.000217861, -0.000145236", \
            "-0.000339272, -0.000354249, -0.000368722, -0.00037044, -0.000341743, -0.000276975, -0.000198671", \
            "7.65027e-05, 2.7376e-05, -4.14124e-05, -0.000121338, -0.000191132, -0.000222519, -0.000203311" \
          );
        }
      }
    }
  }
  cell (NAND2_X1) {
    area : 13.104;
    cell_leakage_power : 311.826;
    leakage_power () {
      value : 42.0088;
      when : "!A&!B";
    }
    leakage_power () {
      value : 135.924;
      when : "!A&B";
    }
    leakage_power () {
      value : 119.397;
      when : "A&!B";
    }
    leakage_power () {
      value : 949.974;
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
      capacitance : 0.00359447;
      rise_capacitance : 0.00359439;
      fall_capacitance : 0.00359456;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00341933;
      rise_capacitance : 0.00345047;
      fall_capacitance : 0.00338819;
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
            "0.0289912, 0.0336236, 0.0426136, 0.0601871, 0.094918, 0.164058, 0.302138", \
            "0.0329696, 0.037659, 0.0467672, 0.0644862, 0.0993502, 0.168583, 0.306714", \
            "0.0414814, 0.0461638, 0.0552951, 0.0731621, 0.108185, 0.177563, 0.31579", \
            "0.0579227, 0.0636235, 0.0730054, 0.0908615, 0.126026, 0.195583, 0.333957", \
            "0.0802946, 0.0890807, 0.103742, 0.126453, 0.162127, 0.231794, 0.370338", \
            "0.108842, 0.122366, 0.144996, 0.180138, 0.231175, 0.304727, 0.443341", \
            "0.143053, 0.163199, 0.197387, 0.251231, 0.330058, 0.439324, 0.589967" \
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
            "0.0236707, 0.029844, 0.042196, 0.0668997, 0.116305, 0.21513, 0.412782", \
            "0.0236882, 0.0298567, 0.0421959, 0.0669042, 0.116315, 0.215127, 0.412778", \
            "0.0242317, 0.0299341, 0.0422412, 0.0669184, 0.116326, 0.215145, 0.412774", \
            "0.0324155, 0.0363917, 0.0457584, 0.0676554, 0.116328, 0.215146, 0.412777", \
            "0.0517862, 0.0565629, 0.0648141, 0.0804771, 0.120706, 0.215149, 0.412778", \
            "0.0822817, 0.0895922, 0.101789, 0.121046, 0.151887, 0.228011, 0.412836", \
            "0.129461, 0.141064, 0.160276, 0.189756, 0.232626, 0.295875, 0.443366" \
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
            "0.0433529, 0.0505229, 0.0644955, 0.0919074, 0.146185, 0.254311, 0.470288", \
            "0.0462932, 0.0535759, 0.0677416, 0.0953903, 0.149874, 0.258143, 0.474207", \
            "0.0533005, 0.0605755, 0.0748341, 0.102713, 0.157473, 0.265971, 0.482183", \
            "0.0690441, 0.0761155, 0.0902061, 0.118077, 0.173044, 0.281825, 0.498266", \
            "0.093939, 0.1042, 0.121735, 0.150314, 0.205048, 0.313928, 0.530602", \
            "0.127607, 0.142575, 0.168108, 0.208953, 0.271081, 0.379279, 0.595805", \
            "0.172203, 0.193773, 0.230864, 0.290535, 0.380775, 0.512156, 0.727903" \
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
            "0.0347009, 0.0436342, 0.0614869, 0.0971778, 0.168549, 0.311281, 0.596736", \
            "0.0347175, 0.0436404, 0.0614915, 0.097185, 0.168552, 0.311277, 0.596734", \
            "0.0347487, 0.0436784, 0.0615041, 0.0971927, 0.168557, 0.311291, 0.596739", \
            "0.0394425, 0.0466283, 0.0623931, 0.0972197, 0.168567, 0.311292, 0.596739", \
            "0.0579691, 0.064415, 0.0758642, 0.103788, 0.169079, 0.311295, 0.596738", \
            "0.0883674, 0.0972696, 0.112603, 0.13793, 0.188739, 0.314486, 0.59674", \
            "0.135717, 0.149028, 0.171453, 0.206964, 0.261669, 0.359942, 0.605897" \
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
            "0.00451829, 0.0045608, 0.0046078, 0.00464766, 0.00467568, 0.00469218, 0.00470111", \
            "0.00442365, 0.00447726, 0.00454391, 0.00460792, 0.00465624, 0.00468613, 0.00470316", \
            "0.00430243, 0.00435695, 0.00443516, 0.00452497, 0.0046005, 0.00465341, 0.00468447", \
            "0.00421401, 0.00425414, 0.0043236, 0.00441987, 0.00452295, 0.00460642, 0.00466103", \
            "0.0041955, 0.00421442, 0.00424983, 0.0043178, 0.00441915, 0.00452626, 0.00461068", \
            "0.00429873, 0.00429149, 0.00428836, 0.00430307, 0.00435312, 0.00444296, 0.0045425", \
            "0.00464884, 0.00460919, 0.0045544, 0.0044933, 0.00444831, 0.00444786, 0.00450117" \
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
            "-0.000158651, -0.000123281, -8.38998e-05, -4.95423e-05, -2.50887e-05, -1.05287e-05, -2.7032e-06", \
            "-0.000258195, -0.000211831, -0.000154035, -9.77084e-05, -5.4505e-05, -2.66512e-05, -1.10581e-05", \
            "-0.000370577, -0.000322669, -0.000253824, -0.000175059, -0.000105711, -5.69556e-05, -2.74892e-05", \
            "-0.000458173, -0.000422501, -0.00036229, -0.000277332, -0.000184917, -0.000108451, -5.7359e-05", \
            "-0.000473959, -0.000458927, -0.000427108, -0.000367469, -0.000279125, -0.00018338, -0.000106108", \
            "-0.000361104, -0.000369257, -0.000375115, -0.000367279, -0.000328806, -0.000254752, -0.00016812", \
            "4.37947e-06, -3.32242e-05, -8.73913e-05, -0.000151466, -0.000205932, -0.000222972, -0.000190201" \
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
            "0.0326591, 0.0372253, 0.0461843, 0.0638008, 0.0986413, 0.167923, 0.306134", \
            "0.0367756, 0.0413933, 0.0504263, 0.068127, 0.103041, 0.17237, 0.310614", \
            "0.0453925, 0.0500402, 0.0591319, 0.0769358, 0.111946, 0.181363, 0.319661", \
            "0.0629537, 0.0679181, 0.0770008, 0.0948439, 0.129958, 0.199486, 0.337872", \
            "0.0889677, 0.0966589, 0.109875, 0.131011, 0.166296, 0.235892, 0.374378", \
            "0.123233, 0.135069, 0.155429, 0.187992, 0.236636, 0.309084, 0.447583", \
            "0.165662, 0.183439, 0.214332, 0.26428, 0.339313, 0.445458, 0.59448" \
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
            "0.0277615, 0.0339733, 0.0463821, 0.0711706, 0.120695, 0.219663, 0.417479", \
            "0.0277819, 0.0339894, 0.0463838, 0.0711737, 0.120698, 0.219662, 0.417477", \
            "0.0279604, 0.0340152, 0.0464147, 0.0712056, 0.120713, 0.219666, 0.41748", \
            "0.0341761, 0.0388156, 0.0490864, 0.0716934, 0.120717, 0.219677, 0.417486", \
            "0.05292, 0.0576778, 0.0658434, 0.0830384, 0.124478, 0.219671, 0.417485", \
            "0.0837811, 0.0909398, 0.102983, 0.122237, 0.154035, 0.231731, 0.417533", \
            "0.131803, 0.143159, 0.16203, 0.191192, 0.233962, 0.297808, 0.447145" \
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
            "0.048057, 0.0550509, 0.0688276, 0.0960713, 0.150232, 0.258288, 0.474226", \
            "0.0520629, 0.0591513, 0.0730726, 0.100478, 0.154776, 0.26293, 0.478927", \
            "0.0600885, 0.0672204, 0.0812534, 0.108847, 0.163348, 0.271659, 0.48776", \
            "0.0755824, 0.0826742, 0.0966972, 0.1244, 0.179118, 0.28766, 0.503934", \
            "0.101785, 0.110757, 0.126913, 0.155137, 0.209993, 0.318793, 0.535328", \
            "0.138967, 0.151837, 0.174148, 0.211231, 0.271875, 0.380966, 0.597841", \
            "0.187783, 0.207437, 0.240949, 0.294606, 0.377092, 0.504554, 0.722953" \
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
            "0.0347016, 0.0436317, 0.061486, 0.0971779, 0.168549, 0.311281, 0.596736", \
            "0.0347063, 0.0436424, 0.061495, 0.0971855, 0.168553, 0.311277, 0.596734", \
            "0.0347577, 0.0436792, 0.0615118, 0.0971938, 0.168564, 0.311291, 0.596738", \
            "0.0363281, 0.0445226, 0.061593, 0.0971979, 0.168573, 0.311294, 0.596739", \
            "0.0476002, 0.054913, 0.0692484, 0.100692, 0.168693, 0.311292, 0.596739", \
            "0.0711615, 0.0796103, 0.0951347, 0.123563, 0.181608, 0.31344, 0.59674", \
            "0.114899, 0.1256, 0.144531, 0.177136, 0.234318, 0.345458, 0.603609" \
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
            "0.00537357, 0.00539124, 0.00541453, 0.00544072, 0.00546831, 0.00549595, 0.00552196", \
            "0.00530398, 0.00533011, 0.00536542, 0.00540518, 0.0054439, 0.00547845, 0.00550987", \
            "0.0052069, 0.00523909, 0.00528619, 0.00534427, 0.00539918, 0.00544756, 0.00548729", \
            "0.00512877, 0.00515774, 0.0052065, 0.00527341, 0.00534831, 0.00541612, 0.00547033", \
            "0.00510617, 0.00512306, 0.0051523, 0.00520579, 0.00528241, 0.00536546, 0.00543791", \
            "0.00519417, 0.00519274, 0.00519566, 0.00521191, 0.00525289, 0.00532212, 0.00540083", \
            "0.00551716, 0.00549115, 0.005453, 0.00540744, 0.00537098, 0.0053659, 0.00540109" \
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
            "-9.02612e-05, -6.94433e-05, -4.57219e-05, -2.42932e-05, -8.44756e-06, 1.1284e-06, 6.27198e-06", \
            "-0.000159381, -0.000129629, -9.27229e-05, -5.65255e-05, -2.83134e-05, -9.75945e-06, 6.57964e-07", \
            "-0.000247383, -0.000212855, -0.000164771, -0.000110967, -6.40249e-05, -3.09453e-05, -1.08264e-05", \
            "-0.000333174, -0.000302405, -0.000253937, -0.000189698, -0.000122691, -6.84135e-05, -3.24406e-05", \
            "-0.000392631, -0.000371133, -0.000334132, -0.000276918, -0.000202805, -0.000128301, -7.04053e-05", \
            "-0.000397561, -0.000387278, -0.00036772, -0.00033292, -0.000276838, -0.000202042, -0.000126716", \
            "-0.000243571, -0.000254213, -0.000266001, -0.000272776, -0.000264913, -0.000232221, -0.000174511" \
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
    cell_leakage_power : 9.28143;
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
