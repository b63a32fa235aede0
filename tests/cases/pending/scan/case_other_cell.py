"""Scanner case: imports the damage module and uses swap_inputs, on another cell only."""
from kuls.layout import damage

CELL = "kuls_case_x9"


def check(gen):
    return damage.swap_inputs(gen)
