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
      capacitance : 0.00343546;
      rise_capacitance : 0.00350169;
      fall_capacitance : 0.00336922;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.478473;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_0_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0263089, 0.0325176, 0.0479604, 0.0867719, 0.186071, 0.442192, 1.10515", \
            "0.0368964, 0.0429479, 0.0583591, 0.0973585, 0.196882, 0.453138, 1.11616", \
            "0.055447, 0.0649488, 0.0828175, 0.121749, 0.221474, 0.477943, 1.14108", \
            "0.0817094, 0.0977007, 0.127706, 0.177834, 0.277592, 0.534246, 1.19757", \
            "0.116545, 0.142916, 0.193081, 0.276678, 0.405429, 0.662098, 1.32554", \
            "0.159997, 0.201173, 0.282032, 0.420858, 0.635087, 0.952419, 1.61576", \
            "0.21047, 0.271918, 0.395625, 0.617143, 0.97227, 1.49838, 2.27459" \
          );
        }
        rise_transition (thr_7x7_0_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0171438, 0.0253337, 0.0465332, 0.101388, 0.243307, 0.610321, 1.56076", \
            "0.0192641, 0.026099, 0.0465359, 0.10139, 0.243305, 0.61032, 1.56076", \
            "0.0317976, 0.0372096, 0.0519406, 0.101508, 0.243305, 0.61032, 1.56076", \
            "0.0547822, 0.0633968, 0.0801792, 0.116918, 0.243761, 0.61032, 1.56076", \
            "0.0938393, 0.108635, 0.135806, 0.18172, 0.277755, 0.610595, 1.56076", \
            "0.157813, 0.183144, 0.230448, 0.306435, 0.423911, 0.678003, 1.56076", \
            "0.267475, 0.307408, 0.385691, 0.51745, 0.712131, 1.00217, 1.68356" \
          );
        }
        cell_fall (thr_7x7_0_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0240597, 0.0291623, 0.0417331, 0.0732817, 0.154102, 0.362666, 0.902584", \
            "0.0346977, 0.039782, 0.0524298, 0.0841904, 0.165182, 0.373836, 0.913793", \
            "0.0525933, 0.0611062, 0.0772147, 0.109153, 0.19034, 0.399143, 0.939175", \
            "0.0792051, 0.0935765, 0.120502, 0.165433, 0.247639, 0.456562, 0.9967", \
            "0.116283, 0.140372, 0.185829, 0.261041, 0.376508, 0.586935, 1.12703", \
            "0.165291, 0.203915, 0.27876, 0.405222, 0.598165, 0.882398, 1.42274", \
            "0.227581, 0.286598, 0.404011, 0.610297, 0.934241, 1.40799, 2.09583" \
          );
        }
        fall_transition (thr_7x7_0_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.0127626, 0.0189194, 0.0348622, 0.0761106, 0.182834, 0.458819, 1.17353", \
            "0.0151671, 0.0200152, 0.0348672, 0.0761161, 0.182832, 0.458818, 1.17353", \
            "0.0265225, 0.0310198, 0.0412265, 0.0767444, 0.182833, 0.458818, 1.17353", \
            "0.0475405, 0.0546278, 0.0681656, 0.0943109, 0.184574, 0.458818, 1.17353", \
            "0.0844917, 0.0968611, 0.119222, 0.15627, 0.223982, 0.461279, 1.17353", \
            "0.146899, 0.168824, 0.20867, 0.27113, 0.365641, 0.542211, 1.17522", \
            "0.25497, 0.291158, 0.359952, 0.471304, 0.630951, 0.863439, 1.33164" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (thr_7x7_0_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "0.00510102, 0.00520486, 0.0053438, 0.00545532, 0.00551448, 0.0055464, 0.0055584", \
            "0.00496548, 0.00504766, 0.00518934, 0.00534948, 0.00546108, 0.0055236, 0.0055452", \
            "0.00488912, 0.00493513, 0.00503578, 0.00519756, 0.00536676, 0.0054744, 0.0055272", \
            "0.00491335, 0.00492383, 0.00496162, 0.00506028, 0.00522696, 0.0053892, 0.0054876", \
            "0.00513751, 0.00510211, 0.00506162, 0.0050514, 0.00512064, 0.0052716, 0.0054156", \
            "0.00584516, 0.00573494, 0.00556837, 0.00538008, 0.00524352, 0.005232, 0.0053364", \
            "0.00776394, 0.00752256, 0.00712175, 0.00660084, 0.0060588, 0.0056316, 0.005436" \
          );
        }
        fall_power (thr_7x7_0_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.002587, 0.006694, 0.01732, 0.04481, 0.1159, 0.3");
          values ( \
            "-0.000885839, -0.000773147, -0.000643231, -0.000549455, -0.000501042, -0.000480208, -0.000471773", \
            "-0.00106046, -0.000954187, -0.000791622, -0.000636557, -0.000540812, -0.000496086, -0.000477403", \
            "-0.00117915, -0.00111173, -0.000974348, -0.000782203, -0.00062144, -0.00053245, -0.000492418", \
            "-0.00118407, -0.00116237, -0.00109708, -0.000950568, -0.000753136, -0.000602428, -0.000523214", \
            "-0.000982054, -0.0010112, -0.00103652, -0.00101231, -0.000888139, -0.000710166, -0.000579552", \
            "-0.000295868, -0.000403606, -0.000562886, -0.000731191, -0.000824594, -0.000775168, -0.000647502", \
            "0.00160199, 0.00135754, 0.000953275, 0.000437198, -7.87598e-05, -0.000446816, -0.000572376" \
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
      capacitance : 0.0141781;
      rise_capacitance : 0.0145126;
      fall_capacitance : 0.0138436;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 1.91627;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (thr_7x7_1_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.0206987, 0.0230376, 0.0303521, 0.0528517, 0.123885, 0.353853, 1.1028", \
            "0.030572, 0.0335083, 0.0408294, 0.0632946, 0.134602, 0.364779, 1.11381", \
            "0.0445968, 0.0495206, 0.0618997, 0.0877305, 0.159094, 0.38955, 1.13874", \
            "0.0635443, 0.0717952, 0.0926352, 0.135572, 0.215224, 0.445815, 1.19523", \
            "0.0873002, 0.100476, 0.134541, 0.20631, 0.333127, 0.573686, 1.32321", \
            "0.115281, 0.135198, 0.187846, 0.303729, 0.515186, 0.860723, 1.61345", \
            "0.144278, 0.17328, 0.251293, 0.429089, 0.772302, 1.34794, 2.27228" \
          );
        }
        rise_transition (thr_7x7_1_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.0101878, 0.013099, 0.0226067, 0.0535895, 0.154592, 0.483971, 1.55767", \
            "0.0146416, 0.0164018, 0.0237593, 0.0535924, 0.154595, 0.48397, 1.55767", \
            "0.0258846, 0.0285791, 0.0357197, 0.0577159, 0.154594, 0.483969, 1.55767", \
            "0.0451459, 0.0496198, 0.0608094, 0.0849263, 0.161003, 0.48397, 1.55767", \
            "0.0769868, 0.084818, 0.104256, 0.143113, 0.215319, 0.48834, 1.55767", \
            "0.130169, 0.142864, 0.175646, 0.243086, 0.357512, 0.581233, 1.55767", \
            "0.22557, 0.244616, 0.295548, 0.407532, 0.604784, 0.916979, 1.68104" \
          );
        }
        cell_fall (thr_7x7_1_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.01948, 0.0214806, 0.0276323, 0.0462517, 0.10495, 0.29517, 0.914788", \
            "0.0290212, 0.0316737, 0.0382676, 0.0569912, 0.115958, 0.306327, 0.926", \
            "0.0431896, 0.0476131, 0.0587647, 0.0819233, 0.141021, 0.331613, 0.95139", \
            "0.0633632, 0.0708466, 0.0896988, 0.128448, 0.198348, 0.389015, 1.00893", \
            "0.0903285, 0.102581, 0.133977, 0.199325, 0.313874, 0.519476, 1.13929", \
            "0.125057, 0.144073, 0.19389, 0.301553, 0.494172, 0.806128, 1.43508", \
            "0.168285, 0.196544, 0.271973, 0.441154, 0.75954, 1.28236, 2.10833" \
          );
        }
        fall_transition (thr_7x7_1_delay) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.00764889, 0.00987285, 0.0171354, 0.0408116, 0.117981, 0.36964, 1.18999", \
            "0.0120939, 0.0133268, 0.0185557, 0.0408141, 0.117981, 0.36964, 1.18999", \
            "0.0218468, 0.0240706, 0.0298532, 0.0457547, 0.117981, 0.36964, 1.18999", \
            "0.0397247, 0.0435028, 0.0528144, 0.0723767, 0.126555, 0.369639, 1.18999", \
            "0.0704301, 0.0771991, 0.093666, 0.125824, 0.183744, 0.377942, 1.18999", \
            "0.122636, 0.134115, 0.162961, 0.220081, 0.314092, 0.48073, 1.19134", \
            "0.216407, 0.234323, 0.281135, 0.379902, 0.545661, 0.799975, 1.34428" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (thr_7x7_1_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "0.0172234, 0.0174865, 0.0180668, 0.0187878, 0.0192576, 0.0194496, 0.019524", \
            "0.0168688, 0.0170335, 0.0174548, 0.0182309, 0.0189636, 0.0193392, 0.019476", \
            "0.0167561, 0.0168305, 0.0170564, 0.0176084, 0.0184764, 0.0191256, 0.019404", \
            "0.017026, 0.0170192, 0.0170508, 0.0172693, 0.0178992, 0.0187416, 0.01926", \
            "0.018129, 0.018021, 0.0178097, 0.017585, 0.017652, 0.018264, 0.018984", \
            "0.0212879, 0.0210127, 0.0204012, 0.0194651, 0.018552, 0.0182328, 0.018672", \
            "0.0294494, 0.0289195, 0.0276349, 0.0253794, 0.0226128, 0.0201996, 0.01908" \
          );
        }
        fall_power (thr_7x7_1_power) {
          index_1 ("0.0186, 0.04212, 0.09537, 0.216, 0.489, 1.107, 2.5074");
          index_2 ("0.001, 0.00326, 0.01063, 0.03464, 0.1129, 0.3681, 1.2");
          values ( \
            "-0.00509809, -0.00477658, -0.00411564, -0.0033991, -0.00300738, -0.00286202, -0.00281456", \
            "-0.00560212, -0.00538577, -0.00482994, -0.00393658, -0.00324558, -0.00294138, -0.0028369", \
            "-0.00583673, -0.00573044, -0.00540781, -0.00464528, -0.00368796, -0.00311728, -0.00289604", \
            "-0.00564649, -0.00563472, -0.00555032, -0.0051804, -0.00431023, -0.00344594, -0.0030169", \
            "-0.00461209, -0.00470888, -0.00488984, -0.00502759, -0.00474382, -0.00391638, -0.00323786", \
            "-0.00152117, -0.00179395, -0.00239413, -0.00328614, -0.00406182, -0.00409832, -0.00350368", \
            "0.00657626, 0.00603811, 0.00473572, 0.00246676, -0.000238199, -0.00242491, -0.00320401" \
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
