/* agtile_ss_1p08V_125C.lib : written by char/char.tcl from ngspice runs on the netlists of signoff extract */
library (agtile_ss_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (agtile_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : agtile_ss_1p08V_125C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  cell (ag_tap) {
    area : 3.2256;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
  cell (ag_fill) {
    area : 1.6128;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
  cell (ag_inv_1) {
    area : 4.8384;
    cell_leakage_power : 474.996;
    leakage_power () {
      value : 131.915;
      when : "!A";
    }
    leakage_power () {
      value : 474.996;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00311224;
      rise_capacitance : 0.00311305;
      fall_capacitance : 0.00311144;
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0228722, 0.0364544, 0.0714303, 0.149237, 0.364953", \
            "0.0362501, 0.0497971, 0.0850179, 0.163112, 0.379003", \
            "0.0511365, 0.0678898, 0.103034, 0.181275, 0.397338", \
            "0.0619213, 0.0836182, 0.121194, 0.199437, 0.4156", \
            "0.0835897, 0.116695, 0.171107, 0.251911, 0.46812", \
            "0.0986161, 0.140744, 0.210596, 0.304619, 0.520758", \
            "0.126677, 0.187676, 0.292109, 0.433342, 0.669975", \
            "0.145091, 0.219971, 0.351119, 0.531381, 0.819118" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0190445, 0.0374514, 0.0867292, 0.197845, 0.506642", \
            "0.0210164, 0.0373625, 0.0867187, 0.19783, 0.506636", \
            "0.0308991, 0.0426677, 0.086838, 0.197832, 0.506636", \
            "0.0400953, 0.0521186, 0.0902168, 0.197834, 0.506636", \
            "0.0620318, 0.0801205, 0.112557, 0.202659, 0.506643", \
            "0.0802813, 0.103717, 0.142592, 0.219308, 0.506641", \
            "0.121969, 0.158163, 0.216369, 0.295699, 0.529331", \
            "0.156673, 0.202832, 0.278245, 0.377679, 0.584156" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0208718, 0.0322925, 0.0618526, 0.127917, 0.311186", \
            "0.0345162, 0.0460693, 0.0759924, 0.142306, 0.325711", \
            "0.0491817, 0.0645007, 0.0945735, 0.161014, 0.344542", \
            "0.0602443, 0.0800099, 0.113281, 0.179704, 0.363297", \
            "0.0833726, 0.113578, 0.163178, 0.233708, 0.417238", \
            "0.100226, 0.138816, 0.202594, 0.28801, 0.471316", \
            "0.133855, 0.190445, 0.286312, 0.415247, 0.624892", \
            "0.15797, 0.228046, 0.34916, 0.514131, 0.776284" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0152349, 0.029876, 0.0691042, 0.157673, 0.403785", \
            "0.0174993, 0.0300967, 0.0691367, 0.157678, 0.40379", \
            "0.026799, 0.0358225, 0.069602, 0.15768, 0.403787", \
            "0.0354321, 0.0454963, 0.0735509, 0.15768, 0.403784", \
            "0.0563689, 0.0716275, 0.0972406, 0.164416, 0.403792", \
            "0.0741551, 0.0940936, 0.126146, 0.182629, 0.40393", \
            "0.115568, 0.146974, 0.19605, 0.261018, 0.4329", \
            "0.150354, 0.191216, 0.255547, 0.338117, 0.492125" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.00315377, 0.00323908, 0.00334545, 0.00337126, 0.0031894", \
            "0.00306242, 0.00317197, 0.00328647, 0.00335667, 0.00320853", \
            "0.0030637, 0.00311901, 0.00323331, 0.00333105, 0.00321905", \
            "0.0030863, 0.00310617, 0.00319668, 0.00329982, 0.00321363", \
            "0.00315841, 0.00315057, 0.00316973, 0.00324522, 0.00319654", \
            "0.00327873, 0.00323061, 0.00320628, 0.00323523, 0.00319286", \
            "0.0036971, 0.00356178, 0.00341758, 0.00332891, 0.00323742", \
            "0.0041756, 0.00396525, 0.0037155, 0.00351667, 0.00334129" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "-0.000184958, -9.26716e-05, -3.87152e-05, -1.61215e-05, -5.59938e-06", \
            "-0.000357451, -0.000233628, -0.000118417, -5.44484e-05, -2.05853e-05", \
            "-0.000395141, -0.000316003, -0.000191444, -9.83282e-05, -4.05794e-05", \
            "-0.00039352, -0.000345125, -0.000236475, -0.000132535, -5.79725e-05", \
            "-0.00031418, -0.000319312, -0.000277633, -0.00018974, -9.53581e-05", \
            "-0.000188449, -0.000234707, -0.000250181, -0.000203623, -0.000116527", \
            "0.000251355, 0.000117724, -2.805e-05, -0.000110853, -0.000108855", \
            "0.000748335, 0.000544615, 0.000291173, 8.78651e-05, -2.83332e-05" \
          );
        }
      }
    }
  }
  cell (ag_inv_2) {
    area : 6.4512;
    cell_leakage_power : 958.226;
    leakage_power () {
      value : 263.676;
      when : "!A";
    }
    leakage_power () {
      value : 958.226;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00590317;
      rise_capacitance : 0.0059046;
      fall_capacitance : 0.00590173;
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.008, 0.024, 0.06, 0.16");
          values ( \
            "0.0202135, 0.0338115, 0.0685486, 0.145729, 0.359598", \
            "0.0335355, 0.0469597, 0.0818899, 0.159306, 0.373337", \
            "0.046711, 0.0649392, 0.0999232, 0.177482, 0.391677", \
            "0.0562671, 0.0797881, 0.118097, 0.195655, 0.409943", \
            "0.0751807, 0.110961, 0.167291, 0.248143, 0.462473", \
            "0.0880948, 0.133456, 0.205755, 0.300862, 0.515115", \
            "0.111839, 0.177071, 0.284898, 0.427958, 0.664331", \
            "0.127067, 0.206847, 0.34198, 0.524527, 0.813252" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.008, 0.024, 0.06, 0.16");
          values ( \
            "0.0156822, 0.0339242, 0.0827521, 0.192915, 0.499079", \
            "0.0184691, 0.0340757, 0.0827697, 0.19293, 0.499073", \
            "0.0286702, 0.0401956, 0.0830713, 0.19293, 0.499073", \
            "0.0372189, 0.0502069, 0.0868083, 0.192929, 0.499073", \
            "0.0576985, 0.0773683, 0.110116, 0.198296, 0.499079", \
            "0.0745367, 0.100103, 0.140188, 0.215494, 0.499078", \
            "0.113319, 0.152517, 0.212855, 0.292988, 0.522826", \
            "0.145839, 0.195522, 0.273678, 0.374325, 0.578569" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.008, 0.024, 0.06, 0.16");
          values ( \
            "0.0185353, 0.030334, 0.0596118, 0.125685, 0.308955", \
            "0.0320122, 0.0438423, 0.0737769, 0.14008, 0.323484", \
            "0.045352, 0.0619847, 0.0923695, 0.158794, 0.342319", \
            "0.0553095, 0.0768314, 0.111092, 0.17749, 0.361077", \
            "0.076023, 0.108796, 0.160313, 0.231527, 0.415029", \
            "0.0910019, 0.132756, 0.198973, 0.28578, 0.469116", \
            "0.120811, 0.181635, 0.280976, 0.411983, 0.622727", \
            "0.142169, 0.217213, 0.342465, 0.510034, 0.773915" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.008, 0.024, 0.06, 0.16");
          values ( \
            "0.0126062, 0.027313, 0.0665316, 0.155066, 0.401201", \
            "0.0156304, 0.0277756, 0.0665266, 0.155085, 0.401194", \
            "0.025094, 0.0342108, 0.0671225, 0.155082, 0.401198", \
            "0.0332479, 0.0441381, 0.0714701, 0.155079, 0.4012", \
            "0.0529408, 0.0695647, 0.0958975, 0.162236, 0.401197", \
            "0.069456, 0.0913204, 0.124612, 0.180835, 0.40138", \
            "0.108181, 0.142533, 0.193657, 0.259628, 0.430817", \
            "0.140831, 0.185267, 0.252347, 0.336317, 0.490422" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.008, 0.024, 0.06, 0.16");
          values ( \
            "0.00554706, 0.00578358, 0.00592139, 0.00597463, 0.00566485", \
            "0.0052804, 0.00553115, 0.00576973, 0.00591034, 0.00566157", \
            "0.00537098, 0.00543845, 0.00567011, 0.00586343, 0.00568363", \
            "0.00539136, 0.00543279, 0.00560289, 0.00580453, 0.00567315", \
            "0.00557081, 0.00553603, 0.00556271, 0.00570408, 0.00563882", \
            "0.00583321, 0.00571098, 0.00564586, 0.0056909, 0.00563106", \
            "0.00672137, 0.0064051, 0.0060866, 0.0058922, 0.00571904", \
            "0.00772188, 0.00723993, 0.00669874, 0.0062783, 0.00592603" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.008, 0.024, 0.06, 0.16");
          values ( \
            "-0.000926323, -0.000696977, -0.000598851, -0.00055497, -0.000535115", \
            "-0.00126786, -0.000999331, -0.000758988, -0.000630704, -0.000564405", \
            "-0.00130264, -0.00115415, -0.00090232, -0.000716616, -0.000603347", \
            "-0.00129354, -0.00119924, -0.000988046, -0.000782795, -0.000636971", \
            "-0.00109731, -0.00112721, -0.00105757, -0.000890469, -0.000708323", \
            "-0.00082282, -0.000941696, -0.000992419, -0.000911835, -0.000747283", \
            "0.000106485, -0.000203153, -0.000525807, -0.000710992, -0.000722881", \
            "0.00113997, 0.000678193, 0.00013051, -0.000300954, -0.000553491" \
          );
        }
      }
    }
  }
  cell (ag_inv_4) {
    area : 9.6768;
    cell_leakage_power : 1916.45;
    leakage_power () {
      value : 527.352;
      when : "!A";
    }
    leakage_power () {
      value : 1916.45;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0114264;
      rise_capacitance : 0.0114292;
      fall_capacitance : 0.0114237;
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.32;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.016, 0.048, 0.12, 0.32");
          values ( \
            "0.0199058, 0.0336479, 0.0682462, 0.145362, 0.359226", \
            "0.0330792, 0.0465167, 0.081434, 0.158842, 0.372865", \
            "0.0460478, 0.0644693, 0.0994809, 0.177028, 0.39121", \
            "0.0554176, 0.0792264, 0.117663, 0.195208, 0.409479", \
            "0.0739804, 0.110156, 0.166784, 0.247713, 0.46202", \
            "0.0866488, 0.132479, 0.205129, 0.300436, 0.514669", \
            "0.109874, 0.175715, 0.284025, 0.42739, 0.663901", \
            "0.12472, 0.20521, 0.34092, 0.523837, 0.812813" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.016, 0.048, 0.12, 0.32");
          values ( \
            "0.0153234, 0.0334731, 0.0823489, 0.192522, 0.49868", \
            "0.0182349, 0.0337247, 0.0823752, 0.19253, 0.498674", \
            "0.0284426, 0.0399964, 0.0827036, 0.192529, 0.498674", \
            "0.0369149, 0.0500833, 0.0864864, 0.192528, 0.498675", \
            "0.0571586, 0.0770671, 0.109929, 0.197972, 0.498678", \
            "0.0738904, 0.0996886, 0.139975, 0.215222, 0.498681", \
            "0.112232, 0.151875, 0.212525, 0.292816, 0.522515", \
            "0.144502, 0.194691, 0.273243, 0.3741, 0.578318" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.016, 0.048, 0.12, 0.32");
          values ( \
            "0.0182616, 0.0299639, 0.0592089, 0.125274, 0.308543", \
            "0.0315751, 0.0434665, 0.0733839, 0.139678, 0.323076", \
            "0.0447128, 0.0615725, 0.0919894, 0.158399, 0.341914", \
            "0.0545489, 0.0763077, 0.110721, 0.177102, 0.360675", \
            "0.0749118, 0.108076, 0.159846, 0.231152, 0.414635", \
            "0.0896399, 0.131868, 0.198407, 0.285396, 0.468729", \
            "0.118952, 0.180385, 0.280189, 0.411467, 0.622354", \
            "0.139946, 0.215684, 0.341491, 0.509408, 0.773515" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.016, 0.048, 0.12, 0.32");
          values ( \
            "0.0125103, 0.0269617, 0.0661889, 0.154755, 0.400879", \
            "0.0155341, 0.0275094, 0.0662196, 0.154767, 0.400874", \
            "0.0247815, 0.0340652, 0.0668427, 0.154765, 0.400873", \
            "0.033009, 0.0440404, 0.0712662, 0.154764, 0.400876", \
            "0.0524965, 0.0693193, 0.0957974, 0.161987, 0.400878", \
            "0.0689173, 0.091026, 0.12445, 0.180646, 0.40107", \
            "0.107216, 0.141997, 0.193406, 0.259505, 0.430593", \
            "0.139564, 0.184557, 0.251992, 0.336144, 0.490261" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.016, 0.048, 0.12, 0.32");
          values ( \
            "0.010787, 0.0112751, 0.0115193, 0.0116151, 0.0109779", \
            "0.0102058, 0.0107034, 0.0111711, 0.0114455, 0.0109498", \
            "0.0104124, 0.010528, 0.0109805, 0.0113569, 0.0109949", \
            "0.0104468, 0.0105258, 0.0108522, 0.0112445, 0.0109759", \
            "0.0108164, 0.0107381, 0.0107818, 0.0110531, 0.0109132", \
            "0.0113471, 0.011093, 0.0109534, 0.0110323, 0.0109016", \
            "0.0131367, 0.01249, 0.0118421, 0.0114442, 0.0110862", \
            "0.015148, 0.0141661, 0.0130709, 0.0122212, 0.0115059" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.016, 0.048, 0.12, 0.32");
          values ( \
            "-0.00185767, -0.00142214, -0.00123252, -0.00114687, -0.00110823", \
            "-0.00253473, -0.00201555, -0.00154453, -0.00129418, -0.00116509", \
            "-0.00260149, -0.00231451, -0.00182304, -0.00146115, -0.00124076", \
            "-0.00257794, -0.0023976, -0.00198847, -0.00158933, -0.00130593", \
            "-0.00217557, -0.0022445, -0.00211677, -0.00179551, -0.00144331", \
            "-0.00162043, -0.00186814, -0.00198054, -0.00183191, -0.00151673", \
            "0.000250497, -0.000381969, -0.00103851, -0.00141987, -0.00145847", \
            "0.0023266, 0.00138711, 0.000279106, -0.000594237, -0.00111333" \
          );
        }
      }
    }
  }
  cell (ag_buf_4) {
    area : 12.9024;
    cell_leakage_power : 2060.78;
    leakage_power () {
      value : 2060.78;
      when : "!A";
    }
    leakage_power () {
      value : 1290.17;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0041375;
      rise_capacitance : 0.00413861;
      fall_capacitance : 0.0041364;
      max_transition : 1;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.25;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0849964, 0.0982389, 0.129116, 0.200256, 0.361194", \
            "0.09853, 0.111754, 0.142587, 0.213756, 0.374716", \
            "0.135538, 0.148649, 0.179322, 0.250502, 0.411593", \
            "0.185938, 0.19976, 0.23055, 0.301522, 0.462615", \
            "0.226471, 0.242055, 0.2745, 0.345294, 0.506017", \
            "0.312781, 0.332503, 0.370214, 0.442263, 0.60217", \
            "0.378583, 0.401313, 0.444198, 0.518513, 0.677778" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0272744, 0.0378145, 0.0724029, 0.169477, 0.398587", \
            "0.0272878, 0.0378034, 0.0724188, 0.169487, 0.398585", \
            "0.0273405, 0.0379427, 0.0724948, 0.169494, 0.398583", \
            "0.0321806, 0.0412964, 0.0735835, 0.169608, 0.398583", \
            "0.039238, 0.0479493, 0.0775734, 0.170488, 0.398602", \
            "0.0562096, 0.0651982, 0.0908725, 0.176189, 0.400035", \
            "0.0701409, 0.0799082, 0.104352, 0.182966, 0.402528" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0709319, 0.0829226, 0.110494, 0.172131, 0.31024", \
            "0.0847116, 0.096645, 0.124224, 0.185908, 0.32404", \
            "0.120746, 0.132564, 0.160127, 0.221962, 0.360229", \
            "0.163762, 0.176709, 0.205169, 0.266978, 0.405192", \
            "0.195932, 0.210217, 0.240177, 0.302701, 0.440501", \
            "0.25949, 0.277187, 0.311552, 0.375758, 0.513585", \
            "0.303016, 0.32337, 0.362032, 0.428634, 0.566068" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0231493, 0.0325598, 0.0613617, 0.139198, 0.323114", \
            "0.0231378, 0.0325999, 0.0613725, 0.139198, 0.323114", \
            "0.0235594, 0.0329926, 0.0615178, 0.139227, 0.323115", \
            "0.0298795, 0.0378876, 0.0640429, 0.139724, 0.323127", \
            "0.0362944, 0.0438993, 0.0685294, 0.141635, 0.323365", \
            "0.0522898, 0.0597531, 0.0812149, 0.148498, 0.326099", \
            "0.0657685, 0.0737064, 0.0938502, 0.155785, 0.329309" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.00964999, 0.00997259, 0.0105304, 0.0109143, 0.011001", \
            "0.00947235, 0.00978275, 0.010308, 0.0107112, 0.010817", \
            "0.00929199, 0.00953369, 0.00996051, 0.0103881, 0.0105906", \
            "0.00926153, 0.00940658, 0.00973295, 0.0101448, 0.0104185", \
            "0.00946695, 0.00953705, 0.00976093, 0.0101509, 0.0104571", \
            "0.0101952, 0.0100567, 0.0101362, 0.0104222, 0.0107454", \
            "0.0110904, 0.010761, 0.0106914, 0.0108857, 0.0111887" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0150816, 0.0155011, 0.0160213, 0.0162937, 0.016338", \
            "0.0149961, 0.0153997, 0.0159292, 0.0162335, 0.0162935", \
            "0.0147707, 0.0150574, 0.0155413, 0.0159514, 0.0161134", \
            "0.0147965, 0.0149366, 0.0153503, 0.0157961, 0.0160461", \
            "0.0149348, 0.0150157, 0.0153316, 0.015764, 0.0160593", \
            "0.0156339, 0.0155014, 0.0156257, 0.0159755, 0.0163157", \
            "0.0165027, 0.0161776, 0.0161321, 0.0163886, 0.0167234" \
          );
        }
      }
    }
  }
  cell (ag_clkbuf_4) {
    area : 12.9024;
    cell_leakage_power : 2016.27;
    leakage_power () {
      value : 2016.27;
      when : "!A";
    }
    leakage_power () {
      value : 986.94;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00285915;
      rise_capacitance : 0.00285979;
      fall_capacitance : 0.00285852;
      max_transition : 1;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.25;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0995571, 0.114299, 0.146944, 0.218855, 0.379992", \
            "0.113505, 0.12824, 0.160849, 0.23279, 0.393944", \
            "0.150787, 0.165458, 0.197944, 0.269869, 0.431116", \
            "0.203988, 0.218759, 0.251203, 0.323007, 0.484294", \
            "0.249551, 0.266115, 0.299877, 0.371391, 0.532402", \
            "0.347265, 0.368129, 0.40785, 0.481201, 0.640983", \
            "0.421933, 0.445901, 0.491271, 0.567694, 0.727007" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.032401, 0.0431364, 0.0767945, 0.172262, 0.400751", \
            "0.0324282, 0.0431096, 0.0767827, 0.172281, 0.400747", \
            "0.0324129, 0.0431523, 0.0768529, 0.172289, 0.400744", \
            "0.0351256, 0.0448301, 0.0774692, 0.172383, 0.400756", \
            "0.0426793, 0.0515493, 0.080871, 0.172998, 0.400766", \
            "0.0612547, 0.0705054, 0.0962577, 0.179585, 0.401984", \
            "0.0769358, 0.0869725, 0.111713, 0.188099, 0.404828" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0953733, 0.109803, 0.141379, 0.207174, 0.350251", \
            "0.109119, 0.12353, 0.1551, 0.220915, 0.364012", \
            "0.145331, 0.159637, 0.191118, 0.257011, 0.40021", \
            "0.194977, 0.209524, 0.24111, 0.307047, 0.450312", \
            "0.23505, 0.251129, 0.284309, 0.350475, 0.493473", \
            "0.317084, 0.336699, 0.374865, 0.443884, 0.586763", \
            "0.375669, 0.397981, 0.44083, 0.513058, 0.656044" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0312713, 0.0414827, 0.0709998, 0.149647, 0.337843", \
            "0.0313463, 0.0415324, 0.0710219, 0.149619, 0.337838", \
            "0.0313956, 0.0416377, 0.0711073, 0.149648, 0.337835", \
            "0.0349076, 0.0440066, 0.0721661, 0.149906, 0.337856", \
            "0.0422365, 0.0507649, 0.0765434, 0.151288, 0.337975", \
            "0.0603054, 0.0687136, 0.0917543, 0.160052, 0.340638", \
            "0.0758253, 0.0845974, 0.106427, 0.169552, 0.345138" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0101482, 0.0103987, 0.0109029, 0.0113111, 0.0114215", \
            "0.0100607, 0.0103067, 0.0107929, 0.0112127, 0.011336", \
            "0.0099421, 0.0101483, 0.0105485, 0.0109684, 0.0111656", \
            "0.00993317, 0.0100375, 0.010339, 0.0107403, 0.011005", \
            "0.0100852, 0.0100802, 0.0103089, 0.0106719, 0.0109641", \
            "0.0106953, 0.010492, 0.0105229, 0.0107737, 0.011079", \
            "0.0114663, 0.0110359, 0.010893, 0.0110418, 0.0113194" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0134688, 0.0137754, 0.0142778, 0.0146399, 0.014731", \
            "0.0134203, 0.0137232, 0.0142526, 0.014628, 0.0147286", \
            "0.0133065, 0.0135343, 0.0139869, 0.0144101, 0.0145878", \
            "0.0133088, 0.0134291, 0.013784, 0.0142207, 0.0144796", \
            "0.013464, 0.0134808, 0.0137404, 0.0141517, 0.0144508", \
            "0.0141103, 0.0138758, 0.0139119, 0.0142129, 0.0145429", \
            "0.0148957, 0.0144306, 0.0142638, 0.0144504, 0.0147619" \
          );
        }
      }
    }
  }
  cell (ag_clkbuf_16) {
    area : 37.0944;
    cell_leakage_power : 8067.82;
    leakage_power () {
      value : 8067.82;
      when : "!A";
    }
    leakage_power () {
      value : 3765.21;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0106494;
      rise_capacitance : 0.0106517;
      fall_capacitance : 0.010647;
      max_transition : 1;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.03, 0.1, 0.3, 0.6");
          values ( \
            "0.0896885, 0.102166, 0.126109, 0.18235, 0.263419", \
            "0.103645, 0.116111, 0.140021, 0.196272, 0.277194", \
            "0.141007, 0.153401, 0.177185, 0.233407, 0.314395", \
            "0.193242, 0.20599, 0.229867, 0.285926, 0.366874", \
            "0.236373, 0.250906, 0.276502, 0.332638, 0.413213", \
            "0.328604, 0.346938, 0.37798, 0.43718, 0.517257", \
            "0.398947, 0.419881, 0.455728, 0.519071, 0.599163" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.03, 0.1, 0.3, 0.6");
          values ( \
            "0.0291595, 0.0379819, 0.0612591, 0.133769, 0.247341", \
            "0.0293092, 0.0379323, 0.0612486, 0.133736, 0.247342", \
            "0.0292851, 0.0379832, 0.0613559, 0.133769, 0.247349", \
            "0.0332752, 0.040865, 0.062525, 0.134011, 0.247379", \
            "0.041072, 0.0482347, 0.0676019, 0.135388, 0.247575", \
            "0.0597896, 0.0673205, 0.0846929, 0.144266, 0.25111", \
            "0.0754337, 0.0835796, 0.100925, 0.154711, 0.256544" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.03, 0.1, 0.3, 0.6");
          values ( \
            "0.088924, 0.101716, 0.126411, 0.18221, 0.260207", \
            "0.102671, 0.115441, 0.14011, 0.195934, 0.273952", \
            "0.138912, 0.151566, 0.176121, 0.231998, 0.310104", \
            "0.187555, 0.200639, 0.225362, 0.281247, 0.359369", \
            "0.226036, 0.240476, 0.266761, 0.323227, 0.401067", \
            "0.30454, 0.322124, 0.352722, 0.4123, 0.490445", \
            "0.36048, 0.380383, 0.414937, 0.478012, 0.556608" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.03, 0.1, 0.3, 0.6");
          values ( \
            "0.0291782, 0.0382453, 0.0607096, 0.125972, 0.22728", \
            "0.0293098, 0.0382117, 0.0606565, 0.125976, 0.227273", \
            "0.0293198, 0.0383364, 0.0607927, 0.125998, 0.227272", \
            "0.0336924, 0.0415741, 0.0624107, 0.126383, 0.227365", \
            "0.0410451, 0.0484728, 0.0676291, 0.128447, 0.227871", \
            "0.0591297, 0.0663851, 0.0835079, 0.138369, 0.233051", \
            "0.0744988, 0.0820796, 0.0985303, 0.148776, 0.239286" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.03, 0.1, 0.3, 0.6");
          values ( \
            "0.0382967, 0.0392581, 0.0410184, 0.0427096, 0.0433878", \
            "0.0379487, 0.0388869, 0.040558, 0.0422773, 0.0429695", \
            "0.0375027, 0.0382646, 0.0396079, 0.0412797, 0.0421674", \
            "0.0375393, 0.0378764, 0.0388259, 0.0403476, 0.0413509", \
            "0.0381974, 0.0382598, 0.0388097, 0.0401921, 0.0412061", \
            "0.0408447, 0.0399218, 0.0398767, 0.040744, 0.0416306", \
            "0.044069, 0.0422321, 0.0415162, 0.0419255, 0.0426664" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.03, 0.1, 0.3, 0.6");
          values ( \
            "0.050639, 0.0517395, 0.0536601, 0.0553022, 0.0559069", \
            "0.0505383, 0.0516425, 0.0535172, 0.0552126, 0.055847", \
            "0.0501214, 0.0509203, 0.0524438, 0.0542461, 0.0551135", \
            "0.0501931, 0.0505995, 0.0517368, 0.0534865, 0.0545392", \
            "0.0508795, 0.0508874, 0.0516488, 0.0532335, 0.0543361", \
            "0.0535576, 0.0525819, 0.0525449, 0.0535917, 0.0546255", \
            "0.0567538, 0.0548984, 0.0541144, 0.0546531, 0.0555341" \
          );
        }
      }
    }
  }
  cell (ag_tiehl) {
    area : 6.4512;
    cell_leakage_power : 6.65715;
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
  cell (ag_dpg) {
    area : 38.7072;
    cell_leakage_power : 2879.93;
    leakage_power () {
      value : 2479.55;
      when : "!CLK";
    }
    leakage_power () {
      value : 2879.93;
      when : "CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.011782;
      rise_capacitance : 0.011789;
      fall_capacitance : 0.0117751;
      max_transition : 1;
      min_pulse_width_high : 0.787109;
      min_pulse_width_low : 0.689453;
    }
    pin (PULS) {
      direction : output;
      max_capacitance : 0.045;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.293931, 0.309084, 0.331531, 0.353277, 0.385598", \
            "0.305694, 0.320833, 0.343288, 0.365028, 0.397356", \
            "0.34053, 0.355681, 0.378112, 0.399866, 0.432183", \
            "0.436788, 0.451919, 0.474333, 0.496089, 0.528407", \
            "0.615346, 0.630419, 0.652813, 0.674537, 0.706858" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0308992, 0.0465345, 0.0749222, 0.104605, 0.150001", \
            "0.0308448, 0.0464687, 0.0748891, 0.104599, 0.150012", \
            "0.0309553, 0.046527, 0.0749087, 0.104579, 0.150003", \
            "0.0308989, 0.0464582, 0.0748571, 0.104531, 0.149981", \
            "0.0307724, 0.0462749, 0.0746715, 0.104428, 0.149861" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.674967, 0.692091, 0.717054, 0.74043, 0.770199", \
            "0.687527, 0.704648, 0.729613, 0.753003, 0.78284", \
            "0.722859, 0.739981, 0.764946, 0.788336, 0.818215", \
            "0.824006, 0.841129, 0.866098, 0.889528, 0.919804", \
            "1.02775, 1.04487, 1.06986, 1.09345, 1.12533" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0325935, 0.0495601, 0.0787553, 0.10888, 0.154927", \
            "0.0325701, 0.0494825, 0.0787556, 0.108876, 0.154915", \
            "0.0325959, 0.0495525, 0.0787514, 0.108875, 0.154915", \
            "0.0325902, 0.0495612, 0.0787582, 0.108879, 0.154902", \
            "0.0325732, 0.0494686, 0.0787634, 0.108876, 0.154859" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.206425, 0.221474, 0.243865, 0.265613, 0.297965", \
            "0.221136, 0.236178, 0.258587, 0.280328, 0.312685", \
            "0.253942, 0.268991, 0.291384, 0.313132, 0.345487", \
            "0.330748, 0.345799, 0.368181, 0.389919, 0.422266", \
            "0.470219, 0.485857, 0.508418, 0.530161, 0.562474" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0305736, 0.046115, 0.0746024, 0.104371, 0.149779", \
            "0.0304694, 0.0460904, 0.0746243, 0.104402, 0.149767", \
            "0.0305753, 0.04611, 0.0746014, 0.104377, 0.149772", \
            "0.0306814, 0.0461809, 0.0746255, 0.104383, 0.149796", \
            "0.0337363, 0.0484392, 0.0758822, 0.105138, 0.150251" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.649858, 0.666983, 0.691968, 0.715637, 0.748645", \
            "0.658737, 0.675861, 0.700843, 0.724507, 0.757309", \
            "0.689746, 0.70687, 0.731854, 0.755511, 0.788244", \
            "0.788119, 0.805262, 0.830251, 0.853951, 0.88738", \
            "0.984405, 1.00161, 1.02664, 1.05041, 1.08483" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0330212, 0.0498569, 0.0789232, 0.108964, 0.154881", \
            "0.0329603, 0.0497947, 0.0789558, 0.108988, 0.154861", \
            "0.0329714, 0.049748, 0.0789449, 0.108983, 0.154875", \
            "0.0329569, 0.0498484, 0.0789519, 0.10898, 0.154866", \
            "0.0329347, 0.0498395, 0.0789567, 0.10898, 0.15484" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0201777, 0.02033, 0.0204672, 0.020513, 0.0201099", \
            "0.01996, 0.0201123, 0.0202494, 0.0202948, 0.0198841", \
            "0.019701, 0.0198539, 0.019991, 0.0200364, 0.0196254", \
            "0.0194761, 0.0196282, 0.0197652, 0.0198159, 0.019475", \
            "0.0196187, 0.0197643, 0.0198993, 0.0199626, 0.0197873" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0201777, 0.02033, 0.0204672, 0.020513, 0.0201099", \
            "0.01996, 0.0201123, 0.0202494, 0.0202948, 0.0198841", \
            "0.019701, 0.0198539, 0.019991, 0.0200364, 0.0196254", \
            "0.0194761, 0.0196282, 0.0197652, 0.0198159, 0.019475", \
            "0.0196187, 0.0197643, 0.0198993, 0.0199626, 0.0197873" \
          );
        }
      }
    }
  }
  cell (ag_ndetsaff) {
    area : 53.2224;
    cell_leakage_power : 1825.61;
    leakage_power () {
      value : 1815.95;
      when : "!D&!PULS&!Q";
    }
    leakage_power () {
      value : 1439.23;
      when : "!D&!PULS&Q";
    }
    leakage_power () {
      value : 1730.64;
      when : "D&!PULS&!Q";
    }
    leakage_power () {
      value : 1440.63;
      when : "D&!PULS&Q";
    }
    leakage_power () {
      value : 1825.61;
      when : "!D&PULS&!Q";
    }
    leakage_power () {
      value : 1450.29;
      when : "D&PULS&Q";
    }
    latch (IQ, IQN) {
      enable : "PULS";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00248589;
      rise_capacitance : 0.0024848;
      fall_capacitance : 0.00248698;
      max_transition : 1;
      timing () {
        related_pin : "PULS";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.028, 0.057, 0.085, 0.114");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "0.748315, 0.799814, 0.891155", \
            "0.769827, 0.817093, 0.915921", \
            "0.791706, 0.842552, 0.937379", \
            "0.820142, 0.874569, 0.963907" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.028, 0.057, 0.085, 0.114");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "0.654547, 0.705982, 0.810934", \
            "0.650026, 0.696539, 0.797442", \
            "0.665072, 0.709473, 0.813568", \
            "0.709747, 0.759161, 0.850561" \
          );
        }
      }
      timing () {
        related_pin : "PULS";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.028, 0.057, 0.085, 0.114");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "0.0879038, -0.02758, 0.0192214", \
            "0.0432993, 0.00102007, 0.0536977", \
            "0.0665046, 0.0272265, 0.0975791", \
            "0.0902031, 0.0466747, 0.150047" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.028, 0.057, 0.085, 0.114");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "-0.0261483, 0.00574987, 0.200443", \
            "-0.0544438, 0.0249072, 0.153185", \
            "-0.0733443, 0.0700157, 0.196928", \
            "-0.0659496, -0.0263731, 0.167603" \
          );
        }
      }
    }
    pin (PULS) {
      direction : input;
      clock : true;
      capacitance : 0.00604889;
      rise_capacitance : 0.00640294;
      fall_capacitance : 0.00569485;
      max_transition : 1;
      min_pulse_width_high : 0.325234;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.03;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.60524, 0.639462, 0.688938, 0.751422, 0.803853", \
            "0.61928, 0.653507, 0.702984, 0.765466, 0.817895", \
            "0.656214, 0.690403, 0.739831, 0.802264, 0.854662", \
            "0.758583, 0.792577, 0.841751, 0.903928, 0.956174", \
            "1.03112, 1.06456, 1.11301, 1.17445, 1.22626" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0705659, 0.094349, 0.132074, 0.186732, 0.239661", \
            "0.0705087, 0.0943476, 0.132056, 0.186716, 0.239637", \
            "0.07044, 0.0942471, 0.131937, 0.186594, 0.239523", \
            "0.070042, 0.0937184, 0.131312, 0.185956, 0.238951", \
            "0.068797, 0.0921466, 0.12949, 0.184052, 0.237265" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.790823, 0.811476, 0.841219, 0.881399, 0.918254", \
            "0.805019, 0.825698, 0.855429, 0.895606, 0.932459", \
            "0.846904, 0.867574, 0.897298, 0.937467, 0.974316", \
            "0.985462, 1.00612, 1.03585, 1.07602, 1.11286", \
            "1.42082, 1.44146, 1.47119, 1.51135, 1.5482" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0442158, 0.0563446, 0.0794743, 0.120119, 0.162694", \
            "0.0442809, 0.0563385, 0.0794912, 0.120094, 0.162692", \
            "0.0442584, 0.0563374, 0.079483, 0.120095, 0.162685", \
            "0.0442769, 0.0563799, 0.0794109, 0.120119, 0.162678", \
            "0.044218, 0.0563487, 0.0794801, 0.120124, 0.162703" \
          );
        }
      }
      timing () {
        related_pin : "PULS";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.369132, 0.389747, 0.421332, 0.467131, 0.510894", \
            "0.380182, 0.400816, 0.43242, 0.478238, 0.522011", \
            "0.414075, 0.434737, 0.466377, 0.512209, 0.555995", \
            "0.525101, 0.545751, 0.577399, 0.623235, 0.667006", \
            "0.851714, 0.871756, 0.902992, 0.948615, 0.99229" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0438046, 0.0586097, 0.0897185, 0.145592, 0.204154", \
            "0.0438222, 0.0586433, 0.089779, 0.145668, 0.204187", \
            "0.0440308, 0.0587309, 0.0898052, 0.145713, 0.204259", \
            "0.0439144, 0.0586681, 0.0897854, 0.145757, 0.204296", \
            "0.0411201, 0.0567616, 0.0886639, 0.145208, 0.203992" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.389893, 0.410482, 0.440037, 0.479281, 0.514799", \
            "0.401433, 0.421998, 0.451559, 0.490801, 0.526319", \
            "0.43344, 0.454004, 0.483563, 0.522809, 0.558331", \
            "0.533374, 0.553978, 0.583566, 0.622853, 0.658391", \
            "0.842627, 0.863525, 0.89356, 0.9332, 0.968853" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0435493, 0.0556349, 0.0780177, 0.116408, 0.157118", \
            "0.0435178, 0.055647, 0.0779858, 0.116414, 0.157113", \
            "0.0435046, 0.0556552, 0.0779653, 0.116403, 0.157113", \
            "0.0435333, 0.0556333, 0.078048, 0.116443, 0.157144", \
            "0.0439297, 0.0563775, 0.0789378, 0.117244, 0.157717" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.048364, 0.0483526, 0.0483732, 0.0484176, 0.048453", \
            "0.048291, 0.0482796, 0.0483001, 0.0483442, 0.0483796", \
            "0.0481486, 0.0481368, 0.0481573, 0.0482015, 0.0482367", \
            "0.0483312, 0.0483202, 0.0483402, 0.0483836, 0.0484183", \
            "0.0517809, 0.0517711, 0.0517918, 0.0518351, 0.0518699" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0679912, 0.0679966, 0.0680283, 0.0680736, 0.0681042", \
            "0.068009, 0.0680139, 0.0680454, 0.0680904, 0.0681208", \
            "0.0685329, 0.0685378, 0.0685689, 0.0686135, 0.0686437", \
            "0.0718186, 0.0718231, 0.0718535, 0.0718974, 0.0719273", \
            "0.0853019, 0.0853055, 0.0853348, 0.0853778, 0.0854071" \
          );
        }
      }
      internal_power () {
        related_pin : "PULS";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0258678, 0.0258576, 0.025864, 0.0258746, 0.0253171", \
            "0.0256043, 0.025594, 0.0256003, 0.0256141, 0.0251272", \
            "0.0254155, 0.0254046, 0.0254102, 0.0254292, 0.0250747", \
            "0.0261584, 0.026148, 0.026154, 0.0261776, 0.026022", \
            "0.0304455, 0.0304475, 0.0304608, 0.0304829, 0.0304818" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0269014, 0.0269098, 0.0269441, 0.0269921, 0.0270263", \
            "0.0266442, 0.0266543, 0.0266895, 0.0267383, 0.026773", \
            "0.0263659, 0.0263761, 0.0264116, 0.026461, 0.0264969", \
            "0.0268002, 0.0268115, 0.0268495, 0.0269016, 0.0269391", \
            "0.0312086, 0.0312221, 0.0312611, 0.0313113, 0.0313461" \
          );
        }
      }
    }
  }
}
