"""Pure judges of the block's flow and sign-off reports. Each returns a dict with `pass` (bool) and the
numbers it read; none of them runs a tool (kuls.block.run does), so tests feed them synthetic reports.
"""
from __future__ import annotations

import re
from pathlib import Path

from kuls.signoff.drc import count_lyrdb_text

# ------------------------------------------------------------------ (a) detailed route
_DRT_VIOLATION = re.compile(r"^\s*violation type\s*:", re.MULTILINE)


def count_drt_violations(report_text: str) -> int:
    """Violations in OpenROAD's detailed-route DRC report (`-output_drc`, ORFS 5_route_drc.rpt): one
    `violation type: <rule>` header per violation, followed by srcs/bbox lines."""
    return len(_DRT_VIOLATION.findall(report_text))


def judge_route(report_text: str | None, metric_drc_errors: int | None) -> dict:
    """Zero violations in both the router's report and its metric `detailedroute__route__drc_errors`.
    A missing report or metric is a failure (nothing proves the route clean)."""
    reasons = []
    count = None
    if report_text is None:
        reasons.append("no detailed-route DRC report")
    else:
        count = count_drt_violations(report_text)
        if count != 0:
            reasons.append(f"{count} violation(s) in the detailed-route DRC report")
    if metric_drc_errors is None:
        reasons.append("no detailedroute__route__drc_errors metric")
    elif metric_drc_errors != 0:
        reasons.append(f"metric detailedroute__route__drc_errors = {metric_drc_errors}")
    return {"pass": not reasons, "report_violations": count, "metric_drc_errors": metric_drc_errors,
            "reasons": reasons}


# ------------------------------------------------------------------ (b) kit DRC
def judge_kit_drc(lyrdb_text: str | None) -> dict:
    if lyrdb_text is None:
        return {"pass": False, "items": None, "by_rule": {}, "reasons": ["no kit DRC report (.lyrdb)"]}
    by_rule = dict(sorted(count_lyrdb_text(lyrdb_text).items()))
    n = sum(by_rule.values())
    reasons = [f"{n} kit DRC item(s): {by_rule}"] if n else []
    return {"pass": not n, "items": n, "by_rule": by_rule, "reasons": reasons}


# ------------------------------------------------------------------ (c) kit LVS
MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"


def _spice_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined, comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def subckts(text: str) -> dict[str, dict]:
    """{name: {"ports": [...], "insts": [[tokens...], ...]}} of a SPICE/CDL netlist."""
    out: dict[str, dict] = {}
    cur = None
    for line in _spice_lines(text):
        tok = line.split()
        head = tok[0].upper()
        if head == ".SUBCKT":
            cur = {"ports": tok[2:], "insts": []}
            out[tok[1]] = cur
        elif head.startswith(".ENDS"):
            cur = None
        elif cur is not None and head.startswith("X"):
            nodes = [t for t in tok[1:] if "=" not in t]   # parameters (w=...) dropped
            cur["insts"].append([tok[0]] + nodes)
    return out


def shifter_pins(extracted_text: str, top: str, cell: str) -> dict:
    """Instances of `cell` in the extracted top circuit and the net on each of their pins:
    {cell_extracted, top_ports, instances: {name: {pin: net}}, fanout: {net: number of top-level instances on it}}."""
    sub = subckts(extracted_text)
    res = {"cell_extracted": cell in sub, "top_ports": sub.get(top, {}).get("ports", []), "instances": {},
           "fanout": {}}
    if top not in sub:
        return res
    for inst in sub[top]["insts"]:
        for net in set(inst[1:-1]):
            res["fanout"][net] = res["fanout"].get(net, 0) + 1
    if cell not in sub:
        return res
    ports = sub[cell]["ports"]
    for inst in sub[top]["insts"]:
        name, nodes = inst[0], inst[1:]
        if nodes and nodes[-1] == cell and len(nodes) - 1 == len(ports):
            res["instances"][name] = dict(zip(ports, nodes[:-1]))
    return res


def lvs_expectation(spec: dict) -> dict[str, dict]:
    """{cell: {count, A: [in_lo nets]}} of spec `shifters`, for judge_lvs (every cell of `cells`, even if unplanned)."""
    out = {c: {"count": 0, "A": []} for c in spec["cells"]}
    for s in spec["shifters"]:
        e = out.setdefault(s["cell"], {"count": 0, "A": []})
        e["count"] += 1
        e["A"].append(f"in_lo[{s['bit']}]")
    for e in out.values():
        e["A"].sort()
    return out


def judge_lvs_netlist(extracted_text: str, top: str, expected: dict[str, dict], supply: str = "VDDL") -> dict:
    """The extracted top (LVS's own layout netlist) holds, for each cell, `count` instances of it, each with
    `supply` on its supply pin, its A pins on exactly the expected low-domain nets and its X pin on a net that
    another instance reads; `supply` is a top-level port. An empty cell (no devices) is dropped by the
    extractor on both sides, so a plain 'match' would say nothing about the shifters."""
    reasons = []
    found: dict[str, dict] = {}
    ports: list[str] = []
    for cell, e in expected.items():
        sh = shifter_pins(extracted_text, top, cell)
        ports = sh["top_ports"] or ports
        insts = sh["instances"]
        found[cell] = {"count": len(insts), "A": sorted(p.get("A") for p in insts.values()),
                       supply: sorted({p.get(supply) for p in insts.values()}),
                       "X_fanout": sorted(sh["fanout"].get(p.get("X"), 0) for p in insts.values())}
        if not sh["cell_extracted"] and e["count"]:
            reasons.append(f"{cell} not in the extracted netlist (a cell without devices is invisible to LVS)")
        if len(insts) != e["count"]:
            reasons.append(f"{len(insts)} extracted instance(s) of {cell}, expected {e['count']}")
        bad = {i: p.get(supply) for i, p in insts.items() if p.get(supply) != supply}
        if bad:
            reasons.append(f"{cell}: {supply} pin not on net {supply}: {bad}")
        if found[cell]["A"] != sorted(e["A"]):
            reasons.append(f"{cell}: A pins on {found[cell]['A']}, expected {sorted(e['A'])}")
        lone = {i: p.get("X") for i, p in insts.items() if sh["fanout"].get(p.get("X"), 0) < 2}
        if lone:
            reasons.append(f"{cell}: X drives nothing else: {lone}")
    if supply not in ports:
        reasons.append(f"{supply} is not a port of the extracted {top}")
    return {"pass": not reasons, "shifters": found, "top_ports": ports, "reasons": reasons}


def judge_lvs(log_text: str | None, extracted_text: str | None, top: str, expected: dict[str, dict],
              supply: str = "VDDL") -> dict:
    """Kit LVS (run_lvs.py exits 0 on a mismatch, so the log is read) plus a proof that LVS saw each level
    shifter as planned (judge_lvs_netlist; expected: lvs_expectation(spec))."""
    reasons = []
    matched = False
    if log_text is None:
        reasons.append("no LVS log")
    else:
        matched = MATCH in log_text and MISMATCH not in log_text
        if not matched:
            reasons.append("LVS: netlists don't match" if MISMATCH in log_text else "LVS: no match verdict")
    net = {"shifters": {}, "top_ports": [], "reasons": []}
    if extracted_text is None:
        reasons.append("no extracted netlist")
    else:
        net = judge_lvs_netlist(extracted_text, top, expected, supply)
        reasons += net["reasons"]
    return {"pass": not reasons, "match": matched, "shifters": net["shifters"], "top_ports": net["top_ports"],
            "reasons": reasons}


# ------------------------------------------------------------------ (d) VDDL reaches every shifter
_INST = re.compile(r"^KULS inst (\S+) master (\S+) orient (\S+) row_orient (\S+) iterm_net (\S+)\s+pins (\d+) "
                   r"covered (\d+) status (\S+)")


def parse_vddl(text: str) -> dict:
    """Facts printed by kuls/block/vddl_check.tcl."""
    insts = {}
    lonets = {}
    psm = None
    errors = []
    for line in text.splitlines():
        if line.startswith("KULS lonet "):
            tok = line.split()
            sinks = tok[6].split(",") if len(tok) > 6 and tok[6] else []
            lonets[tok[2]] = {"net": tok[4], "sinks": sinks}
            continue
        m = _INST.match(line.strip())
        if m:
            insts[m.group(1)] = {"master": m.group(2), "orient": m.group(3), "row_orient": m.group(4),
                                 "iterm_net": m.group(5), "pins": int(m.group(6)), "covered": int(m.group(7)),
                                 "status": m.group(8)}
        elif line.startswith("KULS psm_connected"):
            psm = line.split()[-1] == "1"
        elif line.startswith(("KULS psm_error", "KULS no_net")):
            errors.append(line[5:].strip())
    return {"instances": insts, "lo_nets": lonets, "psm_connected": psm, "errors": errors}


def judge_vddl(facts: dict, n_cells: int, cells: tuple[str, ...] | list[str], supply: str = "VDDL",
               need_mx: bool = True, data_pin: str = "A", require_lo_nets: bool = False) -> dict:
    """Every shifter (an instance of a master in `cells`): supply pin logically on the supply net, at least one
    of its supply pin shapes lying inside a special-wire stripe of that net, sitting in a row of its own
    orientation; PSM finds the whole net connected; at least one shifter in an MX row. Every low-domain input
    port (if reported) drives exactly one sink, a shifter's data pin: no VDD-powered buffer sits on a
    VDDL-domain net."""
    reasons = list(facts.get("errors", []))
    lo = facts.get("lo_nets", {})
    if (lo or require_lo_nets) and len(lo) != n_cells:
        reasons.append(f"{len(lo)} low-domain input port(s) found, expected {n_cells}")
    for port, f in sorted(lo.items()):
        sinks = f["sinks"]
        pin, _, master = sinks[0].partition(":") if len(sinks) == 1 else ("", "", "")
        if len(sinks) != 1 or not pin.endswith(f"/{data_pin}") or master not in cells:
            reasons.append(f"low-domain port {port} drives {sinks}, not one shifter's {data_pin} ({list(cells)})")
    insts = facts.get("instances", {})
    if len(insts) != n_cells:
        reasons.append(f"{len(insts)} shifter(s) found, expected {n_cells}")
    for name, f in sorted(insts.items()):
        if f.get("master") not in cells:
            reasons.append(f"{name}: master {f.get('master')} is not one of {list(cells)}")
        if f["iterm_net"] != supply:
            reasons.append(f"{name}: {supply} pin on net {f['iterm_net']}")
        if f["pins"] == 0:
            reasons.append(f"{name}: master has no {supply} pin shapes")
        if f["covered"] < 1:
            reasons.append(f"{name}: no {supply} pin shape lies on a {supply} stripe")
        if f["row_orient"] != f["orient"]:
            reasons.append(f"{name}: orientation {f['orient']} in a row of orientation {f['row_orient']}")
    if need_mx and not any(f["orient"] == "MX" for f in insts.values()):
        reasons.append("no shifter in an MX row")
    if facts.get("psm_connected") is not True:
        reasons.append(f"PSM check_power_grid: {supply} not fully connected")
    return {"pass": not reasons, "instances": insts, "lo_nets": lo, "psm_connected": facts.get("psm_connected"),
            "reasons": reasons}


# ------------------------------------------------------------------ (e) corners and RC as the flow read them
def judge_corners(logs: dict, headers: dict[str, dict], spec: dict, view_libs: dict[str, str],
                  platform_dir: str = "$FLOW_HOME/platforms/ihp-sg13g2") -> dict:
    """The flow's logs (readback.read_flow_logs) against spec `corners`: every OpenROAD step read exactly the
    spec's Liberty files, in order, each into its corner; synthesis read the same files; each step sourced
    exactly the spec's RC file after its SDC (a derate file would show there too); the finish step extracted
    with the spec's OpenRCX rules and model index. The Liberty files the finish step read carry the spec's
    library names and nominal PVT, and a typ corner's voltage is spec supplies.VDD. Paths as the logs give
    them (readback.norm): `view_libs` maps each cell to the Liberty given to the flow for it. Explicitly, per
    cell of spec `cells`: every OpenROAD step read that cell's Liberty once, into the spec's corner, and
    synthesis read it."""
    from kuls.block.spec import Comparison, corner_files, rc_files  # noqa: PLC0415

    cmp = Comparison(spec["tolerance"]["rel"])
    want = [[c, f] for c, f in corner_files(spec, view_libs, Path(platform_dir))]
    synth = list(dict.fromkeys(f for _, f in want))
    rc = rc_files(spec["corners"][0], Path(platform_dir))
    # the block's own step hooks (spec flow.hooks) that ORFS sources right after the RC file (PRE_<STEP>_TCL)
    hooks = {f"$ROOT/block/{spec['block']}/{f}" for f in (spec.get("flow", {}).get("hooks") or {}).values()}
    orr, ys = logs.get("openroad", {}), logs.get("yosys", {})
    cmp.eq("flow read: finish step (6_report) logged", True, "6_report" in orr)
    cmp.eq("flow read: a synthesis log names its Liberty", True, bool(ys))
    for step, f in sorted(orr.items()):
        cmp.eq(f"flow read: {step} Liberty [corner, file]", want, f["liberty"])
        sourced = f["sourced_after_sdc"]
        sourced = None if sourced is None else [x for x in sourced if x not in hooks]
        cmp.eq(f"flow read: {step} sourced after its SDC (derate, RC)", [rc["estimate"]], sourced)
    for step, libs in sorted(ys.items()):
        cmp.eq(f"flow read: {step} Liberty", synth, libs)
    # each cell's own Liberty, in the corner(s) the spec reads it in, in every step
    for cell in spec["cells"]:
        lib = view_libs.get(cell)
        cmp.eq(f"flow read: {cell} Liberty given to the flow", True, lib is not None)
        corners = [c["name"] for c in spec["corners"] for x in c["liberty"] if x.get("cell") == cell]
        for step, f in sorted(orr.items()):
            cmp.eq(f"flow read: {step} read {cell}'s Liberty in corner(s)", corners,
                   [c for c, x in f["liberty"] if x == lib])
        for step, libs in sorted(ys.items()):
            cmp.eq(f"flow read: {step} read {cell}'s Liberty", True, lib in libs)
    fin = orr.get("6_report", {}).get("rcx", {})
    cmp.eq("flow read: finish extracted with OpenRCX (no fallback to estimates)", False, fin.get("fallback", True))
    cmp.eq("flow read: finish OpenRCX rules", rc["rules"], fin.get("rules"))
    cmp.eq("flow read: finish OpenRCX ext_model_index", rc["ext_model_index"], fin.get("ext_model_index"))
    # the files the finish step read, position by position against the spec's entries
    read = [f for _, f in orr.get("6_report", {}).get("liberty", [])]
    entries = [(c, lib) for c in spec["corners"] for lib in c["liberty"]]
    cmp.eq("flow read: finish Liberty count", len(entries), len(read))
    for i, (c, lib) in enumerate(entries):
        h = headers.get(read[i], {}) if i < len(read) else {}
        tag = f"liberty[{c['name']}][{i}]"
        cmp.eq(f"{tag}.library (name inside the file read)", lib["library"], h.get("library"))
        for k in ("nom_voltage", "nom_temperature", "nom_process"):
            cmp.num(f"{tag}.{k}", lib[k], h.get(k))
        if c["name"] == "typ":
            cmp.num(f"{tag}.nom_voltage = supplies.VDD (typ corner)", spec["supplies"]["VDD"], h.get("nom_voltage"))
    reasons = [f"{r['what']}: spec {r['spec']!r} flow {r['actual']!r}" for r in cmp.failures]
    return {"pass": not reasons, "checked": len(cmp.rows), "reasons": reasons, "rows": cmp.rows}


# ------------------------------------------------------------------ (f) timing of the routed design
_KINDS = (("slew", "max_transition_ns"), ("capacitance", "max_capacitance_pf"), ("fanout", "max_fanout"))
_METRIC_COUNT = {"slew": "slew_violations", "capacitance": "cap_violations", "fanout": "fanout_violations"}
SLACK_AGREE_NS = 1e-3   # our STA and the flow's finish metrics: same inputs, so equal to the metric's digits


def judge_timing(sta: dict, metrics: dict, spec: dict) -> dict:
    """OpenSTA on the routed design (readback.parse_sta) against the spec: worst setup and hold slack at least
    spec signoff minima; the largest slew, load capacitance and fanout of any pin (census) at most spec
    limits; no pin over the limit OpenSTA applied, and that limit at most the spec's; the libraries and
    corners OpenSTA holds are the spec's; the slacks and violation counts agree with the flow's own finish
    metrics (6_report.json). A figure that is missing (no path, no check, INF) fails."""
    reasons = list(sta.get("errors", []))
    so, lim = spec["signoff"], spec["limits"]
    for key, what, floor in (("setup_ws", "setup", so["setup_slack_min_ns"]),
                             ("hold_ws", "hold", so["hold_slack_min_ns"])):
        v = sta.get(key)
        if v is None:
            reasons.append(f"worst {what} slack: no figure (no constrained path, or INF)")
        elif v < floor:
            reasons.append(f"worst {what} slack {v:.4f} ns < {floor} ns")
        m = metrics.get(key)
        if m is None:
            reasons.append(f"flow metric {key}: missing")
        elif v is not None and abs(v - m) > SLACK_AGREE_NS:
            reasons.append(f"worst {what} slack {v:.4f} ns here, {m:.4f} ns in the flow's finish metrics")
    for kind, key in _KINDS:
        peak = (sta.get("peak") or {}).get(kind)
        if peak is None or peak.get("value") is None:
            reasons.append(f"max {kind}: no pin figures (census empty)")
        elif peak["value"] > lim[key]:
            reasons.append(f"max {kind}: {peak['value']} at {peak['pin']} > spec {key} {lim[key]}")
        n = (sta.get("violators") or {}).get(kind)
        if n is None or n != 0:
            reasons.append(f"max {kind}: {n} pin(s) over the limit OpenSTA applies")
        worst = (sta.get("worst") or {}).get(kind)
        if worst is None or worst.get("limit") is None:
            reasons.append(f"max {kind}: OpenSTA applies no limit")
        elif worst["limit"] > lim[key] * (1 + spec["tolerance"]["rel"]):
            reasons.append(f"max {kind}: OpenSTA's limit {worst['limit']} at {worst['pin']} is above spec {lim[key]}")
        m = metrics.get(_METRIC_COUNT[kind])
        if m is None or n is None or int(m) != n:
            reasons.append(f"max {kind}: {n} violator(s) here, flow metric {_METRIC_COUNT[kind]} = {m}")
    want_libs = [lib["library"] for c in spec["corners"] for lib in c["liberty"]]
    got_libs = [x["library"] for x in sta.get("libraries", [])]
    if got_libs != want_libs:
        reasons.append(f"OpenSTA libraries {got_libs}, spec {want_libs}")
    want_c = [c["name"] for c in spec["corners"]]
    if sta.get("corners") != want_c:
        reasons.append(f"OpenSTA corners {sta.get('corners')}, spec {want_c}")
    return {"pass": not reasons, "setup_ws": sta.get("setup_ws"), "hold_ws": sta.get("hold_ws"),
            "peak": sta.get("peak"), "worst": sta.get("worst"), "violators": sta.get("violators"),
            "reasons": reasons}


# ------------------------------------------------------------------ (g) which cell sits where
ORIENTS = ("R0", "MX")


def plan_coverage(placements: list[dict], cells: list[str]) -> list[str]:
    """Reasons a set of placements [{inst, cell, orient}] does not cover the cells: a cell of `cells` placed
    nowhere, a master not in `cells`, R0 or MX rows unused, a cell placed more than once but in one orientation
    only, an orientation other than R0/MX (the double-height rows are R0 or MX). Empty when covered."""
    reasons = []
    by_cell: dict[str, list[str]] = {}
    for p in placements:
        by_cell.setdefault(p["cell"], []).append(p["orient"])
        if p["orient"] not in ORIENTS:
            reasons.append(f"{p['inst']}: orientation {p['orient']} is not one of {list(ORIENTS)}")
    for c in cells:
        if c not in by_cell:
            reasons.append(f"{c}: placed nowhere")
    for c, os_ in sorted(by_cell.items()):
        if c not in cells:
            reasons.append(f"{c}: placed ({len(os_)}x) but not one of the block's cells {list(cells)}")
        if len(os_) > 1 and not set(ORIENTS) <= set(os_):
            reasons.append(f"{c}: placed {len(os_)} times, all in {sorted(set(os_))}: not in both R0 and MX rows")
    used = {p["orient"] for p in placements}
    for o in ORIENTS:
        if o not in used:
            reasons.append(f"no shifter in an {o} row")
    return reasons


def _pos(f: dict) -> tuple:
    return (round(f["x_um"], 3), round(f["y_um"], 3)) if f.get("x_um") is not None else (None, None)


def judge_placement(place: dict, spec: dict) -> dict:
    """The routed block's shifters as read back (place: {def: readback.parse_def_placement, odb:
    readback.parse_odb_placement, gds: readback.read_gds_placement}) against spec `shifters`: exactly the
    planned instances; each of its planned master and orientation, in a row of its site and of that
    orientation, FIXED/FIRM; in_lo[bit] reaches only that instance's A pin; the ODB and the merged GDS agree
    with the DEF (master, orientation, position); and the cells are covered (plan_coverage)."""
    reasons = []
    d = place.get("def") or {}
    comps = d.get("components") or {}
    odb = place.get("odb") or {}
    gds = place.get("gds") or []
    plan = {s["inst"]: s for s in spec["shifters"]}
    if not comps:
        reasons.append("DEF: no shifter instance read")
    if sorted(comps) != sorted(plan):
        reasons.append(f"DEF shifter instances {sorted(comps)}, spec {sorted(plan)}")
    for inst, s in sorted(plan.items()):
        f = comps.get(inst)
        if f is None:
            continue
        if f["master"] != s["cell"]:
            reasons.append(f"{inst}: master {f['master']}, spec {s['cell']}")
        if f["orient"] != s["orient"]:
            reasons.append(f"{inst}: orientation {f['orient']}, spec {s['orient']}")
        if f["row_orient"] != f["orient"]:
            reasons.append(f"{inst}: orientation {f['orient']} in a {spec['site']} row of orientation {f['row_orient']}")
        if f["status"] not in ("FIXED", "FIRM"):
            reasons.append(f"{inst}: placement status {f['status']} (the plan places it FIRM)")
        net = f"in_lo[{s['bit']}]"
        sinks = [c for c in (d.get("lo_nets") or {}).get(net, []) if c[0] != "PIN"]
        if sinks != [[inst, "A"]]:
            reasons.append(f"DEF net {net} reaches {sinks}, spec [[{inst!r}, 'A']] only")
    if sorted(odb) != sorted(comps):
        reasons.append(f"ODB shifter instances {sorted(odb)}, DEF {sorted(comps)}")
    for inst, f in sorted(comps.items()):
        o = odb.get(inst)
        if o is None:
            continue
        for k in ("master", "orient", "row_orient"):
            if o.get(k) != f.get(k):
                reasons.append(f"{inst}: ODB {k} {o.get(k)}, DEF {f.get(k)}")
        if _pos(o) != _pos(f):
            reasons.append(f"{inst}: ODB at {_pos(o)}, DEF at {_pos(f)}")
    want = sorted((f["master"], f["orient"], *_pos(f)) for f in comps.values())
    got = sorted((g["master"], g["orient"], *_pos(g)) for g in gds)
    if got != want:
        reasons.append(f"merged GDS shifters {got}, DEF {want}")
    reasons += plan_coverage([{"inst": i, "cell": f["master"], "orient": f["orient"]} for i, f in comps.items()],
                             spec["cells"])
    table = [{"inst": i, "master": f["master"], "orient": f["orient"], "row": f.get("row"),
              "row_orient": f["row_orient"], "x_um": f["x_um"], "y_um": f["y_um"], "status": f["status"]}
             for i, f in sorted(comps.items())]
    rc = judge_row_cells(place, spec)
    reasons += rc["reasons"]
    return {"pass": not reasons, "placement": table, "row_cells": rc["summary"], "reasons": reasons}


def judge_row_cells(place: dict, spec: dict, eps: float = 1e-6) -> dict:
    """The row cells as read back (place["row_cells"]: {def, odb, gds, width_um}; the shifters' rows and
    instances from place["def"]) against spec row_cells / taps / fills:
    - every row cell placed at least once (the block uses every cell of the library), the ODB and the merged GDS
      holding the same instances as the DEF (master, orientation, position);
    - each in a double-height row (site) of its orientation;
    - taps FIXED; in every double-height row, neighbouring taps' edges at most taps.gap_max_um apart and each row
      end at most half of it from a tap;
    - our fills only in double-height rows that hold a shifter.
    summary: per master its count and the rows holding it ({row: count})."""
    reasons: list[str] = []
    rc = place.get("row_cells")
    if not rc:
        return {"reasons": ["no row cells read back (placement.row_cells missing)"], "summary": {}}
    comps = (rc.get("def") or {}).get("components") or {}
    odb = rc.get("odb") or {}
    gds = rc.get("gds") or []
    widths = rc.get("width_um") or {}
    rows = {r["name"]: r for r in ((place.get("def") or {}).get("rows") or []) if r["site"] == spec["site"]}
    summary = {}
    for cell in spec["row_cells"]:
        mine = {i: f for i, f in comps.items() if f["master"] == cell}
        per_row: dict[str, int] = {}
        for f in mine.values():
            per_row[str(f.get("row"))] = per_row.get(str(f.get("row")), 0) + 1
        summary[cell] = {"count": len(mine), "rows": dict(sorted(per_row.items()))}
        if not mine:
            reasons.append(f"row cell {cell}: placed nowhere in the routed block")
    for i, f in sorted(comps.items()):
        if f["master"] not in spec["row_cells"]:
            reasons.append(f"{i}: master {f['master']} is not a row cell")
        if f.get("row") not in rows:
            reasons.append(f"{i} ({f['master']}): in no {spec['site']} row")
        elif f["orient"] != f["row_orient"]:
            reasons.append(f"{i} ({f['master']}): orientation {f['orient']} in a row of {f['row_orient']}")
    if sorted(odb) != sorted(comps):
        reasons.append(f"ODB row-cell instances ({len(odb)}) differ from the DEF's ({len(comps)})")
    for i, f in sorted(comps.items()):
        o = odb.get(i)
        if o is not None and (o["master"] != f["master"] or o["orient"] != f["orient"] or _pos(o) != _pos(f)
                              or o.get("row") != f.get("row")):
            reasons.append(f"{i}: ODB {o['master']} {o['orient']} {_pos(o)} {o.get('row')}, DEF {f['master']} "
                           f"{f['orient']} {_pos(f)} {f.get('row')}")
    want = sorted((f["master"], f["orient"], *_pos(f)) for f in comps.values())
    got = sorted((g["master"], g["orient"], *_pos(g)) for g in gds)
    if got != want:
        reasons.append(f"merged GDS row cells ({len(got)}) differ from the DEF's ({len(want)})")
    # taps: FIXED, and the pitch in every double-height row
    t = spec["taps"]
    gap, tw = float(t["gap_max_um"]), widths.get(t["master"])
    if tw is None:
        reasons.append(f"no width of {t['master']} read from its LEF")
    else:
        for name, r in sorted(rows.items()):
            xs = sorted(f["x_um"] for f in comps.values() if f["master"] == t["master"] and f.get("row") == name)
            if not xs:
                reasons.append(f"row {name}: no {t['master']}")
                continue
            x0, x1 = r["x_um"], r["x_um"] + r["n"] * r["step_um"]
            if xs[0] - x0 > gap / 2 + eps:
                reasons.append(f"row {name}: first tap {xs[0] - x0:.2f} um from the row start > {gap / 2:.2f}")
            if x1 - (xs[-1] + tw) > gap / 2 + eps:
                reasons.append(f"row {name}: last tap {x1 - xs[-1] - tw:.2f} um from the row end > {gap / 2:.2f}")
            for a, b in zip(xs, xs[1:]):
                if b - (a + tw) > gap + eps:
                    reasons.append(f"row {name}: taps {b - a - tw:.2f} um apart edge to edge > {gap:.2f}")
        for i, f in sorted(comps.items()):
            if f["master"] == t["master"] and f["status"] != "FIXED":
                reasons.append(f"{i}: tap placement status {f['status']}, not FIXED")
    # our fills: only in the shifters' double-height rows
    sh_rows = {f.get("row") for f in ((place.get("def") or {}).get("components") or {}).values()}
    for i, f in sorted(comps.items()):
        if f["master"] in spec["fills"]["ours"] and f.get("row") not in sh_rows:
            reasons.append(f"{i} ({f['master']}): in row {f.get('row')}, which holds no shifter")
    return {"reasons": reasons, "summary": summary}


# ------------------------------------------------------------------ (h) the record's sign-off figures
def judge_signoff(sig: dict, spec: dict, supply: str = "VDDL") -> dict:
    """The route / kit DRC / kit LVS / VDDL parts of the record (kuls.block.run step record) judged again from
    their figures: 0 detailed-route violations in report and metric; 0 kit DRC items; kit LVS matched, every
    circuit Match, and per cell of spec `cells` the extracted instances as lvs_expectation(spec) says (count,
    A nets, the supply net only, each X read by another instance), with the stripes-cut control failing; VDDL
    connected (PSM) with its control failing. A missing figure fails."""
    reasons = []
    r = sig.get("route") or {}
    for k in ("report_violations", "metric_drc_errors"):
        if r.get(k) != 0:
            reasons.append(f"route: {k} = {r.get(k)}")
    d = sig.get("drc") or {}
    if d.get("items") != 0 or d.get("by_rule") != {}:
        reasons.append(f"kit DRC: {d.get('items')} item(s) {d.get('by_rule')}")
    if d.get("exit_code") != 0:
        reasons.append(f"kit DRC: run_drc.py exit code {d.get('exit_code')}")
    lv = sig.get("lvs") or {}
    if lv.get("match") is not True:
        reasons.append("kit LVS: no match")
    circ = lv.get("circuits") or {}
    bad = {k: v for k, v in circ.items() if v not in ("Match", "Skipped")}
    if not circ or bad:
        reasons.append(f"kit LVS circuits not matching: {bad or 'none recorded'}")
    for cell in spec["cells"]:
        if circ.get(cell) != "Match":
            reasons.append(f"kit LVS: circuit {cell} {circ.get(cell)}")
    got = lv.get("shifters") or {}
    for cell, e in lvs_expectation(spec).items():
        f = got.get(cell) or {}
        if f.get("count") != e["count"]:
            reasons.append(f"kit LVS: {f.get('count')} extracted {cell}, expected {e['count']}")
        if f.get("A") != e["A"]:
            reasons.append(f"kit LVS: {cell} A pins on {f.get('A')}, expected {e['A']}")
        if f.get(supply) != ([supply] if e["count"] else []):
            reasons.append(f"kit LVS: {cell} {supply} pins on {f.get(supply)}")
        fan = f.get("X_fanout")
        if fan is None or len(fan) != e["count"] or any(x < 2 for x in fan):
            reasons.append(f"kit LVS: {cell} X fanout {fan}")
    if supply not in (lv.get("top_ports") or []):
        reasons.append(f"kit LVS: {supply} not a port of the extracted top")
    if lv.get("control_failed_as_expected") is not True:
        reasons.append("kit LVS: the control with the VDDL stripes cut did not fail")
    v = sig.get("vddl") or {}
    if v.get("psm_connected") is not True:
        reasons.append("VDDL: PSM does not find the net connected")
    if v.get("control_failed_as_expected") is not True:
        reasons.append("VDDL: the control with a displaced shifter did not fail")
    for part in ("route", "drc", "lvs", "vddl"):
        if (sig.get(part) or {}).get("pass") is not True:
            reasons.append(f"{part}: its step did not pass")
    return {"pass": not reasons, "reasons": reasons}
