"""Verilog view of a level shifter (or a row cell), written from its Liberty file only (so it can be regenerated and
compared).

- Functional model: `buf (X, A);` (X follows A; the cell is non-inverting).
- Power pins VDD, VDDL, VSS are `inout` ports only when `USE_POWER_PINS` is defined (power-aware netlists,
  e.g. the LVS/CDL-side or a powered gate-level simulation); block flows (Yosys, OpenROAD) read the file without
  the define and see A and X only. The model does not look at the supplies.
- specify block: `(A => X) = (rise, fall);` each as min:typ:max in whole ps (`timescale 1ps/1ps; integers, so
  that `yosys read_verilog -specify` keeps them as numbers), from the Liberty
  cell_rise / cell_fall tables of the A->X arc:
      min = the smallest entry of the table,
      typ = the entry at input transition 6 ns (20-80 %) and load 100 fF: the paper's bench point
            (10 ns full edges, 100 fF),
      max = the largest entry of the table.
  Times are rounded to 1 ps.
- A row cell (its Liberty cell is_filler_cell or is_tap_cell, and has no pin): a module with the power pins as
  its only ports (under `USE_POWER_PINS`, none without it), no function and an empty specify block, as the kit
  writes its fills (`module sg13g2_fill_1 (); ... specify endspecify`).

    python -m kuls.views.verilog --lib cells/<cell>/<lib>.lib --out cells/<cell>/<cell>.v
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from kuls.views import liberty

TYP_POINT = (6.0, 100.0)   # (input transition ns, load fF) of the `typ` figure


def delays(lib: liberty.Group, cell: str) -> dict:
    """{"rise": (min, typ, max), "fall": (...)} in the Liberty's time unit (ns) from its tables."""
    arcs = liberty.arc_tables(lib, cell, "X", "A")
    res = {}
    for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
        i1, i2, rows = arcs[kind]
        flat = [v for r in rows for v in r]
        res[edge] = (min(flat), liberty.lookup(i1, i2, rows, *TYP_POINT), max(flat))
    return res


def _mtm(t: tuple[float, float, float]) -> str:
    return ":".join(str(int(round(v * 1000.0))) for v in t)


def write_row_verilog(c: liberty.Group, lib_name: str) -> str:
    """A row cell's model: power pins only, no function, an empty specify block (module doc)."""
    cell = c.args[0]
    if c.groups("pin"):
        raise ValueError(f"{cell}: a row cell's Liberty with signal pins {[g.args[0] for g in c.groups('pin')]}")
    what = "double-height tap" if c.attr("is_tap_cell") == "true" else "double-height fill"
    return "\n".join([
        f"// {cell}: {what} of the KULS library (IHP SG13G2): supply pins only, no function.",
        f"// Written by kuls.views.verilog from {lib_name}; do not edit.",
        "// Power pins are ports only with `define USE_POWER_PINS.",
        "`timescale 1ps/1ps",
        "`celldefine",
        f"module {cell} (",
        "`ifdef USE_POWER_PINS",
        "    inout VDD,",
        "    inout VDDL,",
        "    inout VSS",
        "`endif",
        ");",
        "  specify",
        "  endspecify",
        "endmodule",
        "`endcelldefine",
        "",
    ])


def write_verilog(lib_text: str, lib_name: str, cell: str | None = None) -> str:
    lib = liberty.parse(lib_text)
    if lib.attr("time_unit") != "1ns":
        raise ValueError(f"time_unit {lib.attr('time_unit')!r}: this writer expects 1ns")
    c = liberty.find_cell(lib, cell)
    if "true" in (c.attr("is_filler_cell"), c.attr("is_tap_cell")):
        return write_row_verilog(c, lib_name)
    cell = c.args[0]
    if c.group("pin", "X").attr("function") != "A":
        raise ValueError(f"{cell}: X is not a buffer of A in the Liberty file; this writer only knows X = A")
    d = delays(lib, cell)
    s, l = TYP_POINT
    return "\n".join([
        f"// {cell}: two-supply low-to-high level shifter of the KULS library (IHP SG13G2). X follows A.",
        f"// Written by kuls.views.verilog from {lib_name}; do not edit.",
        "// specify (ps): min:typ:max = smallest table entry : entry at input transition "
        f"{s:g} ns, load {l:g} fF (the paper's",
        "//   bench point) : largest table entry, of the Liberty cell_rise / cell_fall tables of A->X.",
        "// Power pins are ports only with `define USE_POWER_PINS; the model ignores their levels.",
        "`timescale 1ps/1ps",
        "`celldefine",
        f"module {cell} (",
        "`ifdef USE_POWER_PINS",
        "    inout VDD,",
        "    inout VDDL,",
        "    inout VSS,",
        "`endif",
        "    input A,",
        "    output X",
        ");",
        "  buf (X, A);",
        "  specify",
        f"    (A => X) = ({_mtm(d['rise'])}, {_mtm(d['fall'])});",
        "  endspecify",
        "endmodule",
        "`endcelldefine",
        "",
    ])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Verilog view from a Liberty file")
    ap.add_argument("--lib", type=Path, required=True)
    ap.add_argument("--cell")
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args(argv)
    text = write_verilog(a.lib.read_text(), a.lib.name, a.cell)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
