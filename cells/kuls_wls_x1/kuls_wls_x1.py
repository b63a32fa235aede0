"""kuls_wls_x1: the Wilson current-mirror level shifter (the paper's reference, Fig. 2(b)), drive 1 -- the cell's
source of truth (Hdl21).

The input stage (MI1, MI2) and the output buffer (MB1, MB2) are kuls_tscwls_x1's, so that the two cells differ in
their cores only; MW1-MW5 come from the seeded search `make sizing CELL=kuls_wls_x1`
(cells/kuls_wls_x1/search.yaml, reports/sizing_kuls_wls_x1.md).
Export the netlists with
    build/venv-hdl21/bin/python -m kuls.circuits.export kuls_wls_x1
"""
from kuls.circuits.pieces import MosSize as S
from kuls.circuits.wls import WlsSizes, wls

CELL = "kuls_wls_x1"

SIZES = WlsSizes(
    MI1P=S(2.45, 0.13, 2), MI1N=S(1.30, 0.30, 2),
    MI2P=S(1.10, 0.13), MI2N=S(0.15, 0.50),
    # core, the search's best (c0243 of reports/sizing_kuls_wls_x1.md): MW1 (VDDL-gated, long) feeds the mirror
    # through MW5; MW2 (VDDL-gated, long) pulls VZ down against MW4's copy, which is long (L = 0.5) so that MW2
    # wins over the whole VDDL range at mos_ss (at L = 0.13 the copy outran MW2 near 0.45 V: the cell converted
    # in a window only)
    MW1=S(0.59, 0.50), MW2=S(0.675, 0.50),
    MW3=S(0.15, 0.30), MW4=S(1.09, 0.50), MW5=S(0.435, 0.13),
    MB1P=S(0.30, 0.13), MB1N=S(0.23, 0.13),
    MB2P=S(0.515, 0.13), MB2N=S(0.315, 0.13),
)


def module():
    return wls(CELL, SIZES)
