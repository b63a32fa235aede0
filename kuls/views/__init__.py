"""Views of a cell: LEF (kuls.views.lef, needs klayout.db), Liberty, Verilog and datasheet writers (plain Python).

Nothing is imported here: kuls.views.lef imports klayout at module level and must only load when asked for."""
