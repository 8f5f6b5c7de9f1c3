/* thrumline_ss_1p20V_27C: Thrumline cells at mos_ss, VDD 1.2 V, 27 C.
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
library (thrumline_ss_1p20V_27C) {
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
  operating_conditions (thrumline_ss_1p20V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : thrumline_ss_1p20V_27C;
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
    cell_leakage_power : 21.752;
    leakage_power () {
      value : 25.7799;
      when : "!A";
    }
    leakage_power () {
      value : 17.724;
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
      capacitance : 0.00291389;
      rise_capacitance : 0.00294338;
      fall_capacitance : 0.00288439;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.948836;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_0_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002904, 0.008434, 0.02449, 0.07114, 0.2066, 0.6");
          values ( \
            "0.077576, 0.0828923, 0.0956864, 0.127434, 0.214167, 0.463019, 1.18469", \
            "0.0882939, 0.0935975, 0.106346, 0.138049, 0.224847, 0.473745, 1.19542", \
            "0.113188, 0.118437, 0.131064, 0.162647, 0.249556, 0.498631, 1.22037", \
            "0.165963, 0.171585, 0.18457, 0.215975, 0.302765, 0.552023, 1.2739", \
            "0.249826, 0.257241, 0.273125, 0.30642, 0.39278, 0.641352, 1.36307", \
            "0.371656, 0.382031, 0.4039, 0.444297, 0.531377, 0.778675, 1.49913", \
            "0.541213, 0.555038, 0.585575, 0.641021, 0.738113, 0.982305, 1.70063" \
          );
        }
        rise_transition (thr_7x7_0_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002904, 0.008434, 0.02449, 0.07114, 0.2066, 0.6");
          values ( \
            "0.0218223, 0.0261668, 0.0391929, 0.0795852, 0.201433, 0.557488, 1.59191", \
            "0.0218264, 0.0261782, 0.0392089, 0.0795918, 0.201433, 0.557486, 1.59191", \
            "0.0219073, 0.026266, 0.0392974, 0.0796217, 0.201435, 0.557486, 1.59191", \
            "0.0262041, 0.0299129, 0.0414593, 0.0801845, 0.201452, 0.557486, 1.59191", \
            "0.0398262, 0.0432818, 0.0530366, 0.0864182, 0.202982, 0.557596, 1.59191", \
            "0.0642646, 0.0683524, 0.078155, 0.105126, 0.209721, 0.559735, 1.5922", \
            "0.103859, 0.109175, 0.12176, 0.148363, 0.232359, 0.565531, 1.59476" \
          );
        }
        cell_fall (thr_7x7_0_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002904, 0.008434, 0.02449, 0.07114, 0.2066, 0.6");
          values ( \
            "0.0842273, 0.0896163, 0.102009, 0.129578, 0.198422, 0.391835, 0.951441", \
            "0.0947166, 0.100081, 0.112431, 0.140011, 0.208896, 0.40232, 0.961924", \
            "0.119135, 0.124441, 0.136693, 0.164277, 0.233297, 0.426808, 0.986442", \
            "0.171251, 0.176818, 0.189437, 0.217222, 0.286412, 0.480074, 1.03978", \
            "0.253074, 0.260088, 0.275246, 0.305923, 0.376418, 0.5697, 1.12906", \
            "0.367127, 0.376678, 0.396895, 0.434349, 0.50859, 0.70166, 1.25998", \
            "0.515334, 0.527999, 0.555817, 0.606243, 0.692969, 0.886323, 1.44254" \
          );
        }
        fall_transition (thr_7x7_0_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002904, 0.008434, 0.02449, 0.07114, 0.2066, 0.6");
          values ( \
            "0.0227645, 0.0263954, 0.0364253, 0.0649835, 0.150326, 0.404262, 1.14432", \
            "0.0227749, 0.0264127, 0.0364508, 0.0649925, 0.150327, 0.404262, 1.14432", \
            "0.0228358, 0.0265037, 0.036565, 0.0650519, 0.150333, 0.404262, 1.14432", \
            "0.0264841, 0.0296691, 0.0387493, 0.0659591, 0.150479, 0.404264, 1.14432", \
            "0.0398037, 0.0427451, 0.0507806, 0.0748199, 0.154358, 0.404818, 1.14432", \
            "0.0644431, 0.0676824, 0.0754896, 0.0959007, 0.16582, 0.409336, 1.14542", \
            "0.104656, 0.108708, 0.118319, 0.138657, 0.195809, 0.419423, 1.15027" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (thr_7x7_0_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002904, 0.008434, 0.02449, 0.07114, 0.2066, 0.6");
          values ( \
            "0.00867358, 0.00882998, 0.00915732, 0.0095952, 0.00985656, 0.0099252, 0.009936", \
            "0.00854638, 0.00869838, 0.00900384, 0.00942084, 0.00971508, 0.0098016, 0.0098124", \
            "0.00834113, 0.008464, 0.00871068, 0.00908172, 0.00943572, 0.0096036, 0.009642", \
            "0.00813426, 0.00821874, 0.00840708, 0.00873036, 0.00911988, 0.0093972, 0.0095028", \
            "0.00816529, 0.00820585, 0.00832296, 0.0085698, 0.00893964, 0.0092952, 0.0094932", \
            "0.00870799, 0.00867996, 0.00869904, 0.008838, 0.0091326, 0.0095088, 0.0097968", \
            "0.0105021, 0.0103135, 0.0101412, 0.0101112, 0.0102731, 0.0105984, 0.010938" \
          );
        }
        fall_power (thr_7x7_0_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002904, 0.008434, 0.02449, 0.07114, 0.2066, 0.6");
          values ( \
            "0.0138119, 0.0140063, 0.0143915, 0.0148112, 0.0150179, 0.0150846, 0.0151074", \
            "0.0136874, 0.0138712, 0.0142343, 0.0146574, 0.0148897, 0.0149612, 0.0149791", \
            "0.013508, 0.0136574, 0.0139616, 0.0143759, 0.014683, 0.014804, 0.0148397", \
            "0.0133184, 0.0134201, 0.0136555, 0.014048, 0.0144486, 0.01467, 0.0147487", \
            "0.013367, 0.0134144, 0.0135622, 0.0138778, 0.01431, 0.0146396, 0.0147872", \
            "0.0139574, 0.0139158, 0.0139396, 0.014128, 0.0145063, 0.0149087, 0.0151456", \
            "0.0158544, 0.0156341, 0.015419, 0.0154013, 0.0156391, 0.0160337, 0.0163548" \
          );
        }
      }
    }
  }
  cell (thr_buf_x8) {
    area : 38.7072;
    cell_footprint : "thr_buf";
    cell_leakage_power : 83.8904;
    leakage_power () {
      value : 99.2041;
      when : "!A";
    }
    leakage_power () {
      value : 68.5767;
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
      capacitance : 0.00905825;
      rise_capacitance : 0.00918183;
      fall_capacitance : 0.00893467;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 3.79812;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_1_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.003659, 0.01339, 0.04899, 0.1793, 0.6559, 2.4");
          values ( \
            "0.0723119, 0.0744369, 0.0811026, 0.100501, 0.162307, 0.38162, 1.18157", \
            "0.0830251, 0.0851486, 0.0917997, 0.111139, 0.172938, 0.392316, 1.19228", \
            "0.107898, 0.110002, 0.116589, 0.135783, 0.197538, 0.417103, 1.21717", \
            "0.159605, 0.161945, 0.169066, 0.188638, 0.250056, 0.469677, 1.2699", \
            "0.240188, 0.243356, 0.252752, 0.275871, 0.338035, 0.556735, 1.35663", \
            "0.356226, 0.360573, 0.373704, 0.404926, 0.472578, 0.689607, 1.48795", \
            "0.516099, 0.521571, 0.539014, 0.582765, 0.668651, 0.884927, 1.68033" \
          );
        }
        rise_transition (thr_7x7_1_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.003659, 0.01339, 0.04899, 0.1793, 0.6559, 2.4");
          values ( \
            "0.0194434, 0.0209552, 0.0265024, 0.0478597, 0.131848, 0.444856, 1.59135", \
            "0.0194529, 0.0209695, 0.0265126, 0.0478757, 0.13185, 0.444856, 1.59135", \
            "0.0195124, 0.0210375, 0.0266063, 0.0479384, 0.131854, 0.444856, 1.59135", \
            "0.0244727, 0.0257324, 0.0304342, 0.0496458, 0.131979, 0.444856, 1.59135", \
            "0.0381666, 0.0394448, 0.043804, 0.0597878, 0.135268, 0.445197, 1.59135", \
            "0.0623313, 0.0639212, 0.06906, 0.0839757, 0.146546, 0.44801, 1.59168", \
            "0.101899, 0.103748, 0.110366, 0.128651, 0.180395, 0.455353, 1.59435" \
          );
        }
        cell_fall (thr_7x7_1_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.003659, 0.01339, 0.04899, 0.1793, 0.6559, 2.4");
          values ( \
            "0.0830015, 0.0852402, 0.0921794, 0.110892, 0.162224, 0.333275, 0.953647", \
            "0.0934284, 0.0956628, 0.102578, 0.121247, 0.172604, 0.34368, 0.964058", \
            "0.117805, 0.120022, 0.126877, 0.145448, 0.196864, 0.368059, 0.988485", \
            "0.1702, 0.172544, 0.179704, 0.198596, 0.250172, 0.421526, 1.04205", \
            "0.252471, 0.255486, 0.264496, 0.286814, 0.341207, 0.512571, 1.13257", \
            "0.367798, 0.371834, 0.384045, 0.413278, 0.475017, 0.647145, 1.26594", \
            "0.520425, 0.525501, 0.541581, 0.581681, 0.660374, 0.837816, 1.45374" \
          );
        }
        fall_transition (thr_7x7_1_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.003659, 0.01339, 0.04899, 0.1793, 0.6559, 2.4");
          values ( \
            "0.0217955, 0.0231416, 0.027804, 0.0437857, 0.102206, 0.324381, 1.14454", \
            "0.0218027, 0.023151, 0.0278179, 0.0438088, 0.102211, 0.324381, 1.14454", \
            "0.0218347, 0.0231947, 0.0278977, 0.0439038, 0.102232, 0.324381, 1.14454", \
            "0.0256013, 0.0267509, 0.030809, 0.0455228, 0.102587, 0.32439, 1.14454", \
            "0.0393369, 0.0404407, 0.044192, 0.057056, 0.108872, 0.325397, 1.14454", \
            "0.0642435, 0.0655057, 0.0696109, 0.0815696, 0.125297, 0.331124, 1.14569", \
            "0.104867, 0.106289, 0.111365, 0.125412, 0.163707, 0.344961, 1.15081" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (thr_7x7_1_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.003659, 0.01339, 0.04899, 0.1793, 0.6559, 2.4");
          values ( \
            "0.0308558, 0.0310901, 0.0318136, 0.0334648, 0.0352584, 0.0359628, 0.036132", \
            "0.030428, 0.0306597, 0.031361, 0.0328937, 0.0346848, 0.035508, 0.035688", \
            "0.0297689, 0.0299596, 0.030528, 0.0317917, 0.0335544, 0.034728, 0.035088", \
            "0.0292102, 0.0293286, 0.0297151, 0.0306996, 0.0323496, 0.0338844, 0.034572", \
            "0.0295229, 0.0295555, 0.0297284, 0.0303583, 0.0317256, 0.033426, 0.034488", \
            "0.0318192, 0.0316812, 0.0314975, 0.0316306, 0.0325368, 0.0341364, 0.03552", \
            "0.0390144, 0.0385138, 0.0374814, 0.0366732, 0.0368304, 0.0380304, 0.039552" \
          );
        }
        fall_power (thr_7x7_1_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.003659, 0.01339, 0.04899, 0.1793, 0.6559, 2.4");
          values ( \
            "0.0472892, 0.0475572, 0.0484276, 0.0503226, 0.0520074, 0.0526603, 0.0528404", \
            "0.0468608, 0.0471204, 0.0479509, 0.0497482, 0.0514872, 0.0521935, 0.0523812", \
            "0.0463114, 0.0465353, 0.0472235, 0.048769, 0.0506138, 0.0515838, 0.0518814", \
            "0.0458383, 0.0459762, 0.0464395, 0.0476668, 0.0495882, 0.0510024, 0.0515442", \
            "0.0462763, 0.0463007, 0.0464914, 0.0472855, 0.0489977, 0.0507694, 0.051647", \
            "0.0488574, 0.048666, 0.048383, 0.0485494, 0.0497546, 0.051617, 0.0528656", \
            "0.0564858, 0.0559384, 0.0547138, 0.0536708, 0.0539936, 0.0555602, 0.0570906" \
          );
        }
      }
    }
  }
  cell (thr_inv_x1) {
    area : 9.6768;
    cell_footprint : "thr_inv";
    cell_leakage_power : 5.43102;
    leakage_power () {
      value : 7.33428;
      when : "!A";
    }
    leakage_power () {
      value : 3.52776;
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
      capacitance : 0.00343819;
      rise_capacitance : 0.00350466;
      fall_capacitance : 0.00337173;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.478493;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0262376, 0.0324487, 0.0478939, 0.0867067, 0.186006, 0.442127, 1.10509", \
            "0.0368271, 0.0428796, 0.0582924, 0.0972931, 0.196817, 0.453073, 1.11609", \
            "0.0553247, 0.0648524, 0.0827515, 0.121683, 0.221409, 0.477878, 1.14102", \
            "0.081504, 0.0975399, 0.127596, 0.177765, 0.277527, 0.534181, 1.1975", \
            "0.116209, 0.142647, 0.192897, 0.276564, 0.405362, 0.662033, 1.32547", \
            "0.159477, 0.200749, 0.28173, 0.420669, 0.634978, 0.952354, 1.61569", \
            "0.209702, 0.27128, 0.395155, 0.616834, 0.972087, 1.49827, 2.27453" \
          );
        }
        rise_transition (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0170521, 0.0252395, 0.0464403, 0.101295, 0.243214, 0.610228, 1.56067", \
            "0.0191893, 0.0260193, 0.0464418, 0.101297, 0.243212, 0.610227, 1.56067", \
            "0.0317291, 0.0371563, 0.051866, 0.101418, 0.243213, 0.610227, 1.56067", \
            "0.0546706, 0.0633106, 0.080115, 0.116847, 0.24367, 0.610227, 1.56067", \
            "0.0936472, 0.108487, 0.135707, 0.181656, 0.277684, 0.610504, 1.56067", \
            "0.157489, 0.182888, 0.230277, 0.306334, 0.423848, 0.677928, 1.56067", \
            "0.266972, 0.306997, 0.385399, 0.517274, 0.712033, 1.00211, 1.68348" \
          );
        }
        cell_fall (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0240001, 0.0291057, 0.0416791, 0.0732287, 0.154049, 0.362613, 0.902532", \
            "0.0346319, 0.0397253, 0.0523753, 0.0841372, 0.165129, 0.373783, 0.913741", \
            "0.0524836, 0.0610207, 0.0771554, 0.1091, 0.190287, 0.39909, 0.939123", \
            "0.079019, 0.0934317, 0.120403, 0.165371, 0.247586, 0.45651, 0.996648", \
            "0.115974, 0.140128, 0.185662, 0.26094, 0.376449, 0.586882, 1.12698", \
            "0.164801, 0.203519, 0.278482, 0.405051, 0.598067, 0.882342, 1.42268", \
            "0.22684, 0.285988, 0.403568, 0.610012, 0.934075, 1.40789, 2.09578" \
          );
        }
        fall_transition (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0126916, 0.0188509, 0.0347931, 0.0760408, 0.182764, 0.458749, 1.17346", \
            "0.015119, 0.0199551, 0.0347975, 0.0760462, 0.182763, 0.458749, 1.17346", \
            "0.0264641, 0.030974, 0.0411747, 0.0766783, 0.182763, 0.458749, 1.17346", \
            "0.0474486, 0.0545552, 0.0681149, 0.0942636, 0.184508, 0.458749, 1.17346", \
            "0.084328, 0.0967395, 0.119141, 0.156219, 0.223933, 0.461213, 1.17346", \
            "0.146615, 0.168605, 0.208528, 0.271047, 0.365592, 0.54216, 1.17515", \
            "0.254508, 0.290791, 0.3597, 0.471158, 0.630871, 0.863392, 1.33159" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (thr_7x7_2_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.00508256, 0.00518696, 0.00532652, 0.00543828, 0.00549756, 0.0055296, 0.0055416", \
            "0.00494744, 0.00502987, 0.00517182, 0.00533244, 0.00544416, 0.0055068, 0.0055284", \
            "0.00487159, 0.00491766, 0.00501838, 0.0051804, 0.00534984, 0.0054576, 0.0055104", \
            "0.00489631, 0.00490672, 0.00494446, 0.00504312, 0.00520992, 0.0053724, 0.0054708", \
            "0.00512107, 0.00508544, 0.0050447, 0.00503436, 0.0051036, 0.0052548, 0.0053988", \
            "0.00582973, 0.00571902, 0.00555193, 0.00536328, 0.0052266, 0.0052152, 0.0053184", \
            "0.00775019, 0.00750793, 0.00710603, 0.00658452, 0.006042, 0.0056148, 0.005418" \
          );
        }
        fall_power (thr_7x7_2_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "-0.000896455, -0.000783041, -0.000652492, -0.000558467, -0.000509984, -0.000489138, -0.000480701", \
            "-0.0010708, -0.000964136, -0.000801038, -0.000645625, -0.000549772, -0.000505019, -0.000486332", \
            "-0.0011889, -0.00112137, -0.000983773, -0.00079134, -0.000630424, -0.000541387, -0.000501347", \
            "-0.00119322, -0.00117157, -0.00110629, -0.000959701, -0.000762143, -0.000611375, -0.000532146", \
            "-0.00099053, -0.00101989, -0.00104541, -0.00102132, -0.000897139, -0.00071912, -0.000588486", \
            "-0.00030329, -0.000411534, -0.00057132, -0.000739958, -0.000833512, -0.000784115, -0.000656437", \
            "0.00159632, 0.00135098, 0.000945691, 0.000428858, -8.74903e-05, -0.000455704, -0.000581303" \
          );
        }
      }
    }
  }
  cell (thr_inv_x4) {
    area : 16.9344;
    cell_footprint : "thr_inv";
    cell_leakage_power : 21.6806;
    leakage_power () {
      value : 29.2502;
      when : "!A";
    }
    leakage_power () {
      value : 14.1109;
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
      capacitance : 0.0141175;
      rise_capacitance : 0.0144488;
      fall_capacitance : 0.0137861;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 1.91632;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_3_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.0205987, 0.0229338, 0.0302411, 0.0527317, 0.123758, 0.353723, 1.10267", \
            "0.0304388, 0.033387, 0.0407245, 0.0631812, 0.134479, 0.36465, 1.11368", \
            "0.0444039, 0.0493476, 0.061761, 0.0876239, 0.158977, 0.389424, 1.13861", \
            "0.0632554, 0.0715401, 0.0924356, 0.135432, 0.215114, 0.445695, 1.1951", \
            "0.0868852, 0.100104, 0.13425, 0.206113, 0.332999, 0.573573, 1.32309", \
            "0.114698, 0.134674, 0.18743, 0.303443, 0.515007, 0.860608, 1.61333", \
            "0.143473, 0.172553, 0.250712, 0.428682, 0.772044, 1.34778, 2.27217" \
          );
        }
        rise_transition (thr_7x7_3_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.0101161, 0.0130324, 0.0225363, 0.0535222, 0.154524, 0.483903, 1.5576", \
            "0.0146418, 0.016382, 0.0237139, 0.0535225, 0.154527, 0.483902, 1.5576", \
            "0.0258315, 0.0285422, 0.035696, 0.057675, 0.154527, 0.483901, 1.5576", \
            "0.0450507, 0.049545, 0.0607667, 0.0849056, 0.160956, 0.483902, 1.5576", \
            "0.0767981, 0.0846624, 0.104159, 0.143073, 0.215303, 0.488283, 1.5576", \
            "0.129856, 0.142594, 0.175456, 0.242992, 0.357481, 0.581207, 1.5576", \
            "0.225102, 0.244199, 0.295235, 0.407348, 0.60471, 0.916957, 1.681" \
          );
        }
        cell_fall (thr_7x7_3_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.0193921, 0.0213891, 0.0275358, 0.046148, 0.104842, 0.29506, 0.914678", \
            "0.0289031, 0.0315664, 0.0381777, 0.0568925, 0.115852, 0.306218, 0.92589", \
            "0.043019, 0.0474585, 0.0586397, 0.0818317, 0.14092, 0.331506, 0.951281", \
            "0.0631023, 0.0706166, 0.0895201, 0.128322, 0.198253, 0.388912, 1.00882", \
            "0.0899418, 0.102237, 0.13371, 0.199147, 0.313758, 0.519378, 1.13919", \
            "0.124498, 0.143573, 0.193499, 0.30129, 0.49401, 0.806023, 1.43498", \
            "0.167498, 0.195837, 0.271413, 0.440771, 0.759305, 1.28222, 2.10824" \
          );
        }
        fall_transition (thr_7x7_3_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.00759756, 0.00982175, 0.0170851, 0.0407591, 0.117929, 0.369588, 1.18994", \
            "0.0120718, 0.0133229, 0.0185313, 0.0407611, 0.117929, 0.369587, 1.18994", \
            "0.0218149, 0.0240484, 0.0298431, 0.0457332, 0.117929, 0.369587, 1.18994", \
            "0.0396537, 0.0434458, 0.0527858, 0.0723704, 0.126527, 0.369587, 1.18994", \
            "0.0702766, 0.0770769, 0.0935938, 0.125801, 0.183742, 0.377905, 1.18994", \
            "0.12236, 0.133882, 0.162806, 0.220015, 0.314077, 0.480724, 1.19129", \
            "0.21597, 0.233943, 0.280859, 0.379754, 0.545611, 0.799968, 1.34426" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (thr_7x7_3_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.0170961, 0.0173569, 0.0179318, 0.0186457, 0.0191112, 0.0193008, 0.019368", \
            "0.0167462, 0.0169093, 0.0173263, 0.0180946, 0.0188196, 0.0191904, 0.019332", \
            "0.0166371, 0.0167104, 0.0169334, 0.0174792, 0.0183372, 0.0189804, 0.01926", \
            "0.0169096, 0.0169021, 0.0169314, 0.0171458, 0.0177672, 0.0186, 0.019104", \
            "0.0180157, 0.0179066, 0.0176934, 0.0174654, 0.0175272, 0.0181296, 0.01884", \
            "0.0211795, 0.0209027, 0.0202882, 0.0193486, 0.0184308, 0.0181056, 0.01854", \
            "0.0293478, 0.0288157, 0.0275268, 0.0252661, 0.0224952, 0.0200772, 0.018948" \
          );
        }
        fall_power (thr_7x7_3_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "-0.0050758, -0.00475662, -0.00410107, -0.00339115, -0.00300323, -0.00285931, -0.00281231", \
            "-0.00557422, -0.00535978, -0.0048087, -0.00392341, -0.00323905, -0.00293784, -0.00283438", \
            "-0.0058044, -0.0056993, -0.0053801, -0.00462503, -0.00367703, -0.00311194, -0.00289295", \
            "-0.00561074, -0.00559991, -0.00551784, -0.00515317, -0.00429253, -0.00343718, -0.00301253", \
            "-0.00457285, -0.00467076, -0.00485388, -0.00499534, -0.00471865, -0.00390173, -0.0032309", \
            "-0.00147679, -0.0017513, -0.00235459, -0.0032503, -0.00403091, -0.00407612, -0.00349193", \
            "0.00662773, 0.00608725, 0.00478043, 0.00250618, -0.00020333, -0.00239604, -0.00318517" \
          );
        }
      }
    }
  }
  cell (thr_nand2_x1) {
    area : 14.5152;
    cell_footprint : "thr_nand2";
    cell_leakage_power : 9.1324;
    leakage_power () {
      value : 13.6829;
      when : "!A&!B";
    }
    leakage_power () {
      value : 7.80765;
      when : "!A&B";
    }
    leakage_power () {
      value : 7.62606;
      when : "A&!B";
    }
    leakage_power () {
      value : 7.41301;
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
      capacitance : 0.00352043;
      rise_capacitance : 0.00340791;
      fall_capacitance : 0.00363296;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00360678;
      rise_capacitance : 0.00371168;
      fall_capacitance : 0.00350188;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A&B)";
      max_capacitance : 0.390803;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0291189, 0.0350431, 0.0497276, 0.0865378, 0.18066, 0.423397, 1.0517", \
            "0.0394682, 0.0453142, 0.060071, 0.0971422, 0.1915, 0.43437, 1.06273", \
            "0.0594465, 0.0678522, 0.084301, 0.12143, 0.216069, 0.459168, 1.08765", \
            "0.088073, 0.102139, 0.12966, 0.177198, 0.272043, 0.515403, 1.14408", \
            "0.126519, 0.149787, 0.195764, 0.274963, 0.399305, 0.643035, 1.27189", \
            "0.174586, 0.211271, 0.285647, 0.417139, 0.624065, 0.932744, 1.56172", \
            "0.229587, 0.284935, 0.399484, 0.609599, 0.95241, 1.46526, 2.21947" \
          );
        }
        rise_transition (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.020224, 0.0279883, 0.0480847, 0.100081, 0.234611, 0.582513, 1.48346", \
            "0.0215646, 0.0283619, 0.0480863, 0.100086, 0.234607, 0.582512, 1.48346", \
            "0.033859, 0.0384791, 0.052913, 0.10018, 0.234608, 0.582512, 1.48346", \
            "0.0581934, 0.0656833, 0.0809781, 0.115616, 0.235248, 0.582512, 1.48346", \
            "0.100114, 0.112831, 0.137396, 0.180596, 0.270814, 0.583211, 1.48346", \
            "0.169251, 0.191164, 0.233818, 0.305173, 0.417964, 0.655843, 1.48348", \
            "0.286988, 0.322053, 0.393004, 0.516411, 0.703504, 0.984585, 1.61999" \
          );
        }
        cell_fall (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0381062, 0.0463994, 0.0670104, 0.1189, 0.251814, 0.594769, 1.48255", \
            "0.0469716, 0.0552512, 0.0760616, 0.128336, 0.261572, 0.604697, 1.49256", \
            "0.0672608, 0.0769995, 0.0977847, 0.150208, 0.283842, 0.627264, 1.51527", \
            "0.0981869, 0.113491, 0.144324, 0.201197, 0.334804, 0.678547, 1.5668", \
            "0.141905, 0.166407, 0.215663, 0.303453, 0.451916, 0.795226, 1.6836", \
            "0.20101, 0.239076, 0.317012, 0.457394, 0.686688, 1.06185, 1.94892", \
            "0.279824, 0.336666, 0.455199, 0.675247, 1.04162, 1.61234, 2.55418" \
          );
        }
        fall_transition (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0263147, 0.03634, 0.0622583, 0.129284, 0.302655, 0.750978, 1.91198", \
            "0.0263745, 0.0363423, 0.0622615, 0.129287, 0.302654, 0.750978, 1.91198", \
            "0.0359824, 0.0427969, 0.0642593, 0.129288, 0.302654, 0.750978, 1.91198", \
            "0.0595147, 0.0683714, 0.0871462, 0.137614, 0.302654, 0.750978, 1.91198", \
            "0.100528, 0.114445, 0.142062, 0.19355, 0.322516, 0.750978, 1.91198", \
            "0.168503, 0.191688, 0.237176, 0.315727, 0.448898, 0.789088, 1.91198", \
            "0.283791, 0.320449, 0.394659, 0.524934, 0.729837, 1.06309, 1.97558" \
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
            "0.0329743, 0.038774, 0.05334, 0.0901578, 0.184389, 0.427258, 1.05567", \
            "0.0434447, 0.0492698, 0.0639282, 0.100898, 0.19526, 0.438199, 1.06664", \
            "0.0658838, 0.0731553, 0.0884211, 0.125473, 0.219992, 0.463053, 1.09156", \
            "0.100118, 0.112159, 0.136877, 0.18164, 0.276269, 0.519457, 1.14805", \
            "0.148015, 0.167933, 0.209075, 0.283362, 0.404023, 0.64739, 1.27603", \
            "0.210461, 0.242233, 0.309156, 0.432428, 0.632832, 0.937488, 1.56614", \
            "0.286819, 0.335229, 0.439069, 0.636672, 0.968444, 1.47391, 2.22432" \
          );
        }
        rise_transition (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0243463, 0.0321511, 0.052319, 0.104429, 0.239096, 0.587158, 1.48829", \
            "0.0249148, 0.0322405, 0.0523234, 0.10443, 0.239097, 0.587158, 1.48829", \
            "0.0349212, 0.0401712, 0.0560752, 0.104479, 0.239098, 0.587158, 1.48829", \
            "0.0592867, 0.0667429, 0.082112, 0.118491, 0.239624, 0.587158, 1.48829", \
            "0.101888, 0.11422, 0.138493, 0.181769, 0.273815, 0.58778, 1.48829", \
            "0.172184, 0.193608, 0.235477, 0.306317, 0.419225, 0.659161, 1.4883", \
            "0.287008, 0.322785, 0.394354, 0.517581, 0.704487, 0.98592, 1.6237" \
          );
        }
        cell_fall (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0432699, 0.0512888, 0.0715583, 0.123184, 0.255957, 0.598849, 1.48661", \
            "0.0530067, 0.0610766, 0.0815198, 0.133406, 0.266387, 0.609388, 1.4972", \
            "0.0734724, 0.082135, 0.102614, 0.154724, 0.288015, 0.631226, 1.51914", \
            "0.107585, 0.120065, 0.146912, 0.202359, 0.336046, 0.679637, 1.56777", \
            "0.157582, 0.178221, 0.22025, 0.298322, 0.444526, 0.788875, 1.67749", \
            "0.221943, 0.257136, 0.328023, 0.453548, 0.662108, 1.03563, 1.92562", \
            "0.305966, 0.36144, 0.475577, 0.681938, 1.01548, 1.54146, 2.48648" \
          );
        }
        fall_transition (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0263154, 0.0363406, 0.0622581, 0.129284, 0.302655, 0.750978, 1.91198", \
            "0.0263289, 0.0363419, 0.0622628, 0.129287, 0.302654, 0.750978, 1.91198", \
            "0.0303375, 0.039034, 0.0629974, 0.129287, 0.302654, 0.750978, 1.91198", \
            "0.0460249, 0.0552738, 0.0768961, 0.134367, 0.302654, 0.750978, 1.91198", \
            "0.0799885, 0.0918849, 0.11751, 0.172799, 0.316694, 0.750978, 1.91198", \
            "0.146305, 0.163981, 0.200207, 0.268752, 0.408047, 0.77995, 1.91198", \
            "0.262744, 0.290567, 0.348465, 0.45297, 0.630708, 0.982397, 1.96291" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (thr_7x7_2_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.00625304, 0.00636529, 0.00651288, 0.00662856, 0.00668868, 0.0067212, 0.006732", \
            "0.00606274, 0.00616732, 0.00634118, 0.00652416, 0.00664284, 0.0067056, 0.0067272", \
            "0.00592675, 0.0059913, 0.00613334, 0.00634776, 0.00654516, 0.00666, 0.0067128", \
            "0.00591344, 0.00593471, 0.00599771, 0.00615132, 0.00637968, 0.00657, 0.0066744", \
            "0.00611624, 0.00608984, 0.00606422, 0.00608388, 0.006216, 0.0064296, 0.0065988", \
            "0.00681708, 0.0067211, 0.00656833, 0.00639372, 0.00628704, 0.0063408, 0.0065028", \
            "0.00875788, 0.00854243, 0.00816467, 0.0076494, 0.00710652, 0.0067008, 0.006564" \
          );
        }
        fall_power (thr_7x7_2_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "-0.00059265, -0.000497375, -0.000378523, -0.000284279, -0.000232727, -0.000209519, -0.000199958", \
            "-0.000788396, -0.000690761, -0.00053633, -0.000379326, -0.000277192, -0.000227531, -0.000206419", \
            "-0.000938248, -0.000871228, -0.00073464, -0.000538177, -0.000367021, -0.000268583, -0.000223466", \
            "-0.000969539, -0.000944254, -0.000874914, -0.000722608, -0.000513215, -0.000347635, -0.000258593", \
            "-0.000788472, -0.000808895, -0.000825502, -0.000794932, -0.000662987, -0.000469428, -0.000323176", \
            "-0.000125854, -0.000213894, -0.00035323, -0.000510906, -0.000602012, -0.000546809, -0.000403649", \
            "0.00175337, 0.00154078, 0.00117595, 0.000687396, 0.000173534, -0.000206441, -0.000335086" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (thr_7x7_2_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.00761964, 0.00766754, 0.0077401, 0.00781164, 0.00786672, 0.0079164, 0.0079584", \
            "0.00748423, 0.00754003, 0.00763418, 0.00774228, 0.00782976, 0.0078972, 0.0079416", \
            "0.00737748, 0.00741928, 0.00750826, 0.0076398, 0.00777132, 0.0078636, 0.0079284", \
            "0.00737438, 0.00739097, 0.00743507, 0.0075354, 0.0076824, 0.0078144, 0.0079056", \
            "0.00757672, 0.00755836, 0.00753671, 0.00754104, 0.00761676, 0.0077496, 0.0078672", \
            "0.00825661, 0.00818706, 0.00806184, 0.0078984, 0.00777192, 0.0077616, 0.0078432", \
            "0.0100988, 0.00995428, 0.00966527, 0.0092052, 0.00866532, 0.0082248, 0.0080112" \
          );
        }
        fall_power (thr_7x7_2_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "-0.000482124, -0.000427691, -0.000358481, -0.000301384, -0.00026923, -0.000254453, -0.000248297", \
            "-0.000620524, -0.000557508, -0.000460476, -0.000362074, -0.000297422, -0.000265673, -0.000252052", \
            "-0.000748304, -0.000696724, -0.000600002, -0.000468679, -0.00035694, -0.000292878, -0.000263438", \
            "-0.000834145, -0.000799933, -0.000730213, -0.000608968, -0.000460346, -0.000347491, -0.00028753", \
            "-0.000844046, -0.000829074, -0.00079347, -0.000718993, -0.000590432, -0.00044077, -0.00033517", \
            "-0.000563026, -0.000594822, -0.000633482, -0.000655486, -0.000628996, -0.000530952, -0.000404777", \
            "0.000826974, 0.000659266, 0.000388429, 7.13518e-05, -0.000204356, -0.000369857, -0.000391909" \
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
    cell_leakage_power : 5.78562;
    leakage_power () {
      value : 7.80547;
      when : "!A";
    }
    leakage_power () {
      value : 3.76577;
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
      capacitance : 0.00352613;
      rise_capacitance : 0.00356574;
      fall_capacitance : 0.00348652;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.513518;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0254226, 0.0312067, 0.0455903, 0.081739, 0.174235, 0.412817, 1.03038", \
            "0.0360286, 0.0416643, 0.0560228, 0.0923475, 0.185049, 0.423754, 1.04137", \
            "0.0538861, 0.0630924, 0.0804841, 0.11675, 0.209639, 0.448538, 1.06626", \
            "0.0790096, 0.0945251, 0.123691, 0.17243, 0.265719, 0.504787, 1.12268", \
            "0.111723, 0.137307, 0.1861, 0.267526, 0.392848, 0.632485, 1.25047", \
            "0.150941, 0.190943, 0.269595, 0.404865, 0.613757, 0.922277, 1.54028", \
            "0.1923, 0.252152, 0.372706, 0.588589, 0.934978, 1.44818, 2.19794" \
          );
        }
        rise_transition (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0162298, 0.0238595, 0.0436124, 0.0947249, 0.226962, 0.568937, 1.45454", \
            "0.0186398, 0.0248565, 0.0436158, 0.0947274, 0.226959, 0.568936, 1.45454", \
            "0.0311853, 0.0365364, 0.0497429, 0.0950812, 0.22696, 0.568936, 1.45454", \
            "0.0538628, 0.062154, 0.0782965, 0.112049, 0.227973, 0.568936, 1.45454", \
            "0.0924773, 0.10674, 0.133003, 0.177315, 0.265543, 0.57002, 1.45454", \
            "0.15606, 0.18046, 0.226179, 0.299829, 0.413351, 0.645786, 1.4547", \
            "0.265447, 0.304058, 0.379754, 0.507376, 0.696322, 0.976601, 1.59706" \
          );
        }
        cell_fall (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0247782, 0.0300656, 0.04308, 0.0756816, 0.159126, 0.374413, 0.931716", \
            "0.0354313, 0.0406301, 0.0537177, 0.0865499, 0.170189, 0.38558, 0.942928", \
            "0.0537918, 0.0623267, 0.0785571, 0.11146, 0.195316, 0.41088, 0.968315", \
            "0.0812471, 0.0956231, 0.122677, 0.168019, 0.252581, 0.468291, 1.02585", \
            "0.120028, 0.144071, 0.189641, 0.265367, 0.382033, 0.59867, 1.15622", \
            "0.172709, 0.211146, 0.285973, 0.412995, 0.607523, 0.894919, 1.45203", \
            "0.243388, 0.301904, 0.41885, 0.62539, 0.951195, 1.42924, 2.12542" \
          );
        }
        fall_transition (thr_7x7_2_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0133263, 0.0196879, 0.0361518, 0.0787432, 0.188943, 0.473921, 1.21192", \
            "0.0155022, 0.0206082, 0.0361553, 0.0787478, 0.188942, 0.47392, 1.21192", \
            "0.026874, 0.0314229, 0.0420824, 0.0792082, 0.188942, 0.47392, 1.21192", \
            "0.0480437, 0.0552153, 0.0689492, 0.0960199, 0.190314, 0.47392, 1.21192", \
            "0.0851346, 0.0976372, 0.120308, 0.15795, 0.228119, 0.475743, 1.21192", \
            "0.147428, 0.169542, 0.209922, 0.273397, 0.369525, 0.553086, 1.21285", \
            "0.254919, 0.291209, 0.36064, 0.473697, 0.636156, 0.872735, 1.36102" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (thr_7x7_2_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.00525233, 0.00535654, 0.00549506, 0.00560532, 0.00566316, 0.0056952, 0.005706", \
            "0.00511439, 0.00519782, 0.00534084, 0.0055008, 0.00561108, 0.0056724, 0.005694", \
            "0.00503608, 0.00508289, 0.00518545, 0.005349, 0.00551772, 0.0056244, 0.005676", \
            "0.00506075, 0.00507142, 0.00510982, 0.0052104, 0.00537876, 0.0055404, 0.0056364", \
            "0.00529118, 0.00525482, 0.00521318, 0.00520248, 0.00527256, 0.005424, 0.0055668", \
            "0.00601906, 0.00590634, 0.00573505, 0.00554136, 0.00540072, 0.005388, 0.00549", \
            "0.00798925, 0.00774514, 0.00733547, 0.00679896, 0.00624096, 0.005802, 0.0055992" \
          );
        }
        fall_power (thr_7x7_2_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "-0.000951804, -0.00083378, -0.000694368, -0.000591532, -0.000537817, -0.00051457, -0.000505129", \
            "-0.00113276, -0.00102436, -0.00085443, -0.000687403, -0.000582104, -0.000532336, -0.00051146", \
            "-0.00125312, -0.00118572, -0.00104628, -0.00084506, -0.000671108, -0.000572875, -0.000528268", \
            "-0.00125668, -0.00123526, -0.00117049, -0.00102218, -0.00081448, -0.000650512, -0.000562718", \
            "-0.00104914, -0.00107838, -0.00110478, -0.0010827, -0.000957569, -0.00076901, -0.000625801", \
            "-0.00034876, -0.000456077, -0.00061607, -0.000788204, -0.000887867, -0.000840058, -0.000702814", \
            "0.0015871, 0.00134207, 0.000936661, 0.000416459, -0.000111039, -0.00049511, -0.00062868" \
          );
        }
      }
    }
  }
  cell (thr_tiehi) {
    area : 16.9344;
    cell_footprint : "thr_tiehi";
    cell_leakage_power : 16.0606;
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
    cell_leakage_power : 14.8046;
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
