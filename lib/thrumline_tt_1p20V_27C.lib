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
    index_2 ("0.001, 0.002904, 0.008434, 0.02449, 0.07114, 0.2066, 0.6");
  }
  power_lut_template (thr_7x7_0_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
    index_2 ("0.001, 0.002904, 0.008434, 0.02449, 0.07114, 0.2066, 0.6");
  }
  lu_table_template (thr_7x7_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
    index_2 ("0.001, 0.003659, 0.01339, 0.04899, 0.1793, 0.6559, 2.4");
  }
  power_lut_template (thr_7x7_1_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
    index_2 ("0.001, 0.003659, 0.01339, 0.04899, 0.1793, 0.6559, 2.4");
  }
  lu_table_template (thr_7x7_2_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
    index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
  }
  power_lut_template (thr_7x7_2_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
    index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
  }
  lu_table_template (thr_7x7_3_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
    index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
  }
  power_lut_template (thr_7x7_3_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
    index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
  }
  cell (thr_buf_x2) {
    area : 16.9344;
    cell_footprint : "thr_buf";
    cell_leakage_power : 165.231;
    leakage_power () {
      value : 196.652;
      when : "!A";
    }
    leakage_power () {
      value : 133.81;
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
      capacitance : 0.00309444;
      rise_capacitance : 0.0031291;
      fall_capacitance : 0.00305978;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 1.15964;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_0_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002904, 0.008434, 0.02449, 0.07114, 0.2066, 0.6");
          values ( \
            "0.0632133, 0.067708, 0.0784388, 0.104484, 0.174705, 0.375791, 0.958774", \
            "0.0734859, 0.0779644, 0.0886341, 0.114621, 0.18491, 0.386049, 0.969044", \
            "0.0972059, 0.101619, 0.11217, 0.138053, 0.208437, 0.409746, 0.992816", \
            "0.141153, 0.14631, 0.157853, 0.184127, 0.254217, 0.455539, 1.03869", \
            "0.204959, 0.211696, 0.226313, 0.255407, 0.325595, 0.526268, 1.10904", \
            "0.29486, 0.303401, 0.322663, 0.35917, 0.431957, 0.631375, 1.21313", \
            "0.422726, 0.432937, 0.457455, 0.506159, 0.591804, 0.791135, 1.37138" \
          );
        }
        rise_transition (thr_7x7_0_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002904, 0.008434, 0.02449, 0.07114, 0.2066, 0.6");
          values ( \
            "0.0185477, 0.0221956, 0.0328771, 0.0656618, 0.165034, 0.456206, 1.30228", \
            "0.0185654, 0.0222078, 0.0329057, 0.0656742, 0.165036, 0.456206, 1.30228", \
            "0.0188773, 0.0225105, 0.0331122, 0.0657416, 0.165039, 0.456206, 1.30228", \
            "0.0254272, 0.028517, 0.0375467, 0.067526, 0.165213, 0.456206, 1.30228", \
            "0.038217, 0.0416024, 0.0500585, 0.0756257, 0.167869, 0.456693, 1.30228", \
            "0.0587825, 0.0627886, 0.0726472, 0.0954942, 0.176165, 0.45918, 1.30297", \
            "0.092324, 0.096646, 0.108605, 0.13475, 0.202342, 0.466952, 1.30603" \
          );
        }
        cell_fall (thr_7x7_0_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002904, 0.008434, 0.02449, 0.07114, 0.2066, 0.6");
          values ( \
            "0.0689241, 0.0733553, 0.0835295, 0.105946, 0.161056, 0.314916, 0.759743", \
            "0.0787149, 0.0831205, 0.0932441, 0.115659, 0.170815, 0.324696, 0.769529", \
            "0.10137, 0.105717, 0.115755, 0.138177, 0.193464, 0.347447, 0.79232", \
            "0.143534, 0.148454, 0.159412, 0.182756, 0.23826, 0.392232, 0.837123", \
            "0.201811, 0.207999, 0.221519, 0.247987, 0.305347, 0.459435, 0.903651", \
            "0.276788, 0.284543, 0.301981, 0.334957, 0.397049, 0.550918, 0.994896", \
            "0.368294, 0.377639, 0.399803, 0.443348, 0.518589, 0.676293, 1.11892" \
          );
        }
        fall_transition (thr_7x7_0_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002904, 0.008434, 0.02449, 0.07114, 0.2066, 0.6");
          values ( \
            "0.0190764, 0.0220877, 0.0302941, 0.0534893, 0.122705, 0.329243, 0.931774", \
            "0.0190946, 0.0221141, 0.0303321, 0.0535085, 0.122708, 0.329243, 0.931774", \
            "0.0192914, 0.0223322, 0.0305421, 0.0536153, 0.122723, 0.329243, 0.931773", \
            "0.0253576, 0.0279964, 0.0352039, 0.0563398, 0.123385, 0.329257, 0.931774", \
            "0.038143, 0.0408727, 0.047658, 0.0663174, 0.128748, 0.330701, 0.931775", \
            "0.0590537, 0.0621296, 0.0697075, 0.0868995, 0.141036, 0.335357, 0.933729", \
            "0.0929566, 0.0962909, 0.105372, 0.124937, 0.171802, 0.348289, 0.938767" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (thr_7x7_0_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002904, 0.008434, 0.02449, 0.07114, 0.2066, 0.6");
          values ( \
            "0.00877435, 0.00892034, 0.00924936, 0.00970536, 0.00998748, 0.0100728, 0.010092", \
            "0.00862784, 0.008764, 0.00905712, 0.00948252, 0.00980532, 0.0099204, 0.0099456", \
            "0.00844561, 0.00853928, 0.00875736, 0.0091308, 0.00952032, 0.0097308, 0.0097968", \
            "0.0085152, 0.00854851, 0.00866868, 0.00894984, 0.00934752, 0.00966, 0.009798", \
            "0.0092672, 0.00920363, 0.009186, 0.00931536, 0.00963168, 0.0099948, 0.0102192", \
            "0.0116281, 0.0113658, 0.011086, 0.0109742, 0.011106, 0.0114216, 0.0117108", \
            "0.0176932, 0.01715, 0.0163273, 0.0157363, 0.015534, 0.0156636, 0.0159384" \
          );
        }
        fall_power (thr_7x7_0_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002904, 0.008434, 0.02449, 0.07114, 0.2066, 0.6");
          values ( \
            "0.0140833, 0.0142518, 0.0146214, 0.0150719, 0.0153217, 0.0154114, 0.015444", \
            "0.0139487, 0.0141019, 0.0144377, 0.0148829, 0.0151681, 0.0152729, 0.0153053", \
            "0.0137927, 0.013901, 0.0141634, 0.0145873, 0.014959, 0.0151342, 0.0151955", \
            "0.013902, 0.0139361, 0.0140846, 0.01443, 0.0148579, 0.0151345, 0.0152472", \
            "0.0147372, 0.014645, 0.0146182, 0.014795, 0.0151805, 0.0155384, 0.0157206", \
            "0.0172235, 0.0169225, 0.0165691, 0.0164543, 0.0166627, 0.0170204, 0.0172745", \
            "0.0233814, 0.0228365, 0.021934, 0.0212323, 0.0210698, 0.0212797, 0.0215606" \
          );
        }
      }
    }
  }
  cell (thr_buf_x8) {
    area : 38.7072;
    cell_footprint : "thr_buf";
    cell_leakage_power : 632.331;
    leakage_power () {
      value : 769.145;
      when : "!A";
    }
    leakage_power () {
      value : 495.517;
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
      capacitance : 0.00966521;
      rise_capacitance : 0.00981342;
      fall_capacitance : 0.009517;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 4.63919;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_1_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.003659, 0.01339, 0.04899, 0.1793, 0.6559, 2.4");
          values ( \
            "0.0592041, 0.0610081, 0.0666611, 0.0828679, 0.13315, 0.310409, 0.95663", \
            "0.0694859, 0.0712876, 0.0769217, 0.0930496, 0.143321, 0.320655, 0.966903", \
            "0.0931939, 0.0949668, 0.100527, 0.116513, 0.166736, 0.344241, 0.990593", \
            "0.135913, 0.138071, 0.144605, 0.161766, 0.211946, 0.389254, 1.03568", \
            "0.197354, 0.20013, 0.208658, 0.229802, 0.28179, 0.458408, 1.10421", \
            "0.283332, 0.286701, 0.297498, 0.32536, 0.384717, 0.560182, 1.20478", \
            "0.403698, 0.407525, 0.42041, 0.456473, 0.533314, 0.712986, 1.35562" \
          );
        }
        rise_transition (thr_7x7_1_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.003659, 0.01339, 0.04899, 0.1793, 0.6559, 2.4");
          values ( \
            "0.0165752, 0.0178712, 0.0225218, 0.0399447, 0.108236, 0.364113, 1.30184", \
            "0.0165904, 0.0178789, 0.022543, 0.0399722, 0.108239, 0.364113, 1.30185", \
            "0.0169588, 0.0182439, 0.0228536, 0.0401334, 0.108255, 0.364113, 1.30185", \
            "0.0238716, 0.0250131, 0.028929, 0.0438608, 0.108947, 0.364114, 1.30184", \
            "0.0365276, 0.0378161, 0.0420938, 0.0553598, 0.113579, 0.364914, 1.30184", \
            "0.0571803, 0.0585781, 0.0635869, 0.0781629, 0.127088, 0.367997, 1.3026", \
            "0.0913103, 0.0926695, 0.0980447, 0.115956, 0.16218, 0.378352, 1.30578" \
          );
        }
        cell_fall (thr_7x7_1_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.003659, 0.01339, 0.04899, 0.1793, 0.6559, 2.4");
          values ( \
            "0.0681239, 0.0699722, 0.0757, 0.0910759, 0.132531, 0.26876, 0.761909", \
            "0.0778691, 0.0797118, 0.0854147, 0.100739, 0.142214, 0.278478, 0.77164", \
            "0.100561, 0.102381, 0.10802, 0.123255, 0.164789, 0.301179, 0.794399", \
            "0.143226, 0.145303, 0.151638, 0.168, 0.210227, 0.346576, 0.839816", \
            "0.202585, 0.205156, 0.213087, 0.232916, 0.278539, 0.415685, 0.908032", \
            "0.280435, 0.283528, 0.293404, 0.318873, 0.372254, 0.510677, 1.00267", \
            "0.379141, 0.382699, 0.39454, 0.427213, 0.496033, 0.643588, 1.13413" \
          );
        }
        fall_transition (thr_7x7_1_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.003659, 0.01339, 0.04899, 0.1793, 0.6559, 2.4");
          values ( \
            "0.0183083, 0.0194429, 0.0233109, 0.0363682, 0.0837442, 0.264269, 0.931987", \
            "0.0183164, 0.0194543, 0.0233336, 0.0364026, 0.0837527, 0.264269, 0.931987", \
            "0.0184545, 0.0196009, 0.0235124, 0.0365599, 0.0837945, 0.26427, 0.931987", \
            "0.0246774, 0.025676, 0.029069, 0.040617, 0.0851907, 0.264316, 0.931987", \
            "0.0376712, 0.0387143, 0.0422006, 0.0527797, 0.0929111, 0.26645, 0.931989", \
            "0.0589013, 0.0599883, 0.0638724, 0.0751972, 0.109894, 0.272444, 0.934021", \
            "0.0933699, 0.0944457, 0.098626, 0.112268, 0.146372, 0.289269, 0.939268" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (thr_7x7_1_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.003659, 0.01339, 0.04899, 0.1793, 0.6559, 2.4");
          values ( \
            "0.0314378, 0.0316389, 0.0323148, 0.0340003, 0.035898, 0.0366852, 0.036888", \
            "0.0309503, 0.0311438, 0.0317732, 0.0332762, 0.035166, 0.0361236, 0.036384", \
            "0.0304532, 0.030577, 0.0310062, 0.0321592, 0.0340032, 0.0353628, 0.035844", \
            "0.0309796, 0.0309829, 0.0311105, 0.0317776, 0.0333276, 0.034986, 0.035808", \
            "0.0341396, 0.0339096, 0.0335346, 0.0334896, 0.0344052, 0.0360468, 0.037212", \
            "0.0434405, 0.0428135, 0.0413933, 0.0400316, 0.039876, 0.0410136, 0.04236", \
            "0.0662659, 0.0652376, 0.0623719, 0.0581784, 0.055998, 0.0559524, 0.057084" \
          );
        }
        fall_power (thr_7x7_1_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.003659, 0.01339, 0.04899, 0.1793, 0.6559, 2.4");
          values ( \
            "0.0484908, 0.0486865, 0.0494164, 0.0512656, 0.0531311, 0.0539215, 0.0541544", \
            "0.0480359, 0.0482185, 0.048894, 0.0505937, 0.0525088, 0.0533987, 0.0536612", \
            "0.0476227, 0.047748, 0.0482281, 0.0496003, 0.0516016, 0.052839, 0.0532649", \
            "0.0483822, 0.0483515, 0.0484531, 0.0492612, 0.0510907, 0.0527189, 0.0534197", \
            "0.0520049, 0.051694, 0.0511238, 0.0510302, 0.0522289, 0.0540055, 0.0550258", \
            "0.0618053, 0.0611362, 0.0594845, 0.0577085, 0.0576721, 0.0590999, 0.0603733", \
            "0.0848652, 0.0838685, 0.0809864, 0.0762035, 0.0737065, 0.0740068, 0.075235" \
          );
        }
      }
    }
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
      capacitance : 0.00378286;
      rise_capacitance : 0.00386037;
      fall_capacitance : 0.00370536;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.580501;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0222133, 0.0272232, 0.0397431, 0.0711678, 0.15143, 0.358328, 0.89381", \
            "0.0316141, 0.0370734, 0.0494702, 0.0810045, 0.161458, 0.368485, 0.904029", \
            "0.0448822, 0.0540336, 0.0714612, 0.103762, 0.184319, 0.39152, 0.927173", \
            "0.0620737, 0.0766756, 0.104926, 0.153093, 0.236616, 0.443877, 0.979654", \
            "0.0831502, 0.105307, 0.1494, 0.22698, 0.350225, 0.562953, 1.09866", \
            "0.106879, 0.139336, 0.205188, 0.325206, 0.523371, 0.826574, 1.36888", \
            "0.128104, 0.17454, 0.270186, 0.448612, 0.75522, 1.24342, 1.97787" \
          );
        }
        rise_transition (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0139031, 0.0206009, 0.0379386, 0.0828027, 0.198876, 0.499052, 1.27641", \
            "0.0182905, 0.0230833, 0.0382445, 0.0828047, 0.198875, 0.499051, 1.27641", \
            "0.0308782, 0.0364418, 0.0477539, 0.0847282, 0.198874, 0.499051, 1.27641", \
            "0.0510755, 0.0600808, 0.0771924, 0.108035, 0.203269, 0.499051, 1.27641", \
            "0.0839857, 0.0984749, 0.12648, 0.173867, 0.254384, 0.506157, 1.27641", \
            "0.140303, 0.162515, 0.206555, 0.283677, 0.40504, 0.612401, 1.28485", \
            "0.243284, 0.275804, 0.342197, 0.462525, 0.659728, 0.958468, 1.49712" \
          );
        }
        cell_fall (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.020419, 0.0244855, 0.0345412, 0.0596919, 0.123961, 0.289698, 0.718692", \
            "0.0298331, 0.0347431, 0.044811, 0.0701045, 0.13453, 0.300359, 0.729394", \
            "0.0437024, 0.0517818, 0.0670985, 0.0940455, 0.158576, 0.324529, 0.753634", \
            "0.0630303, 0.0761706, 0.101353, 0.143865, 0.213491, 0.379435, 0.808598", \
            "0.0892048, 0.109692, 0.149925, 0.219495, 0.328423, 0.504333, 0.933234", \
            "0.124259, 0.155015, 0.216653, 0.326828, 0.504795, 0.772647, 1.21645", \
            "0.170639, 0.215451, 0.306886, 0.474698, 0.756402, 1.19436, 1.8423" \
          );
        }
        fall_transition (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0103095, 0.0153159, 0.0282886, 0.0618586, 0.14872, 0.373343, 0.955042", \
            "0.0148, 0.0180504, 0.0288796, 0.0618643, 0.148717, 0.373342, 0.955041", \
            "0.0259918, 0.0303686, 0.0388902, 0.0646679, 0.148717, 0.373342, 0.955041", \
            "0.0452266, 0.0525209, 0.066112, 0.0894849, 0.155357, 0.373342, 0.955041", \
            "0.0776558, 0.0899121, 0.112876, 0.150605, 0.210506, 0.385386, 0.955041", \
            "0.134012, 0.153718, 0.191552, 0.255106, 0.351602, 0.501883, 0.973048", \
            "0.237529, 0.267676, 0.327385, 0.431212, 0.593475, 0.830205, 1.21109" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (thr_7x7_2_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.00514541, 0.00525224, 0.00540794, 0.00554352, 0.00561948, 0.0056604, 0.005676", \
            "0.00504055, 0.00510992, 0.0052458, 0.0054204, 0.00555408, 0.0056304, 0.0056604", \
            "0.00506034, 0.0050777, 0.00514007, 0.0052764, 0.00545064, 0.005574, 0.0056376", \
            "0.0053332, 0.00529156, 0.00524614, 0.00524952, 0.0053502, 0.005496, 0.005598", \
            "0.00620171, 0.00606977, 0.00586633, 0.00563748, 0.00548436, 0.0054828, 0.0055632", \
            "0.00851582, 0.00824478, 0.00777433, 0.00713736, 0.00646656, 0.0059556, 0.005724", \
            "0.0142134, 0.0137617, 0.0128954, 0.0115427, 0.00987408, 0.0082008, 0.0069012" \
          );
        }
        fall_power (thr_7x7_2_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "-0.00108171, -0.000960581, -0.000804908, -0.00068156, -0.000614371, -0.00058473, -0.000572384", \
            "-0.00123334, -0.00113929, -0.000974195, -0.000792122, -0.000668087, -0.000606821, -0.000580484", \
            "-0.00125668, -0.00122044, -0.0011222, -0.000943955, -0.000763735, -0.000652476, -0.000599741", \
            "-0.00101607, -0.00104844, -0.00106954, -0.00101856, -0.000871169, -0.00072168, -0.000632521", \
            "-0.000174098, -0.000304087, -0.000498472, -0.00069752, -0.000790242, -0.000741262, -0.000657317", \
            "0.00211861, 0.00184295, 0.0013647, 0.000728969, 9.64327e-05, -0.00033444, -0.000506855", \
            "0.0078013, 0.00733802, 0.00644832, 0.00505782, 0.00336892, 0.00175405, 0.000575419" \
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
      capacitance : 0.0153218;
      rise_capacitance : 0.0155439;
      fall_capacitance : 0.0150997;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 2.3243;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_3_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.0178, 0.019643, 0.0255106, 0.0437333, 0.10119, 0.28698, 0.891919", \
            "0.0253334, 0.0281868, 0.0354145, 0.0534875, 0.11114, 0.297119, 0.90214", \
            "0.0347652, 0.0393805, 0.0511904, 0.0760981, 0.133944, 0.320128, 0.925288", \
            "0.0463518, 0.0534856, 0.0721624, 0.112527, 0.186289, 0.372475, 0.977778", \
            "0.0596875, 0.0702398, 0.0983607, 0.161504, 0.280822, 0.491596, 1.09679", \
            "0.0726079, 0.0877997, 0.12879, 0.223334, 0.411075, 0.738886, 1.36703", \
            "0.0788309, 0.100101, 0.158432, 0.295998, 0.579069, 1.10117, 1.97582" \
          );
        }
        rise_transition (thr_7x7_3_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.0088255, 0.0108352, 0.0184784, 0.0438196, 0.126426, 0.395821, 1.27399", \
            "0.0150022, 0.0165533, 0.0215102, 0.043862, 0.126428, 0.395819, 1.27399", \
            "0.0249726, 0.0277389, 0.0348459, 0.0520188, 0.126429, 0.39582, 1.27399", \
            "0.0413629, 0.0459063, 0.0575278, 0.0819962, 0.140592, 0.395819, 1.27399", \
            "0.0687681, 0.0758484, 0.094372, 0.134303, 0.207131, 0.412415, 1.27399", \
            "0.117532, 0.128065, 0.156254, 0.219252, 0.33726, 0.541376, 1.28256", \
            "0.211136, 0.225823, 0.26661, 0.361839, 0.549323, 0.872689, 1.49542" \
          );
        }
        cell_fall (thr_7x7_3_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.0168684, 0.0184206, 0.0232886, 0.0381595, 0.0848802, 0.236031, 0.728262", \
            "0.0245065, 0.0270178, 0.0334088, 0.0484553, 0.0953823, 0.246678, 0.738966", \
            "0.0350269, 0.0391445, 0.0496448, 0.0716554, 0.119369, 0.270829, 0.763212", \
            "0.0492772, 0.0558182, 0.072778, 0.108935, 0.174168, 0.325736, 0.818186", \
            "0.0684178, 0.07835, 0.104568, 0.162386, 0.269319, 0.450782, 0.942844", \
            "0.0940594, 0.108656, 0.147751, 0.236447, 0.408067, 0.700732, 1.22611", \
            "0.128586, 0.149346, 0.205906, 0.337606, 0.602483, 1.07673, 1.85383" \
          );
        }
        fall_transition (thr_7x7_3_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.00680171, 0.00827088, 0.0139417, 0.0332039, 0.0959969, 0.30078, 0.968326", \
            "0.0120874, 0.0134641, 0.0171209, 0.0334514, 0.0959988, 0.300779, 0.968325", \
            "0.0213988, 0.0236485, 0.0293182, 0.0420821, 0.0962789, 0.300779, 0.968325", \
            "0.0373384, 0.0411706, 0.0507313, 0.0702875, 0.112356, 0.300779, 0.968325", \
            "0.0645847, 0.0708462, 0.0867887, 0.119732, 0.177522, 0.322556, 0.968325", \
            "0.113423, 0.123162, 0.148535, 0.202855, 0.299467, 0.458436, 0.985281", \
            "0.207118, 0.221245, 0.259519, 0.345305, 0.505225, 0.766751, 1.22005" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (thr_7x7_3_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.0174566, 0.017688, 0.0182507, 0.01905, 0.0196224, 0.019866, 0.019956", \
            "0.0172736, 0.0173866, 0.0177184, 0.0184555, 0.0192732, 0.0197292, 0.019908", \
            "0.017594, 0.0175937, 0.0176572, 0.0179944, 0.0187764, 0.0194856, 0.019824", \
            "0.0189472, 0.0188191, 0.018569, 0.0183217, 0.0184908, 0.019152, 0.019668", \
            "0.0227898, 0.0224752, 0.0217552, 0.0206137, 0.019518, 0.019206, 0.019548", \
            "0.0325131, 0.0319512, 0.0305374, 0.0278915, 0.0244812, 0.021534, 0.020196", \
            "0.0557605, 0.0549083, 0.0526244, 0.047725, 0.0400896, 0.031572, 0.024852" \
          );
        }
        fall_power (thr_7x7_3_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "-0.00569033, -0.00540024, -0.00473785, -0.00389652, -0.00337814, -0.00317534, -0.00310712", \
            "-0.0060297, -0.00587202, -0.00541391, -0.0045185, -0.00368782, -0.00328382, -0.00313898", \
            "-0.00583768, -0.00580986, -0.00566395, -0.00512137, -0.00417947, -0.00350003, -0.00321378", \
            "-0.00457894, -0.00469222, -0.00489899, -0.00501348, -0.00458167, -0.00380982, -0.00334055", \
            "-0.000814282, -0.00112643, -0.00183815, -0.00292409, -0.00381464, -0.00382877, -0.00343327", \
            "0.00884839, 0.00827597, 0.00683742, 0.0041536, 0.000810398, -0.00181025, -0.00282991", \
            "0.0320593, 0.0311852, 0.0288395, 0.023805, 0.015994, 0.00761617, 0.00146057" \
          );
        }
      }
    }
  }
  cell (thr_nand2_x1) {
    area : 14.5152;
    cell_footprint : "thr_nand2";
    cell_leakage_power : 62.8859;
    leakage_power () {
      value : 48.1912;
      when : "!A&!B";
    }
    leakage_power () {
      value : 42.9265;
      when : "!A&B";
    }
    leakage_power () {
      value : 41.0035;
      when : "A&!B";
    }
    leakage_power () {
      value : 119.422;
      when : "A&B";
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
      capacitance : 0.00381049;
      rise_capacitance : 0.00365892;
      fall_capacitance : 0.00396206;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00383705;
      rise_capacitance : 0.00391938;
      fall_capacitance : 0.00375473;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A&B)";
      max_capacitance : 0.459387;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0245873, 0.0293858, 0.0413023, 0.0711067, 0.147158, 0.343179, 0.850503", \
            "0.034275, 0.0390646, 0.05096, 0.0809481, 0.157209, 0.353358, 0.860741", \
            "0.0488617, 0.0569465, 0.0729661, 0.103594, 0.180046, 0.376389, 0.883879", \
            "0.0679087, 0.0808612, 0.106832, 0.152504, 0.232187, 0.428682, 0.936314", \
            "0.0909257, 0.110798, 0.151562, 0.225208, 0.34425, 0.54752, 1.05518", \
            "0.115357, 0.14489, 0.206381, 0.320795, 0.512384, 0.807772, 1.32498", \
            "0.132369, 0.175296, 0.265753, 0.437325, 0.734604, 1.21063, 1.92862" \
          );
        }
        rise_transition (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0165283, 0.022875, 0.0393092, 0.0818303, 0.19184, 0.476342, 1.2131", \
            "0.0198054, 0.0246778, 0.0394353, 0.0818328, 0.191839, 0.47634, 1.2131", \
            "0.033, 0.0378491, 0.0483779, 0.0836733, 0.191838, 0.47634, 1.2131", \
            "0.05499, 0.0627263, 0.0781636, 0.107058, 0.196696, 0.47634, 1.2131", \
            "0.0911675, 0.103702, 0.128871, 0.173126, 0.249354, 0.485001, 1.2131", \
            "0.152807, 0.172335, 0.212196, 0.284013, 0.399827, 0.596262, 1.22478", \
            "0.263587, 0.292975, 0.354155, 0.466886, 0.654286, 0.942348, 1.45037" \
          );
        }
        cell_fall (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0323062, 0.0392491, 0.0564992, 0.0997459, 0.210221, 0.495051, 1.23226", \
            "0.0408359, 0.0476561, 0.0649518, 0.108498, 0.219294, 0.504307, 1.2416", \
            "0.0576578, 0.0668544, 0.0856029, 0.12902, 0.240077, 0.525366, 1.26281", \
            "0.0812498, 0.0953541, 0.124242, 0.177267, 0.287958, 0.573343, 1.31096", \
            "0.114327, 0.135382, 0.17927, 0.260654, 0.398578, 0.682996, 1.42033", \
            "0.161602, 0.192212, 0.256742, 0.379376, 0.591123, 0.935042, 1.66962", \
            "0.230494, 0.274361, 0.367582, 0.547088, 0.865785, 1.39367, 2.24126" \
          );
        }
        fall_transition (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0223917, 0.0308819, 0.0528348, 0.109597, 0.256422, 0.636098, 1.61933", \
            "0.0236617, 0.0311644, 0.0528372, 0.1096, 0.256421, 0.636098, 1.61933", \
            "0.0354914, 0.0412711, 0.0576259, 0.109631, 0.256421, 0.636098, 1.61933", \
            "0.0569224, 0.0658583, 0.0843576, 0.124768, 0.256952, 0.636098, 1.61933", \
            "0.0925758, 0.1064, 0.134544, 0.186063, 0.29135, 0.636599, 1.61933", \
            "0.153479, 0.174299, 0.217296, 0.296538, 0.43045, 0.706167, 1.61933", \
            "0.263593, 0.294355, 0.358498, 0.478625, 0.684594, 1.01886, 1.74857" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0278142, 0.0325225, 0.0443259, 0.0740975, 0.150205, 0.346303, 0.853685", \
            "0.0376445, 0.042346, 0.0541984, 0.084083, 0.160304, 0.356469, 0.863881", \
            "0.055444, 0.0624209, 0.0768856, 0.106987, 0.183307, 0.379566, 0.887031", \
            "0.079628, 0.0908115, 0.114172, 0.157116, 0.235728, 0.432027, 0.939538", \
            "0.11043, 0.12772, 0.164544, 0.233727, 0.349106, 0.551157, 1.05857", \
            "0.14708, 0.172816, 0.228439, 0.335988, 0.521413, 0.812582, 1.32867", \
            "0.185269, 0.222677, 0.304248, 0.464872, 0.751716, 1.2199, 1.93328" \
          );
        }
        rise_transition (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0202749, 0.0266603, 0.0431576, 0.0857817, 0.195925, 0.480572, 1.2175", \
            "0.0223128, 0.0277835, 0.0432079, 0.0857826, 0.195925, 0.480573, 1.2175", \
            "0.0346099, 0.0393453, 0.0508052, 0.0873207, 0.195926, 0.480573, 1.2175", \
            "0.0572994, 0.0647275, 0.079846, 0.109261, 0.200439, 0.480573, 1.2175", \
            "0.0943299, 0.106549, 0.131167, 0.174918, 0.251694, 0.488943, 1.2175", \
            "0.15468, 0.174305, 0.214312, 0.285994, 0.401517, 0.598868, 1.22897", \
            "0.25804, 0.288519, 0.351265, 0.465981, 0.654878, 0.943615, 1.45326" \
          );
        }
        cell_fall (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0366801, 0.0434078, 0.0603507, 0.103333, 0.213656, 0.498416, 1.23559", \
            "0.0453433, 0.0520755, 0.0691397, 0.112367, 0.222917, 0.507803, 1.24504", \
            "0.0620081, 0.0700717, 0.0880686, 0.13146, 0.242314, 0.527435, 1.26479", \
            "0.0866726, 0.0985957, 0.123809, 0.174314, 0.285754, 0.571252, 1.30885", \
            "0.119396, 0.138459, 0.177689, 0.250607, 0.383517, 0.670381, 1.4084", \
            "0.165077, 0.193927, 0.254103, 0.366086, 0.558115, 0.894372, 1.63391", \
            "0.234198, 0.276389, 0.365257, 0.533539, 0.82501, 1.30591, 2.14442" \
          );
        }
        fall_transition (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0223924, 0.0308828, 0.0528353, 0.109597, 0.256422, 0.636098, 1.61933", \
            "0.0225334, 0.0309082, 0.0528387, 0.1096, 0.256421, 0.636098, 1.61933", \
            "0.0292993, 0.0362113, 0.0553525, 0.109615, 0.256421, 0.636098, 1.61933", \
            "0.0460352, 0.0542314, 0.0732688, 0.119609, 0.25699, 0.636098, 1.61933", \
            "0.0804834, 0.0911463, 0.114526, 0.164192, 0.281723, 0.637015, 1.61933", \
            "0.141719, 0.157413, 0.190969, 0.256527, 0.385005, 0.689122, 1.61974", \
            "0.243362, 0.267643, 0.319835, 0.419079, 0.5942, 0.921793, 1.71996" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (thr_7x7_2_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0063471, 0.00646687, 0.00663548, 0.00677688, 0.00685332, 0.006894, 0.0069096", \
            "0.00617608, 0.00627214, 0.00644782, 0.00665196, 0.0067956, 0.0068736, 0.0069024", \
            "0.00612862, 0.00616777, 0.00627626, 0.00647484, 0.00668592, 0.0068196, 0.0068844", \
            "0.00635432, 0.00632924, 0.00631451, 0.00637764, 0.0065514, 0.0067344, 0.0068448", \
            "0.00718652, 0.00707428, 0.00689572, 0.00670164, 0.00661656, 0.0066912, 0.0068052", \
            "0.00947456, 0.00923473, 0.00879769, 0.0081822, 0.00754104, 0.0071004, 0.006942", \
            "0.0151728, 0.0147698, 0.0139638, 0.0126433, 0.0109634, 0.0092976, 0.0080664" \
          );
        }
        fall_power (thr_7x7_2_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "-0.00079551, -0.00068867, -0.000543427, -0.000418409, -0.000346604, -0.00031341, -0.000299112", \
            "-0.000980123, -0.000888818, -0.000727138, -0.000540559, -0.000406946, -0.000338705, -0.000308548", \
            "-0.00104408, -0.00100222, -0.000897676, -0.000710616, -0.000515771, -0.000391307, -0.00033092", \
            "-0.000843829, -0.000862925, -0.000869386, -0.000805712, -0.000642588, -0.000473561, -0.000370151", \
            "-5.92048e-05, -0.000161633, -0.000323896, -0.000500026, -0.000579508, -0.000512792, -0.000407905", \
            "0.00215593, 0.00191801, 0.00149516, 0.000912898, 0.000304291, -0.000120066, -0.000276932", \
            "0.00777367, 0.00734927, 0.0065182, 0.00520628, 0.0035904, 0.001989, 0.000797972" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (thr_7x7_2_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.00783733, 0.00789167, 0.00797563, 0.00806052, 0.00812592, 0.0081828, 0.0082284", \
            "0.0077077, 0.00776264, 0.00786112, 0.00798132, 0.00808308, 0.00816, 0.0082104", \
            "0.00767266, 0.00769924, 0.00776772, 0.00788724, 0.0080232, 0.0081252, 0.0081948", \
            "0.00789355, 0.00787511, 0.0078576, 0.00788268, 0.00797676, 0.0080904, 0.0081768", \
            "0.00870595, 0.00862132, 0.00846991, 0.00827904, 0.00814812, 0.0081372, 0.0081876", \
            "0.0109193, 0.0107481, 0.0104, 0.00983592, 0.00917988, 0.00867, 0.0084156", \
            "0.0163577, 0.0160887, 0.0155028, 0.0144062, 0.0127846, 0.0110424, 0.00969" \
          );
        }
        fall_power (thr_7x7_2_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "-0.000659314, -0.000591892, -0.000501904, -0.000423512, -0.000377764, -0.000356207, -0.000346672", \
            "-0.00081538, -0.000746423, -0.000632519, -0.00050683, -0.000418114, -0.000372858, -0.000352614", \
            "-0.000936308, -0.000887294, -0.000789209, -0.000640826, -0.000498814, -0.000411048, -0.000368773", \
            "-0.000945067, -0.00092516, -0.000876026, -0.000772104, -0.000616874, -0.000479932, -0.000400492", \
            "-0.000538727, -0.000585406, -0.000644717, -0.000680702, -0.000646428, -0.000541031, -0.000440306", \
            "0.00127824, 0.00107481, 0.000727984, 0.000299305, -8.0337e-05, -0.000304876, -0.000365816", \
            "0.00639781, 0.00600154, 0.00522415, 0.00400771, 0.00259178, 0.00132827, 0.0004542" \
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
  cell (thr_tdc_dly) {
    area : 9.6768;
    cell_footprint : "thr_tdc_dly";
    cell_leakage_power : 50.849;
    leakage_power () {
      value : 41.1325;
      when : "!A";
    }
    leakage_power () {
      value : 60.5656;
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
      capacitance : 0.0038817;
      rise_capacitance : 0.00392601;
      fall_capacitance : 0.0038374;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.623056;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0215598, 0.0262229, 0.0378767, 0.0671306, 0.141859, 0.334502, 0.833095", \
            "0.0307659, 0.0360916, 0.0476329, 0.0769906, 0.151894, 0.344654, 0.843304", \
            "0.0434738, 0.0523149, 0.0691926, 0.0997558, 0.174757, 0.367676, 0.866423", \
            "0.0595947, 0.0737131, 0.101108, 0.147888, 0.227009, 0.419989, 0.918846", \
            "0.078438, 0.0999157, 0.142718, 0.218139, 0.338014, 0.538907, 1.0377", \
            "0.0972316, 0.128785, 0.192878, 0.309698, 0.50262, 0.797681, 1.30753", \
            "0.107386, 0.152626, 0.245944, 0.420047, 0.718872, 1.19444, 1.90917" \
          );
        }
        rise_transition (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0132347, 0.0194708, 0.0356247, 0.0774188, 0.185549, 0.465188, 1.18936", \
            "0.0179523, 0.0222663, 0.0361194, 0.077421, 0.18555, 0.465186, 1.18936", \
            "0.0303624, 0.035673, 0.0462719, 0.0799114, 0.185549, 0.465186, 1.18936", \
            "0.050392, 0.0590086, 0.0754484, 0.104646, 0.191262, 0.465187, 1.18936", \
            "0.0832273, 0.0971245, 0.124041, 0.169709, 0.245666, 0.474973, 1.18936", \
            "0.139569, 0.160992, 0.203471, 0.277825, 0.394976, 0.589028, 1.20261", \
            "0.242659, 0.274172, 0.338542, 0.455013, 0.645451, 0.933996, 1.43356" \
          );
        }
        cell_fall (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0210143, 0.0252243, 0.0356298, 0.0616161, 0.127952, 0.298972, 0.741614", \
            "0.0305938, 0.035486, 0.0458484, 0.0719872, 0.138501, 0.309625, 0.752315", \
            "0.0449411, 0.05301, 0.0683921, 0.0958825, 0.162512, 0.333782, 0.776554", \
            "0.0652307, 0.0783168, 0.103534, 0.146339, 0.217398, 0.388669, 0.831517", \
            "0.0934901, 0.113816, 0.153966, 0.223803, 0.333666, 0.513574, 0.956166", \
            "0.133286, 0.163687, 0.224938, 0.335094, 0.514038, 0.784462, 1.23947", \
            "0.19049, 0.234669, 0.325212, 0.492259, 0.774329, 1.21517, 1.86976" \
          );
        }
        fall_transition (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0108093, 0.0159847, 0.0293756, 0.0640254, 0.15368, 0.385526, 0.98593", \
            "0.015008, 0.018481, 0.0298404, 0.0640313, 0.153678, 0.385525, 0.98593", \
            "0.026366, 0.0307886, 0.0394622, 0.066519, 0.153678, 0.385525, 0.98593", \
            "0.0456866, 0.0530564, 0.0668392, 0.0906097, 0.159653, 0.385525, 0.98593", \
            "0.0780702, 0.0904091, 0.113677, 0.152055, 0.213257, 0.396247, 0.98593", \
            "0.134182, 0.153878, 0.191997, 0.25654, 0.354866, 0.509259, 1.00146", \
            "0.237214, 0.267146, 0.32684, 0.431586, 0.596639, 0.83804, 1.23146" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (thr_7x7_2_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.00532391, 0.00543079, 0.00558574, 0.00571944, 0.00579372, 0.0058344, 0.0058488", \
            "0.00521668, 0.00528695, 0.00542405, 0.005598, 0.00573, 0.0058056, 0.0058332", \
            "0.00523625, 0.00525395, 0.00531756, 0.00545508, 0.0056286, 0.0057504, 0.0058128", \
            "0.00551591, 0.00547345, 0.00542698, 0.00543012, 0.0055308, 0.0056736, 0.0057732", \
            "0.00640801, 0.00627372, 0.00606529, 0.00583008, 0.00567228, 0.0056676, 0.0057432", \
            "0.0087816, 0.00850873, 0.00802969, 0.00737508, 0.00668508, 0.0061596, 0.0059172", \
            "0.014616, 0.0141649, 0.0132927, 0.0119136, 0.0101958, 0.0084744, 0.0071376" \
          );
        }
        fall_power (thr_7x7_2_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "-0.0011499, -0.00102458, -0.00085926, -0.000724836, -0.000650503, -0.000617446, -0.000603652", \
            "-0.00130648, -0.00121151, -0.00104081, -0.000846266, -0.000710312, -0.000642244, -0.000612826", \
            "-0.0013293, -0.00129338, -0.00119493, -0.00101022, -0.00081619, -0.000693382, -0.000634492", \
            "-0.0010826, -0.0011149, -0.00113724, -0.00108786, -0.000934333, -0.000771449, -0.000671879", \
            "-0.000223567, -0.000352716, -0.000547622, -0.000751379, -0.00085067, -0.000798371, -0.000703312", \
            "0.00211649, 0.00184062, 0.00136124, 0.00072059, 7.33074e-05, -0.000376025, -0.00055308", \
            "0.0079231, 0.0074567, 0.00656009, 0.00515898, 0.00345148, 0.00179684, 0.000572423" \
          );
        }
      }
    }
  }
  cell (thr_tiehi) {
    area : 16.9344;
    cell_footprint : "thr_tiehi";
    cell_leakage_power : 59.0752;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (L_HI) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "1";
    }
  }
  cell (thr_tielo) {
    area : 16.9344;
    cell_footprint : "thr_tielo";
    cell_leakage_power : 56.6068;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (L_LO) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
    }
  }
}
