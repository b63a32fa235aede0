# test case
export DESIGN_NAME = case_top
export DONT_USE_CELLS += kuls_case_x1
export FILL_CELLS = sg13g2_fill_1 kuls_case_fill_x1   # ours first in the gaps next to shifters
