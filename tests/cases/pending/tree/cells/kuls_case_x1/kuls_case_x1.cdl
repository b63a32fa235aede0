* test case: an empty subckt is enough for the catalogue's check
.SUBCKT kuls_case_x1 A X VDD VDDL VSS
.ENDS kuls_case_x1
