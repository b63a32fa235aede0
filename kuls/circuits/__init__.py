"""KULS circuits: Hdl21 generators of the level-shifter cells and their netlist exporter.

Modules that import Hdl21 (`pieces`, `tscwls`, `export`) run only in the Hdl21 venv
(`build/venv-hdl21/bin/python`); `bench` (the ngspice sizing bench) is plain Python and runs in
either venv. Nothing here is imported at the top of `kuls/__init__.py`.
"""
