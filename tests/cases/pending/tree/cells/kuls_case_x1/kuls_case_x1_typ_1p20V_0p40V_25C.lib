/* test case */
library (kuls_case_x1_typ_1p20V_0p40V_25C) {
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDL, 0.4);
  voltage_map (VSS, 0);
  cell (kuls_case_x1) {
    area : 1;
  }
}
