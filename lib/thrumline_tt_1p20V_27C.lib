/* thrumline_tt_1p20V_27C: Thrumline cells at mos_tt, VDD 1.2 V, 27 C.
   Written by flow/liberty/char.py from ngspice runs (flow/liberty/arc.sp, leak.sp, one
   thread each) on each cell's Magic-extracted layout (C parasitics). Do not edit.
   Input: a linear ramp whose 0-100 % time is the 20-80 % transition / 0.6.
   Delays 50 % to 50 %; transitions 20-80 %, reported as measured (slew_derate_from_library 1).
   Table indices (index_1 input transition, ns; index_2 load, pF): the range and the number
   of points of the tables of each cell's kit reference cell in sg13g2_stdcell_typ_1p20V_25C.lib, spaced
   geometrically; default_max_transition is that file's.
   rise/fall_capacitance: charge into the pin over its own rising/falling ramp / VDD, at
   input transition index_1[1] and load index_2[0]; capacitance is their mean.
   internal_power, named by the output edge, energy per transition (pJ): rise_power = VDD x
   (VDD charge until the output settles - the charge into the load); fall_power = VDD x VDD
   charge until the output settles. So rise + fall + C_load VDD^2 is one cycle's supply energy.
   max_capacitance: the load at which the worse output transition reaches max_transition,
   input transition the largest index_1.
   leakage_power: VDD x supply current at DC, per input state (pW); cell_leakage_power is
   their mean. A cell without inputs (a tie) has one state, so cell_leakage_power alone, and
   no timing, internal_power or max_capacitance: its output never switches. */
library (thrumline_tt_1p20V_27C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 2.5074;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  operating_conditions (thrumline_tt_1p20V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : thrumline_tt_1p20V_27C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (thr_7x7_0_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
    index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
  }
  power_lut_template (thr_7x7_0_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
    index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
  }
  lu_table_template (thr_7x7_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
    index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
  }
  power_lut_template (thr_7x7_1_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
    index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
  }
  cell (thr_inv_x1) {
    area : 9.6768;
    cell_footprint : "thr_inv";
    cell_leakage_power : 48.6642;
    leakage_power () {
      value : 40.1948;
      when : "!A";
    }
    leakage_power () {
      value : 57.1335;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00377941;
      rise_capacitance : 0.00385673;
      fall_capacitance : 0.00370208;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.580483;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_0_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0222711, 0.0272793, 0.039797, 0.0712206, 0.151482, 0.35838, 0.893862", \
            "0.0316862, 0.0371279, 0.0495239, 0.0810575, 0.161511, 0.368537, 0.904081", \
            "0.045, 0.0541258, 0.0715256, 0.103815, 0.184372, 0.391573, 0.927225", \
            "0.0622589, 0.0768243, 0.105031, 0.153159, 0.236669, 0.44393, 0.979706", \
            "0.0834274, 0.105535, 0.149567, 0.227087, 0.350288, 0.563006, 1.09871", \
            "0.107283, 0.139673, 0.20544, 0.325375, 0.523475, 0.826634, 1.36894", \
            "0.128678, 0.175025, 0.270555, 0.448868, 0.755383, 1.24351, 1.97792" \
          );
        }
        rise_transition (thr_7x7_0_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0139799, 0.0206762, 0.0380138, 0.0828783, 0.198952, 0.499128, 1.27648", \
            "0.0183368, 0.0231435, 0.0383149, 0.08288, 0.19895, 0.499127, 1.27648", \
            "0.0309488, 0.0364972, 0.0478076, 0.0847978, 0.19895, 0.499127, 1.27648", \
            "0.0511919, 0.0601705, 0.077255, 0.108086, 0.203338, 0.499127, 1.27648", \
            "0.0841682, 0.098623, 0.126583, 0.173932, 0.254437, 0.506228, 1.27648", \
            "0.140582, 0.162744, 0.206721, 0.283783, 0.405103, 0.612456, 1.28493", \
            "0.243686, 0.276144, 0.342451, 0.462694, 0.65983, 0.958528, 1.49717" \
          );
        }
        cell_fall (thr_7x7_0_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0204661, 0.0245309, 0.0345845, 0.059734, 0.124003, 0.28974, 0.718733", \
            "0.0298958, 0.0347927, 0.0448546, 0.0701469, 0.134572, 0.300401, 0.729435", \
            "0.0438063, 0.0518638, 0.0671546, 0.094088, 0.158618, 0.324571, 0.753676", \
            "0.0631979, 0.0763047, 0.101446, 0.143923, 0.213533, 0.379477, 0.80864", \
            "0.0894625, 0.109902, 0.150076, 0.21959, 0.328479, 0.504375, 0.933276", \
            "0.124644, 0.155333, 0.216887, 0.326982, 0.504888, 0.7727, 1.21649", \
            "0.171196, 0.215917, 0.307236, 0.474936, 0.756551, 1.19445, 1.84235" \
          );
        }
        fall_transition (thr_7x7_0_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0103652, 0.0153725, 0.028346, 0.0619154, 0.148776, 0.373399, 0.955098", \
            "0.0148281, 0.0180905, 0.0289309, 0.0619214, 0.148774, 0.373399, 0.955098", \
            "0.0260507, 0.0304145, 0.0389249, 0.064717, 0.148774, 0.373399, 0.955098", \
            "0.0453198, 0.0525952, 0.066163, 0.0895177, 0.155407, 0.373398, 0.955098", \
            "0.0778135, 0.0900354, 0.11296, 0.150656, 0.21054, 0.385437, 0.955098", \
            "0.134263, 0.153919, 0.191692, 0.255191, 0.351651, 0.501919, 0.9731", \
            "0.237906, 0.267987, 0.327609, 0.431355, 0.593558, 0.830252, 1.21113" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (thr_7x7_0_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.00516383, 0.0052702, 0.00542534, 0.00556068, 0.0056364, 0.0056772, 0.0056928", \
            "0.00505837, 0.00512761, 0.0052632, 0.00543756, 0.00557112, 0.0056472, 0.0056772", \
            "0.00507746, 0.00509494, 0.00515735, 0.00529356, 0.00546768, 0.005592, 0.0056556", \
            "0.0053495, 0.00530816, 0.00526306, 0.00526656, 0.00536724, 0.0055128, 0.0056148", \
            "0.00621685, 0.00608549, 0.00588265, 0.00565428, 0.00550128, 0.0054996, 0.00558", \
            "0.00852926, 0.00825906, 0.00778969, 0.00715356, 0.00648336, 0.0059724, 0.0057408", \
            "0.0142247, 0.0137741, 0.0129092, 0.0115579, 0.00989028, 0.0082176, 0.006918" \
          );
        }
        fall_power (thr_7x7_0_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "-0.00107107, -0.000950576, -0.00079556, -0.00067252, -0.000605423, -0.000575798, -0.000563456", \
            "-0.00122323, -0.00112941, -0.000964733, -0.000783018, -0.000659116, -0.000597887, -0.000571555", \
            "-0.00124738, -0.00121108, -0.00111287, -0.000934808, -0.00075474, -0.000643536, -0.00059081", \
            "-0.00100764, -0.00103975, -0.0010606, -0.00100952, -0.00086217, -0.000712733, -0.00062359", \
            "-0.000166954, -0.000296371, -0.000490139, -0.000688768, -0.000781319, -0.000732319, -0.000648385", \
            "0.00212394, 0.00184916, 0.001372, 0.000737168, 0.000105124, -0.000325559, -0.000497933", \
            "0.00780439, 0.00734221, 0.00645401, 0.00506501, 0.00337712, 0.00176274, 0.000584291" \
          );
        }
      }
    }
  }
  cell (thr_inv_x4) {
    area : 16.9344;
    cell_footprint : "thr_inv";
    cell_leakage_power : 193.924;
    leakage_power () {
      value : 159.313;
      when : "!A";
    }
    leakage_power () {
      value : 228.534;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0154028;
      rise_capacitance : 0.0156313;
      fall_capacitance : 0.0151743;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 2.32426;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_1_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.0178806, 0.0197258, 0.0255976, 0.0438288, 0.101292, 0.287084, 0.892024", \
            "0.0254546, 0.028298, 0.0354971, 0.0535767, 0.111238, 0.297222, 0.902245", \
            "0.0349361, 0.0395339, 0.0513152, 0.0761906, 0.134037, 0.320228, 0.925392", \
            "0.0465846, 0.0536961, 0.0723341, 0.11265, 0.186376, 0.37257, 0.97788", \
            "0.0600044, 0.0705265, 0.0985936, 0.161672, 0.280935, 0.491686, 1.09689", \
            "0.0730372, 0.0881887, 0.129105, 0.223562, 0.411229, 0.738988, 1.36712", \
            "0.0794059, 0.100626, 0.15886, 0.296306, 0.579278, 1.10131, 1.97591" \
          );
        }
        rise_transition (thr_7x7_1_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.00885873, 0.0108728, 0.0185317, 0.043875, 0.126482, 0.395877, 1.27404", \
            "0.0150311, 0.0165631, 0.0215371, 0.0439116, 0.126484, 0.395875, 1.27404", \
            "0.0250414, 0.0277901, 0.0348757, 0.0520441, 0.126485, 0.395875, 1.27404", \
            "0.0414724, 0.0460018, 0.0575908, 0.0820245, 0.140623, 0.395875, 1.27404", \
            "0.0689399, 0.076001, 0.0944822, 0.134363, 0.207155, 0.412454, 1.27404", \
            "0.117789, 0.128294, 0.156428, 0.219359, 0.337309, 0.541396, 1.28261", \
            "0.211493, 0.226149, 0.26687, 0.362009, 0.549414, 0.872726, 1.49545" \
          );
        }
        cell_fall (thr_7x7_1_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.0169357, 0.0184908, 0.0233632, 0.0382401, 0.0849649, 0.236118, 0.728349", \
            "0.0246102, 0.0271141, 0.0334881, 0.0485308, 0.0954645, 0.246764, 0.739053", \
            "0.0351756, 0.039279, 0.0497543, 0.0717367, 0.119447, 0.270913, 0.763298", \
            "0.0494923, 0.0560104, 0.0729315, 0.109044, 0.174244, 0.325817, 0.818271", \
            "0.0687168, 0.0786193, 0.104784, 0.162538, 0.269419, 0.450857, 0.942926", \
            "0.0944724, 0.10903, 0.14805, 0.236658, 0.408206, 0.700823, 1.22619", \
            "0.129149, 0.149857, 0.206319, 0.337899, 0.602675, 1.07685, 1.85391" \
          );
        }
        fall_transition (thr_7x7_1_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.00682486, 0.00829899, 0.0139846, 0.0332466, 0.0960397, 0.300823, 0.968368", \
            "0.0121075, 0.0134798, 0.0171316, 0.0334862, 0.0960413, 0.300822, 0.968368", \
            "0.0214412, 0.0236814, 0.0293387, 0.0420924, 0.0963156, 0.300822, 0.968368", \
            "0.0374239, 0.0412385, 0.0507744, 0.0703033, 0.112371, 0.300822, 0.968368", \
            "0.0647325, 0.0709735, 0.0868753, 0.119773, 0.177532, 0.322579, 0.968368", \
            "0.113659, 0.123368, 0.148683, 0.202937, 0.299497, 0.458441, 0.985314", \
            "0.207459, 0.221551, 0.259754, 0.345448, 0.505293, 0.766771, 1.22006" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (thr_7x7_1_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.0175818, 0.0178153, 0.0183832, 0.0191904, 0.0197688, 0.020016, 0.020112", \
            "0.017394, 0.0175085, 0.0178442, 0.0185892, 0.019416, 0.0198768, 0.020052", \
            "0.0177108, 0.0177116, 0.0177778, 0.0181208, 0.018912, 0.0196308, 0.019968", \
            "0.0190601, 0.0189333, 0.0186859, 0.0184429, 0.0186192, 0.0192912, 0.019812", \
            "0.0228974, 0.0225846, 0.021868, 0.0207308, 0.0196404, 0.019338, 0.019692", \
            "0.0326143, 0.0320545, 0.0306449, 0.0280045, 0.0246, 0.0216588, 0.020328", \
            "0.0558545, 0.0550046, 0.0527255, 0.0478327, 0.0402036, 0.031692, 0.024984" \
          );
        }
        fall_power (thr_7x7_1_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "-0.00571523, -0.00542297, -0.0047553, -0.00390647, -0.00338314, -0.00317834, -0.00310946", \
            "-0.00606035, -0.00590102, -0.00543847, -0.00453472, -0.00369595, -0.00328796, -0.0031417", \
            "-0.00587299, -0.00584393, -0.00569486, -0.00514526, -0.00419317, -0.00350654, -0.0032173", \
            "-0.00461873, -0.00473066, -0.00493464, -0.00504407, -0.004603, -0.00382082, -0.0033458", \
            "-0.000859792, -0.00117015, -0.00187837, -0.00295958, -0.00384338, -0.00384679, -0.00344198", \
            "0.00879602, 0.00822576, 0.00679153, 0.00411352, 0.000776207, -0.00183619, -0.0028446", \
            "0.0319996, 0.0311276, 0.0287868, 0.0237594, 0.0159552, 0.00758393, 0.001438" \
          );
        }
      }
    }
  }
  cell (thr_tap) {
    area : 4.8384;
    is_well_tap : true;
    dont_use : true;
    dont_touch : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
