/* kuls_wls_x1_typ_1p20V_0p40V_27C: kuls_wls_x1, two-supply low-to-high level shifter of the KULS library (IHP SG13G2).
   Characterised with ngspice from extracted netlist kuls_wls_x1.pex.spice,
   mos_tt 27 C, VDD 1.2 V, VDDL 0.4 V (kuls.char.liberty_char).
   Thresholds: input 50 % of the input pin's rail (VDDL), output 50 % of VDD; transitions 20-80 %.
   Leakage: DC operating point per input state.
   Limits: max_transition (A) and default_max_transition = the largest characterised input transition;
   max_capacitance (X) = the largest characterised load.
   input_voltage_range: the VDDL range measured to convert at this corner, lowest converting VDDL to the top
   of its spot check (vmin_kuls_wls_x1.json case tt_27C).
   Written by kuls.views.liberty; do not edit. */
library (kuls_wls_x1_typ_1p20V_0p40V_27C) {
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
  cell (kuls_wls_x1) {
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
      value : 0.932617;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 1.11105;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A";
      value : 0.0499311;
      related_pg_pin : VDDL;
    }
    leakage_power () {
      when : "A";
      value : 0.0318104;
      related_pg_pin : VDDL;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDDL;
      input_voltage_range (0.215, 0.6);
      capacitance : 8.05279;
      rise_capacitance : 8.04333;
      fall_capacitance : 8.05279;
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
            "7.51106, 7.80448, 8.4002", \
            "8.41328, 8.70774, 9.30489", \
            "10.7556, 11.0522, 11.6526" \
          );
        }
        cell_fall (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "4.20656, 4.33638, 4.75753", \
            "5.11989, 5.24974, 5.67086", \
            "7.72222, 7.85205, 8.27319" \
          );
        }
        rise_transition (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "0.216004, 0.397231, 0.972628", \
            "0.216932, 0.398792, 0.973987", \
            "0.218968, 0.402188, 0.976985" \
          );
        }
        fall_transition (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "0.0836379, 0.18224, 0.739805", \
            "0.0836384, 0.182237, 0.739805", \
            "0.083639, 0.182239, 0.739806" \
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
            "20.8487, 20.0711, 19.9737", \
            "20.9253, 20.1409, 20.0397", \
            "21.1026, 20.3024, 20.1944" \
          );
        }
        fall_power (kuls_energy_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "28.1736, 28.205, 28.316", \
            "28.1492, 28.1815, 28.2919", \
            "28.0802, 28.1118, 28.2222" \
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
            "0.756054, 0.756124, 0.756131", \
            "0.723469, 0.723541, 0.723547", \
            "0.67637, 0.676443, 0.676449" \
          );
        }
        fall_power (kuls_energy_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "2.07569, 2.07586, 2.0759", \
            "2.02044, 2.02061, 2.02064", \
            "1.97898, 1.97916, 1.97919" \
          );
        }
      }
    }
  }
}
