/* Lucor: characterised with ngspice at ss_100C_1v60; generated, do not edit */
library (lucor_ss_100C_1v60_lucor_buf_1) {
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
  nom_voltage : 1.6;
  nom_temperature : 100;
  default_max_transition : 1.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_operating_conditions : "ss_100C_1v60";
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    voltage : 1.6;
    temperature : 100;
  }
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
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
  cell (lucor_buf_1) {
    area : 3.6992;
    cell_leakage_power : 0.354604;
    leakage_power () {
      when : "!A";
      value : 0.504499;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 0.204709;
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
      capacitance : 0.00138482;
      rise_capacitance : 0.00138519;
      fall_capacitance : 0.00138444;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_transition : 1.5;
      max_capacitance : 0.1832;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_1_7_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
          index_2 ("0.001222, 0.002816, 0.006491, 0.01496, 0.03449, 0.0795, 0.1832");
          values ( \
            "0.0401073, 0.049995, 0.0711453, 0.118303, 0.226004, 0.473738, 1.04432", \
            "0.0446763, 0.0545006, 0.0756276, 0.122839, 0.230586, 0.478336, 1.04892", \
            "0.0552007, 0.0648879, 0.0859268, 0.133238, 0.241126, 0.488961, 1.05958", \
            "0.071919, 0.0818543, 0.102973, 0.150263, 0.258285, 0.50623, 1.07691", \
            "0.0934765, 0.10434, 0.125582, 0.172855, 0.281048, 0.529146, 1.09988", \
            "0.117326, 0.131206, 0.154172, 0.201397, 0.309427, 0.557886, 1.12862", \
            "0.134798, 0.153952, 0.183645, 0.233678, 0.342551, 0.591307, 1.16243" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
          index_2 ("0.001222, 0.002816, 0.006491, 0.01496, 0.03449, 0.0795, 0.1832");
          values ( \
            "0.0161765, 0.0286154, 0.0582782, 0.127385, 0.286892, 0.654469, 1.50132", \
            "0.0161857, 0.0286257, 0.058279, 0.127386, 0.286892, 0.654468, 1.50132", \
            "0.0164286, 0.0287376, 0.0583046, 0.127389, 0.286893, 0.654469, 1.50132", \
            "0.0183036, 0.0299476, 0.0588667, 0.127536, 0.286903, 0.654473, 1.50132", \
            "0.0227604, 0.0329371, 0.0601054, 0.128199, 0.287311, 0.654477, 1.50132", \
            "0.0314083, 0.0411196, 0.0647261, 0.129506, 0.287992, 0.655101, 1.50143", \
            "0.0451016, 0.0579045, 0.0798509, 0.137341, 0.291376, 0.656836, 1.50222" \
          );
        }
        cell_fall (del_1_7_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
          index_2 ("0.001222, 0.002816, 0.006491, 0.01496, 0.03449, 0.0795, 0.1832");
          values ( \
            "0.0476798, 0.0554839, 0.0696729, 0.0981362, 0.161184, 0.305813, 0.638846", \
            "0.0524218, 0.0601969, 0.0743971, 0.102877, 0.165935, 0.31057, 0.643605", \
            "0.0643379, 0.0720757, 0.0863113, 0.114866, 0.177974, 0.322636, 0.655684", \
            "0.0879483, 0.0962668, 0.11117, 0.14003, 0.203237, 0.34793, 0.680995", \
            "0.12181, 0.131663, 0.148076, 0.178442, 0.242639, 0.387368, 0.720357", \
            "0.16824, 0.180836, 0.200615, 0.233403, 0.298272, 0.443762, 0.777095", \
            "0.237147, 0.253205, 0.278789, 0.317797, 0.385888, 0.531445, 0.864983" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
          index_2 ("0.001222, 0.002816, 0.006491, 0.01496, 0.03449, 0.0795, 0.1832");
          values ( \
            "0.0125944, 0.0193066, 0.0340016, 0.0682666, 0.149782, 0.339753, 0.777802", \
            "0.0126086, 0.0193256, 0.0340098, 0.0682686, 0.149783, 0.339753, 0.777802", \
            "0.0127014, 0.019419, 0.0340574, 0.0682872, 0.149788, 0.339754, 0.777803", \
            "0.0147532, 0.0213445, 0.0354277, 0.0687947, 0.149858, 0.339766, 0.777807", \
            "0.0196552, 0.0260424, 0.0395607, 0.0720193, 0.151546, 0.340083, 0.77783", \
            "0.0273756, 0.0348139, 0.0477672, 0.0775255, 0.154232, 0.342148, 0.778745", \
            "0.038863, 0.048182, 0.0632456, 0.0907614, 0.161188, 0.344213, 0.780806" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_outputs_1) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
          index_2 ("0.001222, 0.002816, 0.006491, 0.01496, 0.03449, 0.0795, 0.1832");
          values ( \
            "0.00389234, 0.00413447, 0.00438732, 0.0045441, 0.0046098, 0.0046332, 0.0043146", \
            "0.00373903, 0.00395935, 0.00420624, 0.004383, 0.00446454, 0.0044946, 0.0041904", \
            "0.00352238, 0.0036902, 0.00391824, 0.00413244, 0.00426312, 0.0043218, 0.004059", \
            "0.00342938, 0.00353929, 0.00372204, 0.00394056, 0.00411678, 0.0042156, 0.0040356", \
            "0.00370737, 0.0037512, 0.00386712, 0.00405054, 0.00424368, 0.004374, 0.0043218", \
            "0.00495839, 0.00493477, 0.00495522, 0.00505764, 0.00522342, 0.0053892, 0.0054684", \
            "0.0086688, 0.00855774, 0.00845928, 0.0084222, 0.00848916, 0.0086256, 0.0087552" \
          );
        }
        fall_power (power_outputs_1) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5");
          index_2 ("0.001222, 0.002816, 0.006491, 0.01496, 0.03449, 0.0795, 0.1832");
          values ( \
            "0.00820742, 0.00845669, 0.00867825, 0.00879995, 0.00885373, 0.00887585, 0.00888484", \
            "0.00804906, 0.00828896, 0.00851225, 0.00864362, 0.00870431, 0.00872951, 0.00873985", \
            "0.0078746, 0.00808904, 0.00832516, 0.00849487, 0.00858679, 0.00862843, 0.00864628", \
            "0.00784665, 0.00801608, 0.00824981, 0.00846529, 0.00860715, 0.00867679, 0.00870853", \
            "0.00824198, 0.00834694, 0.00853819, 0.00876753, 0.00894877, 0.00905692, 0.00911007", \
            "0.00961159, 0.00960818, 0.00972342, 0.00992214, 0.0101239, 0.0102685, 0.0103476", \
            "0.0133701, 0.0131583, 0.0131233, 0.0132383, 0.0134227, 0.0135919, 0.0137021" \
          );
        }
      }
    }
  }
}
