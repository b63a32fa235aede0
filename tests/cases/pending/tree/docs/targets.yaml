# Test case (tests/test_pending.py): one target per comparison kind and reader, all met by this tree's results.
targets:
  - id: vmin
    cell: kuls_case_x1
    figure: lowest converting VDDL, mos_tt 27 °C
    file: reports/results/vmin_{cell}.json
    schema: kuls.vmin/2
    key: cases.tt_27C.lowest_vddl_nominal_v
    when_null: did not convert at the top of the range
    require: {netlist_kind: pex, cases.tt_27C.spot_check_pass: true}
    compare: "<="
    limit: 0.30
    unit: V
    scale: 1.0
    digits: 3
    step: 0.005
    make: make vmin
    issue: 5
  - id: mc
    cell: kuls_case_x1
    figure: Monte Carlo samples converting
    file: reports/results/mc_{cell}_tt_0p30.json
    schema: kuls.mc/2
    key: converted
    when_null: not counted
    require: {runs: 200}
    context: [{label: of, key: runs, scaled: false}]
    compare: ">="
    limit: 200
    unit: samples
    scale: 1
    digits: 0
    step: 1
    make: make mc
    issue: 5
  - id: width
    cell: kuls_case_x1
    figure: width in sites
    file: cells/{cell}/{cell}.lef
    reader: lef_sites
    compare: "<="
    limit: 16
    unit: sites
    scale: 1
    digits: 0
    step: 1
    make: make lef
    issue: 5
