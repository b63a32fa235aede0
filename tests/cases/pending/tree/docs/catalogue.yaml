# Test case (tests/test_pending.py): a two-cell catalogue whose every item is built in this tree.
families:
  case:
    what: case shifter
    arcs: [[A, X]]
    damages: []
  fill:
    what: case fill
    arcs: []
    damages: []
cells:
  - {name: kuls_case_x1, family: case, issue: 5}
  - {name: kuls_case_fill_x1, family: fill, issue: 8}
views:
  - {id: cdl, what: schematic (CDL), file: "cells/{cell}/{cell}.cdl", check: subckt, built: "declares .SUBCKT {cell}"}
  - {id: lef, what: LEF, file: "cells/{cell}/{cell}.lef", check: lef_macro, built: "holds MACRO {cell}"}
  - {id: verilog, what: Verilog with specify, file: "cells/{cell}/{cell}.v", check: verilog_specify,
     built: "module {cell} with a specify block naming each arc"}
corners:
  - {id: typ, process: mos_tt, vdd_v: 1.20, temp_c: 25, vddl_v: [0.40], issue: 9}
damage_tests: checks/case_*.py
damages: {}
block:
  name: case
  verilog: block/case/case.v
  config: block/case/config.mk
  placement_variables: [FILL_CELLS, TAP_CELL_NAME]
