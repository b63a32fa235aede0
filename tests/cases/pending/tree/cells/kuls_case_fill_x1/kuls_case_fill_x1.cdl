* test case: an empty subckt is enough for the catalogue's check
.SUBCKT kuls_case_fill_x1 VDD VDDL VSS
.ENDS kuls_case_fill_x1
