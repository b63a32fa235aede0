"""ORFS block `lsbus4`: four kuls_tscwls_x1 level shifters feeding kit flip-flops.

Modules: `views` (which cell views the flow uses, provisional stand-in views), `spec` (block spec and the
comparators that hold the flow inputs to it), `judge` (pure judges of flow/sign-off reports), `run` (driver:
ORFS flow + kit DRC + kit LVS + VDDL connectivity, results as JSON under build/results/block_*.json).
Nothing here imports klayout at top level.
"""
