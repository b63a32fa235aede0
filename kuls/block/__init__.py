"""ORFS block `lsbus4`: a 4-bit bus level-shifted by KULS cells of several kinds, feeding kit flip-flops.

Modules: `views` (each cell's own views, what the block relies on in them; a missing view is an error),
`spec` (block spec and the comparators that hold the flow inputs to it), `readback` (what the flow read and
built, from its logs, DEF, ODB, GDS and OpenSTA), `judge` (pure judges of flow/sign-off reports), `run`
(driver: ORFS flow + placement read-back + timing + kit DRC + kit LVS + VDDL connectivity, results as JSON
under build/results/block_*.json and the committed record reports/results/block_lsbus4.json).
Nothing here imports klayout at top level.
"""
