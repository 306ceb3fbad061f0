/*
 Shwing cell library, corner slow_1p08V_125C: mos_ss, 1.08 V, 125 C.
 Written by shwing.views.liberty from ngspice runs of shwing.char on:
   ls_inv: build/ls_inv/ls_inv.pex.spice (netlist digest 0e1acbc676903039)
 Units, thresholds, slew derate, nominal conditions, default_* entries and table templates are
 those of the kit's sg13g2_stdcell_slow_1p08V_125C.lib; the conventions are shown on kit cells in views/kitchar.md.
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
    cell_leakage_power : 304.566;
    leakage_power () {
      value : 507.312;
      when : "A&!Y";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 101.821;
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
      capacitance : 0.00312439;
      rise_capacitance : 0.00316094;
      rise_capacitance_range (0.00310409, 0.00331752);
      fall_capacitance : 0.00308783;
      fall_capacitance_range (0.0030235, 0.00326909);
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
            "0.0313965, 0.123706, 0.186921, 0.291367, 0.466185, 0.757507, 1.24302", \
            "0.0597363, 0.168518, 0.232394, 0.337014, 0.511947, 0.80334, 1.28889", \
            "0.0766215, 0.209188, 0.276287, 0.382286, 0.557378, 0.848835, 1.33443", \
            "0.09854, 0.277292, 0.355281, 0.469159, 0.648097, 0.940205, 1.42588", \
            "0.123786, 0.379848, 0.482402, 0.620181, 0.818123, 1.12074, 1.60911", \
            "0.148067, 0.520318, 0.666931, 0.854353, 1.1032, 1.44929, 1.96508", \
            "0.161673, 0.696541, 0.912461, 1.18483, 1.53252, 1.9832, 2.59461" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0366516, 0.143039, 0.215628, 0.335537, 0.536224, 0.870645, 1.42798", \
            "0.0686916, 0.193702, 0.267314, 0.387436, 0.588255, 0.922762, 1.48015", \
            "0.0899177, 0.239116, 0.316773, 0.43894, 0.640028, 0.974564, 1.53197", \
            "0.121016, 0.315444, 0.404982, 0.536691, 0.74314, 1.07879, 1.63615", \
            "0.164945, 0.43435, 0.548472, 0.705465, 0.933973, 1.28352, 1.8454", \
            "0.226586, 0.609368, 0.766297, 0.972343, 1.25335, 1.65146, 2.24765", \
            "0.314874, 0.857632, 1.08198, 1.37052, 1.74841, 2.25229, 2.95176" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207473, 0.149741, 0.240162, 0.389706, 0.640106, 1.05744, 1.753", \
            "0.0375714, 0.154638, 0.242122, 0.39013, 0.640105, 1.05744, 1.753", \
            "0.0534026, 0.168772, 0.251416, 0.394529, 0.641309, 1.05745, 1.753", \
            "0.0799198, 0.205512, 0.282948, 0.41677, 0.652797, 1.06122, 1.75334", \
            "0.121977, 0.280398, 0.358881, 0.485557, 0.704874, 1.09111, 1.76484", \
            "0.187993, 0.41183, 0.504755, 0.638663, 0.850607, 1.20945, 1.84032", \
            "0.294571, 0.62467, 0.752629, 0.919717, 1.15441, 1.51142, 2.10163" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0221116, 0.161395, 0.259071, 0.420614, 0.691103, 1.14192, 1.89328", \
            "0.038894, 0.167867, 0.261948, 0.42138, 0.691103, 1.14192, 1.89328", \
            "0.054369, 0.18403, 0.273633, 0.427527, 0.693161, 1.14207, 1.89328", \
            "0.0805062, 0.222708, 0.308974, 0.454711, 0.70876, 1.148, 1.89415", \
            "0.122229, 0.297969, 0.387658, 0.530066, 0.770593, 1.18737, 1.91131", \
            "0.187648, 0.428403, 0.53341, 0.686554, 0.926745, 1.32368, 2.00717", \
            "0.292696, 0.640305, 0.779592, 0.966389, 1.234, 1.64093, 2.29991" \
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
            "0.00181967, 0.00206461, 0.00207975, 0.00208928, 0.00209529, 0.00209879, 0.00210088", \
            "0.001598, 0.00193518, 0.00199198, 0.00203261, 0.00206004, 0.00207699, 0.00208756", \
            "0.0015958, 0.0018563, 0.0019285, 0.00198705, 0.00202945, 0.00205782, 0.00207562", \
            "0.00169583, 0.00178843, 0.00185591, 0.00192446, 0.0019828, 0.00202649, 0.00205584", \
            "0.00201391, 0.00182747, 0.00184517, 0.00188629, 0.00193947, 0.0019899, 0.00202949", \
            "0.00280027, 0.0021707, 0.00207427, 0.00201504, 0.00199501, 0.00200495, 0.00202881", \
            "0.00457953, 0.00324179, 0.00293478, 0.00266023, 0.0024386, 0.0022851, 0.00219386" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00181967, 0.00206461, 0.00207975, 0.00208928, 0.00209529, 0.00209879, 0.00210088", \
            "0.001598, 0.00193518, 0.00199198, 0.00203261, 0.00206004, 0.00207699, 0.00208756", \
            "0.0015958, 0.0018563, 0.0019285, 0.00198705, 0.00202945, 0.00205782, 0.00207562", \
            "0.00169583, 0.00178843, 0.00185591, 0.00192446, 0.0019828, 0.00202649, 0.00205584", \
            "0.00201391, 0.00182747, 0.00184517, 0.00188629, 0.00193947, 0.0019899, 0.00202949", \
            "0.00280027, 0.0021707, 0.00207427, 0.00201504, 0.00199501, 0.00200495, 0.00202881", \
            "0.00457953, 0.00324179, 0.00293478, 0.00266023, 0.0024386, 0.0022851, 0.00219386" \
          );
        }
      }
    }
  }
}
