/* kadelo_ss_1p08V_m40C: Kadelo cells, characterised by make lib (python -m kadelo.characterise --limits signoff/kadelo.limits.toml)
   from the netlists that signoff extract writes; rebuilt, not edited. */

library (kadelo_ss_1p08V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.08;
  default_operating_conditions : ss_1p08V_m40C;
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
  operating_conditions (ss_1p08V_m40C) {
    process : 1;
    temperature : -40;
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
    cell_leakage_power : 8.20964;
    leakage_power () {
      value : 7.34232;
      when : "!A&!B0&!B1";
    }
    leakage_power () {
      value : 9.54228;
      when : "!A&!B0&B1";
    }
    leakage_power () {
      value : 8.26886;
      when : "!A&B0&!B1";
    }
    leakage_power () {
      value : 10.4641;
      when : "!A&B0&B1";
    }
    leakage_power () {
      value : 5.9438;
      when : "A&!B0&!B1";
    }
    leakage_power () {
      value : 8.15577;
      when : "A&!B0&B1";
    }
    leakage_power () {
      value : 6.88239;
      when : "A&B0&!B1";
    }
    leakage_power () {
      value : 9.07762;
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
      capacitance : 0.00688792;
      rise_capacitance : 0.00691593;
      fall_capacitance : 0.00685992;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B0) {
      direction : input;
      capacitance : 0.00253543;
      rise_capacitance : 0.00256256;
      fall_capacitance : 0.0025083;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.000712979" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.0020522" \
          );
        }
      }
    }
    pin (B1) {
      direction : input;
      capacitance : 0.00379707;
      rise_capacitance : 0.003855;
      fall_capacitance : 0.00373915;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.00142249" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.00261789" \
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
            "0.0278596, 0.031985, 0.0398111, 0.0547248, 0.083756, 0.141274, 0.256073", \
            "0.0324608, 0.0365527, 0.0444355, 0.0595632, 0.0888865, 0.146654, 0.261613", \
            "0.0425458, 0.046483, 0.0542334, 0.069404, 0.0989435, 0.157007, 0.272205", \
            "0.0629054, 0.0672471, 0.0747042, 0.0895895, 0.11913, 0.177426, 0.29292", \
            "0.0942951, 0.101159, 0.112721, 0.130856, 0.160111, 0.218332, 0.334069", \
            "0.141225, 0.152108, 0.170391, 0.198909, 0.240506, 0.300979, 0.416547", \
            "0.209649, 0.227005, 0.256189, 0.30161, 0.367396, 0.45801, 0.582602" \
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
            "0.0222614, 0.0275992, 0.0382319, 0.0593598, 0.101103, 0.183265, 0.345905", \
            "0.0222211, 0.0275659, 0.0382069, 0.0593469, 0.10111, 0.18328, 0.345912", \
            "0.0222092, 0.0275283, 0.0381499, 0.0592952, 0.101077, 0.183268, 0.345912", \
            "0.0278374, 0.0316, 0.0400201, 0.0592221, 0.100908, 0.183195, 0.345884", \
            "0.0443464, 0.0482599, 0.0548022, 0.0687075, 0.10346, 0.182884, 0.345776", \
            "0.0713927, 0.0769224, 0.086581, 0.102596, 0.12853, 0.192418, 0.345372", \
            "0.117934, 0.126292, 0.140467, 0.163088, 0.197763, 0.249252, 0.370048" \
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
            "0.0270547, 0.030336, 0.0365544, 0.0484734, 0.0718501, 0.118394, 0.211514", \
            "0.0318106, 0.0351196, 0.0414454, 0.0535508, 0.0771195, 0.123806, 0.217014", \
            "0.0419982, 0.0452475, 0.0515672, 0.063799, 0.0875757, 0.134465, 0.227817", \
            "0.0627125, 0.0663903, 0.0725595, 0.0846939, 0.108583, 0.155703, 0.249266", \
            "0.0955658, 0.10143, 0.111314, 0.126874, 0.151095, 0.198261, 0.292055", \
            "0.145593, 0.15517, 0.171226, 0.19624, 0.232705, 0.284076, 0.377786", \
            "0.219828, 0.235666, 0.262152, 0.303111, 0.362032, 0.442578, 0.550278" \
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
            "0.0170484, 0.0209858, 0.0289107, 0.0447788, 0.0764089, 0.138997, 0.262852", \
            "0.017014, 0.0209576, 0.0288529, 0.044741, 0.0763795, 0.138983, 0.262846", \
            "0.0168989, 0.0209288, 0.0287838, 0.0446413, 0.0763218, 0.138947, 0.262832", \
            "0.0211555, 0.0240919, 0.0302269, 0.0446409, 0.0761349, 0.138842, 0.262784", \
            "0.0353346, 0.0384374, 0.0439237, 0.0537065, 0.0790812, 0.138531, 0.262657", \
            "0.0599062, 0.0644314, 0.0722097, 0.0849111, 0.104502, 0.149748, 0.262723", \
            "0.104103, 0.110924, 0.122455, 0.140795, 0.168474, 0.208511, 0.291579" \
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
            "0.00676962, 0.00687447, 0.00700552, 0.00713069, 0.00722508, 0.00728361, 0.00731654", \
            "0.00663886, 0.00674205, 0.00688845, 0.00705218, 0.00719376, 0.00729128, 0.00734948", \
            "0.00649182, 0.0065828, 0.00672375, 0.00690919, 0.00709462, 0.00724462, 0.00734278", \
            "0.00637369, 0.00644527, 0.00656477, 0.00673811, 0.00694936, 0.00715239, 0.00730595", \
            "0.00628475, 0.00633765, 0.006422, 0.00655775, 0.00675204, 0.00698089, 0.00719266", \
            "0.00622413, 0.00625808, 0.00631842, 0.00641789, 0.00656693, 0.00677244, 0.00701111", \
            "0.00620273, 0.00622173, 0.00625848, 0.00632339, 0.00642825, 0.00658258, 0.00679305" \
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
            "-0.000908373, -0.000817677, -0.000712572, -0.000620533, -0.000556954, -0.000518998, -0.000498406", \
            "-0.00106597, -0.000964409, -0.00083083, -0.000695353, -0.000589536, -0.000521621, -0.00048283", \
            "-0.0012427, -0.00114438, -0.000998998, -0.000826513, -0.000668453, -0.000554185, -0.000484284", \
            "-0.00142509, -0.00134066, -0.00120566, -0.00102027, -0.00081632, -0.000642455, -0.000523356", \
            "-0.00157794, -0.00151709, -0.00141209, -0.00124892, -0.00103261, -0.000805463, -0.000620985", \
            "-0.00168892, -0.0016486, -0.00157633, -0.00145598, -0.00127388, -0.00103689, -0.000794652", \
            "-0.00174795, -0.0017243, -0.00167986, -0.00160138, -0.00147318, -0.00128127, -0.00103308" \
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
            "0.0260976, 0.0295104, 0.0360046, 0.0483834, 0.0723621, 0.119597, 0.213554", \
            "0.0302367, 0.0336049, 0.0401216, 0.0526402, 0.0768391, 0.124271, 0.21836", \
            "0.0396257, 0.0428386, 0.0492043, 0.0617012, 0.0860536, 0.133726, 0.228019", \
            "0.0578161, 0.0618823, 0.0686767, 0.0808436, 0.10512, 0.152956, 0.247506", \
            "0.0845069, 0.0908622, 0.101624, 0.118687, 0.144348, 0.192031, 0.286726", \
            "0.122804, 0.132863, 0.149876, 0.176612, 0.215958, 0.271365, 0.365815", \
            "0.175972, 0.19193, 0.218894, 0.261151, 0.322915, 0.408761, 0.525173" \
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
            "0.0184311, 0.0226063, 0.0309059, 0.047386, 0.0801254, 0.145351, 0.275623", \
            "0.0183497, 0.0225594, 0.0308638, 0.0473634, 0.0801245, 0.145354, 0.275625", \
            "0.0186692, 0.0224293, 0.0307939, 0.0473025, 0.080117, 0.145353, 0.275627", \
            "0.025745, 0.0282907, 0.0343317, 0.0483239, 0.0800133, 0.14536, 0.275629", \
            "0.0413551, 0.044766, 0.0510732, 0.0612887, 0.0860802, 0.145605, 0.27563", \
            "0.0674963, 0.0725151, 0.0812099, 0.0954085, 0.117753, 0.162941, 0.277734", \
            "0.111464, 0.119149, 0.132165, 0.152829, 0.184176, 0.230852, 0.317583" \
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
            "0.0228443, 0.0255769, 0.0307533, 0.0406288, 0.0598482, 0.0978446, 0.173533", \
            "0.0272385, 0.0299778, 0.0352322, 0.0452743, 0.0646802, 0.102818, 0.178593", \
            "0.0370196, 0.0396532, 0.0448187, 0.0549194, 0.0745112, 0.112846, 0.188762", \
            "0.0551526, 0.0587468, 0.0648784, 0.0749181, 0.0945097, 0.133028, 0.209145", \
            "0.0821999, 0.0879207, 0.0975665, 0.112773, 0.13523, 0.173657, 0.249945", \
            "0.121918, 0.131154, 0.14664, 0.1708, 0.206036, 0.25527, 0.331883", \
            "0.178124, 0.193134, 0.218287, 0.257308, 0.313596, 0.390838, 0.494463" \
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
            "0.0135936, 0.0167506, 0.023046, 0.0355617, 0.0604422, 0.109984, 0.208878", \
            "0.0135613, 0.0167012, 0.0230181, 0.0355557, 0.0604455, 0.109989, 0.208881", \
            "0.0142051, 0.0168693, 0.0229531, 0.0355247, 0.0604544, 0.10999, 0.208889", \
            "0.0212706, 0.022989, 0.0270947, 0.0371321, 0.0603033, 0.109984, 0.208883", \
            "0.0350714, 0.0378458, 0.0427395, 0.0507937, 0.0677465, 0.110991, 0.208884", \
            "0.0594292, 0.063612, 0.0706973, 0.0820843, 0.0997573, 0.130835, 0.213154", \
            "0.10166, 0.108146, 0.118965, 0.135905, 0.161117, 0.197992, 0.258066" \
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
            "0.0067888, 0.00689067, 0.0070187, 0.00714376, 0.00724096, 0.00730186, 0.0073363", \
            "0.00662272, 0.00671993, 0.00685962, 0.0070214, 0.00716741, 0.00727108, 0.00733392", \
            "0.00644964, 0.00652828, 0.00665333, 0.00682721, 0.00701232, 0.00717161, 0.00727982", \
            "0.00632799, 0.0063818, 0.00647913, 0.00662471, 0.00681771, 0.00702247, 0.00718964", \
            "0.00624629, 0.00628572, 0.00634888, 0.00644781, 0.0066044, 0.00680971, 0.00702439", \
            "0.006198, 0.00621979, 0.00625967, 0.00632857, 0.00643635, 0.00659727, 0.00680936", \
            "0.00620206, 0.00620979, 0.00622759, 0.00626345, 0.00632878, 0.0064357, 0.00659693" \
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
            "-0.00114798, -0.00104643, -0.000926255, -0.000818621, -0.000742977, -0.000697637, -0.000672885", \
            "-0.00132662, -0.00121927, -0.00107334, -0.000919103, -0.000794404, -0.000712956, -0.000666211", \
            "-0.001509, -0.00141531, -0.00127035, -0.00108652, -0.000907367, -0.000772284, -0.000687869", \
            "-0.00166544, -0.00159744, -0.00147937, -0.0013046, -0.00109347, -0.00089822, -0.000757321", \
            "-0.00177616, -0.00173125, -0.00165127, -0.00151976, -0.00132611, -0.00109734, -0.000892379", \
            "-0.00183982, -0.00181371, -0.0017651, -0.00167972, -0.00154041, -0.00133707, -0.00109866", \
            "-0.00184422, -0.00183354, -0.00181099, -0.00176585, -0.00168289, -0.00154425, -0.00133886" \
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
            "0.0241757, 0.0272335, 0.0330512, 0.0441361, 0.0656023, 0.10789, 0.192007", \
            "0.0284425, 0.0314524, 0.0372746, 0.0484758, 0.070129, 0.112591, 0.196829", \
            "0.0379544, 0.0408443, 0.0465369, 0.0576956, 0.0794593, 0.122125, 0.206547", \
            "0.0556111, 0.059494, 0.0661041, 0.0770358, 0.0987095, 0.141487, 0.226122", \
            "0.0812736, 0.0873603, 0.0976535, 0.11396, 0.138196, 0.180784, 0.265502", \
            "0.118172, 0.127824, 0.144113, 0.169693, 0.207312, 0.260243, 0.344913", \
            "0.169491, 0.184799, 0.210656, 0.251145, 0.310271, 0.392358, 0.503493" \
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
            "0.0164103, 0.0200937, 0.0274437, 0.042085, 0.0712756, 0.129554, 0.246026", \
            "0.0163776, 0.0200737, 0.0274262, 0.0420831, 0.0712794, 0.129556, 0.246028", \
            "0.0171509, 0.0202921, 0.0273725, 0.0420543, 0.0712904, 0.129565, 0.246035", \
            "0.0248249, 0.026904, 0.0319354, 0.0438126, 0.0712265, 0.129564, 0.246041", \
            "0.0397563, 0.0429436, 0.0487225, 0.0581689, 0.0790282, 0.130575, 0.246031", \
            "0.0651784, 0.0699166, 0.0780884, 0.091426, 0.112292, 0.150795, 0.250052", \
            "0.107965, 0.115239, 0.127578, 0.147117, 0.176637, 0.22034, 0.295267" \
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
            "0.0211898, 0.0236312, 0.0282469, 0.0370253, 0.0540704, 0.0877363, 0.15479", \
            "0.0257377, 0.0281809, 0.0328559, 0.0417743, 0.0589772, 0.0927675, 0.159898", \
            "0.0356432, 0.0379897, 0.0426038, 0.0515524, 0.0689105, 0.102871, 0.170126", \
            "0.0531882, 0.0566261, 0.0624605, 0.0717374, 0.0890788, 0.123191, 0.190619", \
            "0.0795118, 0.0849757, 0.094144, 0.108611, 0.129954, 0.164137, 0.231682", \
            "0.118245, 0.127093, 0.141905, 0.164973, 0.198529, 0.245234, 0.314233", \
            "0.173249, 0.187692, 0.211883, 0.249313, 0.303147, 0.376753, 0.475072" \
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
            "0.0121015, 0.0148735, 0.020396, 0.0313997, 0.0533475, 0.0971657, 0.184752", \
            "0.0120889, 0.0148719, 0.0203941, 0.0314089, 0.0533479, 0.0971705, 0.184754", \
            "0.013154, 0.0154873, 0.0204265, 0.0313749, 0.0533715, 0.0971759, 0.184757", \
            "0.020448, 0.0221838, 0.0255209, 0.0337189, 0.0535638, 0.0971907, 0.184762", \
            "0.0338633, 0.0364227, 0.0410342, 0.0485334, 0.0625473, 0.0992205, 0.184763", \
            "0.0576992, 0.0615722, 0.0682183, 0.0788334, 0.0951599, 0.121811, 0.191446", \
            "0.0990299, 0.105151, 0.115343, 0.131231, 0.154777, 0.188994, 0.241329" \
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
            "0.0067603, 0.00685909, 0.00698468, 0.00710909, 0.00720683, 0.00726914, 0.00730444", \
            "0.00658959, 0.0066817, 0.00681587, 0.00697431, 0.00712021, 0.00722561, 0.00728997", \
            "0.00641815, 0.00649062, 0.00660754, 0.00677332, 0.006954, 0.00711372, 0.00722419", \
            "0.00630316, 0.00635032, 0.00644003, 0.00657557, 0.00675787, 0.00695766, 0.00712559", \
            "0.00622534, 0.00626232, 0.00632177, 0.00641098, 0.00655472, 0.00674739, 0.00695614", \
            "0.00618072, 0.00620091, 0.00623775, 0.00630125, 0.0064005, 0.00654748, 0.00674575", \
            "0.00618782, 0.00619458, 0.00621053, 0.00624314, 0.00630275, 0.00640048, 0.00654746" \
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
            "-0.00114551, -0.00104616, -0.000927492, -0.000820139, -0.000743836, -0.000697876, -0.000672517", \
            "-0.00133192, -0.0012285, -0.00108628, -0.000933574, -0.000808217, -0.000725308, -0.000677454", \
            "-0.00151834, -0.00142969, -0.00129162, -0.00111304, -0.000935001, -0.000798134, -0.000711483", \
            "-0.00166888, -0.0016075, -0.00149859, -0.0013339, -0.0011298, -0.000935355, -0.000791807", \
            "-0.00177344, -0.0017327, -0.00165961, -0.00153942, -0.00135941, -0.00113942, -0.000935327", \
            "-0.00183211, -0.0018082, -0.00176383, -0.00168615, -0.00155948, -0.00137191, -0.00114369", \
            "-0.00183233, -0.00182295, -0.00180289, -0.00176234, -0.00168763, -0.0015625, -0.00137409" \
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
            "0.0230747, 0.0259286, 0.0313577, 0.0417072, 0.0617511, 0.101239, 0.179789", \
            "0.0274316, 0.0302449, 0.0356732, 0.0461237, 0.0663384, 0.105988, 0.18465", \
            "0.0370695, 0.0397623, 0.0450402, 0.0554619, 0.0757675, 0.115602, 0.194434", \
            "0.0543888, 0.0581587, 0.0645915, 0.0749943, 0.0951904, 0.135112, 0.214133", \
            "0.0796348, 0.0855571, 0.0956028, 0.111444, 0.134966, 0.174692, 0.253769", \
            "0.115992, 0.125404, 0.141305, 0.166246, 0.202849, 0.254213, 0.333696", \
            "0.166612, 0.181603, 0.206891, 0.246456, 0.304129, 0.38404, 0.491924" \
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
            "0.0153014, 0.0187265, 0.0255664, 0.039216, 0.0664742, 0.120939, 0.229828", \
            "0.0152947, 0.0187065, 0.0255721, 0.0392172, 0.06648, 0.120943, 0.229829", \
            "0.0162996, 0.0192272, 0.0255891, 0.0392405, 0.0664986, 0.120957, 0.229834", \
            "0.0243211, 0.0261859, 0.0306886, 0.041409, 0.0665441, 0.120961, 0.229841", \
            "0.0388303, 0.0419736, 0.0475307, 0.0564794, 0.0752653, 0.122515, 0.22984", \
            "0.0639477, 0.0685405, 0.0764404, 0.0892379, 0.10918, 0.144369, 0.23516", \
            "0.106269, 0.113344, 0.125287, 0.14418, 0.172594, 0.214466, 0.283367" \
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
            "0.0202705, 0.0225417, 0.0268329, 0.034993, 0.0508325, 0.0821175, 0.144429", \
            "0.0249227, 0.0271857, 0.0315321, 0.0398162, 0.0557995, 0.0871998, 0.149583", \
            "0.0349337, 0.0371201, 0.0413897, 0.0497157, 0.0658315, 0.0973856, 0.159886", \
            "0.0522303, 0.0555762, 0.0611846, 0.0701017, 0.0862076, 0.117889, 0.180544", \
            "0.0782531, 0.0835654, 0.0925291, 0.106532, 0.127208, 0.159222, 0.221973", \
            "0.116648, 0.125294, 0.139802, 0.162305, 0.194958, 0.240213, 0.305267", \
            "0.171249, 0.185447, 0.209191, 0.245859, 0.298479, 0.370176, 0.465519" \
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
            "0.0112851, 0.0138541, 0.0189666, 0.0291836, 0.0495844, 0.0903557, 0.17188", \
            "0.0112906, 0.0138722, 0.0189874, 0.0291929, 0.0495884, 0.0903598, 0.171882", \
            "0.0125393, 0.0146424, 0.0190966, 0.0292043, 0.0496137, 0.0903742, 0.171884", \
            "0.0200392, 0.0216579, 0.0245727, 0.0321054, 0.0500208, 0.0903872, 0.17189", \
            "0.0332226, 0.0357864, 0.0401243, 0.0472615, 0.0599172, 0.0931053, 0.171896", \
            "0.0568323, 0.060608, 0.0669991, 0.0772037, 0.0927791, 0.117208, 0.180082", \
            "0.0978518, 0.103776, 0.113671, 0.129011, 0.151639, 0.184315, 0.232817" \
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
            "0.0067525, 0.00684917, 0.00697291, 0.00709646, 0.00719419, 0.00725704, 0.00729277", \
            "0.00658037, 0.00666955, 0.00680021, 0.00695616, 0.00710131, 0.00720704, 0.00727215", \
            "0.00641032, 0.00647994, 0.00659253, 0.00675356, 0.00693089, 0.00709007, 0.00720119", \
            "0.00629976, 0.00634331, 0.00642902, 0.00655991, 0.00673616, 0.00693218, 0.00709945", \
            "0.00622312, 0.00625891, 0.00631713, 0.00640223, 0.00653949, 0.00672514, 0.00692957", \
            "0.00617998, 0.00619957, 0.00623526, 0.0062965, 0.00639229, 0.00653257, 0.00672318", \
            "0.00618824, 0.00619464, 0.00620999, 0.0062412, 0.00629865, 0.00639249, 0.00653277" \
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
            "-0.00115352, -0.00105567, -0.000938175, -0.00083121, -0.00075471, -0.000708405, -0.00068272", \
            "-0.00134346, -0.00124242, -0.00110268, -0.000951329, -0.000825997, -0.000742491, -0.000694042", \
            "-0.00153086, -0.00144447, -0.00131052, -0.00113553, -0.00095889, -0.000821603, -0.000734002", \
            "-0.00167624, -0.00161819, -0.00151459, -0.00135535, -0.001156, -0.000963115, -0.000818887", \
            "-0.00177803, -0.00173913, -0.00166915, -0.00155417, -0.00138169, -0.0011675, -0.000965192", \
            "-0.00183459, -0.00181155, -0.0017689, -0.00169455, -0.00157369, -0.00139434, -0.00117263", \
            "-0.00183322, -0.00182434, -0.00180524, -0.00176651, -0.00169524, -0.0015762, -0.00139645" \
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
    cell_leakage_power : 2.18217;
    leakage_power () {
      value : 2.51447;
      when : "!A";
    }
    leakage_power () {
      value : 1.84987;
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
      capacitance : 0.00351033;
      rise_capacitance : 0.00351016;
      fall_capacitance : 0.0035105;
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
            "0.0248544, 0.0293106, 0.0379261, 0.0547565, 0.0880212, 0.154257, 0.286543", \
            "0.0295288, 0.0340069, 0.0427042, 0.0596552, 0.093035, 0.15935, 0.291686", \
            "0.0394948, 0.0439078, 0.0525873, 0.0696122, 0.103122, 0.169561, 0.301976", \
            "0.0587261, 0.0641489, 0.0729839, 0.0899526, 0.123523, 0.190098, 0.322642", \
            "0.0879701, 0.0965998, 0.110417, 0.131186, 0.164768, 0.23137, 0.364052", \
            "0.131244, 0.145113, 0.167272, 0.200124, 0.246309, 0.314436, 0.447077", \
            "0.193454, 0.215907, 0.251618, 0.304278, 0.377448, 0.475659, 0.613768" \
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
            "0.018281, 0.0240947, 0.0357288, 0.0590015, 0.10554, 0.198637, 0.384827", \
            "0.0183035, 0.0240966, 0.0357368, 0.0590054, 0.10555, 0.198633, 0.384824", \
            "0.0189073, 0.0241841, 0.0357847, 0.0590334, 0.10556, 0.198651, 0.384819", \
            "0.0256585, 0.0294459, 0.0383915, 0.0593847, 0.10558, 0.19865, 0.384828", \
            "0.0416773, 0.0462447, 0.0537793, 0.0690905, 0.108091, 0.198653, 0.384822", \
            "0.0689211, 0.0755589, 0.0864593, 0.103492, 0.13211, 0.206422, 0.384829", \
            "0.115344, 0.125455, 0.14175, 0.166469, 0.20278, 0.259237, 0.403646" \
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
            "0.0225595, 0.0262585, 0.0334123, 0.0474154, 0.0751521, 0.130437, 0.24089", \
            "0.0274776, 0.0312357, 0.0384848, 0.0525945, 0.0804193, 0.13576, 0.246247", \
            "0.0377966, 0.0415298, 0.0488267, 0.0630461, 0.0909873, 0.146421, 0.256965", \
            "0.0573739, 0.0622228, 0.0700179, 0.0842369, 0.11228, 0.167837, 0.278475", \
            "0.0878154, 0.0956152, 0.108089, 0.126664, 0.15517, 0.21079, 0.321546", \
            "0.133967, 0.146818, 0.167144, 0.196995, 0.23855, 0.297092, 0.407821", \
            "0.201993, 0.22334, 0.256949, 0.305825, 0.372774, 0.461432, 0.580955" \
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
            "0.0143423, 0.0189025, 0.0280276, 0.0462743, 0.0827683, 0.15577, 0.30177", \
            "0.0143729, 0.0189251, 0.0280408, 0.0462779, 0.0827781, 0.155768, 0.301768", \
            "0.0150658, 0.0190569, 0.0280941, 0.046303, 0.0827856, 0.155785, 0.301769", \
            "0.0216661, 0.024318, 0.0309686, 0.0468991, 0.0827824, 0.155789, 0.301777", \
            "0.0362234, 0.0398544, 0.0460382, 0.056989, 0.0860172, 0.155788, 0.301775", \
            "0.0618112, 0.0672937, 0.0762238, 0.0898956, 0.110894, 0.165263, 0.301779", \
            "0.106711, 0.115246, 0.128765, 0.148956, 0.177992, 0.219969, 0.324392" \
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
            "0.00364692, 0.00369089, 0.00373734, 0.00377568, 0.00380224, 0.00381801, 0.00382665", \
            "0.00356045, 0.00361053, 0.00367183, 0.00373053, 0.00377535, 0.00380354, 0.00381984", \
            "0.00346302, 0.00350919, 0.00357444, 0.00364997, 0.003718, 0.0037666, 0.00379608", \
            "0.00339256, 0.00342964, 0.00348657, 0.00356259, 0.00364748, 0.00372081, 0.00377146", \
            "0.00334464, 0.00337287, 0.00341243, 0.00347198, 0.00355417, 0.00364413, 0.00372005", \
            "0.00331007, 0.00332767, 0.00335714, 0.00340254, 0.00346626, 0.00355146, 0.00364391", \
            "0.00329864, 0.0033073, 0.00332429, 0.00335361, 0.00339929, 0.00346431, 0.00355049" \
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
            "-0.000231458, -0.000190645, -0.00015069, -0.00011973, -9.95755e-05, -8.80168e-05, -8.20639e-05", \
            "-0.000321134, -0.000268945, -0.000210086, -0.000158568, -0.000122445, -0.000100507, -8.82563e-05", \
            "-0.000421876, -0.000368, -0.00029703, -0.000223102, -0.000163387, -0.000123979, -0.000101024", \
            "-0.00051148, -0.000466917, -0.000399399, -0.000314563, -0.000230544, -0.000165898, -0.000124725", \
            "-0.000573988, -0.000543062, -0.000492794, -0.000418006, -0.000324539, -0.000234522, -0.000167227", \
            "-0.000616763, -0.000596507, -0.000561893, -0.00050709, -0.000427707, -0.000329609, -0.000236467", \
            "-0.000632446, -0.000621888, -0.000601878, -0.000567086, -0.00051165, -0.000430928, -0.000331134" \
          );
        }
      }
    }
  }
  cell (NAND2_X1) {
    area : 13.104;
    cell_leakage_power : 3.85175;
    leakage_power () {
      value : 4.96898;
      when : "!A&!B";
    }
    leakage_power () {
      value : 4.25142;
      when : "!A&B";
    }
    leakage_power () {
      value : 2.48686;
      when : "A&!B";
    }
    leakage_power () {
      value : 3.69974;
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
      capacitance : 0.00360732;
      rise_capacitance : 0.00360724;
      fall_capacitance : 0.00360741;
      max_transition : 0.64;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00341064;
      rise_capacitance : 0.0034576;
      fall_capacitance : 0.00336369;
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
            "0.0284619, 0.0328857, 0.0414766, 0.05829, 0.0915456, 0.157776, 0.29006", \
            "0.0331203, 0.0376027, 0.046305, 0.0632497, 0.0966206, 0.162927, 0.295255", \
            "0.0429277, 0.0473974, 0.0561488, 0.0732292, 0.106745, 0.173178, 0.305584", \
            "0.0628374, 0.0677092, 0.0763762, 0.0934742, 0.127137, 0.193736, 0.326275", \
            "0.0941836, 0.101973, 0.114853, 0.134638, 0.168267, 0.234982, 0.367684", \
            "0.140933, 0.15341, 0.17391, 0.20519, 0.250094, 0.317915, 0.450681", \
            "0.208811, 0.228946, 0.261934, 0.311937, 0.382962, 0.479618, 0.617246" \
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
            "0.0220591, 0.0278738, 0.0395077, 0.0627809, 0.109318, 0.202415, 0.388605", \
            "0.0220679, 0.0278906, 0.0395208, 0.0627882, 0.109329, 0.20241, 0.388601", \
            "0.022133, 0.0279582, 0.0395183, 0.0627896, 0.109337, 0.202431, 0.388596", \
            "0.0276857, 0.0318438, 0.0414198, 0.0628905, 0.109336, 0.202437, 0.3886", \
            "0.0444209, 0.0485132, 0.0555169, 0.0715424, 0.111336, 0.202433, 0.388607", \
            "0.0730514, 0.0790187, 0.0891335, 0.10538, 0.134192, 0.209492, 0.388603", \
            "0.121936, 0.130953, 0.145963, 0.169476, 0.204769, 0.261146, 0.406594" \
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
            "0.0428291, 0.0497001, 0.0631122, 0.0894866, 0.141796, 0.246071, 0.454411", \
            "0.0467058, 0.0536935, 0.0672852, 0.093861, 0.146334, 0.250726, 0.459131", \
            "0.0553235, 0.0623492, 0.0760713, 0.102871, 0.155586, 0.260164, 0.468692", \
            "0.0739174, 0.0808259, 0.0944988, 0.121395, 0.174353, 0.279194, 0.487918", \
            "0.108097, 0.117229, 0.132773, 0.159457, 0.212419, 0.317477, 0.52646", \
            "0.159838, 0.173784, 0.197123, 0.233819, 0.289831, 0.394688, 0.603802", \
            "0.236354, 0.258327, 0.294708, 0.35088, 0.433077, 0.550841, 0.759353" \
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
            "0.0322, 0.0406192, 0.0574572, 0.0911179, 0.158429, 0.293042, 0.562261", \
            "0.0322101, 0.0406327, 0.0574629, 0.0911233, 0.158433, 0.293044, 0.56226", \
            "0.032264, 0.0406749, 0.0575009, 0.0911359, 0.158445, 0.293047, 0.562265", \
            "0.0343526, 0.0416957, 0.0574846, 0.091152, 0.158453, 0.293055, 0.562265", \
            "0.048655, 0.053989, 0.0658281, 0.0940811, 0.158449, 0.293054, 0.562265", \
            "0.0767824, 0.0841563, 0.096976, 0.118748, 0.169874, 0.293594, 0.562266", \
            "0.125762, 0.136145, 0.153739, 0.18227, 0.227813, 0.323198, 0.564871" \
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
            "0.00452319, 0.00456218, 0.00460407, 0.00463892, 0.00466311, 0.00467737, 0.00468514", \
            "0.00443535, 0.00448595, 0.00454682, 0.00460371, 0.00464583, 0.00467164, 0.00468643", \
            "0.00431712, 0.00437075, 0.00444498, 0.00452811, 0.00459464, 0.00464119, 0.00466829", \
            "0.00421568, 0.00426117, 0.00433302, 0.00442681, 0.00452314, 0.00459907, 0.00464799", \
            "0.00414291, 0.00417432, 0.00422453, 0.00430693, 0.00441374, 0.00451915, 0.00459928", \
            "0.0040905, 0.0041109, 0.00414678, 0.00420562, 0.00429418, 0.00440844, 0.00451882", \
            "0.00406768, 0.00407837, 0.00409916, 0.00413596, 0.00419644, 0.00428802, 0.00440574" \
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
            "-0.000172364, -0.000141569, -0.000108686, -8.07229e-05, -6.13978e-05, -5.0125e-05, -4.39342e-05", \
            "-0.000259227, -0.000216934, -0.000166635, -0.000119727, -8.49075e-05, -6.27017e-05, -5.0486e-05", \
            "-0.000364526, -0.0003176, -0.000253798, -0.000184858, -0.00012689, -8.72824e-05, -6.34548e-05", \
            "-0.000465107, -0.000424355, -0.000361148, -0.000279287, -0.000196319, -0.000130958, -8.83321e-05", \
            "-0.000543208, -0.000513616, -0.00046366, -0.000388719, -0.00029448, -0.000202631, -0.000132849", \
            "-0.000596158, -0.000575995, -0.000541226, -0.000485603, -0.000403897, -0.000302651, -0.000205699", \
            "-0.000621104, -0.000609788, -0.000588782, -0.000552443, -0.000494615, -0.000410199, -0.000305556" \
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
            "0.0317023, 0.0360638, 0.0446305, 0.0614937, 0.0948652, 0.161245, 0.293676", \
            "0.0365056, 0.0409117, 0.0495458, 0.0664821, 0.0999167, 0.166337, 0.298796", \
            "0.0464259, 0.0508577, 0.0595521, 0.0765845, 0.110105, 0.1766, 0.309105", \
            "0.0668624, 0.0712655, 0.079951, 0.0970205, 0.130649, 0.197247, 0.329834", \
            "0.101298, 0.108133, 0.11979, 0.138348, 0.171991, 0.238665, 0.371353", \
            "0.153244, 0.164114, 0.182531, 0.211594, 0.254497, 0.321824, 0.454524", \
            "0.229845, 0.24723, 0.276675, 0.322914, 0.390565, 0.484606, 0.621316" \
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
            "0.0252267, 0.0310661, 0.0427367, 0.0660599, 0.11267, 0.205844, 0.392128", \
            "0.0252496, 0.0310733, 0.0427439, 0.0660628, 0.112675, 0.205846, 0.392125", \
            "0.0253343, 0.0311328, 0.0427917, 0.0660919, 0.112684, 0.205855, 0.392133", \
            "0.0289748, 0.0337789, 0.0439582, 0.0661173, 0.11268, 0.205859, 0.392135", \
            "0.0444355, 0.0487272, 0.0561801, 0.0734471, 0.114279, 0.205862, 0.392135", \
            "0.0722799, 0.0784692, 0.0888483, 0.105456, 0.135663, 0.212308, 0.392131", \
            "0.119802, 0.129176, 0.144712, 0.168819, 0.204698, 0.262335, 0.409391" \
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
            "0.0472241, 0.0539296, 0.0671695, 0.0934033, 0.145618, 0.249836, 0.458146", \
            "0.0520852, 0.05887, 0.0722253, 0.0985863, 0.150905, 0.255202, 0.463554", \
            "0.0619885, 0.0688181, 0.0822735, 0.108787, 0.161267, 0.265685, 0.47412", \
            "0.0811342, 0.0879328, 0.101397, 0.12801, 0.180665, 0.285266, 0.493835", \
            "0.116966, 0.124866, 0.139058, 0.165686, 0.218464, 0.323275, 0.532051", \
            "0.175112, 0.186286, 0.20587, 0.238859, 0.293896, 0.398959, 0.608025", \
            "0.265606, 0.283215, 0.313124, 0.360955, 0.434876, 0.55019, 0.759841" \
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
            "0.0321995, 0.0406199, 0.0574577, 0.0911184, 0.158428, 0.293042, 0.562261", \
            "0.0322022, 0.0406304, 0.057462, 0.0911247, 0.158433, 0.293045, 0.562259", \
            "0.0322638, 0.0406785, 0.0574983, 0.0911446, 0.158437, 0.29305, 0.562263", \
            "0.0325192, 0.040719, 0.057501, 0.0911397, 0.158439, 0.293049, 0.562267", \
            "0.0398047, 0.0466759, 0.0612936, 0.0923329, 0.158449, 0.293053, 0.562267", \
            "0.0580755, 0.0661425, 0.0808292, 0.107495, 0.165257, 0.293302, 0.562266", \
            "0.0936028, 0.103872, 0.121747, 0.152096, 0.20491, 0.31346, 0.564147" \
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
            "0.00525082, 0.00526579, 0.00528491, 0.0053055, 0.00532645, 0.00534621, 0.00536435", \
            "0.00518906, 0.00521192, 0.00524204, 0.00527483, 0.00530539, 0.00533141, 0.00535409", \
            "0.00509712, 0.00512659, 0.00516854, 0.00521953, 0.00526424, 0.00530279, 0.00533292", \
            "0.00501226, 0.00504146, 0.00508854, 0.00515052, 0.00521683, 0.0052745, 0.00531845", \
            "0.00494264, 0.00496572, 0.00500382, 0.00506466, 0.00514252, 0.00522104, 0.00528551", \
            "0.00489106, 0.00490847, 0.00493905, 0.00498787, 0.00505872, 0.00514673, 0.00523248", \
            "0.00486499, 0.00487595, 0.00489654, 0.0049316, 0.00498635, 0.00506336, 0.0051572" \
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
            "-0.000113034, -9.59915e-05, -7.68107e-05, -5.95826e-05, -4.71151e-05, -3.97349e-05, -3.56053e-05", \
            "-0.000168307, -0.000143785, -0.000113819, -8.49149e-05, -6.26914e-05, -4.80252e-05, -3.99333e-05", \
            "-0.000245195, -0.000215262, -0.000174456, -0.000129866, -9.17327e-05, -6.52363e-05, -4.89755e-05", \
            "-0.000315364, -0.000288429, -0.000246818, -0.000192959, -0.000138125, -9.4544e-05, -6.57831e-05", \
            "-0.000373075, -0.000352375, -0.000318392, -0.000267928, -0.000204739, -0.000143106, -9.61118e-05", \
            "-0.000417444, -0.000401823, -0.000376261, -0.000337003, -0.000280729, -0.000211749, -0.000145837", \
            "-0.000450766, -0.0004389, -0.000419533, -0.000389952, -0.000346973, -0.000287341, -0.000214972" \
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
    cell_leakage_power : 4.19563;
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
