"""KULS: standard cells for IHP SG13G2, generated from Hdl21 netlists and stick diagrams.

Keep this file free of heavy imports: the package is imported by three interpreters (the main one with
klayout.db, the Hdl21 one and the klayout-pex one).
"""
