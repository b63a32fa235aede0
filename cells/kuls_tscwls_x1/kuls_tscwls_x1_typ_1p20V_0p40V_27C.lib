/* kuls_tscwls_x1_typ_1p20V_0p40V_27C: kuls_tscwls_x1, two-supply low-to-high level shifter of the KULS library (IHP SG13G2).
   Characterised with ngspice from extracted netlist kuls_tscwls_x1.pex.spice,
   mos_tt 27 C, VDD 1.2 V, VDDL 0.4 V (kuls.char.liberty_char).
   Thresholds: input 50 % of the input pin's rail (VDDL), output 50 % of VDD; transitions 20-80 %.
   Leakage: DC operating point per input state.
   Limits: max_transition (A) and default_max_transition = the largest characterised input transition;
   max_capacitance (X) = the largest characterised load.
   input_voltage_range: the VDDL range measured to convert at this corner, lowest converting VDDL to the top
   of its spot check (vmin_kuls_tscwls_x1.json case tt_27C).
   Written by kuls.views.liberty; do not edit. */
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
    area : 72.576;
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
      input_voltage_range (0.21, 0.6);
      capacitance : 8.05126;
      rise_capacitance : 8.0437;
      fall_capacitance : 8.05126;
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
            "5.51642, 5.62737, 6.10602", \
            "6.41339, 6.52405, 7.00296", \
            "8.7571, 8.86771, 9.34658" \
          );
        }
        cell_fall (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "5.83024, 5.96994, 6.3944", \
            "6.74134, 6.88107, 7.3055", \
            "9.33777, 9.47751, 9.90193" \
          );
        }
        rise_transition (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "0.0396554, 0.184097, 0.866844", \
            "0.0396889, 0.1841, 0.866841", \
            "0.0397705, 0.184108, 0.866831" \
          );
        }
        fall_transition (kuls_delay_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "0.0871392, 0.188474, 0.741043", \
            "0.087141, 0.188464, 0.741044", \
            "0.0871588, 0.188482, 0.741045" \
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
            "30.7053, 30.8987, 31.0016", \
            "30.6441, 30.8378, 30.9425", \
            "30.5071, 30.7008, 30.8034" \
          );
        }
        fall_power (kuls_energy_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "18.0049, 18.009, 18.1387", \
            "17.9854, 17.9942, 18.1215", \
            "17.9193, 17.9258, 18.0529" \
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
            "0.7427, 0.742273, 0.740825", \
            "0.711883, 0.711461, 0.709974", \
            "0.665643, 0.665221, 0.663787" \
          );
        }
        fall_power (kuls_energy_3x3) {
          index_1 ("0.5, 2, 6");
          index_2 ("2, 20, 100");
          values ( \
            "2.20058, 2.20087, 2.20098", \
            "2.14515, 2.14544, 2.1456", \
            "2.10392, 2.10427, 2.10443" \
          );
        }
      }
    }
  }
}
