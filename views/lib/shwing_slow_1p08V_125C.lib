/*
 Shwing cell library, corner slow_1p08V_125C: mos_ss, 1.08 V, 125 C.
 Written by shwing.views.liberty from ngspice runs of shwing.char on:
   ls_inv: ls_inv.maxrc.pex.spice (netlist digest 7daf229002143fea),
     interconnect RC maximum: Magic extraction with the kit's technology scaled by the process specification's max/target (shwing.rcmax; SPEC 2, table)
 The kit's files read: sg13g2_stdcell_slow_1p08V_125C.lib (sha256 1ac6a0301184b3a8), sg13g2_stdcell.spice (sha256 e9d9d5f58f118326), cornerMOSlv.lib (sha256 03d505847c880d23).
 Units, thresholds, slew derate, nominal conditions, default_* entries and table templates are
 those of the kit's sg13g2_stdcell_slow_1p08V_125C.lib; views/kitchar.md compares the characterizer with the kit's own
 tables on kit cells (what misses is on UNMET.md, SPEC 2.9).
 Input edges: the output edge of the kit's sg13g2_inv_1, normalized and scaled in time to each
 table slew. rise_power and fall_power are each half of a cycle's internal energy (from VDD, less
 the load's C * Vdd * swing and the static power); see shwing/char.py.
*/
library (shwing_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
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
  operating_conditions (shwing_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : shwing_slow_1p08V_125C;
  voltage_map (VDD, 1.08);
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
    cell_leakage_power : 304.565;
    leakage_power () {
      value : 507.31;
      when : "A&!Y";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 101.82;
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
      capacitance : 0.00311454;
      rise_capacitance : 0.0031511;
      rise_capacitance_range (0.00309438, 0.0033073);
      fall_capacitance : 0.00307799;
      fall_capacitance_range (0.00301383, 0.00325881);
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
            "0.0315562, 0.123838, 0.18705, 0.291492, 0.466303, 0.757613, 1.2431", \
            "0.0600204, 0.168655, 0.232525, 0.33714, 0.512065, 0.803446, 1.28898", \
            "0.0770188, 0.209339, 0.276423, 0.382413, 0.557497, 0.848942, 1.33451", \
            "0.0991201, 0.277479, 0.355435, 0.469294, 0.648219, 0.940313, 1.42597", \
            "0.124624, 0.380107, 0.482603, 0.62034, 0.818255, 1.12085, 1.6092", \
            "0.149258, 0.520702, 0.667219, 0.854569, 1.10336, 1.44942, 1.96517", \
            "0.163326, 0.697114, 0.912892, 1.18514, 1.53275, 1.98336, 2.59472" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0368403, 0.143195, 0.215783, 0.335692, 0.536378, 0.870796, 1.42813", \
            "0.0690044, 0.193864, 0.267471, 0.387591, 0.588409, 0.922914, 1.4803", \
            "0.0903379, 0.239295, 0.316937, 0.439097, 0.640182, 0.974717, 1.53212", \
            "0.121612, 0.315661, 0.405167, 0.536858, 0.743298, 1.07894, 1.6363", \
            "0.165794, 0.43464, 0.548706, 0.70566, 0.934144, 1.28368, 1.84555", \
            "0.227782, 0.609781, 0.766617, 0.972596, 1.25356, 1.65164, 2.24781", \
            "0.316527, 0.85823, 1.08244, 1.37088, 1.74869, 2.25251, 2.95194" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0209552, 0.149956, 0.240375, 0.389916, 0.640312, 1.05764, 1.75318", \
            "0.0377796, 0.154843, 0.242331, 0.39034, 0.640311, 1.05764, 1.75318", \
            "0.0536562, 0.168966, 0.251617, 0.394735, 0.641514, 1.05765, 1.75318", \
            "0.0802698, 0.2057, 0.283138, 0.416966, 0.652997, 1.06141, 1.75353", \
            "0.122495, 0.280597, 0.359066, 0.485741, 0.705062, 1.0913, 1.76502", \
            "0.188759, 0.412079, 0.504963, 0.63885, 0.850786, 1.20962, 1.84049", \
            "0.295667, 0.625023, 0.752902, 0.919935, 1.1546, 1.51159, 2.10179" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0223368, 0.16163, 0.259306, 0.420848, 0.691337, 1.14215, 1.89351", \
            "0.0391323, 0.168091, 0.262178, 0.421614, 0.691337, 1.14215, 1.89351", \
            "0.0546566, 0.184245, 0.273855, 0.427755, 0.693392, 1.1423, 1.89351", \
            "0.080889, 0.222921, 0.309187, 0.454929, 0.708985, 1.14823, 1.89438", \
            "0.122781, 0.298201, 0.387873, 0.530277, 0.770808, 1.18759, 1.91154", \
            "0.188454, 0.428685, 0.533652, 0.686773, 0.926955, 1.32389, 2.00739", \
            "0.293846, 0.640691, 0.779899, 0.966645, 1.23422, 1.64115, 2.30012" \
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
            "0.00184352, 0.00208537, 0.00210042, 0.00210993, 0.00211615, 0.0021191, 0.00212172", \
            "0.00162104, 0.00195637, 0.00201289, 0.00205339, 0.0020804, 0.00209787, 0.00210842", \
            "0.00161813, 0.00187767, 0.00194961, 0.00200795, 0.00205039, 0.00207872, 0.0020965", \
            "0.00171726, 0.00181, 0.00187724, 0.00194551, 0.0020038, 0.00204743, 0.00207621", \
            "0.00203412, 0.00184899, 0.00186663, 0.0019076, 0.00196057, 0.00201092, 0.00205044", \
            "0.00281867, 0.002192, 0.00209567, 0.00203648, 0.00201621, 0.00202606, 0.0020493", \
            "0.00459538, 0.0032626, 0.00295593, 0.00268158, 0.0024604, 0.00230631, 0.002215" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00184352, 0.00208537, 0.00210042, 0.00210993, 0.00211615, 0.0021191, 0.00212172", \
            "0.00162104, 0.00195637, 0.00201289, 0.00205339, 0.0020804, 0.00209787, 0.00210842", \
            "0.00161813, 0.00187767, 0.00194961, 0.00200795, 0.00205039, 0.00207872, 0.0020965", \
            "0.00171726, 0.00181, 0.00187724, 0.00194551, 0.0020038, 0.00204743, 0.00207621", \
            "0.00203412, 0.00184899, 0.00186663, 0.0019076, 0.00196057, 0.00201092, 0.00205044", \
            "0.00281867, 0.002192, 0.00209567, 0.00203648, 0.00201621, 0.00202606, 0.0020493", \
            "0.00459538, 0.0032626, 0.00295593, 0.00268158, 0.0024604, 0.00230631, 0.002215" \
          );
        }
      }
    }
  }
}
