/*
 Shwing cell library, corner typ_1p20V_25C: mos_tt, 1.2 V, 25 C.
 Written by shwing.views.liberty from ngspice runs of shwing.char on:
   ls_inv: build/ls_inv/ls_inv.pex.spice (sha256 a713603bc42393f5)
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
    cell_leakage_power : 47.4436;
    leakage_power () {
      value : 37.7212;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 57.166;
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
      capacitance : 0.00429791;
      rise_capacitance : 0.00429799;
      fall_capacitance : 0.00429782;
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
            "0.0231753, 0.0829198, 0.190036, 0.487695, 0.797702", \
            "0.0432845, 0.125214, 0.234832, 0.532717, 0.842776", \
            "0.0654215, 0.21192, 0.355034, 0.66654, 0.977283", \
            "0.0862314, 0.367455, 0.644398, 1.11161, 1.47743", \
            "0.0809032, 0.467224, 0.854592, 1.51727, 1.99638" \
          );
        }
        cell_fall (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0259674, 0.0906194, 0.205804, 0.525818, 0.859097", \
            "0.0500881, 0.137936, 0.256565, 0.576814, 0.910142", \
            "0.0851516, 0.236347, 0.390565, 0.728375, 1.06283", \
            "0.157991, 0.441258, 0.727205, 1.22477, 1.62224", \
            "0.221849, 0.609173, 1.00283, 1.69318, 2.20388" \
          );
        }
        rise_transition (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0146788, 0.0969833, 0.252401, 0.684914, 1.13545", \
            "0.0322323, 0.106733, 0.254497, 0.684914, 1.13545", \
            "0.0646176, 0.166037, 0.29745, 0.697461, 1.13903", \
            "0.146923, 0.339117, 0.529901, 0.904841, 1.28951", \
            "0.231769, 0.498848, 0.764028, 1.22694, 1.61142" \
          );
        }
        fall_transition (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0146022, 0.0973633, 0.253677, 0.688745, 1.14194", \
            "0.0314987, 0.108818, 0.25677, 0.688761, 1.14194", \
            "0.0628796, 0.168736, 0.30507, 0.706239, 1.14786", \
            "0.143308, 0.337848, 0.537172, 0.92995, 1.32308", \
            "0.226436, 0.493937, 0.765751, 1.25175, 1.65519" \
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
            "0.00540636, 0.00576875, 0.00581659, 0.00583602, 0.00584069", \
            "0.00527712, 0.00557111, 0.00571675, 0.00579522, 0.00581549", \
            "0.00577558, 0.00554807, 0.00561763, 0.00572922, 0.00577109", \
            "0.00878685, 0.00714755, 0.00646531, 0.00604842, 0.00594989", \
            "0.0132439, 0.010327, 0.00868279, 0.00729522, 0.00680549" \
          );
        }
        fall_power (shwing_energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "-0.00110719, -0.000671607, -0.000615703, -0.000593426, -0.000588243", \
            "-0.00132631, -0.000914276, -0.0007355, -0.000641983, -0.000618195", \
            "-0.00089067, -0.00101666, -0.000883031, -0.000729303, -0.00067657", \
            "0.00201357, 0.000446112, -0.000158347, -0.000486658, -0.00054853", \
            "0.0063949, 0.00347646, 0.00193023, 0.000664882, 0.000233034" \
          );
        }
      }
    }
  }
}
