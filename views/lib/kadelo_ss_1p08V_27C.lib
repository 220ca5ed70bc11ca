/* kadelo_ss_1p08V_27C: Kadelo cells, characterised by make lib (python -m kadelo.characterise --limits signoff/kadelo.limits.toml)
   from the netlists that signoff extract writes; rebuilt, not edited. */

library (kadelo_ss_1p08V_27C) {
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
  nom_temperature : 27;
  nom_voltage : 1.08;
  default_operating_conditions : ss_1p08V_27C;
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
  operating_conditions (ss_1p08V_27C) {
    process : 1;
    temperature : 27;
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
    cell_leakage_power : 17.1703;
    leakage_power () {
      value : 12.2066;
      when : "!A&!B0&!B1";
    }
    leakage_power () {
      value : 17.1346;
      when : "!A&!B0&B1";
    }
    leakage_power () {
      value : 15.2629;
      when : "!A&B0&!B1";
    }
    leakage_power () {
      value : 19.4825;
      when : "!A&B0&B1";
    }
    leakage_power () {
      value : 13.464;
      when : "A&!B0&!B1";
    }
    leakage_power () {
      value : 19.7784;
      when : "A&!B0&B1";
    }
    leakage_power () {
      value : 17.9068;
      when : "A&B0&!B1";
    }
    leakage_power () {
      value : 22.1264;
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
      capacitance : 0.0068653;
      rise_capacitance : 0.00688676;
      fall_capacitance : 0.00684384;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B0) {
      direction : input;
      capacitance : 0.00252696;
      rise_capacitance : 0.00254906;
      fall_capacitance : 0.00250487;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.000691255" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00203893" \
          );
        }
      }
    }
    pin (B1) {
      direction : input;
      capacitance : 0.003786;
      rise_capacitance : 0.0038347;
      fall_capacitance : 0.00373729;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00139774" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00260026" \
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
            "0.028273, 0.0325538, 0.0407125, 0.05629, 0.0866198, 0.146718, 0.2667", \
            "0.032668, 0.0368914, 0.0450881, 0.0608788, 0.0915235, 0.151897, 0.272057", \
            "0.0423828, 0.0464337, 0.0544529, 0.0702596, 0.10112, 0.161815, 0.282241", \
            "0.0617303, 0.066405, 0.074134, 0.0895916, 0.120407, 0.181343, 0.302091", \
            "0.0902782, 0.0975069, 0.109743, 0.129038, 0.159686, 0.220496, 0.341481", \
            "0.131027, 0.142392, 0.161611, 0.191767, 0.235939, 0.299726, 0.420495", \
            "0.18666, 0.204546, 0.234877, 0.282493, 0.351952, 0.448023, 0.579701" \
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
            "0.0236304, 0.0293033, 0.0405984, 0.0629608, 0.106935, 0.193254, 0.364131", \
            "0.0236028, 0.0292626, 0.0405599, 0.0629495, 0.106944, 0.193272, 0.364139", \
            "0.0236761, 0.0292022, 0.0404541, 0.0628728, 0.106908, 0.193263, 0.364143", \
            "0.0302004, 0.0341326, 0.0429144, 0.0629742, 0.106707, 0.193162, 0.364107", \
            "0.04779, 0.052234, 0.0593817, 0.073804, 0.109904, 0.192818, 0.363978", \
            "0.0762598, 0.0823101, 0.092835, 0.110244, 0.137631, 0.203949, 0.363582", \
            "0.123655, 0.133001, 0.148751, 0.173575, 0.211158, 0.265859, 0.391539" \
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
            "0.0263731, 0.0296498, 0.0358901, 0.0478792, 0.0714169, 0.118304, 0.212137", \
            "0.0308553, 0.0341503, 0.0404908, 0.0526656, 0.0764059, 0.123446, 0.217372", \
            "0.0405665, 0.0437816, 0.0500864, 0.062354, 0.0863041, 0.133557, 0.227637", \
            "0.059633, 0.0635527, 0.0700617, 0.0821935, 0.106213, 0.153687, 0.247987", \
            "0.0881583, 0.0943435, 0.104883, 0.121498, 0.146603, 0.194064, 0.28858", \
            "0.129541, 0.139535, 0.156392, 0.182846, 0.221554, 0.275669, 0.369985", \
            "0.187213, 0.203374, 0.23067, 0.273313, 0.335144, 0.420148, 0.534037" \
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
            "0.0173267, 0.0213731, 0.0294701, 0.0456603, 0.0778016, 0.141133, 0.266412", \
            "0.0172512, 0.0213035, 0.029404, 0.0456109, 0.0777672, 0.141118, 0.266405", \
            "0.0172661, 0.0212008, 0.0293044, 0.045476, 0.0776894, 0.14107, 0.266389", \
            "0.0232016, 0.0257659, 0.0318299, 0.0459227, 0.0774385, 0.140948, 0.266332", \
            "0.038201, 0.0415286, 0.0475195, 0.0573881, 0.0820474, 0.140699, 0.266179", \
            "0.0642515, 0.0691368, 0.0775164, 0.0910875, 0.111958, 0.155661, 0.267141", \
            "0.109227, 0.116962, 0.12983, 0.149787, 0.17944, 0.222124, 0.303062" \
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
            "0.0067367, 0.00684182, 0.0069769, 0.0071092, 0.00721082, 0.00727442, 0.00731047", \
            "0.00660801, 0.00670839, 0.00685508, 0.00702496, 0.0071755, 0.0072809, 0.00734406", \
            "0.00646667, 0.00655187, 0.00668886, 0.00687592, 0.0070702, 0.00723035, 0.00733639", \
            "0.00635881, 0.00642204, 0.00653334, 0.00670214, 0.00691727, 0.00713045, 0.00729459", \
            "0.00628959, 0.00633323, 0.00640644, 0.00652923, 0.00671844, 0.00695182, 0.00717428", \
            "0.00627524, 0.00629741, 0.00634023, 0.00641875, 0.00654996, 0.00674683, 0.00698819", \
            "0.00634761, 0.00635143, 0.0063642, 0.00639628, 0.00646507, 0.00658958, 0.0067832" \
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
            "-0.000908718, -0.000818304, -0.000710842, -0.00061423, -0.000546492, -0.000505665, -0.000483087", \
            "-0.00106792, -0.00096834, -0.000833733, -0.000693111, -0.000581071, -0.000508345, -0.000466566", \
            "-0.00124488, -0.0011498, -0.00100597, -0.000829639, -0.000664019, -0.000542458, -0.00046756", \
            "-0.00142376, -0.00134553, -0.00121496, -0.00102901, -0.000818197, -0.000635029, -0.000508327", \
            "-0.00156491, -0.00151161, -0.00141548, -0.00125775, -0.00103961, -0.00080411, -0.000609997", \
            "-0.00163716, -0.0016074, -0.00155007, -0.00144556, -0.00127359, -0.00103675, -0.000787478", \
            "-0.00160374, -0.0015948, -0.00157349, -0.00152541, -0.00142821, -0.00125824, -0.0010181" \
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
            "0.0265755, 0.0301315, 0.0369072, 0.0498228, 0.0748168, 0.124016, 0.221847", \
            "0.030454, 0.0339507, 0.0407385, 0.0538034, 0.0790349, 0.128455, 0.226434", \
            "0.0393898, 0.0427111, 0.0493208, 0.062341, 0.0877237, 0.137406, 0.235614", \
            "0.0562807, 0.0606005, 0.0678796, 0.0805078, 0.105792, 0.155638, 0.254123", \
            "0.0797101, 0.0864405, 0.0978652, 0.116, 0.143122, 0.192783, 0.291415", \
            "0.111252, 0.12177, 0.139664, 0.167895, 0.209577, 0.268376, 0.366734", \
            "0.151401, 0.167633, 0.195375, 0.239383, 0.304304, 0.395021, 0.518334" \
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
            "0.0194234, 0.023812, 0.0325263, 0.0498023, 0.0840937, 0.152377, 0.288739", \
            "0.0193617, 0.0237411, 0.0324757, 0.0497851, 0.0840921, 0.152379, 0.288741", \
            "0.0198601, 0.0237508, 0.0323398, 0.0497247, 0.0840689, 0.152389, 0.288747", \
            "0.027891, 0.0305372, 0.0366755, 0.0510687, 0.083932, 0.152371, 0.288748", \
            "0.044509, 0.0482361, 0.0547888, 0.0655782, 0.0910651, 0.152813, 0.288745", \
            "0.0717434, 0.0771926, 0.0865691, 0.101762, 0.125654, 0.172345, 0.291488", \
            "0.115183, 0.123923, 0.138529, 0.161327, 0.195229, 0.245214, 0.335643" \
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
            "0.0225105, 0.0252434, 0.0304395, 0.0403663, 0.0596786, 0.0978427, 0.173848", \
            "0.0266321, 0.0293582, 0.0346273, 0.0447194, 0.0642249, 0.10254, 0.178639", \
            "0.0358709, 0.0384732, 0.0436565, 0.0537817, 0.073467, 0.111983, 0.188232", \
            "0.0519703, 0.0557861, 0.0622718, 0.0726374, 0.092286, 0.130992, 0.207446", \
            "0.074823, 0.0808074, 0.0908917, 0.106882, 0.130665, 0.169308, 0.245916", \
            "0.106387, 0.115832, 0.131806, 0.156892, 0.193743, 0.245504, 0.323283", \
            "0.147748, 0.162559, 0.187752, 0.227419, 0.285429, 0.365811, 0.474434" \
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
            "0.0137885, 0.0169763, 0.0233492, 0.0359985, 0.061112, 0.111083, 0.210802", \
            "0.0136984, 0.0169302, 0.0233043, 0.0359791, 0.0611131, 0.111086, 0.210807", \
            "0.0148537, 0.0174643, 0.0232345, 0.0359338, 0.0611163, 0.111086, 0.21081", \
            "0.0228769, 0.0248894, 0.0286938, 0.0383275, 0.0611466, 0.111078, 0.210809", \
            "0.0375688, 0.0405243, 0.0456357, 0.054211, 0.0705418, 0.112958, 0.210792", \
            "0.0629128, 0.0673565, 0.0748571, 0.0869042, 0.105525, 0.136602, 0.217295", \
            "0.104397, 0.111718, 0.123819, 0.14234, 0.169365, 0.208525, 0.269597" \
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
            "0.00674736, 0.00685216, 0.00698651, 0.00712, 0.00722475, 0.00729105, 0.00732861", \
            "0.00657637, 0.00667436, 0.00681825, 0.00698867, 0.00714483, 0.00725692, 0.00732526", \
            "0.00640367, 0.00648026, 0.00660559, 0.00678411, 0.00697991, 0.00715043, 0.00726726", \
            "0.00629329, 0.00634138, 0.0064329, 0.00657719, 0.00677514, 0.00699048, 0.00716898", \
            "0.00623955, 0.00627049, 0.00632317, 0.00641184, 0.00656217, 0.00677005, 0.00699413", \
            "0.00626387, 0.00627277, 0.00629325, 0.00633796, 0.00642295, 0.00656884, 0.00677726", \
            "0.00643024, 0.00641794, 0.00640405, 0.00639595, 0.00641031, 0.00646969, 0.00659678" \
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
            "-0.00113987, -0.00103872, -0.000916144, -0.000803383, -0.000723057, -0.000674631, -0.000647948", \
            "-0.00132224, -0.0012164, -0.00106904, -0.000909265, -0.000777749, -0.000690908, -0.000640868", \
            "-0.00150698, -0.00141559, -0.00127155, -0.00108385, -0.000896756, -0.000753661, -0.000663605", \
            "-0.00165645, -0.00159426, -0.0014815, -0.00130711, -0.00109023, -0.000885803, -0.000736731", \
            "-0.0017411, -0.00170508, -0.00163622, -0.00151431, -0.00132391, -0.00109039, -0.000877052", \
            "-0.00173094, -0.00171834, -0.00168995, -0.00162922, -0.00151188, -0.00132053, -0.00108298", \
            "-0.00156388, -0.00157397, -0.00158455, -0.00158554, -0.00155579, -0.00146503, -0.00129124" \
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
            "0.0246191, 0.0278079, 0.0338786, 0.0454384, 0.067799, 0.111813, 0.199334", \
            "0.0286207, 0.0317489, 0.0378141, 0.0494914, 0.072056, 0.116265, 0.203921", \
            "0.0376849, 0.0406682, 0.0465731, 0.0581819, 0.0808624, 0.125293, 0.213156", \
            "0.0539261, 0.0580565, 0.0651138, 0.0765731, 0.0991321, 0.143674, 0.231766", \
            "0.0763482, 0.0827843, 0.0937014, 0.111019, 0.136762, 0.181081, 0.269256", \
            "0.106433, 0.116518, 0.13364, 0.160655, 0.200489, 0.256609, 0.344963", \
            "0.144704, 0.160254, 0.186831, 0.22897, 0.291099, 0.377803, 0.495438" \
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
            "0.0172608, 0.0211286, 0.0288232, 0.0441492, 0.0746957, 0.135664, 0.257511", \
            "0.0172391, 0.0211001, 0.0287923, 0.0441366, 0.0746939, 0.135666, 0.257512", \
            "0.018214, 0.0215206, 0.0287727, 0.0441372, 0.0747081, 0.135672, 0.25752", \
            "0.0269377, 0.0290239, 0.0340697, 0.0463112, 0.0746231, 0.135672, 0.257521", \
            "0.0427308, 0.0461814, 0.0523436, 0.0621945, 0.0836447, 0.137024, 0.257519", \
            "0.0692222, 0.0744001, 0.0831984, 0.0973923, 0.119572, 0.159576, 0.262452", \
            "0.111437, 0.119733, 0.133586, 0.155169, 0.187064, 0.2338, 0.312221" \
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
            "0.0208757, 0.0233158, 0.0279423, 0.0367527, 0.0538462, 0.0875902, 0.154782", \
            "0.0251414, 0.027568, 0.032253, 0.0412019, 0.058462, 0.0923367, 0.159611", \
            "0.0345221, 0.0368498, 0.0414271, 0.0504073, 0.0678106, 0.101861, 0.16927", \
            "0.049933, 0.0535524, 0.0597485, 0.0694802, 0.0868435, 0.121032, 0.188615", \
            "0.0720523, 0.0777289, 0.0873542, 0.102545, 0.125088, 0.159734, 0.227411", \
            "0.102611, 0.111663, 0.126947, 0.150905, 0.18596, 0.235006, 0.305518", \
            "0.14277, 0.157019, 0.181207, 0.219232, 0.274692, 0.351241, 0.454166" \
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
            "0.0122303, 0.0150215, 0.0205912, 0.0316795, 0.0537815, 0.0978936, 0.186054", \
            "0.0122273, 0.014999, 0.0205933, 0.0316874, 0.0537833, 0.0978978, 0.186054", \
            "0.0137904, 0.0159149, 0.0208213, 0.0316741, 0.0538088, 0.0979082, 0.186061", \
            "0.021986, 0.0239172, 0.0271109, 0.0350303, 0.0543721, 0.0979051, 0.186063", \
            "0.0363236, 0.0390711, 0.0438116, 0.0516043, 0.065373, 0.101139, 0.186051", \
            "0.0610428, 0.0652434, 0.0723028, 0.0834819, 0.100638, 0.127612, 0.195487", \
            "0.101608, 0.108563, 0.120011, 0.137454, 0.162711, 0.198965, 0.252982" \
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
            "0.00671767, 0.00681932, 0.00695119, 0.00708392, 0.00718954, 0.00725713, 0.00729555", \
            "0.00654164, 0.00663441, 0.00677256, 0.00693942, 0.00709547, 0.00720929, 0.00727935", \
            "0.00637073, 0.00644125, 0.00655807, 0.00672795, 0.00691889, 0.00708973, 0.00720904", \
            "0.00626824, 0.00630981, 0.00639294, 0.00652653, 0.00671293, 0.00692255, 0.0071018", \
            "0.00621951, 0.00624764, 0.00629595, 0.0063749, 0.0065114, 0.00670536, 0.00692273", \
            "0.00625031, 0.00625731, 0.00627435, 0.0063129, 0.00638828, 0.00651873, 0.0067117", \
            "0.00642712, 0.00641308, 0.00639627, 0.00638353, 0.00639032, 0.00643837, 0.00654882" \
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
            "-0.0011379, -0.00103902, -0.000918118, -0.000805774, -0.000724806, -0.000675698, -0.000648407", \
            "-0.00132939, -0.00122728, -0.00108359, -0.000925486, -0.000793312, -0.000704926, -0.000653654", \
            "-0.00152, -0.00143313, -0.00129566, -0.00111313, -0.000927123, -0.000782133, -0.000689727", \
            "-0.00166315, -0.00160756, -0.00150437, -0.00133995, -0.00113015, -0.000926503, -0.000774637", \
            "-0.00174099, -0.00170872, -0.0016471, -0.00153665, -0.00136059, -0.00113635, -0.000924011", \
            "-0.00172188, -0.00171174, -0.00168803, -0.0016357, -0.00153216, -0.00135793, -0.00113164", \
            "-0.00154267, -0.00155478, -0.00156892, -0.00157597, -0.0015563, -0.00148145, -0.00132716" \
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
            "0.023497, 0.0264716, 0.0321376, 0.0429318, 0.0638123, 0.104915, 0.186651", \
            "0.0275889, 0.030509, 0.0361681, 0.0470641, 0.0681297, 0.109412, 0.191274", \
            "0.0367751, 0.0395581, 0.0450393, 0.0558914, 0.0770463, 0.118527, 0.20058", \
            "0.0526731, 0.0566852, 0.0635428, 0.0744856, 0.095503, 0.137069, 0.21933", \
            "0.0746392, 0.0809119, 0.0915676, 0.108405, 0.133445, 0.174793, 0.257104", \
            "0.104178, 0.114027, 0.130745, 0.157073, 0.195835, 0.250296, 0.333377", \
            "0.141746, 0.156957, 0.182945, 0.224114, 0.284721, 0.369136, 0.483332" \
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
            "0.0160881, 0.0196771, 0.0268366, 0.0411229, 0.069644, 0.12663, 0.240555", \
            "0.0160907, 0.0196765, 0.0268366, 0.0411284, 0.0696477, 0.126633, 0.240556", \
            "0.0173356, 0.020372, 0.0268516, 0.0411323, 0.069665, 0.126645, 0.240558", \
            "0.0262805, 0.0282656, 0.0328142, 0.0438818, 0.0698407, 0.126642, 0.240567", \
            "0.0418018, 0.0451489, 0.0509201, 0.0604978, 0.0797466, 0.12863, 0.240559", \
            "0.0679669, 0.0729433, 0.0814226, 0.0950487, 0.116261, 0.152875, 0.246965", \
            "0.109649, 0.117701, 0.131152, 0.152024, 0.182753, 0.227531, 0.299826" \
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
            "0.019967, 0.0222361, 0.0265384, 0.0347225, 0.0505978, 0.081935, 0.144336", \
            "0.0243285, 0.0265934, 0.0309391, 0.0392484, 0.0552764, 0.0867346, 0.149211", \
            "0.0338189, 0.0359795, 0.0402566, 0.0485722, 0.064732, 0.0963537, 0.158953", \
            "0.0489263, 0.0524474, 0.0584247, 0.0678814, 0.08399, 0.11573, 0.17849", \
            "0.0707491, 0.0763142, 0.0856759, 0.100447, 0.122238, 0.154868, 0.217695", \
            "0.100971, 0.109827, 0.124776, 0.148166, 0.18229, 0.229813, 0.296634", \
            "0.140746, 0.154717, 0.17845, 0.215709, 0.269918, 0.344505, 0.444312" \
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
            "0.0113896, 0.0139737, 0.0191273, 0.0294083, 0.0499384, 0.09096, 0.17298", \
            "0.0114008, 0.0139606, 0.0191377, 0.0294224, 0.0499447, 0.0909634, 0.172982", \
            "0.0133685, 0.0152284, 0.0196132, 0.029427, 0.0499508, 0.0909681, 0.172984", \
            "0.0214947, 0.0232352, 0.0262919, 0.0333571, 0.0508718, 0.0909676, 0.172997", \
            "0.0357094, 0.0382729, 0.0427967, 0.0502833, 0.062802, 0.095013, 0.172988", \
            "0.0601836, 0.064231, 0.0709955, 0.0817666, 0.0981193, 0.12313, 0.184204", \
            "0.100379, 0.107133, 0.118248, 0.135127, 0.159439, 0.194093, 0.244687" \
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
            "0.00670923, 0.00680869, 0.00693856, 0.00707031, 0.00717604, 0.00724417, 0.00728313", \
            "0.00653169, 0.0066214, 0.00675582, 0.00691987, 0.00707517, 0.00718952, 0.00726023", \
            "0.00636234, 0.00643, 0.0065422, 0.006707, 0.00689427, 0.00706446, 0.00718452", \
            "0.00626492, 0.006303, 0.00638171, 0.00651012, 0.00669004, 0.00689544, 0.00707393", \
            "0.00621775, 0.00624474, 0.00629142, 0.00636615, 0.00649574, 0.00668203, 0.00689454", \
            "0.00625135, 0.00625761, 0.00627327, 0.00630923, 0.00638061, 0.00650371, 0.00668836", \
            "0.00643233, 0.00641759, 0.00639962, 0.00638504, 0.00638881, 0.00643199, 0.00653489" \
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
            "-0.00114626, -0.00104895, -0.000929314, -0.000817462, -0.000736337, -0.000686798, -0.000659212", \
            "-0.001342, -0.00124219, -0.00110097, -0.0009443, -0.000812169, -0.000723154, -0.000671253", \
            "-0.00153433, -0.00144962, -0.00131612, -0.00113714, -0.00095256, -0.00080712, -0.00071371", \
            "-0.00167177, -0.00161955, -0.00152191, -0.00136312, -0.00115818, -0.000956144, -0.00080356", \
            "-0.0017465, -0.00171583, -0.00165754, -0.00155259, -0.00138443, -0.00116629, -0.000955887", \
            "-0.0017236, -0.00171451, -0.00169268, -0.001644, -0.00154688, -0.00138152, -0.00116229", \
            "-0.00153967, -0.00155255, -0.00156809, -0.00157757, -0.00156209, -0.00149434, -0.00134985" \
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
    cell_leakage_power : 5.03087;
    leakage_power () {
      value : 4.42723;
      when : "!A";
    }
    leakage_power () {
      value : 5.63451;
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
      capacitance : 0.00350087;
      rise_capacitance : 0.0035007;
      fall_capacitance : 0.00350105;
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
            "0.0254592, 0.030122, 0.0391309, 0.056712, 0.0914416, 0.160577, 0.298642", \
            "0.0298745, 0.0345545, 0.0436471, 0.0613595, 0.0962175, 0.165443, 0.303564", \
            "0.03938, 0.0439824, 0.0530511, 0.0708361, 0.105838, 0.1752, 0.313416", \
            "0.0574054, 0.06321, 0.0725442, 0.0902693, 0.125329, 0.194844, 0.333199", \
            "0.0836102, 0.0927907, 0.107505, 0.129621, 0.164806, 0.234352, 0.37286", \
            "0.120219, 0.134886, 0.158346, 0.193231, 0.242306, 0.313923, 0.452405", \
            "0.168819, 0.192123, 0.229532, 0.285093, 0.362592, 0.466785, 0.612153" \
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
            "0.0192476, 0.0253499, 0.0375547, 0.0619684, 0.110788, 0.208448, 0.403765", \
            "0.0192525, 0.0253607, 0.0375678, 0.061974, 0.1108, 0.208442, 0.403761", \
            "0.0200637, 0.0254679, 0.0376003, 0.0619928, 0.110802, 0.208459, 0.403756", \
            "0.0276409, 0.0315, 0.0407755, 0.0624868, 0.110821, 0.208461, 0.403764", \
            "0.0448804, 0.0496661, 0.0577088, 0.0734002, 0.113854, 0.208458, 0.403762", \
            "0.0736361, 0.0807297, 0.0922871, 0.110324, 0.140287, 0.217508, 0.403766", \
            "0.12097, 0.13225, 0.150091, 0.176703, 0.215451, 0.275038, 0.425277" \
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
            "0.0223767, 0.0261063, 0.0333176, 0.0474246, 0.0753541, 0.131013, 0.242206", \
            "0.0270076, 0.0307872, 0.0380988, 0.0523184, 0.0803418, 0.13606, 0.247289", \
            "0.036782, 0.0405421, 0.0478784, 0.0622055, 0.0903549, 0.146171, 0.257461", \
            "0.054531, 0.0597023, 0.0679887, 0.0823087, 0.110548, 0.166488, 0.277875", \
            "0.0808832, 0.0891014, 0.102266, 0.121981, 0.151276, 0.207262, 0.318761", \
            "0.118824, 0.132152, 0.153369, 0.184729, 0.228571, 0.289291, 0.400716", \
            "0.171121, 0.192726, 0.227125, 0.277747, 0.347671, 0.440909, 0.565342" \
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
            "0.0145263, 0.0191321, 0.0283491, 0.0467844, 0.0836506, 0.157399, 0.304891", \
            "0.0145552, 0.0191455, 0.028364, 0.0467859, 0.0836601, 0.157399, 0.304889", \
            "0.0155997, 0.0195907, 0.028425, 0.0468204, 0.0836692, 0.157411, 0.304894", \
            "0.0234543, 0.0260315, 0.0323219, 0.047877, 0.0836868, 0.157419, 0.304901", \
            "0.038892, 0.0427088, 0.0491799, 0.0599988, 0.0883, 0.157413, 0.304899", \
            "0.0658146, 0.0716213, 0.0809823, 0.0954003, 0.11714, 0.170057, 0.305168", \
            "0.111287, 0.120768, 0.135502, 0.157089, 0.187991, 0.232439, 0.334143" \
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
            "0.00363201, 0.0036783, 0.00372801, 0.00376941, 0.00379835, 0.00381563, 0.00382502", \
            "0.00354093, 0.00359278, 0.00365751, 0.00372049, 0.00376909, 0.00379975, 0.00381757", \
            "0.0034415, 0.00348795, 0.00355531, 0.00363506, 0.00370785, 0.00376055, 0.00379262", \
            "0.0033741, 0.00340865, 0.00346491, 0.00354272, 0.00363193, 0.00371033, 0.00376508", \
            "0.00333597, 0.00335973, 0.00339565, 0.00345243, 0.00353526, 0.0036289, 0.00370967", \
            "0.00333145, 0.00334095, 0.00336021, 0.00339573, 0.00345275, 0.0035358, 0.0036304", \
            "0.00339036, 0.00338516, 0.00338277, 0.00338946, 0.00341398, 0.00346355, 0.00354194" \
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
            "-0.000226365, -0.00018447, -0.000142599, -0.000109795, -8.82756e-05, -7.57739e-05, -6.93451e-05", \
            "-0.000320099, -0.000266846, -0.00020565, -0.000151245, -0.000112686, -8.92132e-05, -7.60051e-05", \
            "-0.000424546, -0.00037047, -0.000297322, -0.000219746, -0.000156322, -0.00011422, -8.96945e-05", \
            "-0.000513863, -0.000471936, -0.000403639, -0.000315819, -0.000227449, -0.000158851, -0.000114978", \
            "-0.000568543, -0.000541599, -0.000494374, -0.000420702, -0.000324832, -0.000230732, -0.000159748", \
            "-0.000580705, -0.000568711, -0.000544235, -0.000498623, -0.00042426, -0.000326345, -0.000230661", \
            "-0.000522236, -0.000525996, -0.000526093, -0.000514541, -0.000480243, -0.000413614, -0.000319943" \
          );
        }
      }
    }
  }
  cell (NAND2_X1) {
    area : 13.104;
    cell_leakage_power : 7.48962;
    leakage_power () {
      value : 7.36185;
      when : "!A&!B";
    }
    leakage_power () {
      value : 7.0275;
      when : "!A&B";
    }
    leakage_power () {
      value : 4.30014;
      when : "A&!B";
    }
    leakage_power () {
      value : 11.269;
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
      capacitance : 0.00359785;
      rise_capacitance : 0.00359776;
      fall_capacitance : 0.00359794;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00341299;
      rise_capacitance : 0.00345728;
      fall_capacitance : 0.0033687;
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
            "0.0292724, 0.033901, 0.0428809, 0.060443, 0.0951617, 0.16429, 0.302352", \
            "0.0336633, 0.0383566, 0.0474504, 0.0651603, 0.100007, 0.16922, 0.307332", \
            "0.0429951, 0.0476595, 0.0568117, 0.0746557, 0.109671, 0.179025, 0.317227", \
            "0.0618201, 0.0670726, 0.076126, 0.0939889, 0.129147, 0.198692, 0.33704", \
            "0.0902452, 0.0985395, 0.112235, 0.133361, 0.168498, 0.23817, 0.376701", \
            "0.13047, 0.143677, 0.165406, 0.198631, 0.246347, 0.317592, 0.456215", \
            "0.184684, 0.205705, 0.240347, 0.293178, 0.368434, 0.471006, 0.61582" \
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
            "0.0232172, 0.0293163, 0.0415222, 0.0659365, 0.114756, 0.212416, 0.407733", \
            "0.0232351, 0.0293347, 0.0415249, 0.0659421, 0.114767, 0.212411, 0.407729", \
            "0.0234152, 0.0293784, 0.0415779, 0.065945, 0.114778, 0.212423, 0.407722", \
            "0.0297104, 0.0339705, 0.043768, 0.0661727, 0.114786, 0.212435, 0.407727", \
            "0.0477102, 0.0520757, 0.0593819, 0.0758852, 0.11722, 0.212434, 0.40773", \
            "0.0781019, 0.0844227, 0.0951266, 0.112365, 0.142409, 0.220659, 0.407728", \
            "0.128494, 0.138439, 0.154762, 0.179962, 0.217613, 0.277006, 0.42833" \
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
            "0.0420881, 0.0488967, 0.0621799, 0.0882825, 0.140029, 0.243162, 0.449206", \
            "0.0456493, 0.0525748, 0.0660428, 0.092355, 0.144274, 0.24753, 0.453644", \
            "0.0536881, 0.0606405, 0.0742317, 0.100772, 0.152944, 0.256394, 0.462635", \
            "0.0711963, 0.0780178, 0.091527, 0.118148, 0.170559, 0.27428, 0.480725", \
            "0.101475, 0.110995, 0.127191, 0.154021, 0.206385, 0.310305, 0.517009", \
            "0.145138, 0.159605, 0.183837, 0.221977, 0.279493, 0.383101, 0.589884", \
            "0.205953, 0.228319, 0.265609, 0.32358, 0.408755, 0.530669, 0.736671" \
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
            "0.0322229, 0.0406089, 0.0573737, 0.0908914, 0.157914, 0.291951, 0.560017", \
            "0.032236, 0.0406138, 0.0573837, 0.0908933, 0.157919, 0.291953, 0.560016", \
            "0.0322812, 0.0406601, 0.0573905, 0.090917, 0.157931, 0.291955, 0.560021", \
            "0.0354101, 0.042468, 0.0577175, 0.0909334, 0.15794, 0.291962, 0.560023", \
            "0.0516452, 0.0572453, 0.06838, 0.0954216, 0.157978, 0.291964, 0.56002", \
            "0.0814188, 0.0890424, 0.102261, 0.124447, 0.173217, 0.293574, 0.56002", \
            "0.131551, 0.142715, 0.16139, 0.191237, 0.238478, 0.330428, 0.565416" \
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
            "0.00451231, 0.00455355, 0.00459841, 0.004636, 0.00466225, 0.00467779, 0.00468621", \
            "0.00441942, 0.0044722, 0.00453667, 0.00459766, 0.00464324, 0.00467131, 0.0046874", \
            "0.0042971, 0.00435197, 0.00442924, 0.00451688, 0.0045887, 0.00463902, 0.0046685", \
            "0.00419524, 0.00423984, 0.00431247, 0.00440974, 0.00451148, 0.0045928, 0.0046456", \
            "0.00412995, 0.00415858, 0.00420622, 0.00428738, 0.004397, 0.00450769, 0.00459311", \
            "0.00410443, 0.00411814, 0.00414538, 0.00419601, 0.00427971, 0.0043944, 0.00450876", \
            "0.00414661, 0.00414548, 0.00414923, 0.00416566, 0.00420702, 0.00428553, 0.00439817" \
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
            "-0.00016434, -0.000132193, -9.74507e-05, -6.78569e-05, -4.69855e-05, -3.48063e-05, -2.81322e-05", \
            "-0.000255896, -0.000212018, -0.00015921, -0.000109435, -7.21689e-05, -4.83246e-05, -3.51498e-05", \
            "-0.000366152, -0.000318016, -0.000251578, -0.000178806, -0.000117032, -7.46204e-05, -4.9154e-05", \
            "-0.000469154, -0.000428417, -0.000363779, -0.000278414, -0.00019077, -0.000121228, -7.57867e-05", \
            "-0.000540478, -0.000513473, -0.000465647, -0.000390456, -0.000293063, -0.000196619, -0.000122832", \
            "-0.000567037, -0.00055332, -0.000526576, -0.000478178, -0.000400105, -0.000298052, -0.000197908", \
            "-0.000524134, -0.000524643, -0.000520706, -0.000504762, -0.000465671, -0.000393586, -0.000293819" \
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
            "0.032805, 0.0373616, 0.0463074, 0.0639107, 0.0987411, 0.168019, 0.306226", \
            "0.0373494, 0.0419577, 0.0509756, 0.0686619, 0.103563, 0.172885, 0.311125", \
            "0.0467944, 0.0514239, 0.0605109, 0.0782959, 0.1133, 0.182706, 0.320998", \
            "0.0663015, 0.070934, 0.0800068, 0.0978404, 0.132948, 0.202475, 0.340855", \
            "0.0980887, 0.105342, 0.117711, 0.137391, 0.172534, 0.242143, 0.380642", \
            "0.143969, 0.15544, 0.174911, 0.205688, 0.251215, 0.321819, 0.46035", \
            "0.207366, 0.225548, 0.256455, 0.305225, 0.376804, 0.4765, 0.62021" \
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
            "0.0267851, 0.0329198, 0.0451717, 0.0696489, 0.118565, 0.216331, 0.411774", \
            "0.0268085, 0.0329345, 0.0451778, 0.0696579, 0.118566, 0.216333, 0.411771", \
            "0.026849, 0.0329911, 0.0451881, 0.0696843, 0.118578, 0.216341, 0.411776", \
            "0.0312033, 0.0360838, 0.0466681, 0.0697421, 0.118595, 0.216346, 0.411774", \
            "0.0480355, 0.0524443, 0.0602321, 0.0780988, 0.12057, 0.216338, 0.411776", \
            "0.0777743, 0.0842819, 0.0951905, 0.112747, 0.144192, 0.223912, 0.411781", \
            "0.127667, 0.137702, 0.154241, 0.179831, 0.217911, 0.27853, 0.431589" \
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
            "0.0466741, 0.0533168, 0.0664242, 0.092381, 0.144029, 0.247103, 0.453114", \
            "0.0512375, 0.0579646, 0.0711937, 0.0972851, 0.149043, 0.252199, 0.458257", \
            "0.0604692, 0.0672417, 0.080576, 0.106829, 0.158756, 0.26204, 0.468184", \
            "0.0782616, 0.0849976, 0.0983489, 0.124703, 0.17682, 0.280299, 0.486585", \
            "0.110453, 0.118619, 0.133411, 0.159842, 0.212098, 0.315807, 0.522314", \
            "0.160477, 0.172176, 0.192529, 0.226549, 0.282558, 0.386565, 0.593397", \
            "0.233586, 0.252133, 0.283484, 0.333298, 0.40962, 0.527775, 0.735422" \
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
            "0.0322221, 0.0406098, 0.0573729, 0.0908914, 0.157914, 0.291951, 0.560017", \
            "0.0322388, 0.040621, 0.0573833, 0.0908942, 0.157919, 0.291952, 0.560015", \
            "0.0322767, 0.0406575, 0.0574001, 0.0909068, 0.157932, 0.29196, 0.560021", \
            "0.0329887, 0.0408954, 0.0574125, 0.0909168, 0.157926, 0.291962, 0.560019", \
            "0.0418732, 0.0486213, 0.0626773, 0.092988, 0.157937, 0.291957, 0.560021", \
            "0.0617716, 0.0698113, 0.0845056, 0.111153, 0.167234, 0.292919, 0.560022", \
            "0.100742, 0.11099, 0.128824, 0.159181, 0.212244, 0.318061, 0.56392" \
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
            "0.00528706, 0.00530346, 0.00532468, 0.00534794, 0.00537191, 0.00539513, 0.00541672", \
            "0.00522103, 0.00524569, 0.00527855, 0.00531489, 0.00534934, 0.00537925, 0.00540592", \
            "0.00512503, 0.00515617, 0.00520111, 0.00525603, 0.00530603, 0.00534945, 0.00538411", \
            "0.00503823, 0.0050682, 0.00511732, 0.00518302, 0.00525484, 0.00531834, 0.0053678", \
            "0.00497428, 0.00499672, 0.00503422, 0.00509598, 0.00517762, 0.00526186, 0.00533248", \
            "0.0049448, 0.00495851, 0.00498421, 0.00502858, 0.00509727, 0.00518734, 0.00527794", \
            "0.00497763, 0.00498051, 0.00498901, 0.00500914, 0.00504942, 0.00511681, 0.00520752" \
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
            "-0.000102311, -8.42417e-05, -6.38503e-05, -4.55591e-05, -3.20352e-05, -2.40455e-05, -1.96116e-05", \
            "-0.000161741, -0.000135616, -0.000103623, -7.26459e-05, -4.87563e-05, -3.29946e-05, -2.42571e-05", \
            "-0.00024241, -0.000210821, -0.000167594, -0.000120186, -7.9527e-05, -5.12355e-05, -3.39514e-05", \
            "-0.000318072, -0.000289549, -0.000245325, -0.000187925, -0.000129366, -8.27632e-05, -5.20692e-05", \
            "-0.000381342, -0.000359509, -0.000323074, -0.000268936, -0.000201139, -0.000135019, -8.46844e-05", \
            "-0.000427547, -0.000411331, -0.000384375, -0.000342571, -0.000282378, -0.000208485, -0.000137925", \
            "-0.000452027, -0.000441377, -0.000423075, -0.000393862, -0.00034984, -0.000287374, -0.00021081" \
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
    cell_leakage_power : 6.14302;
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
