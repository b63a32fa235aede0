# Abutment arrays (kuls/layout/array.py), kit DRC (full deck, --no_density) clean on each:
#   every shifter beside every other in both orders, R0/MY and MX/R180 rows, kit cells around (build_mixed)
#     -> $(BUILD)/arrays/kuls_shifters_arr_mixed.gds, $(BUILD)/results/drc_kuls_shifters_arr_mixed.json
#   every cell beside every other, row cells too, directly and with each fill between (ours, and the kit's
#   sg13g2_fill_1 also ending the row, between bands of our fills), in the same rows with kit cells around
#   (build_row_mixed; when CELLS holds both fills)
#     -> $(BUILD)/arrays/kuls_row_arr_mixed.gds, $(BUILD)/results/drc_kuls_row_arr_mixed.json
.PHONY: drc-mixed
drc-mixed: cells
	@rc=0; \
	if [ -n "$(SHIFTERS)" ]; then \
	  $(PY) -m kuls.layout.array --mixed $(SHIFTERS) --out-dir $(BUILD)/arrays && \
	  $(PY) -m kuls.signoff.drc --gds $(BUILD)/arrays/kuls_shifters_arr_mixed.gds --top kuls_shifters_arr_mixed \
	    --run-dir $(BUILD)/arrays/drc_mixed || rc=1; \
	fi; \
	if [ "$(filter kuls_fill_x1 kuls_fill_x2,$(ROW_CELLS))" = "kuls_fill_x1 kuls_fill_x2" ]; then \
	  $(PY) -m kuls.layout.array --row-mixed $(CELLS) --out-dir $(BUILD)/arrays && \
	  $(PY) -m kuls.signoff.drc --gds $(BUILD)/arrays/kuls_row_arr_mixed.gds --top kuls_row_arr_mixed \
	    --run-dir $(BUILD)/arrays/drc_row_mixed || rc=1; \
	fi; exit $$rc
