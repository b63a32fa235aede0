# Abutment array mixing every shifter (kuls/layout/array.py build_mixed): each beside each other in both orders,
# in R0/MY and MX/R180 rows, with kit cells around; kit DRC (full deck, --no_density) must be clean.
#   make drc-mixed   -> $(BUILD)/arrays/kuls_shifters_arr_mixed.gds, $(BUILD)/results/drc_kuls_shifters_arr_mixed.json
SHIFTERS := $(filter kuls_tscwls_% kuls_wls_% kuls_cls_%,$(CELLS))
.PHONY: drc-mixed
drc-mixed: cells
	$(PY) -m kuls.layout.array --mixed $(SHIFTERS) --out-dir $(BUILD)/arrays
	$(PY) -m kuls.signoff.drc --gds $(BUILD)/arrays/kuls_shifters_arr_mixed.gds --top kuls_shifters_arr_mixed \
	  --run-dir $(BUILD)/arrays/drc_mixed
