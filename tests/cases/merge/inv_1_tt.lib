/* Lucor: characterised with ngspice at tt_025C_1v80; generated, do not edit */
library (lucor_tt_025C_1v80_lucor_inv_1) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_max_transition : 1.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  voltage_map (VGND, 0);
  voltage_map (VPWR, 1.8);
  lu_table_template (constraint_3_0_1) {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3");
  }
  lu_table_template (del_1_7_7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template (vio_3_3_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  power_lut_template (power_inputs_1) {
    variable_1 : input_transition_time;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template (power_outputs_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  cell (lucor_inv_1) {
    area : 2.244;
    cell_leakage_power : 0.252324;
    leakage_power () {
      when : "!A";
      value : 0.000222106;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 0.504427;
      related_pg_pin : "VPWR";
    }
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00214278;
      rise_capacitance : 0.00214267;
      fall_capacitance : 0.00214289;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_transition : 1.5;
      max_capacitance : 0.1831;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_1_7_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
          index_2 ("0.001221, 0.002814, 0.006486, 0.01495, 0.03446, 0.07944, 0.1831");
          values ( \
            "0.0177086, 0.0272217, 0.0480926, 0.0950721, 0.202623, 0.450193, 1.02056", \
            "0.022576, 0.0318096, 0.0527016, 0.0998806, 0.207598, 0.455262, 1.02567", \
            "0.0321705, 0.0436211, 0.0641501, 0.111281, 0.219156, 0.466965, 1.03746", \
            "0.0450285, 0.0629552, 0.0911275, 0.138573, 0.24622, 0.494088, 1.06468", \
            "0.0625482, 0.0894644, 0.133386, 0.200436, 0.31006, 0.557274, 1.12769", \
            "0.0892239, 0.126761, 0.191502, 0.295505, 0.452318, 0.705422, 1.27417", \
            "0.133859, 0.1847, 0.274465, 0.426554, 0.66914, 1.03297, 1.61657" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
          index_2 ("0.001221, 0.002814, 0.006486, 0.01495, 0.03446, 0.07944, 0.1831");
          values ( \
            "0.014558, 0.0275856, 0.0575858, 0.12671, 0.286038, 0.65336, 1.49988", \
            "0.0154002, 0.0275863, 0.0575858, 0.12671, 0.286038, 0.65336, 1.49988", \
            "0.023286, 0.032031, 0.0581879, 0.12671, 0.286038, 0.65336, 1.49988", \
            "0.0367056, 0.0494721, 0.0707399, 0.129252, 0.286048, 0.653365, 1.49988", \
            "0.0584375, 0.0788315, 0.110159, 0.160018, 0.29315, 0.65336, 1.49989", \
            "0.0955068, 0.125309, 0.17535, 0.249999, 0.365792, 0.671046, 1.49989", \
            "0.169227, 0.207555, 0.278929, 0.397501, 0.572313, 0.840117, 1.54188" \
          );
        }
        cell_fall (del_1_7_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
          index_2 ("0.001221, 0.002814, 0.006486, 0.01495, 0.03446, 0.07944, 0.1831");
          values ( \
            "0.0128789, 0.0183884, 0.0304622, 0.0577863, 0.120504, 0.264971, 0.597848", \
            "0.0172942, 0.0231642, 0.0352158, 0.0626479, 0.125426, 0.269922, 0.602812", \
            "0.0234659, 0.0332875, 0.0464701, 0.0739482, 0.136796, 0.281336, 0.614248", \
            "0.0305646, 0.0461179, 0.0690522, 0.100413, 0.163187, 0.307715, 0.640635", \
            "0.0370584, 0.060359, 0.0947061, 0.145105, 0.224642, 0.368895, 0.701617", \
            "0.039565, 0.0724214, 0.125993, 0.207124, 0.337997, 0.510665, 0.843023", \
            "0.0224213, 0.0704736, 0.148361, 0.267225, 0.456474, 0.753959, 1.17007" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
          index_2 ("0.001221, 0.002814, 0.006486, 0.01495, 0.03446, 0.07944, 0.1831");
          values ( \
            "0.00739065, 0.0141209, 0.0296339, 0.0653888, 0.1478, 0.3378, 0.775671", \
            "0.00905248, 0.0146069, 0.0296338, 0.0653885, 0.1478, 0.3378, 0.775671", \
            "0.0148997, 0.0207225, 0.0323499, 0.0654286, 0.147804, 0.337801, 0.775672", \
            "0.0250239, 0.0337888, 0.0478556, 0.0738524, 0.148264, 0.337811, 0.775677", \
            "0.0433279, 0.0564048, 0.0775929, 0.110752, 0.16986, 0.339324, 0.775697", \
            "0.0785972, 0.0976491, 0.128888, 0.178701, 0.255903, 0.39143, 0.779673", \
            "0.150244, 0.177167, 0.222801, 0.296015, 0.411872, 0.590604, 0.901917" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_outputs_1) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
          index_2 ("0.001221, 0.002814, 0.006486, 0.01495, 0.03446, 0.07944, 0.1831");
          values ( \
            "0.00513855, 0.00537491, 0.00557676, 0.00570078, 0.00576162, 0.0057888, 0.0054882", \
            "0.00497408, 0.00515111, 0.00538452, 0.00558234, 0.00570168, 0.0057618, 0.0054882", \
            "0.00496906, 0.00504013, 0.00519192, 0.0054045, 0.00559044, 0.0057042, 0.0054864", \
            "0.00525541, 0.00520846, 0.00520236, 0.0052875, 0.00545166, 0.0056106, 0.0054918", \
            "0.00619765, 0.00600541, 0.0057798, 0.00558378, 0.00550854, 0.0055602, 0.005526", \
            "0.00876872, 0.00832498, 0.00776484, 0.00711126, 0.0064692, 0.0060138, 0.0057834", \
            "0.0153049, 0.0144383, 0.0132637, 0.0118395, 0.0101909, 0.008514, 0.0071964" \
          );
        }
        fall_power (power_outputs_1) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
          index_2 ("0.001221, 0.002814, 0.006486, 0.01495, 0.03446, 0.07944, 0.1831");
          values ( \
            "-0.00199004, -0.00179626, -0.00166406, -0.00159979, -0.00156968, -0.00155658, -0.00155112", \
            "-0.00223196, -0.00200313, -0.00179266, -0.00166335, -0.00159801, -0.00156814, -0.00155518", \
            "-0.0024242, -0.00223826, -0.00199292, -0.00178276, -0.00165715, -0.00159473, -0.0015661", \
            "-0.00240512, -0.00235431, -0.00219056, -0.00195995, -0.00176487, -0.00164862, -0.00159096", \
            "-0.00175388, -0.00199958, -0.00211541, -0.00205043, -0.00187987, -0.00172272, -0.00162849", \
            "0.000610538, -0.000135664, -0.000966434, -0.00151955, -0.00170855, -0.00169034, -0.00162481", \
            "0.00702931, 0.00566647, 0.00367825, 0.00145936, -0.000126754, -0.00091633, -0.00125887" \
          );
        }
      }
    }
  }
}
