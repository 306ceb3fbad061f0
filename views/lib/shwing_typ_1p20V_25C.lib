/*
 Shwing cell library, corner typ_1p20V_25C: mos_tt, 1.2 V, 25 C.
 Written by shwing.views.liberty from ngspice runs of shwing.char on:
   ls_inv: build/ls_inv/ls_inv.pex.spice (sha256 91f33efc46538abe),
     interconnect RC typical: Magic extraction with the kit's technology (shwing.extract)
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
    cell_leakage_power : 47.4415;
    leakage_power () {
      value : 37.7127;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 57.1702;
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
      capacitance : 0.00428749;
      rise_capacitance : 0.00428759;
      fall_capacitance : 0.00428739;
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
            "0.0230716, 0.0828298, 0.189946, 0.487608, 0.797617", \
            "0.0430782, 0.125113, 0.234737, 0.532624, 0.842685", \
            "0.0650551, 0.211814, 0.354938, 0.666449, 0.977197", \
            "0.0855479, 0.367272, 0.644426, 1.11155, 1.47735", \
            "0.0799883, 0.466936, 0.8546, 1.51746, 1.99642" \
          );
        }
        cell_fall (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0258459, 0.0905153, 0.2057, 0.525715, 0.858995", \
            "0.0498831, 0.137826, 0.25646, 0.576711, 0.91004", \
            "0.0847747, 0.236213, 0.39043, 0.728241, 1.0627", \
            "0.157304, 0.441055, 0.727204, 1.22463, 1.62206", \
            "0.220923, 0.608861, 1.0028, 1.69327, 2.20376" \
          );
        }
        rise_transition (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0145838, 0.0968742, 0.252293, 0.684811, 1.13535", \
            "0.0321151, 0.106627, 0.254392, 0.684811, 1.13535", \
            "0.0644021, 0.165927, 0.297322, 0.697359, 1.13894", \
            "0.146487, 0.339091, 0.529845, 0.904578, 1.28931", \
            "0.231182, 0.498773, 0.764211, 1.22678, 1.61101" \
          );
        }
        fall_transition (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0145006, 0.0972516, 0.253567, 0.688636, 1.14183", \
            "0.0313728, 0.108713, 0.256662, 0.688653, 1.14183", \
            "0.0626533, 0.168604, 0.304927, 0.706128, 1.14776", \
            "0.142852, 0.337806, 0.537059, 0.929608, 1.32282", \
            "0.225823, 0.493836, 0.765905, 1.25145, 1.65463" \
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
            "0.00537106, 0.00573419, 0.00578191, 0.00580122, 0.00580469", \
            "0.00524428, 0.00553703, 0.00568231, 0.00576042, 0.00578069", \
            "0.00574539, 0.00551519, 0.00558403, 0.00569562, 0.00573629", \
            "0.00876209, 0.00711707, 0.00643351, 0.00601602, 0.00591629", \
            "0.0132235, 0.0102991, 0.00865279, 0.00726402, 0.00677309" \
          );
        }
        fall_power (shwing_energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "-0.0011218, -0.000685012, -0.000629171, -0.00060693, -0.000601766", \
            "-0.00133815, -0.000927149, -0.000748727, -0.000655423, -0.000631694", \
            "-0.000899896, -0.00102836, -0.000895524, -0.000742411, -0.000689864", \
            "0.00200972, 0.000436519, -0.00016918, -0.000498575, -0.000560934", \
            "0.00639547, 0.00346914, 0.0019209, 0.000654152, 0.000221662" \
          );
        }
      }
    }
  }
}
