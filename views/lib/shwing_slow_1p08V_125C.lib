/*
 Shwing cell library, corner slow_1p08V_125C: mos_ss, 1.08 V, 125 C.
 Written by shwing.views.liberty from ngspice runs of shwing.char on:
   ls_inv: build/ls_inv/ls_inv.pex.spice (sha256 8b9087fbcb8a8438)
 Units, thresholds, slew derate and nominal conditions are those of the kit's sg13g2_stdcell_slow_1p08V_125C.lib.
 Input edges: the cell's own output edge, normalized and scaled in time to each table slew.
 Internal energy (rise_power, fall_power) is the energy drawn from the cell's VDD over the
 transition less the load capacitor's share and the static power; see shwing/char.py.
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
  operating_conditions (shwing_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : shwing_slow_1p08V_125C;
  voltage_map (VDD, 1.08);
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
    cell_leakage_power : 302.743;
    leakage_power () {
      value : 101.821;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 503.666;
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
      capacitance : 0.00410398;
      rise_capacitance : 0.00410412;
      fall_capacitance : 0.00410383;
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
            "0.0316883, 0.123922, 0.29157, 0.757706, 1.24322", \
            "0.0606693, 0.169711, 0.33809, 0.804391, 1.28994", \
            "0.0982618, 0.281864, 0.47331, 0.943808, 1.42946", \
            "0.147306, 0.522857, 0.869283, 1.46612, 1.98023", \
            "0.161845, 0.694099, 1.19598, 2.01662, 2.62874" \
          );
        }
        cell_fall (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0368267, 0.143122, 0.335611, 0.870714, 1.42804", \
            "0.0693249, 0.194253, 0.387785, 0.923095, 1.48048", \
            "0.119714, 0.318733, 0.538896, 1.07989, 1.63725", \
            "0.222322, 0.607313, 0.982724, 1.66198, 2.25491", \
            "0.308166, 0.84725, 1.37208, 2.27619, 2.97439" \
          );
        }
        rise_transition (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0206828, 0.149742, 0.389705, 1.05744, 1.753", \
            "0.0387417, 0.154353, 0.390056, 1.05744, 1.753", \
            "0.0802932, 0.207781, 0.415988, 1.06076, 1.75323", \
            "0.184294, 0.422304, 0.653262, 1.20932, 1.83687", \
            "0.287003, 0.627497, 0.94735, 1.53318, 2.1063" \
          );
        }
        fall_transition (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0220087, 0.161395, 0.420614, 1.14192, 1.89328", \
            "0.0400075, 0.167282, 0.421213, 1.14192, 1.89328", \
            "0.0806875, 0.224626, 0.452895, 1.14701, 1.89387", \
            "0.183844, 0.43802, 0.700714, 1.3202, 1.9998", \
            "0.28534, 0.641286, 0.99315, 1.6609, 2.29914" \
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
            "0.00431849, 0.00453121, 0.00455146, 0.00455847, 0.00455984", \
            "0.00412115, 0.00442343, 0.00450491, 0.00454119, 0.00454904", \
            "0.00421164, 0.00429469, 0.00441451, 0.00450015, 0.00452312", \
            "0.00525296, 0.00463403, 0.00449206, 0.00448395, 0.00450368", \
            "0.0069506, 0.00561272, 0.00506532, 0.00472695, 0.00464718" \
          );
        }
        fall_power (shwing_energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "-0.000658475, -0.000396638, -0.000370677, -0.000360349, -0.000357694", \
            "-0.000916106, -0.000532489, -0.000429982, -0.000383323, -0.000371782", \
            "-0.000838695, -0.00070058, -0.000544568, -0.000435756, -0.000404872", \
            "0.000225974, -0.000354076, -0.000482178, -0.00046532, -0.000435055", \
            "0.00194125, 0.000692913, 0.00014258, -0.000198271, -0.000275285" \
          );
        }
      }
    }
  }
}
