/*
 Shwing cell library, corner slow_1p08V_125C: mos_ss, 1.08 V, 125 C.
 Written by shwing.views.liberty from ngspice runs of shwing.char on:
   ls_inv: build/ls_inv/ls_inv.pex.spice (sha256 0242b47c661241c7)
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
    cell_leakage_power : 302.731;
    leakage_power () {
      value : 101.804;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 503.658;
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
      capacitance : 0.00400372;
      rise_capacitance : 0.00400386;
      fall_capacitance : 0.00400357;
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
            "0.0310473, 0.123301, 0.290935, 0.757039, 1.24252", \
            "0.0596383, 0.169086, 0.337454, 0.803721, 1.28924", \
            "0.0963494, 0.281124, 0.472638, 0.943116, 1.42873", \
            "0.143573, 0.521973, 0.868724, 1.46532, 1.97939", \
            "0.156725, 0.692655, 1.19602, 2.01608, 2.62788" \
          );
        }
        cell_fall (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0360673, 0.142398, 0.334879, 0.869969, 1.42729", \
            "0.0681835, 0.193474, 0.387, 0.922294, 1.47966", \
            "0.117731, 0.317747, 0.537923, 1.0789, 1.63624", \
            "0.218581, 0.606153, 0.981665, 1.66037, 2.25317", \
            "0.303098, 0.845505, 1.37155, 2.2745, 2.97208" \
          );
        }
        rise_transition (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0200813, 0.149083, 0.389033, 1.05673, 1.75225", \
            "0.0381686, 0.153736, 0.389387, 1.05673, 1.75225", \
            "0.0793194, 0.207103, 0.415334, 1.06006, 1.75248", \
            "0.182154, 0.422033, 0.652288, 1.20827, 1.83601", \
            "0.283939, 0.627276, 0.947171, 1.53126, 2.10451" \
          );
        }
        fall_transition (shwing_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0213471, 0.16069, 0.419903, 1.14119, 1.89254", \
            "0.0393064, 0.166605, 0.420504, 1.14119, 1.89254", \
            "0.0795783, 0.223754, 0.45212, 1.14627, 1.89312", \
            "0.18148, 0.43747, 0.699247, 1.31869, 1.99865", \
            "0.281958, 0.640598, 0.992375, 1.65798, 2.29637" \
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
            "0.00419598, 0.00441036, 0.00443028, 0.00443751, 0.00443888", \
            "0.00400553, 0.0043043, 0.00438459, 0.00442023, 0.00442808", \
            "0.00410254, 0.00417913, 0.00429625, 0.00438027, 0.00440324", \
            "0.00515576, 0.00452408, 0.00437855, 0.00436731, 0.00438487", \
            "0.00686399, 0.0055071, 0.00495537, 0.00461247, 0.00453053" \
          );
        }
        fall_power (shwing_energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "-0.000694501, -0.000430122, -0.000404431, -0.000394236, -0.000391618", \
            "-0.000944667, -0.000564204, -0.000462921, -0.000416902, -0.000405524", \
            "-0.000860337, -0.000728529, -0.000575325, -0.000468376, -0.000438008", \
            "0.000214103, -0.000376747, -0.000508127, -0.000494848, -0.000466049", \
            "0.00193711, 0.000673207, 0.000119295, -0.000225165, -0.000304063" \
          );
        }
      }
    }
  }
}
