/*
 Shwing cell library, corner typ_1p20V_25C: mos_tt, 1.2 V, 25 C.
 Written by shwing.views.liberty from ngspice runs of shwing.char on:
   ls_inv: build/ls_inv/ls_inv.pex.spice (sha256 0242b47c661241c7)
 Units, thresholds, slew derate and nominal conditions are those of the kit's sg13g2_stdcell_typ_1p20V_25C.lib.
 Input edges: the cell's own output edge, normalized and scaled in time to each table slew.
 Internal energy (rise_power, fall_power) is the energy drawn from the cell's VDD over the
 transition less the load capacitor's share and the static power; see shwing/char.py.
*/
library (shwing_typ_1p20V_25C) {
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
  operating_conditions (shwing_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : shwing_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (shwing_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (shwing_energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (ls_inv) {
    area : 5.4432;
    cell_leakage_power : 47.439;
    leakage_power () {
      value : 37.7167;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 57.1614;
      when : "A";
      related_pg_pin : "VDD";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00418723;
      rise_capacitance : 0.00418735;
      fall_capacitance : 0.00418711;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0226294, 0.0824295, 0.189534, 0.487165, 0.797144", \
            "0.0422732, 0.124703, 0.234333, 0.532187, 0.842217", \
            "0.0636062, 0.211346, 0.354498, 0.665999, 0.976714", \
            "0.0828709, 0.366512, 0.644391, 1.11115, 1.47684", \
            "0.0763556, 0.465724, 0.854476, 1.51786, 1.99624" \
          );
        }
        cell_fall (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0253663, 0.0900919, 0.205271, 0.525274, 0.858542", \
            "0.0490566, 0.137358, 0.256007, 0.576245, 0.909561", \
            "0.0833557, 0.235697, 0.389913, 0.727721, 1.06217", \
            "0.154769, 0.440371, 0.727188, 1.22404, 1.62133", \
            "0.217585, 0.607864, 1.00284, 1.69354, 2.20329" \
          );
        }
        rise_transition (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0142179, 0.0964455, 0.251852, 0.684333, 1.13484", \
            "0.0316661, 0.106236, 0.253961, 0.684333, 1.13484", \
            "0.0635648, 0.165497, 0.296828, 0.696886, 1.13842", \
            "0.144827, 0.338969, 0.529538, 0.903523, 1.28845", \
            "0.228941, 0.498486, 0.764798, 1.22596, 1.60935" \
          );
        }
        fall_transition (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0141222, 0.0968267, 0.253135, 0.68819, 1.14137", \
            "0.0308819, 0.108313, 0.256242, 0.688207, 1.14137", \
            "0.0617923, 0.168094, 0.304395, 0.705676, 1.1473", \
            "0.141176, 0.337624, 0.536523, 0.928301, 1.32186", \
            "0.223515, 0.493445, 0.766396, 1.25013, 1.65241" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (shwing_energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00522131, 0.00558515, 0.00563239, 0.00565122, 0.00565589", \
            "0.00510574, 0.00539171, 0.00553459, 0.00561162, 0.00563189", \
            "0.00561719, 0.00537563, 0.00544027, 0.00554802, 0.00558869", \
            "0.00865514, 0.00698771, 0.00629815, 0.00587442, 0.00577349", \
            "0.0131345, 0.0101807, 0.00852523, 0.00712962, 0.00663509" \
          );
        }
        fall_power (shwing_energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "-0.00116515, -0.000726151, -0.000670794, -0.000648789, -0.000643687", \
            "-0.00136959, -0.000964955, -0.000788743, -0.000696633, -0.000673219", \
            "-0.000920688, -0.00106016, -0.000931568, -0.000781731, -0.000730177", \
            "0.00201058, 0.000414426, -0.00019689, -0.000531804, -0.000596714", \
            "0.00641393, 0.00345663, 0.00189996, 0.000626652, 0.000190921" \
          );
        }
      }
    }
  }
}
