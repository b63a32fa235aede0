"""Scanner case: imports the damage module, names the cell and uses the no_contact key."""
from kuls.layout import damage

CELL = "kuls_case_x1"


def check(gen):
    return damage.DAMAGES["no_contact"](gen)
