/* kuls_tscwls_x2_typ_1p20V_0p40V_27C: kuls_tscwls_x2, two-supply low-to-high level shifter of the KULS library (IHP SG13G2).
   Characterised with ngspice from extracted netlist kuls_tscwls_x2.pex.spice,
   mos_tt 27 C, VDD 1.2 V, VDDL 0.4 V (kuls.char.liberty_char).
   Thresholds: input 50 % of the input pin's rail (VDDL), output 50 % of VDD; transitions 20-80 %.
   Leakage: DC operating point per input state.
   Limits: max_transition (A) and default_max_transition = the largest characterised input transition;
   max_capacitance (X) = the largest characterised load.
   input_voltage_range: the VDDL range measured to convert at this corner, lowest converting VDDL to the top
   of its spot check (vmin_kuls_tscwls_x2.json case tt_27C).
   Written by kuls.views.liberty; do not edit. */
library (kuls_tscwls_x2_typ_1p20V_0p40V_27C) {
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
  cell (kuls_tscwls_x2) {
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
      value : 0.540908;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.870499;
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
      input_voltage_range (0.21, 0.6);
      capacitance : 8.05132;
      rise_capacitance : 8.04417;
      fall_capacitance : 8.05132;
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
            "5.53207, 5.58519, 5.76742", \
            "6.4295, 6.48194, 6.66427", \
            "8.77325, 8.82574, 9.00803" \
          );
        }
        cell_fall (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "5.90399, 5.99262, 6.17942", \
            "6.81513, 6.90366, 7.09061", \
            "9.41153, 9.50019, 9.68706" \
          );
        }
        rise_transition (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "0.0359336, 0.0843293, 0.338926", \
            "0.0359633, 0.0843484, 0.338926", \
            "0.036046, 0.0843895, 0.338927" \
          );
        }
        fall_transition (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "0.0936318, 0.139657, 0.315064", \
            "0.0936316, 0.139708, 0.315049", \
            "0.0936666, 0.139678, 0.315059" \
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
            "33.7168, 33.9267, 34.2279", \
            "33.6607, 33.8651, 34.1616", \
            "33.523, 33.7267, 34.022" \
          );
        }
        fall_power (kuls_energy_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "21.9893, 21.1469, 21.1838", \
            "21.973, 21.1247, 21.173", \
            "21.9046, 21.0618, 21.103" \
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
            "0.757296, 0.757199, 0.756277", \
            "0.726291, 0.726383, 0.725457", \
            "0.68007, 0.680142, 0.679247" \
          );
        }
        fall_power (kuls_energy_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "2.18632, 2.18649, 2.18689", \
            "2.13091, 2.13122, 2.13149", \
            "2.08984, 2.08993, 2.0903" \
          );
        }
      }
    }
  }
}
