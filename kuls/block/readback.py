"""What the block flow actually read, taken from its own logs and outputs (never from spec.yaml).

* Every OpenROAD step logs `read_liberty [-corner C] FILE` for each Liberty it loads (ORFS read_liberty.tcl),
  then `read_sdc FILE` and, right after it, `source FILE` for the derate file (if the platform has one) and the
  RC file (ORFS load.tcl). Yosys logs `Executing Liberty frontend: FILE` / `-liberty FILE`.
* The finish step logs OpenRCX's process corner and model index (RCX-0431), its rules file (RCX-0435), or
  "OpenRCX is not enabled" when it fell back to estimated parasitics.
* The Liberty files read are opened for their own `library (...)` name and nominal PVT.
* The STA of the routed design (sta_signoff.tcl, run by kuls.block.run step timing) prints `KULS ...` lines
  and OpenSTA's reports, parsed here.
* Which cell sits where: the routed DEF read as text (components, rows, the in_lo nets), the ODB through
  placement.tcl, the merged GDS through KLayout (step placement).

Paths are recorded with $FLOW_HOME and $ROOT in place of those prefixes, so a record made on one machine
compares on another (reports/results/block_lsbus4.json is such a record).
"""
from __future__ import annotations

import json
import math
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
SCHEMA = "kuls.block.signoff/2"


def norm(path: str | Path, flow_home: Path = FLOW_HOME, root: Path = ROOT) -> str:
    """`path` with the ORFS and repository prefixes replaced by $FLOW_HOME / $ROOT."""
    p = str(path)
    for pre, tag in ((str(flow_home), "$FLOW_HOME"), (str(root), "$ROOT")):
        if p == pre or p.startswith(pre.rstrip("/") + "/"):
            return tag + p[len(pre.rstrip("/")):]
    return p


def denorm(path: str, flow_home: Path = FLOW_HOME, root: Path = ROOT) -> Path:
    return Path(path.replace("$FLOW_HOME", str(flow_home)).replace("$ROOT", str(root)))


# ------------------------------------------------------------------ flow logs
_READ_LIB = re.compile(r"^read_liberty(?:\s+-corner\s+(\S+))?\s+(\S+)\s*$", re.M)
_YOSYS_LIB = re.compile(r"(?:Executing Liberty frontend: |\s-liberty\s+)(\S+)")
_RCX_CORNER = re.compile(r"RCX-0431\] Defined process_corner (\S+) with ext_model_index (\d+)")
_RCX_RULES = re.compile(r"RCX-0435\] Reading extraction model file (\S+)")
RCX_FALLBACK = "OpenRCX is not enabled"


def parse_openroad_log(text: str) -> dict:
    """One OpenROAD step's log: Liberty reads [(corner or "", file)], the SDC read, the files sourced right
    after it (derate, RC), and the OpenRCX facts if the step extracted."""
    libs = [[corner or "", path] for corner, path in _READ_LIB.findall(text)]
    lines = text.splitlines()
    sdc, after_sdc = None, None
    for i, line in enumerate(lines):
        if line.startswith("read_sdc "):
            sdc = line.split(None, 1)[1].strip()
            after_sdc = []
            for nxt in lines[i + 1:]:
                if not nxt.startswith("source "):
                    break
                after_sdc.append(nxt.split(None, 1)[1].strip())
            break
    m = _RCX_CORNER.search(text)
    r = _RCX_RULES.search(text)
    rcx = {"process_corner": m.group(1) if m else None, "ext_model_index": int(m.group(2)) if m else None,
           "rules": r.group(1) if r else None, "fallback": RCX_FALLBACK in text}
    return {"liberty": libs, "sdc": sdc, "sourced_after_sdc": after_sdc, "rcx": rcx}


def parse_yosys_log(text: str) -> list[str]:
    """Liberty files a Yosys log read (first occurrence order; each is read more than once)."""
    out: list[str] = []
    for f in _YOSYS_LIB.findall(text):
        if f not in out:
            out.append(f)
    return out


def read_flow_logs(log_dir: Path) -> dict:
    """{"openroad": {step: parse_openroad_log}, "yosys": {step: [files]}} over the flow's log folder, paths
    normalised. A step counts as OpenROAD when it read an SDC or a Liberty."""
    orr, ys = {}, {}
    for p in sorted(Path(log_dir).glob("*.log")):
        text = p.read_text(errors="replace")
        step = p.stem
        if "yosys" in step:
            libs = parse_yosys_log(text)
            if libs:
                ys[step] = [norm(f) for f in libs]
            continue
        f = parse_openroad_log(text)
        if not f["liberty"] and f["sdc"] is None:
            continue
        f["liberty"] = [[c, norm(x)] for c, x in f["liberty"]]
        f["sdc"] = norm(f["sdc"]) if f["sdc"] else None
        if f["sourced_after_sdc"] is not None:
            f["sourced_after_sdc"] = [norm(x) for x in f["sourced_after_sdc"]]
        if f["rcx"]["rules"]:
            f["rcx"]["rules"] = norm(f["rcx"]["rules"])
        orr[step] = f
    return {"openroad": orr, "yosys": ys}


# ------------------------------------------------------------------ Liberty header
_LIB_NAME = re.compile(r"^\s*library\s*\(\s*\"?([^\s\")]+)\"?\s*\)", re.M)
_LIB_ATTR = re.compile(r"^\s*(nom_voltage|nom_temperature|nom_process)\s*:\s*([-+0-9.eE]+)\s*;", re.M)


def liberty_header(text: str) -> dict:
    """Library name and nominal PVT of a Liberty file (library-level attributes, before the first cell)."""
    head = text[:text.find("cell (")] if "cell (" in text else text
    m = _LIB_NAME.search(head)
    out: dict = {"library": m.group(1) if m else None}
    for k, v in _LIB_ATTR.findall(head):
        out.setdefault(k, float(v))
    return out


def liberty_headers(files: list[str]) -> dict[str, dict]:
    """{normalised path: header} of each Liberty file read (missing file: {"library": None})."""
    out = {}
    for f in files:
        p = denorm(f)
        try:
            with open(p, errors="replace") as fh:
                text = fh.read(200_000)
        except OSError:
            out[f] = {"library": None, "missing": True}
            continue
        out[f] = liberty_header(text)
    return out


# ------------------------------------------------------------------ STA of the routed design
_WS = re.compile(r"^worst slack (max|min) (\S+)", re.M)
_ROW4 = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\((MET|VIOLATED)\)\s*$")
_SECTIONS = {"max slew": "slew", "max capacitance": "capacitance", "max fanout": "fanout"}


def _float(s: str) -> float | None:
    try:
        v = float(s)
    except ValueError:
        return None
    return v if math.isfinite(v) else None


def parse_check_types(text: str) -> dict[str, list[dict]]:
    """Rows of OpenSTA's report_check_types (-max_slew -max_capacitance -max_fanout): {kind: [{pin, limit,
    value, slack, met}]}."""
    out: dict[str, list[dict]] = {k: [] for k in _SECTIONS.values()}
    kind = None
    for line in text.splitlines():
        s = line.strip()
        if s in _SECTIONS:
            kind = _SECTIONS[s]
            continue
        m = _ROW4.match(s)
        if kind and m:
            out[kind].append({"pin": m.group(1), "limit": _float(m.group(2)), "value": _float(m.group(3)),
                              "slack": _float(m.group(4)), "met": m.group(5) == "MET"})
    return out


def _between(text: str, start: str, end: str) -> str:
    i = text.find(start)
    if i < 0:
        return ""
    j = text.find(end, i + len(start))
    return text[i + len(start): j if j >= 0 else len(text)]


def least_slack(rows: list[dict]) -> dict | None:
    """The row of least slack (the worst check), by value whatever order OpenSTA printed them in; a row without a
    slack figure only when no row has one."""
    rows = [r for r in rows if r.get("slack") is not None] or rows
    return min(rows, key=lambda r: r["slack"] if r.get("slack") is not None else math.inf, default=None)


def peak_value(rows: list[dict]) -> dict | None:
    """The row of greatest value (the peak slew, capacitance or fanout), by value."""
    vals = [r for r in rows if r.get("value") is not None]
    return max(vals, key=lambda r: r["value"]) if vals else None


def parse_sta(text: str) -> dict:
    """Facts printed by kuls/block/sta_signoff.tcl."""
    libs, corners, ports, errors = [], [], {}, []
    for line in text.splitlines():
        tok = line.split()
        if line.startswith("KULS lib "):
            libs.append({"library": tok[2], "file": norm(tok[3]) if len(tok) > 3 else None})
        elif line.startswith("KULS corner "):
            corners.append(tok[2])
        elif line.startswith("KULS port "):
            ports[tok[2]] = tok[3]
        elif line.startswith("KULS error "):
            errors.append(line[len("KULS error "):])
    ws = {k: _float(v) for k, v in _WS.findall(text)}
    worst = parse_check_types(_between(text, "KULS begin checks", "KULS end checks"))
    viol = parse_check_types(_between(text, "KULS begin violators", "KULS end violators"))
    census = parse_check_types(_between(text, "KULS begin census", "KULS end census"))
    peak = {kind: peak_value(rows) for kind, rows in census.items()}
    return {"libraries": libs, "corners": corners, "ports": ports, "errors": errors,
            "setup_ws": ws.get("max"), "hold_ws": ws.get("min"),
            "worst": {k: least_slack(v) for k, v in worst.items()},
            "violators": {k: len(v) for k, v in viol.items()},
            "census_pins": {k: len(v) for k, v in census.items()}, "peak": peak}


def flow_metrics(report_json: Path) -> dict:
    """The flow's own finish metrics (6_report.json) the STA is cross-checked against."""
    try:
        m = json.loads(Path(report_json).read_text())
    except (OSError, ValueError):
        return {}
    keys = {"setup_ws": "finish__timing__setup__ws", "hold_ws": "finish__timing__hold__ws",
            "slew_violations": "finish__timing__drv__max_slew", "cap_violations": "finish__timing__drv__max_cap",
            "fanout_violations": "finish__timing__drv__max_fanout"}
    return {k: m.get(v) for k, v in keys.items()}


# ------------------------------------------------------------------ placement of the routed design
DEF_ORIENT = {"N": "R0", "S": "R180", "FN": "MY", "FS": "MX", "W": "R90", "E": "R270", "FW": "MX90", "FE": "MY90"}


def _def_section(text: str, name: str) -> str:
    m = re.search(rf"^\s*{name}\s+\d+\s*;(.*?)^\s*END\s+{name}\s*$", text, re.M | re.S)
    return m.group(1) if m else ""


def parse_def_placement(text: str, cells: list[str], site: str, lo_pattern: str = r"in_lo\[\d+\]") -> dict:
    """Placement of the instances of `cells` in a DEF (the flow's 6_final.def), read as text, independently of
    OpenROAD: {units, rows: [{name, site, x_um, y_um, orient, n, step_um}], components: {inst: {master, orient,
    x_um, y_um, status, row, row_orient}}, lo_nets: {net: [[inst or PIN, pin], ...]}}. Orientations in
    OpenDB's names (N -> R0, FS -> MX, ...); a component's row is the row of `site` whose origin y is its y and
    whose span holds its x (row_orient "none" if there is none)."""
    m = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    units = int(m.group(1)) if m else 1000
    rows = []
    for r in re.finditer(r"^\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+(\d+)"
                         r"(?:\s+STEP\s+(\d+)\s+(\d+))?", text, re.M):
        rows.append({"name": r.group(1), "site": r.group(2), "x_um": int(r.group(3)) / units,
                     "y_um": int(r.group(4)) / units, "orient": DEF_ORIENT.get(r.group(5), r.group(5)),
                     "n": int(r.group(6)), "step_um": int(r.group(8) or 0) / units})
    comps = {}
    for stmt in _def_section(text, "COMPONENTS").split(";"):
        c = re.match(r"\s*-\s+(\S+)\s+(\S+)(.*)$", stmt, re.S)
        if not c or c.group(2) not in cells:
            continue
        p = re.search(r"\+\s*(PLACED|FIXED|FIRM|COVER)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*(\S+)", c.group(3))
        inst = c.group(1).replace("\\", "")
        comps[inst] = {"master": c.group(2), "status": p.group(1) if p else "UNPLACED",
                       "x_um": int(p.group(2)) / units if p else None, "y_um": int(p.group(3)) / units if p else None,
                       "orient": DEF_ORIENT.get(p.group(4), p.group(4)) if p else None}
    for inst, f in comps.items():
        f["row"], f["row_orient"] = None, "none"
        for r in rows:
            if r["site"] != site or f["y_um"] is None or abs(r["y_um"] - f["y_um"]) > 1e-9:
                continue
            if r["x_um"] - 1e-9 <= f["x_um"] < r["x_um"] + r["n"] * r["step_um"] - 1e-9:
                f["row"], f["row_orient"] = r["name"], r["orient"]
    lo = {}
    for stmt in _def_section(text, "NETS").split(";"):
        n = re.match(r"\s*-\s+(\S+)(.*)$", stmt, re.S)
        if not n:
            continue
        net = n.group(1).replace("\\", "")
        if re.fullmatch(lo_pattern, net):
            conns = n.group(2).split("+", 1)[0]      # the connection list comes before any + attribute
            lo[net] = [[a.replace("\\", ""), b] for a, b in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", conns)]
    return {"units": units, "rows": rows, "components": comps, "lo_nets": lo}


_ODB_PLACE = re.compile(r"^KULS place (\S+) master (\S+) orient (\S+) x (\S+) y (\S+) status (\S+) row_orient (\S+)"
                        r"(?: dont_touch ([01]))?")


def parse_odb_placement(text: str) -> dict:
    """Lines printed by kuls/block/placement.tcl: {inst: {master, orient, x_um, y_um, status, row_orient,
    dont_touch}}."""
    out = {}
    for line in text.splitlines():
        m = _ODB_PLACE.match(line.strip())
        if m:
            out[m.group(1)] = {"master": m.group(2), "orient": m.group(3), "x_um": float(m.group(4)),
                               "y_um": float(m.group(5)), "status": m.group(6), "row_orient": m.group(7),
                               "dont_touch": m.group(8) == "1"}
    return out


# KLayout's mirror/rotation codes of a simple transformation -> OpenDB orientation names
_GDS_ORIENT = {(False, 0): "R0", (False, 1): "R90", (False, 2): "R180", (False, 3): "R270",
               (True, 0): "MX", (True, 1): "MX90", (True, 2): "MY", (True, 3): "MY90"}


def read_gds_placement(gds: Path, top: str, cells: list[str]) -> list[dict]:
    """Instances of `cells` in the top cell of a GDS (the merged 6_final.gds the kit decks check): master,
    orientation (OpenDB names) and the lower-left corner of the master's PR boundary (189/4; else its bounding
    box) as placed, in um, sorted. Instance names are not in a GDS: tests match these to the DEF by position."""
    import klayout.db as db  # noqa: PLC0415

    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    if t is None:
        return []
    prb = ly.find_layer(189, 4)
    out = []
    for inst in t.each_inst():
        m = inst.cell
        if m.name not in cells:
            continue
        tr = inst.dcplx_trans
        box = (m.dbbox_per_layer(prb) if prb is not None else db.DBox()) or m.dbbox()
        if box.empty():
            box = m.dbbox()
        placed = box.transformed(tr)
        code = int(tr.angle // 90) % 4 if tr.is_ortho() else -1
        out.append({"master": m.name, "orient": _GDS_ORIENT.get((tr.is_mirror(), code), "other"),
                    "x_um": round(placed.left, 4), "y_um": round(placed.bottom, 4)})
    return sorted(out, key=lambda r: (r["y_um"], r["x_um"], r["master"]))


_ODB_ROW = re.compile(r"^KULS row (\S+) master (\S+) orient (\S+) x (\S+) y (\S+) status (\S+) row (\S+)")


def parse_odb_rows(text: str) -> dict:
    """The `KULS row` lines of kuls/block/placement.tcl: {inst: {master, orient, x_um, y_um, status, row}} of the
    row cells (row: the name of the site row at the instance's origin, None if none)."""
    out = {}
    for line in text.splitlines():
        m = _ODB_ROW.match(line.strip())
        if m:
            out[m.group(1)] = {"master": m.group(2), "orient": m.group(3), "x_um": float(m.group(4)),
                               "y_um": float(m.group(5)), "status": m.group(6),
                               "row": None if m.group(7) == "none" else m.group(7)}
    return out


def lef_width(lef: Path, cell: str) -> float | None:
    """SIZE width (um) of MACRO `cell` in a LEF file."""
    m = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$.*?SIZE\s+([\d.]+)\s+BY", Path(lef).read_text(), re.M | re.S)
    return float(m.group(1)) if m else None
