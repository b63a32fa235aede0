"""The Liberty data of a row cell (the tap, a fill: no device, supply pins only) from its layout, at the library's
corner (kuls.char.liberty_char.CORNER: mos_tt, 27 C, VDD 1.2 V, VDDL 0.4 V).

1. Extraction: the cell's GDS through the kit's LVS deck files (kuls.signoff.ties.extract: its derivations and
   connections, flat): every net with its label and its bodies. The deck extracts a tie as a connection (n-tap:
   the NWell onto VDD, p-tap: the substrate onto VSS), not as a device, and the kit has no device or model for the
   NWell-substrate junction: the extraction of these cells holds no element. It is written out as a netlist
   (<out>/<cell>_extracted.spice: the subckt on the schematic's ports, the extraction's nets and bodies listed as
   comments); a label on no port, a net with two labels (a short) or a port no net carries stops the run.
2. DC operating point of that netlist in ngspice with the kit's models at the corner, VDD, VDDL and VSS driven on
   the ports (as the abutting cells and the PDN drive every piece of a supply): leakage per pg pin = V x I of its
   source, in nW -- measured, so that a short or a resistive path in the extraction would show (a short of two
   supplies stops ngspice).
3. area = the LEF's SIZE.

Writes <out>/char.json (kind "row", schema kuls.rowchar/1) and <out>/<library name>.lib (kuls.views.liberty).

    python -m kuls.char.row_char --cell kuls_tap [--gds build/<cell>/<cell>.gds] [--out DIR]
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from kuls.char import spice
from kuls.char.liberty_char import CORNER, area_from_lef

ROOT = Path(__file__).resolve().parents[2]
SCHEMA = "kuls.rowchar/1"
SUPPLIES = {"VDD": "vdd", "VDDL": "vddl", "VSS": "vss"}
# what a tool is told of each family's cells (the kit's fills: footprint "fill", dont_touch, dont_use,
# is_filler_cell; its sg13g2_io_dummy.lib marks is_tap_cell beside is_filler_cell and is_decap_cell)
FAMILY_FLAGS = {
    "tap": {"footprint": "tap", "is_filler_cell": False, "is_tap_cell": True},
    "fill": {"footprint": "fill", "is_filler_cell": True, "is_tap_cell": False},
}


def netlist_text(cell: str, ports: list[str], data: dict) -> str:
    """The extraction as a netlist: no element (module doc); its nets and bodies as comment lines."""
    lines = [f"* {cell}: extracted with the kit's LVS deck files (kuls.signoff.ties), no element extracted",
             "* nets of the extraction (label or '-', shapes per layer):"]
    for n in data["nets"]:
        what = ", ".join(f"{k} {len(v)}" for k, v in sorted(n["shapes"].items()))
        lines.append(f"*   {n['name'] or '-'}: {what}")
    lines += [f".SUBCKT {cell} {' '.join(ports)}", ".ENDS"]
    return "\n".join(lines) + "\n"


def check_nets(cell: str, ports: list[str], data: dict) -> None:
    labels = [n["name"] for n in data["nets"] if n["name"]]
    bad = [lab for lab in labels if "," in lab or lab not in ports]
    missing = [p for p in ports if p not in labels]
    if bad or missing:
        raise ValueError(f"{cell}: the extraction's labels {sorted(set(labels))} do not match the ports {ports} "
                         f"(a short or an unknown label: {bad}; no net: {missing})")


def op_deck(netlist: Path, cell: str, ports: list[str], c: dict) -> str:
    vd, vl = c["vdd"], c["vddl"]
    return "\n".join([
        f"* kuls.char.row_char: {cell} DC operating point, VDD {vd:g} V, VDDL {vl:g} V",
        spice.lib_line(c["process"]),
        f".include {netlist.resolve()}",
        f".temp {c['temp']:g}",
        f"XDUT {' '.join(SUPPLIES[p] for p in ports)} {cell}",
        f"Vvdd vdd 0 {vd:g}",
        f"Vvddl vddl 0 {vl:g}",
        "Vvss vss 0 0",
        ".control",
        spice.control_header().rstrip(),
        "op",
        f"let leak_vdd = -{vd:g} * i(Vvdd)",
        f"let leak_vddl = -{vl:g} * i(Vvddl)",
        "let i_vss = i(Vvss)",
        "print leak_vdd leak_vddl i_vss",
        ".endc",
        ".end",
    ])


def characterise(cell: str, gds: Path, out: Path, lef: Path | None = None, cdl: Path | None = None) -> dict:
    from kuls.layout.taps import family_of
    from kuls.signoff.ties import cdl_ports, extract

    t0 = time.monotonic()
    fam = family_of(cell)
    if fam not in FAMILY_FLAGS:
        raise ValueError(f"{cell}: family {fam!r} is not a row cell family ({', '.join(FAMILY_FLAGS)})")
    cdl = Path(cdl or ROOT / "cells" / cell / f"{cell}.cdl")
    lef = Path(lef or ROOT / "cells" / cell / f"{cell}.lef")
    from kuls.signoff.lvs import check_cdl
    if check_cdl(cdl, cell):
        raise ValueError(f"{cdl}: {cell} has devices; a cell with devices is characterised by kuls.char.liberty_char")
    ports = cdl_ports(cdl, cell)
    if sorted(ports) != sorted(SUPPLIES):
        raise ValueError(f"{cdl}: ports {ports} of {cell} are not the supplies {sorted(SUPPLIES)}")
    out.mkdir(parents=True, exist_ok=True)
    data = extract(gds, cell, out / "extract")
    check_nets(cell, ports, data)
    netlist = out / f"{cell}_extracted.spice"
    netlist.write_text(netlist_text(cell, ports, data))
    c = dict(CORNER)
    run = spice.prepare_run(out / "runs" / "op")
    spice.write_deck(run, op_deck(netlist, cell, ports, c))
    log = spice.run_ngspice(run, timeout=300)
    m = spice.parse_measures(log, ["leak_vdd", "leak_vddl", "i_vss"])
    if any(v is None for v in m.values()):
        raise spice.SpiceError(f"{cell}: the operating point printed no {[k for k, v in m.items() if v is None]}")
    w, h = area_from_lef(lef, cell)
    res = {
        "schema": SCHEMA, "kind": "row", "cell": cell, "family": fam, **c,
        "netlist_kind": "extracted (kit LVS deck files, kuls.signoff.ties)", "netlist_name": netlist.name,
        "size_um": [w, h], "area_um2": w * h,
        "leakage_nw": {"VDD": m["leak_vdd"] * 1e9 + 0.0, "VDDL": m["leak_vddl"] * 1e9 + 0.0},   # no -0
        "vss_current_a": m["i_vss"],
        "nets": [{"name": n["name"], "shapes": {k: len(v) for k, v in n["shapes"].items()}} for n in data["nets"]],
        **FAMILY_FLAGS[fam],
        "wall_s": round(time.monotonic() - t0, 1),
    }
    (out / "char.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


def main(argv=None) -> int:
    from kuls.views import liberty

    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--lef", type=Path)
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    gds = a.gds or ROOT / "build" / a.cell / f"{a.cell}.gds"
    out = a.out or ROOT / "build" / a.cell / "char" / CORNER["corner"]
    data = characterise(a.cell, gds, out, a.lef)
    name = liberty.library_name(a.cell, data["corner"], data["vdd"], data["vddl"], data["temp"])
    (out / f"{name}.lib").write_text(liberty.write_liberty(data))
    print(f"{a.cell}: leakage VDD {data['leakage_nw']['VDD']:g} nW, VDDL {data['leakage_nw']['VDDL']:g} nW, "
          f"area {data['area_um2']:.4f} um2 -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
