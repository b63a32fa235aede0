/* kuls_tscwls_x1_typ_1p20V_0p40V_27C: kuls_tscwls_x1, two-supply low-to-high level shifter of the KULS library (IHP SG13G2).
   Characterised with ngspice from extracted netlist kuls_tscwls_x1.pex.spice,
   mos_tt 27 C, VDD 1.2 V, VDDL 0.4 V (kuls.char.liberty_char).
   Thresholds: input 50 % of the input pin's rail (VDDL), output 50 % of VDD; transitions 20-80 %.
   Leakage: DC operating point per input state. Written by kuls.views.liberty; do not edit. */
library (kuls_tscwls_x1_typ_1p20V_0p40V_27C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDL, 0.4);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_0p40V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
    tree_type : balanced_tree;
  }
  default_operating_conditions : typ_1p20V_0p40V_27C;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 6;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  lu_table_template (kuls_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.5, 2, 6");
    index_2 ("2, 20, 100");
  }
  power_lut_template (kuls_energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.5, 2, 6");
    index_2 ("2, 20, 100");
  }
  cell (kuls_tscwls_x1) {
    area : 76.2048;
    is_level_shifter : true;
    level_shifter_type : LH;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VDDL) {
      voltage_name : VDDL;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!A";
      value : 0.175829;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 1.22303;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A";
      value : 0.0139402;
      related_pg_pin : VDDL;
    }
    leakage_power () {
      when : "A";
      value : 0.0258835;
      related_pg_pin : VDDL;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDDL;
      input_voltage_range (0.4, 0.4);
      capacitance : 15.0191;
      rise_capacitance : 15.0173;
      fall_capacitance : 15.0191;
      max_transition : 6;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_signal_level : VDD;
      output_voltage_range (1.2, 1.2);
      max_capacitance : 100;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "8.5193, 8.68233, 9.04053", \
            "9.5363, 9.69933, 10.0575", \
            "12.2158, 12.3788, 12.7371" \
          );
        }
        cell_fall (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "10.1561, 10.3034, 10.5825", \
            "11.1119, 11.2592, 11.5383", \
            "13.6955, 13.8428, 14.1218" \
          );
        }
        rise_transition (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "0.184992, 0.280037, 0.598472", \
            "0.184982, 0.280021, 0.598455", \
            "0.185014, 0.280062, 0.598496" \
          );
        }
        fall_transition (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "0.180455, 0.250418, 0.424757", \
            "0.180458, 0.250419, 0.424757", \
            "0.18045, 0.250424, 0.424756" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (kuls_energy_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "78.1982, 76.1977, 76.3933", \
            "78.1754, 76.1736, 76.3695", \
            "78.0891, 76.0869, 76.2827" \
          );
        }
        fall_power (kuls_energy_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "29.1243, 26.9731, 26.1993", \
            "29.0998, 26.9487, 26.1753", \
            "29.0603, 26.9079, 26.1382" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (kuls_energy_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "-0.165166, -0.164558, -0.165039", \
            "-0.210977, -0.210398, -0.210857", \
            "-0.265993, -0.265399, -0.265871" \
          );
        }
        fall_power (kuls_energy_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "3.1931, 3.19294, 3.19285", \
            "3.16379, 3.16362, 3.16354", \
            "3.1192, 3.11917, 3.11896" \
          );
        }
      }
    }
  }
}
