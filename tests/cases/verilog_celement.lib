/* C-element written by hiward.characterise on the hiward_tgg_1 schematic, kept as a test case for the Verilog writer */

library (hiward_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (hiward_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : hiward_typ_1p20V_25C;
  lu_table_template (hiward_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (hiward_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (hiward_tgg_1) {
    area : 36.288;
    cell_leakage_power : 205.833;
    leakage_power () {
      value : 224.21;
      when : "!A&!B&!X";
    }
    leakage_power () {
      value : 217.397;
      when : "!A&B&!X";
    }
    leakage_power () {
      value : 203.715;
      when : "!A&B&X";
    }
    leakage_power () {
      value : 230.443;
      when : "A&!B&!X";
    }
    leakage_power () {
      value : 184.501;
      when : "A&!B&X";
    }
    leakage_power () {
      value : 174.73;
      when : "A&B&X";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
        L H : - : N, \
        H L : - : N, \
        H H : - : H";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (X) {
      direction : "output";
      state_function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.176867, 0.256885, 0.341219, 0.561569, 0.790017", \
            "0.206758, 0.286768, 0.371109, 0.591471, 0.819926", \
            "0.303903, 0.383331, 0.467523, 0.687867, 0.916306", \
            "0.659674, 0.743809, 0.828311, 1.04827, 1.27649", \
            "1.07465, 1.16066, 1.24511, 1.46425, 1.6923" \
          );
        }
        fall_transition (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0504439, 0.0934874, 0.187827, 0.481713, 0.792669", \
            "0.050423, 0.0935112, 0.187824, 0.481664, 0.792595", \
            "0.0508636, 0.0938763, 0.188056, 0.481703, 0.792561", \
            "0.0697935, 0.102271, 0.191681, 0.482668, 0.792892", \
            "0.0829529, 0.108747, 0.194733, 0.483905, 0.793999" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.105313, 0.176234, 0.266149, 0.511689, 0.766995", \
            "0.136333, 0.207155, 0.297096, 0.542597, 0.797909", \
            "0.219048, 0.292017, 0.381846, 0.62738, 0.882733", \
            "0.420976, 0.509242, 0.599474, 0.844364, 1.09952", \
            "0.598202, 0.695118, 0.785446, 1.02917, 1.28396" \
          );
        }
        rise_transition (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.031968, 0.0916467, 0.211911, 0.564859, 0.933676", \
            "0.0319489, 0.0916539, 0.21203, 0.564674, 0.933526", \
            "0.0379437, 0.0929952, 0.212073, 0.564648, 0.933557", \
            "0.0668343, 0.105473, 0.215887, 0.565629, 0.933964", \
            "0.0919545, 0.116751, 0.219696, 0.56668, 0.934881" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.177001, 0.256994, 0.341279, 0.561519, 0.789919", \
            "0.207725, 0.287679, 0.371938, 0.592131, 0.820492", \
            "0.325363, 0.404848, 0.489011, 0.709311, 0.937721", \
            "0.78142, 0.863101, 0.946533, 1.16647, 1.39461", \
            "1.31757, 1.39996, 1.48207, 1.70052, 1.92889" \
          );
        }
        fall_transition (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0504785, 0.0934936, 0.188007, 0.481805, 0.792757", \
            "0.0504404, 0.0935051, 0.187821, 0.481733, 0.792605", \
            "0.0503918, 0.0939673, 0.187944, 0.481698, 0.792591", \
            "0.0719435, 0.101245, 0.191131, 0.482724, 0.792918", \
            "0.0865434, 0.107154, 0.193008, 0.48425, 0.794712" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.108919, 0.179911, 0.269852, 0.515277, 0.770552", \
            "0.140983, 0.211796, 0.301713, 0.547157, 0.802372", \
            "0.23321, 0.306152, 0.395851, 0.641331, 0.896577", \
            "0.447404, 0.537034, 0.626185, 0.871071, 1.12651", \
            "0.633026, 0.729745, 0.818181, 1.0612, 1.31606" \
          );
        }
        rise_transition (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0320003, 0.0916126, 0.212123, 0.56484, 0.933697", \
            "0.0319529, 0.0916531, 0.211889, 0.56479, 0.933587", \
            "0.0396486, 0.0930877, 0.21215, 0.564751, 0.933553", \
            "0.0752268, 0.106852, 0.215813, 0.566393, 0.93474", \
            "0.10277, 0.118215, 0.219193, 0.567164, 0.935831" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (hiward_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0179562, 0.0176169, 0.0178361, 0.0179841, 0.0180504", \
            "0.0180828, 0.0177347, 0.0179329, 0.0181094, 0.0181871", \
            "0.0201066, 0.019578, 0.019697, 0.0198603, 0.0199899", \
            "0.0304018, 0.0289993, 0.0287895, 0.0288043, 0.0289157", \
            "0.0427404, 0.0405335, 0.0400444, 0.0398345, 0.03993" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (hiward_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00960857, 0.00995379, 0.0101688, 0.0102564, 0.0102094", \
            "0.00961368, 0.00989387, 0.0100563, 0.0102008, 0.0102036", \
            "0.0101759, 0.0102294, 0.010389, 0.0105651, 0.0106208", \
            "0.0132252, 0.0123706, 0.0123177, 0.0124414, 0.0125172", \
            "0.0169887, 0.0152865, 0.0150206, 0.0149218, 0.0148967" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (hiward_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0174124, 0.0170625, 0.0172744, 0.0174402, 0.0174066", \
            "0.0174192, 0.0171418, 0.0173911, 0.0174639, 0.0172917", \
            "0.0201541, 0.0195948, 0.0195815, 0.0197271, 0.0199636", \
            "0.0337112, 0.031946, 0.0317043, 0.03188, 0.0319473", \
            "0.0494652, 0.0470921, 0.0464676, 0.0461985, 0.0462433" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (hiward_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0104736, 0.0108599, 0.0110073, 0.0114011, 0.0112137", \
            "0.010547, 0.0107958, 0.0110063, 0.0110531, 0.0111628", \
            "0.0111836, 0.0112201, 0.0112527, 0.0116455, 0.0113378", \
            "0.0147621, 0.0136503, 0.0134194, 0.013582, 0.0136618", \
            "0.0190674, 0.0170835, 0.0166574, 0.0165154, 0.016536" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00194061;
      rise_capacitance : 0.00191885;
      rise_capacitance_range (0.0018903, 0.00199525);
      fall_capacitance : 0.00196237;
      fall_capacitance_range (0.00191157, 0.0020301);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00230143;
      rise_capacitance : 0.00231339;
      rise_capacitance_range (0.00216445, 0.00252939);
      fall_capacitance : 0.00228948;
      fall_capacitance_range (0.00202218, 0.00242204);
    }
  }
}
