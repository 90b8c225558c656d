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
            "0.293855, 0.309008, 0.331456, 0.353201, 0.385522", \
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
            "0.0308877, 0.046531, 0.0749208, 0.104605, 0.150003", \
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
            "0.674897, 0.692019, 0.716983, 0.740359, 0.770129", \
            "0.687527, 0.704648, 0.729613, 0.753004, 0.782841", \
            "0.722859, 0.739981, 0.764946, 0.788336, 0.818215", \
            "0.824006, 0.841129, 0.866098, 0.889528, 0.919804", \
            "1.02775, 1.04487, 1.06986, 1.09345, 1.12533" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0325952, 0.0495588, 0.0787547, 0.108879, 0.154925", \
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
            "0.216319, 0.231377, 0.253772, 0.27552, 0.307876", \
            "0.23063, 0.24568, 0.268096, 0.289842, 0.322195", \
            "0.263854, 0.278911, 0.301309, 0.323057, 0.355414", \
            "0.341152, 0.356216, 0.3786, 0.400348, 0.432696", \
            "0.481752, 0.49738, 0.519942, 0.54169, 0.573994" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.030643, 0.0461555, 0.0746244, 0.104388, 0.149781", \
            "0.0304752, 0.0461749, 0.0746678, 0.104416, 0.14976", \
            "0.0306385, 0.0461533, 0.0746215, 0.10439, 0.14977", \
            "0.0307313, 0.0462344, 0.0746638, 0.104385, 0.149798", \
            "0.0335426, 0.0483092, 0.0758964, 0.105144, 0.150228" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.654687, 0.671812, 0.696796, 0.720452, 0.753284", \
            "0.66354, 0.680665, 0.705648, 0.729298, 0.76192", \
            "0.694448, 0.711574, 0.736558, 0.760199, 0.792724", \
            "0.792885, 0.810022, 0.835007, 0.858697, 0.891967", \
            "0.992105, 1.0093, 1.03433, 1.0581, 1.09247" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0330171, 0.0498586, 0.0789299, 0.108966, 0.154886", \
            "0.0329656, 0.0497797, 0.0789537, 0.108987, 0.154873", \
            "0.0329706, 0.0497624, 0.0789367, 0.108979, 0.154889", \
            "0.0329302, 0.0498404, 0.0789551, 0.108983, 0.154868", \
            "0.0329874, 0.0498093, 0.0789159, 0.108965, 0.154819" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0201781, 0.0203305, 0.0204677, 0.0205135, 0.0201104", \
            "0.01996, 0.0201123, 0.0202494, 0.0202948, 0.0198841", \
            "0.019701, 0.0198539, 0.019991, 0.0200364, 0.0196254", \
            "0.0194761, 0.0196282, 0.0197652, 0.0198159, 0.019475", \
            "0.0196187, 0.0197643, 0.0198993, 0.0199627, 0.0197874" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0201781, 0.0203305, 0.0204677, 0.0205135, 0.0201104", \
            "0.01996, 0.0201123, 0.0202494, 0.0202948, 0.0198841", \
            "0.019701, 0.0198539, 0.019991, 0.0200364, 0.0196254", \
            "0.0194761, 0.0196282, 0.0197652, 0.0198159, 0.019475", \
            "0.0196187, 0.0197643, 0.0198993, 0.0199627, 0.0197874" \
          );
        }
      }
    }
  }
  cell (ag_ndetsaff) {
    area : 53.2224;
    cell_leakage_power : 1826.99;
    leakage_power () {
      value : 1817.33;
      when : "!D&!PULS&!Q";
    }
    leakage_power () {
      value : 1440.61;
      when : "!D&!PULS&Q";
    }
    leakage_power () {
      value : 1776.42;
      when : "D&!PULS&!Q";
    }
    leakage_power () {
      value : 1486.42;
      when : "D&!PULS&Q";
    }
    leakage_power () {
      value : 1826.99;
      when : "!D&PULS&!Q";
    }
    leakage_power () {
      value : 1496.08;
      when : "D&PULS&Q";
    }
    latch (IQ, IQN) {
      enable : "PULS";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00248084;
      rise_capacitance : 0.00247982;
      fall_capacitance : 0.00248186;
      max_transition : 1;
      timing () {
        related_pin : "PULS";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.028, 0.057, 0.085, 0.114");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "0.748305, 0.799804, 0.901173", \
            "0.769812, 0.826351, 0.915905", \
            "0.80096, 0.852523, 0.948846", \
            "0.820117, 0.874544, 0.963882" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.028, 0.057, 0.085, 0.114");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "0.638907, 0.688911, 0.790869", \
            "0.615776, 0.668698, 0.76511", \
            "0.596904, 0.642702, 0.742047", \
            "0.602938, 0.654898, 0.755166" \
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
            "-0.0121394, -0.0623415, -0.00546315", \
            "0.0416617, -0.0147386, 0.0429513", \
            "0.0688964, 0.0472501, 0.065209", \
            "0.268226, 0.048632, 0.106223" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.028, 0.057, 0.085, 0.114");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "0.032611, 0.0201595, 0.142102", \
            "-0.0545208, -0.00493781, 0.168967", \
            "-0.0734243, -0.00674226, 0.149129", \
            "-0.0660226, -0.0264492, 0.185168" \
          );
        }
      }
    }
    pin (PULS) {
      direction : input;
      clock : true;
      capacitance : 0.00604753;
      rise_capacitance : 0.00640156;
      fall_capacitance : 0.0056935;
      max_transition : 1;
      min_pulse_width_high : 0.288359;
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
            "0.60885, 0.643117, 0.692647, 0.755186, 0.807648", \
            "0.622921, 0.65719, 0.706718, 0.769249, 0.821712", \
            "0.659892, 0.694125, 0.743608, 0.806094, 0.858528", \
            "0.762598, 0.796644, 0.845884, 0.908124, 0.960411", \
            "1.03559, 1.06909, 1.11761, 1.17913, 1.23098" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0706084, 0.0944611, 0.132194, 0.186859, 0.239761", \
            "0.0705937, 0.0944056, 0.132196, 0.186844, 0.239779", \
            "0.0704981, 0.0943221, 0.132082, 0.186727, 0.239672", \
            "0.070101, 0.0938377, 0.131476, 0.186103, 0.23911", \
            "0.0689087, 0.0922956, 0.129677, 0.184235, 0.237438" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.708947, 0.728869, 0.757965, 0.797769, 0.834462", \
            "0.723142, 0.743062, 0.772156, 0.811956, 0.848647", \
            "0.764956, 0.78487, 0.813957, 0.85375, 0.890436", \
            "0.903468, 0.923366, 0.952434, 0.992222, 1.0289", \
            "1.33832, 1.35823, 1.38731, 1.4271, 1.46378" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0417221, 0.0540666, 0.0776299, 0.118839, 0.161646", \
            "0.0417355, 0.0540761, 0.0776376, 0.118838, 0.161636", \
            "0.0417307, 0.0540699, 0.0776311, 0.118832, 0.161629", \
            "0.0417572, 0.0539834, 0.0776306, 0.118802, 0.161623", \
            "0.041739, 0.0540797, 0.0776416, 0.118846, 0.161649" \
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
            "0.368898, 0.389517, 0.421109, 0.466917, 0.510685", \
            "0.379962, 0.400602, 0.432215, 0.47804, 0.521817", \
            "0.413884, 0.434548, 0.466194, 0.512034, 0.555824", \
            "0.524955, 0.545608, 0.577261, 0.623106, 0.66688", \
            "0.851611, 0.871654, 0.902895, 0.948525, 0.992203" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0438293, 0.0586235, 0.0897323, 0.145602, 0.204172", \
            "0.0438257, 0.0586689, 0.0897998, 0.145683, 0.204204", \
            "0.0440298, 0.0587278, 0.0898107, 0.145735, 0.204274", \
            "0.0439099, 0.0586834, 0.08981, 0.145776, 0.20431", \
            "0.0411265, 0.0567708, 0.0886814, 0.145222, 0.204002" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.339873, 0.359672, 0.388506, 0.427277, 0.462624", \
            "0.352723, 0.372524, 0.401361, 0.440125, 0.475471", \
            "0.387543, 0.407324, 0.436139, 0.474911, 0.510261", \
            "0.494067, 0.513871, 0.542731, 0.58154, 0.616902", \
            "0.803003, 0.823203, 0.852638, 0.891976, 0.927513" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0410213, 0.0532411, 0.076024, 0.114986, 0.156166", \
            "0.0409157, 0.0532755, 0.0760181, 0.115026, 0.156142", \
            "0.0410098, 0.0532237, 0.0759591, 0.114985, 0.156148", \
            "0.0410086, 0.0532456, 0.0760083, 0.115028, 0.156181", \
            "0.0418029, 0.0543578, 0.0774609, 0.116234, 0.157075" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0486354, 0.048624, 0.0486446, 0.0486891, 0.0487245", \
            "0.0485658, 0.0485543, 0.0485747, 0.0486191, 0.0486545", \
            "0.0484284, 0.0484165, 0.0484371, 0.0484814, 0.0485166", \
            "0.0485983, 0.048587, 0.0486072, 0.0486506, 0.0486855", \
            "0.0520011, 0.0519911, 0.0520117, 0.0520552, 0.05209" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0659258, 0.0659422, 0.0659845, 0.0660357, 0.0660677", \
            "0.0659391, 0.0659553, 0.0659974, 0.0660483, 0.0660802", \
            "0.0664514, 0.0664673, 0.066509, 0.0665595, 0.0665912", \
            "0.0697187, 0.069734, 0.069775, 0.0698249, 0.0698562", \
            "0.0831711, 0.0831857, 0.0832256, 0.0832746, 0.0833051" \
          );
        }
      }
      internal_power () {
        related_pin : "PULS";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0258591, 0.0258489, 0.0258553, 0.0258658, 0.0253098", \
            "0.0255962, 0.0255859, 0.0255922, 0.0256059, 0.0251202", \
            "0.0254078, 0.0253968, 0.0254024, 0.0254213, 0.0250676", \
            "0.0261528, 0.0261423, 0.0261483, 0.0261718, 0.0260164", \
            "0.0304408, 0.0304429, 0.0304562, 0.0304783, 0.0304772" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0258142, 0.0258341, 0.0258796, 0.025935, 0.0259725", \
            "0.0256073, 0.0256285, 0.025675, 0.0257311, 0.025769", \
            "0.0254486, 0.0254702, 0.0255171, 0.025574, 0.0256125", \
            "0.0261852, 0.026208, 0.0262576, 0.0263165, 0.0263554", \
            "0.0306413, 0.0306608, 0.0307075, 0.0307621, 0.0307982" \
          );
        }
      }
    }
  }
}
