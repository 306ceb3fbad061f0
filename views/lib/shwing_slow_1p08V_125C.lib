/*
 Shwing cell library, corner slow_1p08V_125C: mos_ss, 1.08 V, 125 C.
 Written by shwing.views.liberty from ngspice runs of shwing.char on:
   ls_inv: build/ls_inv/ls_inv.pex.spice (sha256 a713603bc42393f5)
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
    cell_leakage_power : 302.742;
    leakage_power () {
      value : 101.824;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 503.659;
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
      capacitance : 0.00411434;
      rise_capacitance : 0.00411449;
      fall_capacitance : 0.0041142;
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
            "0.03185, 0.124074, 0.291722, 0.757855, 1.24336", \
            "0.0609255, 0.169862, 0.338239, 0.804539, 1.29009", \
            "0.0987474, 0.282041, 0.473468, 0.943964, 1.42961", \
            "0.148265, 0.52307, 0.869391, 1.46629, 1.98041", \
            "0.163174, 0.694472, 1.19594, 2.01671, 2.62892" \
          );
        }
        cell_fall (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0370148, 0.143298, 0.335786, 0.870888, 1.42822", \
            "0.069616, 0.19445, 0.387982, 0.923292, 1.48067", \
            "0.120222, 0.31898, 0.539144, 1.08014, 1.6375", \
            "0.2233, 0.607625, 0.982992, 1.66241, 2.25538", \
            "0.309501, 0.847735, 1.37223, 2.27663, 2.97502" \
          );
        }
        rise_transition (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0208436, 0.149913, 0.389874, 1.0576, 1.75316", \
            "0.0388945, 0.154515, 0.390224, 1.0576, 1.75316", \
            "0.0805499, 0.207962, 0.416159, 1.06092, 1.75339", \
            "0.184858, 0.422364, 0.653507, 1.2096, 1.83708", \
            "0.287814, 0.627558, 0.94736, 1.53367, 2.10677" \
          );
        }
        fall_transition (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0221858, 0.16158, 0.420798, 1.1421, 1.89346", \
            "0.0401929, 0.167463, 0.421397, 1.1421, 1.89346", \
            "0.0809817, 0.224863, 0.453106, 1.1472, 1.89406", \
            "0.184475, 0.438161, 0.701098, 1.32062, 2.00012", \
            "0.286246, 0.641484, 0.993325, 1.66168, 2.29993" \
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
            "0.00434766, 0.00455918, 0.00457954, 0.00458655, 0.00458792", \
            "0.00414854, 0.00445118, 0.00453288, 0.00456927, 0.00457712", \
            "0.00423742, 0.0043218, 0.00444216, 0.00452823, 0.0045512", \
            "0.00527576, 0.00465995, 0.00451873, 0.00451095, 0.00453068", \
            "0.00697073, 0.00563756, 0.00509124, 0.00475395, 0.00467418" \
          );
        }
        fall_power (shwing_energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "-0.000646413, -0.000385663, -0.000359667, -0.000349314, -0.000346652", \
            "-0.000905734, -0.000521869, -0.000419163, -0.000372384, -0.000360813", \
            "-0.000830011, -0.000690651, -0.000534158, -0.000425, -0.000394018", \
            "0.000232289, -0.000345181, -0.000472653, -0.000455138, -0.000424602", \
            "0.00194575, 0.000701254, 0.000151664, -0.000188545, -0.000265224" \
          );
        }
      }
    }
  }
}
