/*
 Shwing cell library, corner typ_1p20V_25C: mos_tt, 1.2 V, 25 C.
 Written by shwing.views.liberty from ngspice runs of shwing.char on:
   ls_inv: ls_inv.pex.spice (netlist digest eb0369cd76e5c9c8),
     interconnect RC typical: Magic extraction with the kit's technology (shwing.extract)
 The kit's files read: sg13g2_stdcell_typ_1p20V_25C.lib (sha256 7677a8918689f452), sg13g2_stdcell.spice (sha256 e9d9d5f58f118326), cornerMOSlv.lib (sha256 03d505847c880d23).
 Units, thresholds, slew derate, nominal conditions, default_* entries and table templates are
 those of the kit's sg13g2_stdcell_typ_1p20V_25C.lib; views/kitchar.md compares the characterizer with the kit's own
 tables on kit cells (what misses is on UNMET.md, SPEC 2.9).
 Input edges: the output edge of the kit's sg13g2_inv_1, normalized and scaled in time to each
 table slew. rise_power and fall_power are each half of a cycle's internal energy (from VDD, less
 the load's C * Vdd * swing and the static power); see shwing/char.py.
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
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  default_wire_load_area : 0.29;
  default_wire_load_capacitance : 0.0003;
  default_wire_load_mode : "top";
  default_wire_load_resistance : 0.0057;
  in_place_swap_mode : match_footprint;
  operating_conditions (shwing_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : shwing_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (ls_inv) {
    area : 5.4432;
    cell_footprint : "shwing_ls_inv";
    cell_leakage_power : 57.2746;
    leakage_power () {
      value : 76.835;
      when : "A&!Y";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 37.7143;
      when : "!A&Y";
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
      capacitance : 0.00326695;
      rise_capacitance : 0.00330893;
      rise_capacitance_range (0.00319783, 0.00359353);
      fall_capacitance : 0.00322497;
      fall_capacitance_range (0.00310493, 0.00354061);
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0221317, 0.0819709, 0.122379, 0.189095, 0.300729, 0.486736, 0.796717", \
            "0.0415689, 0.12235, 0.164642, 0.232069, 0.343857, 0.52996, 0.840001", \
            "0.0515425, 0.155093, 0.20246, 0.273303, 0.386566, 0.572851, 0.882956", \
            "0.0634037, 0.2054, 0.264754, 0.346756, 0.468163, 0.658365, 0.969166", \
            "0.0752778, 0.275105, 0.356579, 0.463098, 0.608665, 0.817927, 1.13922", \
            "0.0826916, 0.363012, 0.479223, 0.628471, 0.82323, 1.08288, 1.44724", \
            "0.0756695, 0.464084, 0.629378, 0.84317, 1.11975, 1.47553, 1.94245" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0251337, 0.0900136, 0.13347, 0.205205, 0.32523, 0.525213, 0.858483", \
            "0.048835, 0.136489, 0.182681, 0.255624, 0.375871, 0.575934, 0.909256", \
            "0.0633401, 0.173637, 0.22567, 0.303175, 0.425871, 0.626361, 0.959696", \
            "0.084279, 0.232295, 0.296628, 0.386543, 0.519632, 0.726217, 1.06112", \
            "0.114216, 0.31927, 0.405324, 0.519957, 0.679036, 0.908721, 1.25884", \
            "0.157518, 0.442604, 0.5628, 0.719327, 0.927395, 1.20977, 1.60965", \
            "0.221961, 0.615032, 0.783959, 1.00421, 1.29253, 1.66987, 2.17465" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141922, 0.096448, 0.154995, 0.251853, 0.414033, 0.684334, 1.13484", \
            "0.0304027, 0.106047, 0.160412, 0.254023, 0.414502, 0.684334, 1.13484", \
            "0.042989, 0.123522, 0.174869, 0.263622, 0.419032, 0.685574, 1.13486", \
            "0.0630533, 0.160144, 0.211158, 0.295083, 0.441255, 0.69705, 1.13859", \
            "0.0947762, 0.225393, 0.283226, 0.369195, 0.50885, 0.748303, 1.16797", \
            "0.14592, 0.330633, 0.406484, 0.508721, 0.657281, 0.890488, 1.28358", \
            "0.231674, 0.494023, 0.601521, 0.740282, 0.925053, 1.18377, 1.57708" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0142293, 0.0968458, 0.155702, 0.253136, 0.416281, 0.68819, 1.14137", \
            "0.029934, 0.108923, 0.163433, 0.25675, 0.417325, 0.688252, 1.14137", \
            "0.0422659, 0.12768, 0.180361, 0.269486, 0.424349, 0.690759, 1.14165", \
            "0.062047, 0.16459, 0.218669, 0.305475, 0.45288, 0.707874, 1.14853", \
            "0.0933982, 0.229004, 0.290739, 0.382329, 0.528103, 0.771242, 1.19051", \
            "0.144062, 0.333023, 0.412401, 0.521008, 0.679681, 0.925236, 1.32792", \
            "0.229252, 0.495098, 0.605494, 0.749691, 0.944818, 1.22107, 1.6382" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00201326, 0.00242115, 0.00245531, 0.00247741, 0.0024914, 0.00250005, 0.00250513", \
            "0.00186778, 0.00219326, 0.00228409, 0.00235883, 0.00241406, 0.00245165, 0.00247555", \
            "0.00198931, 0.00211685, 0.00220115, 0.00228605, 0.00235928, 0.00241364, 0.00245125", \
            "0.00236715, 0.00215384, 0.00218224, 0.00223708, 0.00230437, 0.0023677, 0.00241829", \
            "0.00330535, 0.00253545, 0.0024297, 0.00237026, 0.00235644, 0.00237607, 0.00240907", \
            "0.0054252, 0.00376546, 0.00340246, 0.00308676, 0.00283993, 0.00267353, 0.00258033", \
            "0.00996909, 0.00697162, 0.00614456, 0.00533199, 0.00457852, 0.00393979, 0.00344525" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00201326, 0.00242115, 0.00245531, 0.00247741, 0.0024914, 0.00250005, 0.00250513", \
            "0.00186778, 0.00219326, 0.00228409, 0.00235883, 0.00241406, 0.00245165, 0.00247555", \
            "0.00198931, 0.00211685, 0.00220115, 0.00228605, 0.00235928, 0.00241364, 0.00245125", \
            "0.00236715, 0.00215384, 0.00218224, 0.00223708, 0.00230437, 0.0023677, 0.00241829", \
            "0.00330535, 0.00253545, 0.0024297, 0.00237026, 0.00235644, 0.00237607, 0.00240907", \
            "0.0054252, 0.00376546, 0.00340246, 0.00308676, 0.00283993, 0.00267353, 0.00258033", \
            "0.00996909, 0.00697162, 0.00614456, 0.00533199, 0.00457852, 0.00393979, 0.00344525" \
          );
        }
      }
    }
  }
}
