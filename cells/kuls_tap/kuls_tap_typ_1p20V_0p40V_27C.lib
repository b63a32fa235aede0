/* kuls_tap_typ_1p20V_0p40V_27C: kuls_tap, double-height tap of the KULS library (IHP SG13G2): supply pins only.
   Leakage: DC operating point (ngspice, mos_tt 27 C, VDD 1.2 V, VDDL 0.4 V)
   of the extracted (kit LVS deck files, kuls.signoff.ties) netlist kuls_tap_extracted.spice (kuls.char.row_char).
   Written by kuls.views.liberty; do not edit. */
library (kuls_tap_typ_1p20V_0p40V_27C) {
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
  cell (kuls_tap) {
    area : 7.2576;
    cell_footprint : "tap";
    dont_touch : true;
    dont_use : true;
    is_filler_cell : false;
    is_tap_cell : true;
    cell_leakage_power : 0;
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
      value : 0;
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      related_pg_pin : VDDL;
    }
  }
}
