/*
 Shwing cell library, corner typ_1p20V_25C: mos_tt, 1.2 V, 25 C.
 Written by shwing.views.liberty from ngspice runs of shwing.char on:
   ls_inv: build/ls_inv/ls_inv.pex.spice (netlist digest 0e1acbc676903039)
 Units, thresholds, slew derate, nominal conditions, default_* entries and table templates are
 those of the kit's sg13g2_stdcell_typ_1p20V_25C.lib; the conventions are shown on kit cells in views/kitchar.md.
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
    cell_leakage_power : 57.2798;
    leakage_power () {
      value : 76.8469;
      when : "A&!Y";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 37.7127;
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
      capacitance : 0.00334849;
      rise_capacitance : 0.00339032;
      rise_capacitance_range (0.003277, 0.00368067);
      fall_capacitance : 0.00330665;
      fall_capacitance_range (0.00318403, 0.00362882);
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
            "0.0225646, 0.0823622, 0.122776, 0.1895, 0.301146, 0.487172, 0.797183", \
            "0.0423827, 0.122756, 0.165038, 0.232468, 0.344269, 0.530392, 0.840464", \
            "0.0526258, 0.155551, 0.202877, 0.273706, 0.386975, 0.57328, 0.883417", \
            "0.0648693, 0.20597, 0.265239, 0.347191, 0.46858, 0.658791, 0.969622", \
            "0.0772595, 0.275869, 0.357202, 0.46362, 0.609127, 0.818367, 1.13968", \
            "0.085363, 0.364065, 0.48007, 0.629156, 0.8238, 1.08338, 1.44772", \
            "0.0792391, 0.465535, 0.630548, 0.844111, 1.12051, 1.47616, 1.94301" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0256136, 0.0904332, 0.133893, 0.205631, 0.325661, 0.525652, 0.858934", \
            "0.0496735, 0.136931, 0.183105, 0.256045, 0.376298, 0.57637, 0.909704", \
            "0.0644414, 0.174133, 0.226121, 0.303604, 0.426296, 0.626794, 0.960142", \
            "0.085762, 0.232901, 0.297149, 0.38701, 0.52007, 0.72665, 1.06156", \
            "0.116214, 0.320063, 0.405977, 0.52051, 0.679524, 0.909174, 1.25928", \
            "0.160204, 0.44368, 0.56367, 0.720036, 0.927987, 1.21029, 1.61013", \
            "0.225552, 0.6165, 0.785145, 1.00516, 1.2933, 1.67051, 2.1752" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0145581, 0.096876, 0.155429, 0.252294, 0.414488, 0.684811, 1.13535", \
            "0.0308636, 0.106418, 0.160814, 0.254452, 0.414955, 0.684811, 1.13535", \
            "0.0436046, 0.123871, 0.17524, 0.264025, 0.41947, 0.686047, 1.13537", \
            "0.0639277, 0.160501, 0.211506, 0.295453, 0.441662, 0.697504, 1.1391", \
            "0.0960265, 0.225827, 0.283601, 0.369552, 0.509223, 0.748721, 1.16845", \
            "0.147679, 0.331236, 0.406964, 0.509124, 0.657655, 0.890876, 1.28402", \
            "0.234092, 0.494899, 0.602205, 0.74082, 0.925497, 1.18418, 1.5775" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0146072, 0.0972688, 0.15613, 0.253568, 0.416718, 0.688636, 1.14183", \
            "0.0304167, 0.109295, 0.163825, 0.257164, 0.417756, 0.688697, 1.14183", \
            "0.0429035, 0.128035, 0.180724, 0.269874, 0.424764, 0.691198, 1.14211", \
            "0.0629417, 0.164963, 0.219027, 0.305838, 0.453265, 0.708291, 1.14898", \
            "0.0946676, 0.229457, 0.291131, 0.382692, 0.528465, 0.771627, 1.19094", \
            "0.145846, 0.33364, 0.412896, 0.521423, 0.680056, 0.925605, 1.32831", \
            "0.231707, 0.495983, 0.606185, 0.750236, 0.945266, 1.22146, 1.63858" \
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
            "0.00210883, 0.00251577, 0.0025503, 0.00257272, 0.00258663, 0.00259534, 0.00260107", \
            "0.00195262, 0.00228401, 0.00237616, 0.00245206, 0.00250802, 0.00254592, 0.00257062", \
            "0.00206999, 0.00220524, 0.00229116, 0.00237763, 0.00245207, 0.00250752, 0.00254547", \
            "0.0024426, 0.00223945, 0.00226962, 0.00232638, 0.0023956, 0.00246029, 0.00251144", \
            "0.00337344, 0.00261807, 0.00251422, 0.0024567, 0.00244514, 0.00246637, 0.00250142", \
            "0.00548364, 0.00384454, 0.00348393, 0.00317027, 0.0029253, 0.0027612, 0.00266967", \
            "0.010016, 0.00704584, 0.00622224, 0.00541235, 0.00466172, 0.0040247, 0.00353248" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00210883, 0.00251577, 0.0025503, 0.00257272, 0.00258663, 0.00259534, 0.00260107", \
            "0.00195262, 0.00228401, 0.00237616, 0.00245206, 0.00250802, 0.00254592, 0.00257062", \
            "0.00206999, 0.00220524, 0.00229116, 0.00237763, 0.00245207, 0.00250752, 0.00254547", \
            "0.0024426, 0.00223945, 0.00226962, 0.00232638, 0.0023956, 0.00246029, 0.00251144", \
            "0.00337344, 0.00261807, 0.00251422, 0.0024567, 0.00244514, 0.00246637, 0.00250142", \
            "0.00548364, 0.00384454, 0.00348393, 0.00317027, 0.0029253, 0.0027612, 0.00266967", \
            "0.010016, 0.00704584, 0.00622224, 0.00541235, 0.00466172, 0.0040247, 0.00353248" \
          );
        }
      }
    }
  }
}
