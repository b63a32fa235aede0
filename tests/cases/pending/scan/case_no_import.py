"""Scanner case: names the cell and the feedback_cut key but never imports the damage module."""
CELL = "kuls_case_x1"
KINDS = ["feedback_cut"]
