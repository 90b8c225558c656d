/* agtile_tt_1p20V_25C.lib : written by char/char.tcl from ngspice runs on the netlists of signoff extract */
library (agtile_tt_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (agtile_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : agtile_tt_1p20V_25C;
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
    cell_leakage_power : 78.5144;
    leakage_power () {
      value : 37.4812;
      when : "!A";
    }
    leakage_power () {
      value : 78.5144;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0032315;
      rise_capacitance : 0.00323264;
      fall_capacitance : 0.00323036;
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
            "0.0155206, 0.0244554, 0.0469187, 0.0966435, 0.234326", \
            "0.0275655, 0.0372262, 0.0596887, 0.109603, 0.247458", \
            "0.037433, 0.0520636, 0.0770187, 0.126938, 0.264903", \
            "0.04434, 0.0629064, 0.0939916, 0.144307, 0.282298", \
            "0.0576717, 0.0846252, 0.130835, 0.194402, 0.332405", \
            "0.066661, 0.0997899, 0.157771, 0.238187, 0.382655", \
            "0.0829153, 0.128524, 0.210857, 0.328733, 0.522814", \
            "0.0930256, 0.14775, 0.247928, 0.394503, 0.639149" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0124276, 0.024177, 0.055912, 0.127786, 0.327579", \
            "0.0175846, 0.0260122, 0.0559399, 0.127807, 0.327573", \
            "0.0269447, 0.035592, 0.0592575, 0.127794, 0.327577", \
            "0.0342836, 0.0453109, 0.0668947, 0.128941, 0.327578", \
            "0.0510905, 0.0677716, 0.0958799, 0.145669, 0.327678", \
            "0.0648411, 0.0860379, 0.121521, 0.172214, 0.33491", \
            "0.0970942, 0.12753, 0.180115, 0.252061, 0.390217", \
            "0.124716, 0.161986, 0.227652, 0.318754, 0.469796" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0138572, 0.0208561, 0.0386627, 0.0779993, 0.187569", \
            "0.0259654, 0.0344407, 0.0523399, 0.0920273, 0.201714", \
            "0.0363007, 0.0491474, 0.0705747, 0.110287, 0.220049", \
            "0.043796, 0.0602565, 0.087603, 0.128556, 0.238321", \
            "0.0590994, 0.0834925, 0.124577, 0.180349, 0.290929", \
            "0.0701472, 0.100508, 0.152542, 0.223563, 0.343711", \
            "0.0921192, 0.134791, 0.210132, 0.31564, 0.486509", \
            "0.107881, 0.159641, 0.252441, 0.384999, 0.601867" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0092788, 0.0181528, 0.0416721, 0.0949445, 0.243306", \
            "0.0148285, 0.0203793, 0.0416291, 0.094971, 0.24331", \
            "0.0229554, 0.0299124, 0.0459276, 0.0949763, 0.24331", \
            "0.0297442, 0.0385211, 0.0539669, 0.0972201, 0.243311", \
            "0.0461127, 0.0596646, 0.081629, 0.116009, 0.244427", \
            "0.059674, 0.0771726, 0.105404, 0.143945, 0.254722", \
            "0.0919102, 0.117985, 0.161001, 0.217757, 0.315691", \
            "0.119641, 0.152334, 0.207203, 0.280173, 0.39696" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.00378628, 0.00403362, 0.00415455, 0.00421023, 0.00423376", \
            "0.00376465, 0.00385792, 0.00402135, 0.00414243, 0.00421723", \
            "0.00390632, 0.00388403, 0.00397382, 0.00410462, 0.00421706", \
            "0.00396573, 0.00396651, 0.00396938, 0.00407366, 0.00419648", \
            "0.00428769, 0.00418579, 0.00410317, 0.00408301, 0.0041626", \
            "0.00467356, 0.00449903, 0.00431124, 0.00419064, 0.00418143", \
            "0.0058966, 0.00555653, 0.0051193, 0.00473098, 0.00442651", \
            "0.00721352, 0.00674443, 0.00609259, 0.00545623, 0.00485474" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "-0.000463563, -0.000291092, -0.000188617, -0.000149802, -0.00012851", \
            "-0.000631112, -0.000501955, -0.000332166, -0.000221381, -0.000157026", \
            "-0.000604954, -0.00055488, -0.00042634, -0.00029195, -0.000192645", \
            "-0.000539912, -0.000530616, -0.000458574, -0.000335055, -0.000219944", \
            "-0.000234066, -0.000326371, -0.000384658, -0.000354738, -0.000258515", \
            "0.000140459, -2.96569e-05, -0.000199658, -0.000276979, -0.000249001", \
            "0.00134907, 0.00100312, 0.000568172, 0.000205364, -4.10915e-05", \
            "0.00265786, 0.00217715, 0.00151381, 0.000890757, 0.000345268" \
          );
        }
      }
    }
  }
  cell (ag_inv_2) {
    area : 6.4512;
    cell_leakage_power : 157.813;
    leakage_power () {
      value : 75.3223;
      when : "!A";
    }
    leakage_power () {
      value : 157.813;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0061428;
      rise_capacitance : 0.00614484;
      fall_capacitance : 0.00614077;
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
            "0.014035, 0.0229418, 0.0452492, 0.0945229, 0.231013", \
            "0.0252446, 0.0355585, 0.057821, 0.107286, 0.243934", \
            "0.0339517, 0.0496537, 0.0751535, 0.124625, 0.261387", \
            "0.0400083, 0.0598654, 0.0919104, 0.142003, 0.278787", \
            "0.0515892, 0.0802468, 0.127793, 0.192036, 0.3289", \
            "0.0592427, 0.0943777, 0.153953, 0.23523, 0.379149", \
            "0.0728102, 0.120991, 0.205353, 0.324394, 0.518931", \
            "0.0808956, 0.138607, 0.241128, 0.389042, 0.634258" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.008, 0.024, 0.06, 0.16");
          values ( \
            "0.0101425, 0.0220783, 0.0535662, 0.124778, 0.322823", \
            "0.0168117, 0.0244592, 0.0535713, 0.124778, 0.322826", \
            "0.024905, 0.0343666, 0.0573454, 0.124778, 0.322824", \
            "0.0317418, 0.0437397, 0.0651569, 0.126107, 0.322819", \
            "0.0473862, 0.0653623, 0.0941928, 0.143388, 0.322987", \
            "0.0602314, 0.0829007, 0.11945, 0.170315, 0.330615", \
            "0.0906357, 0.122963, 0.177023, 0.24971, 0.386775", \
            "0.11685, 0.156359, 0.223772, 0.315836, 0.466935" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.008, 0.024, 0.06, 0.16");
          values ( \
            "0.0126068, 0.0200017, 0.0374573, 0.0767587, 0.186326", \
            "0.0240348, 0.0331883, 0.0510897, 0.0907835, 0.200472", \
            "0.0333013, 0.047231, 0.0693555, 0.109052, 0.218811", \
            "0.0400818, 0.0578659, 0.086096, 0.12733, 0.237087", \
            "0.0538217, 0.079948, 0.122425, 0.178989, 0.289706", \
            "0.0637031, 0.0961272, 0.149839, 0.221881, 0.342501", \
            "0.0834091, 0.128724, 0.206268, 0.313209, 0.48508", \
            "0.0975507, 0.152391, 0.247764, 0.382001, 0.600101" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.008, 0.024, 0.06, 0.16");
          values ( \
            "0.00756618, 0.0167536, 0.0401785, 0.0935289, 0.241863", \
            "0.0141578, 0.0194734, 0.0403116, 0.0935153, 0.241868", \
            "0.0215912, 0.0288617, 0.0448443, 0.0935227, 0.241868", \
            "0.0279453, 0.0374538, 0.0531852, 0.0959008, 0.241868", \
            "0.0432241, 0.057827, 0.0805614, 0.115095, 0.24306", \
            "0.0559639, 0.0748844, 0.104103, 0.14316, 0.253483", \
            "0.0863922, 0.114406, 0.158927, 0.216575, 0.314796", \
            "0.112781, 0.147754, 0.204469, 0.278597, 0.396089" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.008, 0.024, 0.06, 0.16");
          values ( \
            "0.00669478, 0.00716537, 0.00743513, 0.00754433, 0.0075939", \
            "0.00667462, 0.00676853, 0.00710981, 0.00735029, 0.00749696", \
            "0.00690374, 0.00688684, 0.00702856, 0.00728344, 0.00750088", \
            "0.00706192, 0.00704536, 0.00703108, 0.0072286, 0.00746397", \
            "0.00775537, 0.00751226, 0.00732266, 0.00726266, 0.0074071", \
            "0.008565, 0.00816372, 0.00775188, 0.00748956, 0.00745208", \
            "0.0110972, 0.010339, 0.00940519, 0.00859495, 0.00796072", \
            "0.0137967, 0.0127672, 0.011386, 0.010068, 0.00883361" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.002, 0.008, 0.024, 0.06, 0.16");
          values ( \
            "-0.0015119, -0.00113175, -0.000954831, -0.000879818, -0.000839538", \
            "-0.00180974, -0.00158471, -0.00124089, -0.00102082, -0.000895139", \
            "-0.00176159, -0.00166631, -0.00142144, -0.0011578, -0.00096418", \
            "-0.0015996, -0.00160854, -0.00147667, -0.00123929, -0.00101639", \
            "-0.000937064, -0.00116228, -0.0013078, -0.00126538, -0.00108656", \
            "-0.000147241, -0.000541951, -0.000920038, -0.00109814, -0.00106074", \
            "0.00235946, 0.00158723, 0.000655503, -0.000105884, -0.000626965", \
            "0.00504465, 0.00398885, 0.00258219, 0.001289, 0.000162357" \
          );
        }
      }
    }
  }
  cell (ag_inv_4) {
    area : 9.6768;
    cell_leakage_power : 315.626;
    leakage_power () {
      value : 150.645;
      when : "!A";
    }
    leakage_power () {
      value : 315.626;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0119057;
      rise_capacitance : 0.0119095;
      fall_capacitance : 0.0119018;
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
            "0.0140554, 0.0228103, 0.0450138, 0.0942779, 0.230771", \
            "0.0248596, 0.0352913, 0.0575392, 0.106992, 0.243635", \
            "0.0334077, 0.0493095, 0.0748787, 0.124339, 0.261093", \
            "0.0393553, 0.0594175, 0.0916079, 0.141728, 0.278497", \
            "0.0506778, 0.0796236, 0.127391, 0.191759, 0.328618", \
            "0.0581828, 0.0936322, 0.153463, 0.234897, 0.378874", \
            "0.0714209, 0.120011, 0.204689, 0.323946, 0.518638", \
            "0.0792699, 0.137433, 0.240339, 0.388502, 0.633912" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.016, 0.048, 0.12, 0.32");
          values ( \
            "0.0100553, 0.0217408, 0.0532881, 0.12451, 0.322555", \
            "0.0167181, 0.0243024, 0.0533137, 0.12452, 0.322568", \
            "0.0247647, 0.0342769, 0.0571397, 0.124517, 0.322564", \
            "0.0314193, 0.0435468, 0.0649677, 0.125872, 0.322557", \
            "0.0468908, 0.0650484, 0.0940419, 0.14322, 0.322737", \
            "0.059661, 0.0825224, 0.119216, 0.170183, 0.330399", \
            "0.0897076, 0.122382, 0.176693, 0.249534, 0.38661", \
            "0.115791, 0.15565, 0.223351, 0.31559, 0.466807" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.016, 0.048, 0.12, 0.32");
          values ( \
            "0.0125671, 0.0197729, 0.037222, 0.0765142, 0.18608", \
            "0.0236607, 0.032938, 0.0508547, 0.0905469, 0.20023", \
            "0.0328247, 0.0469118, 0.0691345, 0.108822, 0.218571", \
            "0.0394944, 0.0574792, 0.0858312, 0.127104, 0.23685", \
            "0.0530123, 0.0793877, 0.122072, 0.178745, 0.289475", \
            "0.0627195, 0.0954487, 0.1494, 0.221592, 0.342276", \
            "0.082083, 0.127799, 0.20567, 0.312811, 0.484823", \
            "0.0959788, 0.151289, 0.247036, 0.381519, 0.599797" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.016, 0.048, 0.12, 0.32");
          values ( \
            "0.00747334, 0.0164491, 0.039962, 0.0933381, 0.241672", \
            "0.0139249, 0.0192982, 0.0401382, 0.0933142, 0.241673", \
            "0.0213504, 0.0286553, 0.0447046, 0.0933274, 0.241673", \
            "0.0277227, 0.0373188, 0.0531021, 0.0957372, 0.241672", \
            "0.0428078, 0.0576285, 0.0804537, 0.114999, 0.242883", \
            "0.0554118, 0.0745665, 0.103961, 0.143087, 0.253328", \
            "0.0856363, 0.113919, 0.15868, 0.216452, 0.314709", \
            "0.111826, 0.14715, 0.204143, 0.278422, 0.396006" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.016, 0.048, 0.12, 0.32");
          values ( \
            "0.0131678, 0.0139844, 0.0144624, 0.0146636, 0.0147607", \
            "0.0130331, 0.0131021, 0.0137736, 0.0142424, 0.0145284", \
            "0.0133956, 0.0133519, 0.013624, 0.0141188, 0.0145422", \
            "0.0137242, 0.0136788, 0.013637, 0.0140168, 0.0144732", \
            "0.0151236, 0.0146232, 0.0142318, 0.0140984, 0.0143691", \
            "0.0167527, 0.0159328, 0.0150954, 0.0145591, 0.0144662", \
            "0.021838, 0.0202979, 0.0184122, 0.016779, 0.0154955", \
            "0.0272511, 0.0251651, 0.0223806, 0.0197309, 0.0172484" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.08, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.004, 0.016, 0.048, 0.12, 0.32");
          values ( \
            "-0.0029491, -0.00228799, -0.00194983, -0.00180389, -0.00172546", \
            "-0.00360884, -0.00316615, -0.00250722, -0.00207793, -0.00183322", \
            "-0.00350115, -0.00333106, -0.00285577, -0.00234333, -0.00196707", \
            "-0.00317553, -0.0032097, -0.00295803, -0.0024995, -0.00206765", \
            "-0.00183649, -0.00230205, -0.00260758, -0.00253842, -0.00219874", \
            "-0.000246279, -0.00105382, -0.00182503, -0.00219589, -0.00213996", \
            "0.00478913, 0.00322013, 0.00133735, -0.000199355, -0.00125911", \
            "0.0101745, 0.00803502, 0.00519847, 0.00259696, 0.000327386" \
          );
        }
      }
    }
  }
  cell (ag_buf_4) {
    area : 12.9024;
    cell_leakage_power : 364.832;
    leakage_power () {
      value : 364.832;
      when : "!A";
    }
    leakage_power () {
      value : 268.015;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00429477;
      rise_capacitance : 0.00429622;
      fall_capacitance : 0.00429332;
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
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0532501, 0.0617829, 0.0816095, 0.127027, 0.229725", \
            "0.0667568, 0.075222, 0.0949858, 0.140432, 0.243196", \
            "0.102026, 0.110544, 0.130254, 0.175624, 0.278446", \
            "0.140372, 0.150547, 0.171705, 0.217066, 0.319547", \
            "0.169602, 0.181104, 0.203958, 0.249683, 0.351905", \
            "0.279297, 0.294797, 0.325944, 0.376478, 0.477709" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0176684, 0.0243441, 0.0466803, 0.109253, 0.257471", \
            "0.0175634, 0.0245855, 0.0466367, 0.109284, 0.257458", \
            "0.0192183, 0.0255356, 0.0471014, 0.109292, 0.257471", \
            "0.0258874, 0.031891, 0.0508244, 0.110274, 0.2575", \
            "0.0315455, 0.0375779, 0.0552633, 0.112182, 0.257982", \
            "0.0542405, 0.0614673, 0.0785627, 0.125002, 0.262384" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.046387, 0.0539759, 0.0710227, 0.108194, 0.190866", \
            "0.0596189, 0.0671405, 0.0841837, 0.121418, 0.204128", \
            "0.0909862, 0.098908, 0.116221, 0.153569, 0.236331", \
            "0.120639, 0.129832, 0.1488, 0.186868, 0.269427", \
            "0.141492, 0.151801, 0.172272, 0.211008, 0.293759", \
            "0.205246, 0.219279, 0.247082, 0.291311, 0.374083" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0151663, 0.0208151, 0.0380087, 0.0845277, 0.195159", \
            "0.0151503, 0.020829, 0.0380144, 0.0845297, 0.195156", \
            "0.0177875, 0.0228835, 0.0390166, 0.0847627, 0.195161", \
            "0.023959, 0.0290187, 0.0435776, 0.0868198, 0.195595", \
            "0.0293172, 0.0343638, 0.0480183, 0.0893826, 0.196624", \
            "0.0519724, 0.0576166, 0.0707101, 0.104246, 0.203005" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0120007, 0.0123864, 0.0130979, 0.013623, 0.0138867", \
            "0.0117702, 0.0121184, 0.0127543, 0.0133638, 0.0136455", \
            "0.0116002, 0.0117571, 0.0121871, 0.0127385, 0.0131511", \
            "0.0121578, 0.0121501, 0.0123307, 0.0128069, 0.0132615", \
            "0.012805, 0.0125901, 0.0126837, 0.0130468, 0.0134931", \
            "0.0174357, 0.0163069, 0.0156766, 0.0156229, 0.0158869" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0189245, 0.0194036, 0.0200786, 0.0204419, 0.0205868", \
            "0.0187487, 0.019161, 0.0198348, 0.0202833, 0.0204788", \
            "0.0185785, 0.0188665, 0.0194461, 0.0200248, 0.0203736", \
            "0.0191345, 0.0191357, 0.0194875, 0.020023, 0.0204468", \
            "0.0197935, 0.0195973, 0.0197822, 0.0202587, 0.0207036", \
            "0.0245095, 0.0233803, 0.0227655, 0.0228288, 0.0231736" \
          );
        }
      }
    }
  }
  cell (ag_clkbuf_4) {
    area : 12.9024;
    cell_leakage_power : 345.454;
    leakage_power () {
      value : 345.454;
      when : "!A";
    }
    leakage_power () {
      value : 221.151;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00296799;
      rise_capacitance : 0.00296878;
      fall_capacitance : 0.0029672;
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
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0618327, 0.0712273, 0.0921494, 0.138079, 0.240912", \
            "0.075525, 0.0848963, 0.105765, 0.151717, 0.254584", \
            "0.111695, 0.121045, 0.14182, 0.18771, 0.290655", \
            "0.154569, 0.165363, 0.187471, 0.233241, 0.335897", \
            "0.187393, 0.199542, 0.223607, 0.270038, 0.372231", \
            "0.309144, 0.32534, 0.358452, 0.411243, 0.512731" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0207243, 0.0275676, 0.0492973, 0.110936, 0.25872", \
            "0.020462, 0.0276198, 0.0493601, 0.110955, 0.258716", \
            "0.0211625, 0.0281403, 0.0495575, 0.110997, 0.258711", \
            "0.028279, 0.0342304, 0.0530786, 0.111838, 0.258732", \
            "0.0344709, 0.0407642, 0.0583965, 0.114033, 0.259126", \
            "0.0606171, 0.0678207, 0.0854585, 0.130439, 0.264824" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.061988, 0.071124, 0.0908291, 0.130852, 0.216618", \
            "0.0751138, 0.0842076, 0.103889, 0.14394, 0.229728", \
            "0.109085, 0.118165, 0.137824, 0.177941, 0.263817", \
            "0.146806, 0.157132, 0.178242, 0.218889, 0.304554", \
            "0.174175, 0.185664, 0.208488, 0.250258, 0.336014", \
            "0.264202, 0.27927, 0.309924, 0.358452, 0.445423" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0203252, 0.0264612, 0.0443184, 0.0913476, 0.204281", \
            "0.0201957, 0.0265142, 0.0443837, 0.0913705, 0.204267", \
            "0.0211739, 0.0272115, 0.0447926, 0.0914581, 0.204294", \
            "0.0280142, 0.0335819, 0.0490884, 0.0931523, 0.204512", \
            "0.034142, 0.03974, 0.0544784, 0.096516, 0.205604", \
            "0.0606177, 0.0664806, 0.0808964, 0.115464, 0.214663" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0127181, 0.0129971, 0.01363, 0.0141738, 0.0144388", \
            "0.0125817, 0.0128514, 0.0134259, 0.0139818, 0.0142828", \
            "0.0124934, 0.0126259, 0.013039, 0.0135834, 0.0139984", \
            "0.0129523, 0.0128984, 0.0129751, 0.0134297, 0.0138712", \
            "0.0135293, 0.013215, 0.0132456, 0.0135449, 0.013972", \
            "0.0176205, 0.016235, 0.0153724, 0.0152006, 0.0153998" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.002, 0.01, 0.035, 0.1, 0.25");
          values ( \
            "0.0169196, 0.0172546, 0.0179218, 0.0184004, 0.0186178", \
            "0.0168467, 0.0171651, 0.0178026, 0.0183125, 0.0185572", \
            "0.0167965, 0.0169546, 0.0174307, 0.0179954, 0.0183645", \
            "0.0172876, 0.0171719, 0.0174021, 0.0179127, 0.0183476", \
            "0.0179124, 0.0175465, 0.0176023, 0.0180115, 0.018454", \
            "0.0221738, 0.020718, 0.0197629, 0.019659, 0.0199329" \
          );
        }
      }
    }
  }
  cell (ag_clkbuf_16) {
    area : 37.0944;
    cell_leakage_power : 1350.2;
    leakage_power () {
      value : 1350.2;
      when : "!A";
    }
    leakage_power () {
      value : 860.014;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0110854;
      rise_capacitance : 0.0110892;
      fall_capacitance : 0.0110816;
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
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.004, 0.03, 0.1, 0.3, 0.6");
          values ( \
            "0.0560317, 0.0640301, 0.0794103, 0.115733, 0.167406", \
            "0.0697317, 0.0776914, 0.0930749, 0.129027, 0.180682", \
            "0.10566, 0.113625, 0.128913, 0.164791, 0.216474", \
            "0.146389, 0.155806, 0.172617, 0.208778, 0.260127", \
            "0.1774, 0.188008, 0.206623, 0.243786, 0.29501", \
            "0.292412, 0.306298, 0.332264, 0.377324, 0.429173" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.004, 0.03, 0.1, 0.3, 0.6");
          values ( \
            "0.0186312, 0.0243618, 0.0393844, 0.0861028, 0.15952", \
            "0.018655, 0.0244403, 0.0394045, 0.0861031, 0.159496", \
            "0.0200195, 0.0251621, 0.0398506, 0.0861849, 0.159523", \
            "0.0271225, 0.0320824, 0.044678, 0.0877452, 0.159845", \
            "0.0333686, 0.0384012, 0.0503327, 0.0907317, 0.160996", \
            "0.0595773, 0.065275, 0.0780948, 0.110423, 0.171372" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.004, 0.03, 0.1, 0.3, 0.6");
          values ( \
            "0.0580459, 0.0662495, 0.0816083, 0.115633, 0.162427", \
            "0.0711964, 0.0792558, 0.0946665, 0.12872, 0.175532", \
            "0.104927, 0.112979, 0.128372, 0.162464, 0.209354", \
            "0.141145, 0.150406, 0.1672, 0.202076, 0.248813", \
            "0.167393, 0.177651, 0.195935, 0.231956, 0.279003", \
            "0.253718, 0.266914, 0.291535, 0.334673, 0.383454" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.004, 0.03, 0.1, 0.3, 0.6");
          values ( \
            "0.0189818, 0.0244352, 0.0380888, 0.077005, 0.137587", \
            "0.01884, 0.0244186, 0.0380655, 0.0770093, 0.137577", \
            "0.0203627, 0.0252858, 0.0385968, 0.077162, 0.137622", \
            "0.027229, 0.0320039, 0.0437469, 0.0794493, 0.138383", \
            "0.033439, 0.0381466, 0.0492378, 0.0831701, 0.140371", \
            "0.059615, 0.0645737, 0.0757109, 0.103544, 0.153252" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.004, 0.03, 0.1, 0.3, 0.6");
          values ( \
            "0.0481702, 0.0493019, 0.0518378, 0.054263, 0.0552122", \
            "0.0476839, 0.0486531, 0.0509834, 0.0533162, 0.054353", \
            "0.0474311, 0.0477733, 0.0492745, 0.0514477, 0.0528061", \
            "0.0494241, 0.0490098, 0.0492106, 0.0508342, 0.0521614", \
            "0.0518738, 0.0504548, 0.0503024, 0.0513656, 0.0525368", \
            "0.0686568, 0.0632279, 0.0595677, 0.0584985, 0.0588273" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 1");
          index_2 ("0.004, 0.03, 0.1, 0.3, 0.6");
          values ( \
            "0.0638657, 0.0651172, 0.0673994, 0.0695298, 0.0703498", \
            "0.0635317, 0.0646279, 0.0668734, 0.0691076, 0.0700418", \
            "0.0634888, 0.0639159, 0.0654892, 0.067771, 0.069082", \
            "0.0655104, 0.0648961, 0.0655875, 0.0674888, 0.0689077", \
            "0.0681469, 0.0665651, 0.0665497, 0.0679769, 0.0693374", \
            "0.0852938, 0.0797523, 0.0758903, 0.0750512, 0.0756497" \
          );
        }
      }
    }
  }
  cell (ag_tiehl) {
    area : 6.4512;
    cell_leakage_power : 30.5271;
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
    cell_leakage_power : 495.416;
    leakage_power () {
      value : 495.416;
      when : "!CLK";
    }
    leakage_power () {
      value : 465.746;
      when : "CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0120975;
      rise_capacitance : 0.0120987;
      fall_capacitance : 0.0120964;
      max_transition : 1;
      min_pulse_width_high : 0.494141;
      min_pulse_width_low : 0.44043;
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
            "0.18173, 0.191497, 0.20585, 0.219733, 0.240353", \
            "0.193721, 0.203515, 0.217864, 0.231723, 0.252352", \
            "0.227586, 0.237352, 0.251709, 0.265588, 0.286209", \
            "0.300711, 0.310466, 0.324789, 0.338652, 0.359271", \
            "0.421605, 0.431382, 0.445707, 0.459551, 0.480171" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0203513, 0.0303233, 0.0484623, 0.0675408, 0.0968484", \
            "0.0205248, 0.030322, 0.048408, 0.0675189, 0.0968581", \
            "0.0202609, 0.0302754, 0.0484415, 0.0675274, 0.0968471", \
            "0.0201431, 0.0301975, 0.0483777, 0.0674789, 0.0967727", \
            "0.0206251, 0.0303694, 0.048374, 0.0674598, 0.0967261" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.420962, 0.431535, 0.44666, 0.460595, 0.477754", \
            "0.433477, 0.444056, 0.459186, 0.473126, 0.49032", \
            "0.467828, 0.478398, 0.493525, 0.50746, 0.524714", \
            "0.550105, 0.560677, 0.575812, 0.589837, 0.607804", \
            "0.700757, 0.711369, 0.72654, 0.740723, 0.760147" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0205895, 0.0307234, 0.0480673, 0.0659516, 0.0935296", \
            "0.0208046, 0.0307725, 0.0480595, 0.065996, 0.0934885", \
            "0.0205974, 0.0307874, 0.0480906, 0.0659473, 0.0935201", \
            "0.0207101, 0.0308152, 0.0480916, 0.0659583, 0.0934591", \
            "0.0209763, 0.0309747, 0.0481778, 0.066044, 0.093456" \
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
            "0.136498, 0.146222, 0.160565, 0.17445, 0.195094", \
            "0.149539, 0.159292, 0.173631, 0.187504, 0.208153", \
            "0.177639, 0.18736, 0.201701, 0.215585, 0.236228", \
            "0.23624, 0.246082, 0.260447, 0.274332, 0.294947", \
            "0.325467, 0.335933, 0.35054, 0.364406, 0.385026" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0201141, 0.0301335, 0.0483423, 0.0674631, 0.0967519", \
            "0.0202664, 0.0300744, 0.0482867, 0.0674275, 0.0967597", \
            "0.0200915, 0.0301178, 0.0483338, 0.0674584, 0.0967502", \
            "0.0208302, 0.0306425, 0.0486221, 0.0676069, 0.0968403", \
            "0.02378, 0.0327951, 0.049916, 0.0684293, 0.0973015" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.41594, 0.426527, 0.441674, 0.455845, 0.475235", \
            "0.425174, 0.43576, 0.450906, 0.465069, 0.484311", \
            "0.457466, 0.468049, 0.483197, 0.497363, 0.516769", \
            "0.546586, 0.557227, 0.572409, 0.586649, 0.606848", \
            "0.689275, 0.699914, 0.715127, 0.729412, 0.750168" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0209098, 0.0309567, 0.0482205, 0.0660216, 0.0934462", \
            "0.0209491, 0.0309453, 0.0482077, 0.0660349, 0.0934607", \
            "0.0209219, 0.0309951, 0.0482357, 0.0660287, 0.0934359", \
            "0.0211105, 0.0310218, 0.0482074, 0.0660736, 0.0934283", \
            "0.0209556, 0.0310274, 0.0482533, 0.0660396, 0.0934187" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0251408, 0.0253304, 0.0255071, 0.0255569, 0.0249632", \
            "0.0247951, 0.0249846, 0.025161, 0.0252103, 0.0246043", \
            "0.0244687, 0.0246579, 0.0248349, 0.024886, 0.0243064", \
            "0.024383, 0.0245717, 0.0247479, 0.0248114, 0.0244232", \
            "0.0253179, 0.0254915, 0.0256618, 0.02575, 0.0256141" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0251408, 0.0253304, 0.0255071, 0.0255569, 0.0249632", \
            "0.0247951, 0.0249846, 0.025161, 0.0252103, 0.0246043", \
            "0.0244687, 0.0246579, 0.0248349, 0.024886, 0.0243064", \
            "0.024383, 0.0245717, 0.0247479, 0.0248114, 0.0244232", \
            "0.0253179, 0.0254915, 0.0256618, 0.02575, 0.0256141" \
          );
        }
      }
    }
  }
  cell (ag_ndetsaff) {
    area : 53.2224;
    cell_leakage_power : 437.86;
    leakage_power () {
      value : 376.966;
      when : "!D&!PULS&!Q";
    }
    leakage_power () {
      value : 362.445;
      when : "!D&!PULS&Q";
    }
    leakage_power () {
      value : 400.153;
      when : "D&!PULS&!Q";
    }
    leakage_power () {
      value : 331.279;
      when : "D&!PULS&Q";
    }
    leakage_power () {
      value : 437.86;
      when : "!D&PULS&!Q";
    }
    leakage_power () {
      value : 392.174;
      when : "D&PULS&Q";
    }
    latch (IQ, IQN) {
      enable : "PULS";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00257169;
      rise_capacitance : 0.00257137;
      fall_capacitance : 0.00257202;
      max_transition : 1;
      timing () {
        related_pin : "PULS";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.018, 0.035, 0.053, 0.071");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "0.46777, 0.523443, 0.592323", \
            "0.482241, 0.525362, 0.598735", \
            "0.491493, 0.537959, 0.617321", \
            "0.513577, 0.564104, 0.639749" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.018, 0.035, 0.053, 0.071");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "0.422311, 0.473687, 0.543373", \
            "0.409971, 0.455393, 0.537274", \
            "0.389371, 0.43647, 0.520808", \
            "0.378722, 0.428213, 0.505302" \
          );
        }
      }
      timing () {
        related_pin : "PULS";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.018, 0.035, 0.053, 0.071");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "-0.0314925, -0.0609401, 0.115089", \
            "0.0090854, -0.0292936, 0.0769486", \
            "0.0358116, -0.003881, 0.089803", \
            "0.0572049, 0.0121161, 0.129887" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.018, 0.035, 0.053, 0.071");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "0.0182566, 0.00743318, 0.174679", \
            "-0.0371638, 0.0238364, 0.197212", \
            "-0.0437907, 0.0423744, 0.17493", \
            "-0.041486, 0.0138982, 0.16852" \
          );
        }
      }
    }
    pin (PULS) {
      direction : input;
      clock : true;
      capacitance : 0.00624834;
      rise_capacitance : 0.00660732;
      fall_capacitance : 0.00588935;
      max_transition : 1;
      min_pulse_width_high : 0.214609;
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
            "0.366221, 0.387084, 0.417623, 0.456518, 0.489375", \
            "0.379941, 0.400812, 0.431332, 0.470212, 0.503067", \
            "0.4154, 0.436216, 0.466678, 0.505489, 0.538303", \
            "0.509653, 0.530283, 0.560508, 0.599085, 0.631766", \
            "0.75008, 0.770573, 0.80057, 0.838842, 0.87131" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0421004, 0.0573733, 0.0816354, 0.116952, 0.151518", \
            "0.042103, 0.0573536, 0.0815817, 0.116955, 0.151479", \
            "0.0419751, 0.0572032, 0.0814565, 0.116763, 0.151331", \
            "0.0415599, 0.0567511, 0.0808319, 0.11621, 0.150819", \
            "0.0413137, 0.0563854, 0.0802161, 0.115414, 0.150033" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.463995, 0.47667, 0.494872, 0.519368, 0.541659", \
            "0.477903, 0.490592, 0.508777, 0.533278, 0.555565", \
            "0.520564, 0.533247, 0.551443, 0.575942, 0.598232", \
            "0.664813, 0.677445, 0.695664, 0.720167, 0.742461", \
            "1.10917, 1.12185, 1.14006, 1.16456, 1.18686" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0263024, 0.0340876, 0.0483447, 0.0730161, 0.0986", \
            "0.0264207, 0.0339698, 0.0483591, 0.0729953, 0.0985948", \
            "0.026336, 0.0340763, 0.0483568, 0.073009, 0.0986041", \
            "0.0264348, 0.033968, 0.0483031, 0.073009, 0.0985816", \
            "0.0263204, 0.0341089, 0.0483669, 0.0730447, 0.098637" \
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
            "0.220433, 0.233827, 0.254173, 0.283486, 0.311438", \
            "0.232158, 0.245593, 0.265951, 0.295276, 0.32324", \
            "0.267509, 0.280918, 0.301311, 0.330654, 0.358612", \
            "0.380665, 0.394046, 0.414385, 0.443697, 0.47164", \
            "0.656931, 0.669999, 0.690152, 0.719392, 0.747348" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0283898, 0.0380778, 0.0579874, 0.0939456, 0.131713", \
            "0.0284471, 0.0380938, 0.0580511, 0.0940143, 0.131758", \
            "0.0285447, 0.0382276, 0.0581038, 0.0940177, 0.131783", \
            "0.0281194, 0.0378757, 0.0579504, 0.0940076, 0.131789", \
            "0.0264709, 0.0367613, 0.0573441, 0.0938579, 0.131911" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.205681, 0.218229, 0.236288, 0.260137, 0.281605", \
            "0.218635, 0.231259, 0.249282, 0.273139, 0.294607", \
            "0.253146, 0.265707, 0.283767, 0.307628, 0.329101", \
            "0.360647, 0.373259, 0.391348, 0.415255, 0.43674", \
            "0.617477, 0.63058, 0.649388, 0.674024, 0.695824" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0259524, 0.0335079, 0.0473089, 0.0705972, 0.0952142", \
            "0.0258897, 0.0335365, 0.0472985, 0.0706713, 0.095236", \
            "0.0259628, 0.0334558, 0.0473006, 0.0706133, 0.0952279", \
            "0.0259051, 0.033459, 0.0473212, 0.0707307, 0.095304", \
            "0.0271205, 0.0351446, 0.0492191, 0.0724687, 0.0966114" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0621837, 0.0621421, 0.0621452, 0.0621888, 0.0622298", \
            "0.0620359, 0.0619945, 0.0619977, 0.0620413, 0.0620823", \
            "0.0618486, 0.0618078, 0.0618114, 0.061855, 0.061896", \
            "0.0632957, 0.0632562, 0.0632607, 0.0633046, 0.0633455", \
            "0.0709553, 0.0709214, 0.0709188, 0.0709676, 0.0710111" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0878308, 0.0878334, 0.0878739, 0.0879308, 0.0879678", \
            "0.0879617, 0.087966, 0.0880062, 0.088063, 0.0880998", \
            "0.0894618, 0.0894629, 0.0895031, 0.08956, 0.0895969", \
            "0.0978294, 0.0978318, 0.0978721, 0.0979289, 0.0979657", \
            "0.128492, 0.128496, 0.128535, 0.128593, 0.128629" \
          );
        }
      }
      internal_power () {
        related_pin : "PULS";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0322758, 0.0322453, 0.0322368, 0.0322611, 0.0322961", \
            "0.0319365, 0.0319043, 0.0318947, 0.031919, 0.0319541", \
            "0.0320545, 0.0320219, 0.0320119, 0.0320354, 0.032069", \
            "0.0347385, 0.0347129, 0.034708, 0.0347284, 0.0347543", \
            "0.042756, 0.0427521, 0.0427654, 0.042791, 0.0428096" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0324071, 0.0324197, 0.0324707, 0.0325406, 0.0325898", \
            "0.0321886, 0.0322025, 0.0322557, 0.0323269, 0.0323767", \
            "0.0323173, 0.0323308, 0.0323854, 0.0324587, 0.0325093", \
            "0.0351104, 0.0351312, 0.0351902, 0.0352651, 0.0353148", \
            "0.0435143, 0.0435193, 0.0435611, 0.0436246, 0.0436706" \
          );
        }
      }
    }
  }
}
