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
    area : 68.9472;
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
      value : 0.476222;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.841252;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A";
      value : 0.0499489;
      related_pg_pin : VDDL;
    }
    leakage_power () {
      when : "A";
      value : 0.0318089;
      related_pg_pin : VDDL;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDDL;
      input_voltage_range (0.4, 0.4);
      capacitance : 8.05152;
      rise_capacitance : 8.04368;
      fall_capacitance : 8.05152;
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
            "5.51554, 5.62655, 6.10518", \
            "6.41247, 6.52323, 7.00211", \
            "8.75618, 8.86688, 9.34573" \
          );
        }
        cell_fall (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "5.82774, 5.96802, 6.39254", \
            "6.73884, 6.87915, 7.30364", \
            "9.33526, 9.47555, 9.90007" \
          );
        }
        rise_transition (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "0.0391369, 0.183455, 0.866203", \
            "0.0391741, 0.18346, 0.866199", \
            "0.0392566, 0.183466, 0.86619" \
          );
        }
        fall_transition (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "0.086172, 0.187728, 0.740384", \
            "0.0861747, 0.187719, 0.740385", \
            "0.0861916, 0.187739, 0.740386" \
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
            "30.5736, 30.7625, 30.8635", \
            "30.5121, 30.7018, 30.8045", \
            "30.3749, 30.5651, 30.6659" \
          );
        }
        fall_power (kuls_energy_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "17.9756, 17.9753, 18.1011", \
            "17.9561, 17.9604, 18.0838", \
            "17.89, 17.8917, 18.0151" \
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
            "0.747608, 0.747209, 0.745753", \
            "0.716809, 0.716393, 0.714902", \
            "0.670574, 0.670148, 0.668713" \
          );
        }
        fall_power (kuls_energy_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "2.19569, 2.19598, 2.1961", \
            "2.14026, 2.14055, 2.14072", \
            "2.09905, 2.09953, 2.09955" \
          );
        }
      }
    }
  }
}
