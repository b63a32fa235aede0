# Records of block runs with a fault injected

Each file is the record `make block NUM_CORES=2` wrote (reports/results/block_lsbus4.json, step record; schema
kuls.block.signoff/2, the block on kuls_tscwls_x1 x2, kuls_tscwls_x2, kuls_wls_x1, tapped by kuls_tap and filled with kuls_fill_x1/x2 beside them) with one fault injected into the
block's sources, then reverted. tests/test_block_signoff.py requires the judges to fail them. Parsed facts only
(no tool log).

| file | fault injected | what `make block` said |
|---|---|---|
| `fault_slow_typ_liberty.json` | `block/lsbus4/config.mk`: `export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_TYP_LIBS)` | spec FAIL (orfs.TYP_LIB_FILES, LIB_FILES), corners FAIL (every step's Liberty; library name, nom_voltage 1.08, 125 C), timing FAIL (OpenSTA libraries); placement, route, DRC, LVS, VDDL PASS; setup slack +30.87 ns, so slack alone would not show it |
| `fault_clock_5ns.json` | `constraint.sdc` `set clk_period 5.0` and spec.yaml `period_ns: 5.0`, input/output delays 1.0 ns | spec PASS, corners PASS, placement PASS (the shifters kept their kinds through the failing repair_timing), timing FAIL: worst setup slack -5.1288 ns < 0.0 ns |
