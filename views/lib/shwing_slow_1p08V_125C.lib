/*
 Shwing cell library, corner slow_1p08V_125C: mos_ss, 1.08 V, 125 C.
 Written by shwing.views.liberty from ngspice runs of shwing.char on:
   ls_inv: build/ls_inv/ls_inv.maxrc.pex.spice (sha256 8bad2bfa124d2b8e),
     interconnect RC maximum: Magic extraction with the kit's technology scaled by the process specification's max/target (shwing.rcmax; SPEC 2, table)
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
    cell_leakage_power : 302.745;
    leakage_power () {
      value : 101.824;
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
      capacitance : 0.00420382;
      rise_capacitance : 0.00420396;
      fall_capacitance : 0.00420368;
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
            "0.0326397, 0.124828, 0.292486, 0.758643, 1.24417", \
            "0.0622022, 0.17064, 0.339023, 0.805348, 1.29092", \
            "0.10114, 0.282957, 0.474306, 0.944819, 1.4305", \
            "0.152987, 0.524241, 0.87004, 1.4673, 1.98149", \
            "0.169679, 0.69643, 1.19599, 2.01733, 2.63002" \
          );
        }
        cell_fall (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0379482, 0.144177, 0.336673, 0.871789, 1.42913", \
            "0.0710434, 0.195431, 0.388967, 0.924295, 1.48169", \
            "0.122741, 0.320247, 0.540419, 1.08146, 1.63883", \
            "0.22812, 0.609273, 0.984409, 1.66464, 2.25783", \
            "0.316078, 0.85025, 1.37324, 2.27898, 2.9783" \
          );
        }
        rise_transition (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.021636, 0.150769, 0.390744, 1.05852, 1.75411", \
            "0.0396527, 0.15533, 0.391091, 1.05851, 1.75411", \
            "0.0818043, 0.208861, 0.417037, 1.06183, 1.75435", \
            "0.18763, 0.422717, 0.654722, 1.21106, 1.83828", \
            "0.291804, 0.627988, 0.947473, 1.5361, 2.10926" \
          );
        }
        fall_transition (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0230604, 0.1625, 0.421725, 1.14305, 1.89443", \
            "0.0411091, 0.16836, 0.422323, 1.14305, 1.89443", \
            "0.0824276, 0.226023, 0.454162, 1.14817, 1.89503", \
            "0.18756, 0.438916, 0.702982, 1.32276, 2.00178", \
            "0.290684, 0.642583, 0.994247, 1.66546, 2.30383" \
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
            "0.00451126, 0.00471892, 0.0047396, 0.00474748, 0.00474776", \
            "0.00430454, 0.0046094, 0.00469218, 0.00472912, 0.00473696", \
            "0.00438542, 0.00447646, 0.00459941, 0.004687, 0.00471104", \
            "0.00540951, 0.00480877, 0.00467112, 0.00466756, 0.00468836", \
            "0.00709192, 0.00578174, 0.00524018, 0.00490624, 0.00482862" \
          );
        }
        fall_power (shwing_energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "-0.000607227, -0.000351417, -0.000325222, -0.00031473, -0.000312032", \
            "-0.000874788, -0.000489307, -0.000385534, -0.000338138, -0.000326405", \
            "-0.00080738, -0.000661736, -0.000502656, -0.000391699, -0.000360202", \
            "0.000243518, -0.000321448, -0.000445703, -0.000424801, -0.000392858", \
            "0.00194836, 0.000722361, 0.000176432, -0.000160499, -0.000235457" \
          );
        }
      }
    }
  }
}
