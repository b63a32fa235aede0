"""Scanner case: imports the damage module, names the cell and calls cut_node."""
import kuls.layout.damage

CELL = "kuls_case_x2"


def check(gen):
    return kuls.layout.damage.cut_node(gen)
