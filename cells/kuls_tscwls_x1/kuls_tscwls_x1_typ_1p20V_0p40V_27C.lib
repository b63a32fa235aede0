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
      capacitance : 15.0278;
      rise_capacitance : 15.0261;
      fall_capacitance : 15.0278;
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
            "8.50447, 8.66782, 9.0261", \
            "9.52148, 9.68485, 10.0431", \
            "12.2009, 12.3642, 12.7225" \
          );
        }
        cell_fall (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "10.1496, 10.2973, 10.5764", \
            "11.1054, 11.2531, 11.5322", \
            "13.689, 13.8366, 14.1157" \
          );
        }
        rise_transition (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "0.184491, 0.279665, 0.598149", \
            "0.184482, 0.27965, 0.598135", \
            "0.184512, 0.279691, 0.598174" \
          );
        }
        fall_transition (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "0.180124, 0.250232, 0.424579", \
            "0.180127, 0.250232, 0.42458", \
            "0.180123, 0.250238, 0.424579" \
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
            "78.1703, 76.152, 76.3624", \
            "78.1442, 76.1323, 76.3378", \
            "78.0585, 76.0407, 76.2512" \
          );
        }
        fall_power (kuls_energy_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "29.1107, 26.9436, 26.168", \
            "29.0865, 26.9197, 26.1439", \
            "29.0468, 26.8787, 26.1069" \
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
            "-0.163949, -0.16336, -0.163832", \
            "-0.209781, -0.209216, -0.209652", \
            "-0.264792, -0.264208, -0.264676" \
          );
        }
        fall_power (kuls_energy_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "3.19169, 3.19153, 3.19144", \
            "3.16237, 3.16221, 3.16213", \
            "3.11779, 3.11763, 3.11755" \
          );
        }
      }
    }
  }
}
