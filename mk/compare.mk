# TSCWLS x1 against the paper's reference WLS x1 (kuls/char/compare.py): the paper's bench on both extracted
# netlists, in one run, at VDDL 0.30, 0.40 and 0.60 V, mos_tt 27 C; the lowest VDDL of each read from its committed
# reports/results/vmin_<cell>.json (not simulated here).
#   make compare        rebuild both cells' GDS and extraction, run -> the committed reports/results/compare.json
#                       (schema kuls.compare/1) and reports/compare.md (written from that file alone); commit both
#   make compare-check  CI gate: the same runs into build/results/compare.json, compared with the committed result
#                       (figures and ratios within its check_reltol, verdicts, vmin section, quote, report);
#                       writes nothing committed
#   make compare-vmin   re-read the committed vmin files into compare.json and rewrite the report (no simulation)
COMPARE_CELLS := kuls_tscwls_x1 kuls_wls_x1

.PHONY: compare compare-check compare-vmin compare-pex

compare-pex:
	$(MAKE) --no-print-directory cells pex CELLS="$(COMPARE_CELLS)"

compare: compare-pex
	$(PY) -m kuls.char.compare --jobs $(NUM_CORES) --build $(BUILD)

compare-check: compare-pex
	$(PY) -m kuls.char.compare --jobs $(NUM_CORES) --build $(BUILD) --check

compare-vmin:
	$(PY) -m kuls.char.compare --refresh-vmin
