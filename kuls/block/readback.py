"""What the block flow actually read, taken from its own logs and outputs (never from spec.yaml).

* Every OpenROAD step logs `read_liberty [-corner C] FILE` for each Liberty it loads (ORFS read_liberty.tcl),
  then `read_sdc FILE` and, right after it, `source FILE` for the derate file (if the platform has one) and the
  RC file (ORFS load.tcl). Yosys logs `Executing Liberty frontend: FILE` / `-liberty FILE`.
* The finish step logs OpenRCX's process corner and model index (RCX-0431), its rules file (RCX-0435), or
  "OpenRCX is not enabled" when it fell back to estimated parasitics.
* The Liberty files read are opened for their own `library (...)` name and nominal PVT.
* The STA of the routed design (sta_signoff.tcl, run by kuls.block.run step timing) prints `KULS ...` lines
  and OpenSTA's reports, parsed here.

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
SCHEMA = "kuls.block.signoff/1"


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
    peak = {}
    for kind, rows in census.items():
        vals = [r for r in rows if r["value"] is not None]
        peak[kind] = max(vals, key=lambda r: r["value"]) if vals else None
    return {"libraries": libs, "corners": corners, "ports": ports, "errors": errors,
            "setup_ws": ws.get("max"), "hold_ws": ws.get("min"),
            "worst": {k: (v[0] if v else None) for k, v in worst.items()},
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
