# Records of block runs with a fault injected

Each file is the record `make block NUM_CORES=2` wrote (reports/results/block_lsbus4.json, step timing) with one
fault injected into the block's sources, then reverted. tests/test_block_signoff.py requires the judges to fail
them. Parsed facts only (no tool log).

| file | fault injected | what `make block` said |
|---|---|---|
| `fault_slow_typ_liberty.json` | `block/lsbus4/config.mk`: `export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_TYP_LIBS)` | spec FAIL (orfs.TYP_LIB_FILES, LIB_FILES), corners FAIL (every step's Liberty; library name, nom_voltage 1.08, 125 C), timing FAIL (OpenSTA libraries); setup slack +32.70 ns, so slack alone would not show it |
| `fault_clock_5ns.json` | `constraint.sdc` `set clk_period 5.0` and spec.yaml `period_ns: 5.0`, input/output delays 1.0 ns | spec PASS, corners PASS, timing FAIL: worst setup slack -3.3216 ns < 0.0 ns |
