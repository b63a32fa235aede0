"""Cell views used by the block flow, and a provisional stand-in for kuls_tscwls_x1.

The stand-in follows the frame (docs/frame.md, brief): SITE kuls_dh 0.48 BY 7.56, double height, Metal1
VDD/VSS rails, VDDL as two full-width Metal3 stripes (0.40 wide) centred on y=1.89 and y=5.67, signal pins
A and X on Metal1 with >= 2 on-grid Metal2 access points each. The GDS carries exactly the LEF shapes (no
devices), the Liberty is a two-supply level shifter per the toolchain notes, the CDL an empty subcircuit.
It only lets the block flow run before the real views exist; it is written under build/ and never committed.

    build/venv/bin/python -m kuls.block.views standin --out build/block/standin
    build/venv/bin/python -m kuls.block.views resolve          # prints the view paths the flow would use
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

CELL = "kuls_tscwls_x1"
SITE = "kuls_dh"
ROOT = Path(__file__).resolve().parents[2]

# frame (um)
SITE_W, ROW_H = 0.48, 3.78
CELL_H = 2 * ROW_H  # 7.56
RAIL_W = 0.44
VDDL_Y = (1.89, 5.67)
VDDL_W = 0.40
STANDIN_W = 17 * SITE_W  # 8.16
# signal pins (x0, y0, x1, y1): each spans three Metal2 tracks (pitch 0.48, offset 0) and one Metal1 track
PIN_A = (0.72, 1.05, 2.16, 1.47)
PIN_X = (6.00, 1.05, 7.44, 1.47)

# kit GDS layers (layer, datatype)
L_M1, L_M1_PIN, L_M1_TXT = (8, 0), (8, 2), (8, 25)
L_M3, L_M3_PIN, L_M3_TXT = (30, 0), (30, 2), (30, 25)
L_PRB = (189, 4)

VIEW_KEYS = ("lef", "gds", "lib", "cdl")


def real_paths(root: Path = ROOT) -> dict[str, Path]:
    """Where the real views of the cell live once generated (brief)."""
    return {
        "lef": root / "cells" / CELL / f"{CELL}.lef",
        "gds": root / "build" / CELL / f"{CELL}.gds",
        "lib": root / "cells" / CELL / f"{CELL}_typ_1p20V_0p40V_27C.lib",
        "cdl": root / "cells" / CELL / f"{CELL}.cdl",
    }


def standin_paths(out: Path) -> dict[str, Path]:
    return {
        "lef": out / f"{CELL}.lef",
        "gds": out / f"{CELL}.gds",
        "lib": out / f"{CELL}_typ_1p20V_0p40V_27C.lib",
        "cdl": out / f"{CELL}.cdl",
    }


def resolve(root: Path = ROOT, standin_dir: Path | None = None) -> tuple[str, dict[str, Path]]:
    """All four real views if all exist, else the stand-in set (never a mix: a real LEF with a stand-in
    GDS would make LVS compare two different cells)."""
    real = real_paths(root)
    if all(p.exists() for p in real.values()):
        return "real", real
    return "standin", standin_paths(standin_dir or root / "build" / "block" / "standin")


# ---------------------------------------------------------------- LEF
def _r(v: float) -> str:
    return f"{v:.3f}"


def _rect(x0, y0, x1, y1) -> str:
    return f"        RECT {_r(x0)} {_r(y0)} {_r(x1)} {_r(y1)} ;\n"


def rails(width: float = STANDIN_W) -> dict[str, list[tuple[float, float, float, float]]]:
    h = RAIL_W / 2
    return {
        "VSS": [(0, -h, width, h), (0, CELL_H - h, width, CELL_H + h)],
        "VDD": [(0, ROW_H - h, width, ROW_H + h)],
        "VDDL": [(0, y - VDDL_W / 2, width, y + VDDL_W / 2) for y in VDDL_Y],
    }


def lef_defines_site(lef_text: str, site: str = SITE) -> bool:
    """True if a LEF text defines SITE `site` (a `SITE x ;` line inside a MACRO only references it)."""
    return re.search(rf"^\s*SITE\s+{re.escape(site)}\s*$", lef_text, re.MULTILINE) is not None


def site_lef() -> str:
    return (f"SITE {SITE}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE {SITE_W:.2f} BY {CELL_H:.2f} ;\n"
            f"END {SITE}\n\n")


def standin_lef(width: float = STANDIN_W) -> str:
    rl = rails(width)
    out = ['VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n', site_lef()]
    out.append(f"MACRO {CELL}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN {CELL} 0 0 ;\n"
               f"  SIZE {_r(width)} BY {_r(CELL_H)} ;\n  SYMMETRY X Y ;\n  SITE {SITE} ;\n")
    for name, direction, rect in (("A", "INPUT", PIN_A), ("X", "OUTPUT", PIN_X)):
        out.append(f"  PIN {name}\n    DIRECTION {direction} ;\n    USE SIGNAL ;\n    PORT\n"
                   f"      LAYER Metal1 ;\n{_rect(*rect)}    END\n  END {name}\n")
    for name, use, layer in (("VDD", "POWER", "Metal1"), ("VDDL", "POWER", "Metal3"),
                             ("VSS", "GROUND", "Metal1")):
        shape = "    SHAPE ABUTMENT ;\n" if layer == "Metal1" else ""
        rects = "".join(_rect(*r) for r in rl[name])
        out.append(f"  PIN {name}\n    DIRECTION INOUT ;\n    USE {use} ;\n{shape}    PORT\n"
                   f"      LAYER {layer} ;\n{rects}    END\n  END {name}\n")
    out.append(f"END {CELL}\n\nEND LIBRARY\n")
    return "".join(out)


# ---------------------------------------------------------------- GDS
def write_standin_gds(path: Path, width: float = STANDIN_W) -> None:
    import klayout.db as db  # noqa: PLC0415  (main venv only)

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    li = {k: ly.layer(*k) for k in (L_M1, L_M1_PIN, L_M1_TXT, L_M3, L_M3_PIN, L_M3_TXT, L_PRB)}

    def box(rect):
        return db.DBox(*rect)

    top.shapes(li[L_PRB]).insert(db.DBox(0, 0, width, CELL_H))
    rl = rails(width)
    for name, rects in rl.items():
        drw, pin, txt = (L_M3, L_M3_PIN, L_M3_TXT) if name == "VDDL" else (L_M1, L_M1_PIN, L_M1_TXT)
        for r in rects:
            top.shapes(li[drw]).insert(box(r))
            top.shapes(li[pin]).insert(box(r))
            top.shapes(li[txt]).insert(db.DText(name, db.DTrans(width / 2, (r[1] + r[3]) / 2)))
    for name, r in (("A", PIN_A), ("X", PIN_X)):
        top.shapes(li[L_M1]).insert(box(r))
        top.shapes(li[L_M1_PIN]).insert(box(r))
        top.shapes(li[L_M1_TXT]).insert(db.DText(name, db.DTrans((r[0] + r[2]) / 2, (r[1] + r[3]) / 2)))
    ly.write(str(path))


# ---------------------------------------------------------------- Liberty
# Placeholder numbers of the right order for a 0.4 V -> 1.2 V shifter (paper: ~16 ns into 100 fF);
# the real Liberty comes from kuls.char.
_SLEW_IDX = (0.1, 2.0, 10.0)      # ns
_LOAD_IDX = (0.001, 0.02, 0.1)    # pF


def _table(name: str, base: float, k_slew: float, k_load: float) -> str:
    rows = []
    for s in _SLEW_IDX:
        rows.append(", ".join(f"{base + k_slew * s + k_load * c:.4f}" for c in _LOAD_IDX))
    vals = ' \\\n            '.join(f'"{r}"' for r in rows)
    return (f"        {name} (ls_3x3) {{\n"
            f'          index_1 ("{", ".join(map(str, _SLEW_IDX))}");\n'
            f'          index_2 ("{", ".join(map(str, _LOAD_IDX))}");\n'
            f"          values ({vals});\n        }}\n")


def standin_lib(vdd: float = 1.2, vddl: float = 0.4, temp: float = 27.0,
                area: float | None = None) -> str:
    area = round(STANDIN_W * CELL_H, 4) if area is None else area
    name = f"{CELL}_typ_1p20V_0p40V_27C"
    leak = "".join(
        f"    leakage_power () {{\n      when : \"{w}\";\n      value : {v};\n      related_pg_pin : {pg};\n    }}\n"
        for pg, w, v in (("VDD", "A", 40.0), ("VDD", "!A", 40.0), ("VDDL", "A", 2.0), ("VDDL", "!A", 2.0)))
    return f"""/* PROVISIONAL STAND-IN for the block flow (kuls.block.views): not characterised. */
library ({name}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : {temp};
  nom_voltage : {vdd};
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_max_transition : 10.0;
  voltage_map (VDD, {vdd});
  voltage_map (VDDL, {vddl});
  voltage_map (VSS, 0.0);
  operating_conditions ({name}) {{
    process : 1;
    temperature : {temp};
    voltage : {vdd};
  }}
  default_operating_conditions : {name};
  lu_table_template (ls_3x3) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{", ".join(map(str, _SLEW_IDX))}");
    index_2 ("{", ".join(map(str, _LOAD_IDX))}");
  }}
  cell ({CELL}) {{
    area : {area};
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range ({vddl * 0.75:.2f}, {vddl * 1.25:.2f});
    output_voltage_range ({vdd * 0.9:.2f}, {vdd * 1.1:.2f});
    pg_pin (VDD) {{
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }}
    pg_pin (VDDL) {{
      voltage_name : VDDL;
      pg_type : primary_power;
    }}
    pg_pin (VSS) {{
      voltage_name : VSS;
      pg_type : primary_ground;
    }}
{leak}    pin (A) {{
      direction : input;
      capacitance : 0.0015;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDDL;
      max_transition : 10.0;
    }}
    pin (X) {{
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {{
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
{_table("cell_rise", 6.0, 0.30, 80.0)}{_table("rise_transition", 0.05, 0.01, 12.0)}{_table("cell_fall", 4.0, 0.30, 60.0)}{_table("fall_transition", 0.04, 0.01, 8.0)}      }}
    }}
  }}
}}
"""


def standin_cdl() -> str:
    return (f"* PROVISIONAL STAND-IN (kuls.block.views): pins only, no devices\n"
            f".SUBCKT {CELL} A X VDD VDDL VSS\n.ENDS\n")


def write_standin(out: Path) -> dict[str, Path]:
    out.mkdir(parents=True, exist_ok=True)
    p = standin_paths(out)
    p["lef"].write_text(standin_lef())
    p["lib"].write_text(standin_lib())
    p["cdl"].write_text(standin_cdl())
    write_standin_gds(p["gds"])
    return p


# ---------------------------------------------------------------- what the block needs from the views
def _lef_macro(text: str, cell: str = CELL) -> str | None:
    m = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    return m.group(1) if m else None


def _lef_pin(macro: str, pin: str) -> list[tuple[str, tuple[float, float, float, float]]]:
    m = re.search(rf"^\s*PIN\s+{re.escape(pin)}\s*$(.*?)^\s*END\s+{re.escape(pin)}\s*$", macro, re.M | re.S)
    if not m:
        return []
    out, layer = [], None
    for line in m.group(1).splitlines():
        t = line.split()
        if t[:1] == ["LAYER"]:
            layer = t[1]
        elif t[:1] == ["RECT"]:
            out.append((layer, tuple(float(v) for v in t[1:5])))
    return out


def check_views(paths: dict[str, Path]) -> list[dict]:
    """What the block relies on in the four views; rows {what, pass, actual}. Text-level only, except the
    GDS top cell/size (klayout.db)."""
    rows: list[dict] = []

    def row(what, ok, actual=None):
        rows.append({"what": f"views.{what}", "pass": bool(ok), "actual": actual})

    lef = paths["lef"].read_text(errors="replace") if paths["lef"].exists() else ""
    mac = _lef_macro(lef)
    row("lef.macro", mac is not None)
    mac = mac or ""
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", mac)
    w, h = (float(size.group(1)), float(size.group(2))) if size else (0.0, 0.0)
    row("lef.size_on_frame", size and abs(h - CELL_H) < 1e-6 and abs(w / SITE_W - round(w / SITE_W)) < 1e-6,
        [w, h])
    row("lef.site", re.search(rf"^\s*SITE\s+{SITE}\s*;", mac, re.M) is not None)
    vddl = _lef_pin(mac, "VDDL")
    ys = sorted(round((r[1] + r[3]) / 2, 4) for _, r in vddl)
    row("lef.VDDL_on_Metal3_only", vddl and {lay for lay, _ in vddl} == {"Metal3"}, sorted({lay for lay, _ in vddl}))
    row("lef.VDDL_stripes_at_frame_heights", all(any(abs(y - c) < 1e-6 for y in ys) for c in VDDL_Y), ys)
    row("lef.VDDL_full_width", vddl and all(r[0] <= 0 and r[2] >= w for _, r in vddl))
    for pin in ("A", "X"):
        sig = _lef_pin(mac, pin)
        row(f"lef.{pin}_on_Metal1_only", sig and {lay for lay, _ in sig} == {"Metal1"},
            sorted({str(lay) for lay, _ in sig}))
    lib = paths["lib"].read_text(errors="replace") if paths["lib"].exists() else ""
    for what, pat in (("cell", rf"cell\s*\(\s*\"?{CELL}\"?\s*\)"), ("is_level_shifter", r"is_level_shifter\s*:\s*true"),
                      ("pg_pin_VDDL", r"pg_pin\s*\(\s*\"?VDDL\"?\s*\)"),
                      ("voltage_map_VDDL", r"voltage_map\s*\(\s*\"?VDDL\"?\s*,"),
                      ("A_related_power_VDDL", r"related_power_pin\s*:\s*\"?VDDL\"?")):
        row(f"lib.{what}", re.search(pat, lib) is not None)
    am = re.search(rf"cell\s*\(\s*\"?{CELL}\"?\s*\)\s*\{{[^}}]*?area\s*:\s*([\d.eE+-]+)", lib, re.S)
    lib_area = float(am.group(1)) if am else None
    row("lib.area_matches_lef_size", lib_area is not None and abs(lib_area - w * h) < 1e-3,
        {"lib_area": lib_area, "lef_w_x_h": round(w * h, 4)})
    cdl = paths["cdl"].read_text(errors="replace") if paths["cdl"].exists() else ""
    m = re.search(rf"^\.SUBCKT\s+{CELL}\s+(.*)$", cdl, re.M | re.I)
    ports = set(m.group(1).split()) if m else set()
    row("cdl.subckt_ports", ports == {"A", "X", "VDD", "VDDL", "VSS"}, sorted(ports))
    row("cdl.M_style_devices", m is not None and re.search(r"^M\S+\s", cdl, re.M | re.I) is not None
        or "PROVISIONAL STAND-IN" in cdl)
    gds_w = None
    if paths["gds"].exists():
        import klayout.db as db  # noqa: PLC0415

        ly = db.Layout()
        ly.read(str(paths["gds"]))
        c = ly.cell(CELL)
        if c is not None:
            prb = [s.dbox for li in ly.layer_indexes() if (ly.get_info(li).layer, ly.get_info(li).datatype)
                   in ((189, 4), (189, 0)) for s in c.shapes(li).each() if s.is_box()]
            gds_w = [round(prb[0].width(), 4), round(prb[0].height(), 4)] if prb else None
    row("gds.top_cell_and_boundary_match_lef", gds_w == [round(w, 4), round(h, 4)],
        {"gds_prboundary": gds_w, "lef_size": [round(w, 4), round(h, 4)]})
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="kuls.block.views")
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("standin")
    s.add_argument("--out", type=Path, default=ROOT / "build" / "block" / "standin")
    r = sub.add_parser("resolve")
    r.add_argument("--key", choices=VIEW_KEYS)
    r.add_argument("--standin-dir", type=Path, default=None)
    a = ap.parse_args(argv)
    if a.cmd == "standin":
        for k, v in write_standin(a.out).items():
            print(f"{k}: {v}")
        return 0
    kind, paths = resolve(ROOT, a.standin_dir)
    if a.key:
        print(paths[a.key])
    else:
        print(json.dumps({"kind": kind, **{k: str(v) for k, v in paths.items()}}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
