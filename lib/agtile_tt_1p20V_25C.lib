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
            "0.181753, 0.191547, 0.205896, 0.219753, 0.240384", \
            "0.193721, 0.203514, 0.217864, 0.231722, 0.252352", \
            "0.227586, 0.237351, 0.251709, 0.265588, 0.286208", \
            "0.300711, 0.310466, 0.324789, 0.338652, 0.359271", \
            "0.421605, 0.431382, 0.445707, 0.459551, 0.480171" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0205466, 0.0303458, 0.0484165, 0.0675274, 0.0968596", \
            "0.0205246, 0.0303217, 0.0484078, 0.0675188, 0.096858", \
            "0.0202607, 0.0302751, 0.0484413, 0.0675273, 0.096847", \
            "0.0201428, 0.0301975, 0.0483776, 0.0674788, 0.0967727", \
            "0.0206251, 0.0303694, 0.048374, 0.0674598, 0.0967261" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.420984, 0.43156, 0.446689, 0.46062, 0.477772", \
            "0.433477, 0.444056, 0.459186, 0.473126, 0.49032", \
            "0.467828, 0.478398, 0.493525, 0.50746, 0.524714", \
            "0.550105, 0.560677, 0.575812, 0.589837, 0.607804", \
            "0.700757, 0.711369, 0.726539, 0.740723, 0.760147" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0208015, 0.0308111, 0.0480625, 0.0659904, 0.0935022", \
            "0.0208046, 0.0307725, 0.0480595, 0.065996, 0.0934885", \
            "0.0205974, 0.0307874, 0.0480906, 0.0659473, 0.0935201", \
            "0.0207101, 0.0308152, 0.0480916, 0.0659583, 0.0934591", \
            "0.0209759, 0.0309747, 0.0481778, 0.066044, 0.093456" \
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
            "0.130498, 0.140241, 0.154578, 0.16845, 0.189096", \
            "0.143659, 0.153404, 0.167733, 0.181597, 0.20225", \
            "0.171326, 0.181063, 0.195396, 0.209266, 0.229911", \
            "0.229059, 0.238926, 0.253297, 0.267159, 0.287789", \
            "0.320899, 0.331384, 0.345999, 0.359868, 0.380483" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0201684, 0.029999, 0.0482524, 0.067405, 0.0967596", \
            "0.0203273, 0.0301526, 0.0482962, 0.0674468, 0.0967509", \
            "0.0201482, 0.0299894, 0.0482441, 0.0674017, 0.0967566", \
            "0.0209755, 0.0306046, 0.0485517, 0.0675983, 0.0968449", \
            "0.0237963, 0.0328422, 0.0499166, 0.0684431, 0.0973174" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.412914, 0.423504, 0.438656, 0.452832, 0.472321", \
            "0.422169, 0.432755, 0.447906, 0.46207, 0.481418", \
            "0.454479, 0.465074, 0.480227, 0.494408, 0.513923", \
            "0.542803, 0.553448, 0.568631, 0.582881, 0.603139", \
            "0.682403, 0.693054, 0.708269, 0.722562, 0.743296" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0210608, 0.0310563, 0.0482367, 0.0660642, 0.0934644", \
            "0.0210623, 0.0310564, 0.0482365, 0.066065, 0.0934688", \
            "0.0211044, 0.0310457, 0.0482089, 0.0660756, 0.0934691", \
            "0.0210409, 0.0309183, 0.0481735, 0.0660501, 0.0934053", \
            "0.0210978, 0.0309673, 0.048199, 0.0660657, 0.0933873" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0251358, 0.0253259, 0.0255028, 0.0255528, 0.0249592", \
            "0.0247951, 0.0249846, 0.0251611, 0.0252103, 0.0246043", \
            "0.0244687, 0.0246579, 0.0248348, 0.024886, 0.0243064", \
            "0.024383, 0.0245717, 0.0247479, 0.0248114, 0.0244232", \
            "0.0253178, 0.0254915, 0.0256618, 0.02575, 0.0256141" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.004, 0.01, 0.02, 0.03, 0.045");
          values ( \
            "0.0251358, 0.0253259, 0.0255028, 0.0255528, 0.0249592", \
            "0.0247951, 0.0249846, 0.0251611, 0.0252103, 0.0246043", \
            "0.0244687, 0.0246579, 0.0248348, 0.024886, 0.0243064", \
            "0.024383, 0.0245717, 0.0247479, 0.0248114, 0.0244232", \
            "0.0253178, 0.0254915, 0.0256618, 0.02575, 0.0256141" \
          );
        }
      }
    }
  }
  cell (ag_ndetsaff) {
    area : 51.6096;
    cell_leakage_power : 348.261;
    leakage_power () {
      value : 287.367;
      when : "!D&!PULS&!Q";
    }
    leakage_power () {
      value : 314.542;
      when : "!D&!PULS&Q";
    }
    leakage_power () {
      value : 312.205;
      when : "D&!PULS&!Q";
    }
    leakage_power () {
      value : 285.029;
      when : "D&!PULS&Q";
    }
    leakage_power () {
      value : 348.261;
      when : "!D&PULS&!Q";
    }
    leakage_power () {
      value : 345.923;
      when : "D&PULS&Q";
    }
    latch (IQ, IQN) {
      enable : "PULS";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00257728;
      rise_capacitance : 0.00257725;
      fall_capacitance : 0.00257731;
      max_transition : 1;
      timing () {
        related_pin : "PULS";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.04, 0.06, 0.08");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "0.399133, 0.448374, 0.533163", \
            "0.376867, 0.42828, 0.516021", \
            "0.369942, 0.426543, 0.510613", \
            "0.419134, 0.47323, 0.538597" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.04, 0.06, 0.08");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "0.641737, 0.689003, 0.768241", \
            "0.643058, 0.691756, 0.773019", \
            "0.637768, 0.687182, 0.768973", \
            "0.633448, 0.683579, 0.765896" \
          );
        }
      }
      timing () {
        related_pin : "PULS";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.04, 0.06, 0.08");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "0.0182245, 0.0167457, 0.123279", \
            "0.0384107, 0.0173088, 0.109716", \
            "0.0613879, 0.0384756, 0.118741", \
            "0.0837516, 0.0546014, 0.13187" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.04, 0.06, 0.08");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "-0.0198804, 0.0452245, 0.202103", \
            "0.00926759, 0.0378888, 0.206228", \
            "0.0542906, 0.0465727, 0.206146", \
            "0.0910962, 0.0622393, 0.236244" \
          );
        }
      }
    }
    pin (PULS) {
      direction : input;
      clock : true;
      capacitance : 0.00625853;
      rise_capacitance : 0.00660816;
      fall_capacitance : 0.00590889;
      max_transition : 1;
      min_pulse_width_high : 0.237656;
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
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.227432, 0.239689, 0.26275, 0.298987, 0.333766", \
            "0.241282, 0.2535, 0.276569, 0.312788, 0.347558", \
            "0.277665, 0.289817, 0.312782, 0.348863, 0.383535", \
            "0.374886, 0.386717, 0.409072, 0.444312, 0.478334", \
            "0.500347, 0.51247, 0.535069, 0.57004, 0.603389", \
            "0.607444, 0.620453, 0.644502, 0.68135, 0.716198" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.113085, 0.126947, 0.153886, 0.196839, 0.237451", \
            "0.113131, 0.126992, 0.15391, 0.19683, 0.237446", \
            "0.113225, 0.127056, 0.153921, 0.196757, 0.237307", \
            "0.114287, 0.128035, 0.154701, 0.197242, 0.237573", \
            "0.131455, 0.144624, 0.169862, 0.209758, 0.247945", \
            "0.150659, 0.164371, 0.190204, 0.230365, 0.268036" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.515425, 0.535554, 0.573418, 0.635647, 0.698053", \
            "0.52935, 0.549487, 0.587355, 0.649594, 0.712", \
            "0.572247, 0.592376, 0.630263, 0.692531, 0.75496", \
            "0.717176, 0.737304, 0.775224, 0.837578, 0.900052", \
            "0.938865, 0.958981, 0.99694, 1.05936, 1.12189", \
            "1.16383, 1.18395, 1.22194, 1.28441, 1.34696" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.185827, 0.195929, 0.226865, 0.294297, 0.368654", \
            "0.185812, 0.195953, 0.226873, 0.294315, 0.368655", \
            "0.185688, 0.195833, 0.226838, 0.294315, 0.368688", \
            "0.184984, 0.195404, 0.226719, 0.294447, 0.3689", \
            "0.18421, 0.194851, 0.226627, 0.294643, 0.369272", \
            "0.183884, 0.194649, 0.226569, 0.294738, 0.369417" \
          );
        }
      }
      timing () {
        related_pin : "PULS";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.01, 0.015, 0.02, 0.025, 0.03");
          values ( \
            "0.163831, 0.174506, 0.194447, 0.210162, 0.225307, 0.240003, 0.254329", \
            "0.175629, 0.186336, 0.206381, 0.222179, 0.237397, 0.252154, 0.266531", \
            "0.21111, 0.221894, 0.242091, 0.258007, 0.27332, 0.288153, 0.302589", \
            "0.266878, 0.27772, 0.298028, 0.314019, 0.329393, 0.344271, 0.35874", \
            "0.323908, 0.334776, 0.355138, 0.371181, 0.386609, 0.401536, 0.416045", \
            "0.46496, 0.477253, 0.499831, 0.51742, 0.534285, 0.550547, 0.566277", \
            "0.584913, 0.598434, 0.62282, 0.641613, 0.659599, 0.677024, 0.694014" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.01, 0.015, 0.02, 0.025, 0.03");
          values ( \
            "0.101961, 0.113603, 0.135536, 0.153144, 0.170582, 0.187982, 0.205406", \
            "0.101778, 0.113419, 0.135287, 0.152861, 0.1703, 0.187692, 0.205134", \
            "0.101, 0.112617, 0.134538, 0.152143, 0.169618, 0.187049, 0.204528", \
            "0.0995083, 0.11122, 0.13339, 0.151199, 0.168809, 0.186363, 0.203965", \
            "0.0999724, 0.111574, 0.133563, 0.151363, 0.16893, 0.186524, 0.204155", \
            "0.108841, 0.12071, 0.143142, 0.161026, 0.178435, 0.195764, 0.213061", \
            "0.11673, 0.128619, 0.151264, 0.16934, 0.187119, 0.204788, 0.222553" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.01, 0.015, 0.02, 0.025, 0.03");
          values ( \
            "0.191478, 0.213728, 0.241575, 0.258775, 0.273963, 0.288173, 0.301859", \
            "0.203215, 0.225607, 0.253455, 0.27071, 0.285926, 0.300171, 0.3139", \
            "0.235159, 0.257239, 0.284928, 0.302144, 0.317354, 0.331612, 0.345367", \
            "0.285937, 0.306773, 0.333741, 0.350664, 0.365727, 0.37989, 0.393577", \
            "0.340825, 0.360231, 0.38612, 0.4027, 0.417536, 0.43154, 0.445113", \
            "0.4936, 0.509236, 0.53204, 0.547567, 0.561742, 0.575182, 0.588376", \
            "0.623213, 0.637436, 0.65958, 0.675281, 0.689935, 0.704049, 0.717864" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.01, 0.015, 0.02, 0.025, 0.03");
          values ( \
            "0.161098, 0.157821, 0.144378, 0.136317, 0.136116, 0.142887, 0.153755", \
            "0.161377, 0.158194, 0.144896, 0.136862, 0.136583, 0.14335, 0.154332", \
            "0.16013, 0.158702, 0.146177, 0.138161, 0.137697, 0.14429, 0.155173", \
            "0.159463, 0.157286, 0.148595, 0.140516, 0.139594, 0.145724, 0.156307", \
            "0.169159, 0.163179, 0.149537, 0.142795, 0.141482, 0.147087, 0.157334", \
            "0.204958, 0.19086, 0.162639, 0.145541, 0.140543, 0.146102, 0.156743", \
            "0.228656, 0.209988, 0.173475, 0.151309, 0.146095, 0.152807, 0.164123" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0577074, 0.0580799, 0.0588717, 0.0602381, 0.061578", \
            "0.0575534, 0.0579245, 0.0587148, 0.06008, 0.0614191", \
            "0.0573606, 0.0577202, 0.0584905, 0.0598322, 0.0611564", \
            "0.0588449, 0.0591362, 0.059778, 0.0609401, 0.0621274", \
            "0.0625689, 0.0627889, 0.0632984, 0.0642575, 0.0652731", \
            "0.066533, 0.0667193, 0.0671526, 0.0679912, 0.0688996" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.03");
          values ( \
            "0.0862124, 0.086102, 0.0859131, 0.0856936, 0.0855381", \
            "0.086349, 0.0862404, 0.086054, 0.0858385, 0.0856875", \
            "0.0878857, 0.0877783, 0.0875969, 0.087391, 0.0872496", \
            "0.0963459, 0.0962392, 0.0960636, 0.0958705, 0.0957413", \
            "0.111445, 0.111339, 0.111166, 0.110977, 0.110852", \
            "0.127252, 0.127149, 0.12698, 0.126799, 0.12668" \
          );
        }
      }
      internal_power () {
        related_pin : "PULS";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.01, 0.015, 0.02, 0.025, 0.03");
          values ( \
            "0.027881, 0.0279497, 0.0281355, 0.0283338, 0.0285627, 0.0288165, 0.0290883", \
            "0.0275361, 0.027625, 0.0278459, 0.0280681, 0.0283175, 0.0285878, 0.0288715", \
            "0.0276942, 0.0278123, 0.0280832, 0.0283366, 0.0286091, 0.0288958, 0.0291919", \
            "0.0289455, 0.0290807, 0.0293734, 0.0296364, 0.0299131, 0.0302003, 0.0304949", \
            "0.0305779, 0.0307251, 0.0310301, 0.0312962, 0.0315722, 0.0318565, 0.0321473", \
            "0.0349602, 0.0351645, 0.0355425, 0.0358564, 0.0361728, 0.0364869, 0.0368002", \
            "0.0388919, 0.0391361, 0.0395851, 0.0399378, 0.0402808, 0.0406184, 0.0409528" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.12, 0.235, 0.35, 0.675, 1");
          index_2 ("0.001, 0.004, 0.01, 0.015, 0.02, 0.025, 0.03");
          values ( \
            "0.0294115, 0.0296761, 0.0299444, 0.0300507, 0.0301002, 0.0301132, 0.0301015", \
            "0.0291051, 0.0293793, 0.0296575, 0.0297678, 0.0298197, 0.0298344, 0.0298241", \
            "0.0289552, 0.029193, 0.02944, 0.0295374, 0.0295808, 0.0295897, 0.0295752", \
            "0.0298184, 0.0299483, 0.0300854, 0.0301311, 0.0301379, 0.0301193, 0.0300835", \
            "0.0313357, 0.0313707, 0.031396, 0.0313825, 0.0313444, 0.0312898, 0.0312246", \
            "0.035783, 0.0356643, 0.0354942, 0.035366, 0.035231, 0.0350915, 0.0349517", \
            "0.0398398, 0.0396521, 0.0393897, 0.0391985, 0.0390047, 0.0388083, 0.0386141" \
          );
        }
      }
    }
  }
}
