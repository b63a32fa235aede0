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


def shifter_supplies(extracted_text: str, top: str, cell: str, supply: str = "VDDL") -> dict:
    """Instances of `cell` in the extracted top circuit and the net on each one's `supply` pin."""
    sub = subckts(extracted_text)
    res = {"cell_extracted": cell in sub, "top_ports": sub.get(top, {}).get("ports", []), "instances": {}}
    if cell not in sub or top not in sub:
        return res
    ports = sub[cell]["ports"]
    if supply not in ports:
        return res
    k = ports.index(supply)
    for inst in sub[top]["insts"]:
        name, nodes = inst[0], inst[1:]
        if nodes and nodes[-1] == cell and len(nodes) - 1 == len(ports):
            res["instances"][name] = nodes[k]
    return res


def judge_lvs(log_text: str | None, extracted_text: str | None, top: str, cell: str, n_cells: int,
              supply: str = "VDDL") -> dict:
    """Kit LVS (run_lvs.py exits 0 on a mismatch, so the log is read) plus a proof that LVS saw the level
    shifters: the extracted top must hold `n_cells` instances of `cell` with `supply` on their supply pin
    and `supply` as a top-level port. An empty cell (no devices) is dropped by the extractor on both
    sides, so a plain 'match' would say nothing about the shifters."""
    reasons = []
    matched = False
    if log_text is None:
        reasons.append("no LVS log")
    else:
        matched = MATCH in log_text and MISMATCH not in log_text
        if not matched:
            reasons.append("LVS: netlists don't match" if MISMATCH in log_text else "LVS: no match verdict")
    sh = {"cell_extracted": False, "top_ports": [], "instances": {}}
    if extracted_text is None:
        reasons.append("no extracted netlist")
    else:
        sh = shifter_supplies(extracted_text, top, cell, supply)
        if not sh["cell_extracted"]:
            reasons.append(f"{cell} not in the extracted netlist (a cell without devices is invisible to LVS)")
        n = len(sh["instances"])
        if n != n_cells:
            reasons.append(f"{n} extracted instance(s) of {cell}, expected {n_cells}")
        bad = {i: net for i, net in sh["instances"].items() if net != supply}
        if bad:
            reasons.append(f"{supply} pin not on net {supply}: {bad}")
        if supply not in sh["top_ports"]:
            reasons.append(f"{supply} is not a port of the extracted {top}")
    return {"pass": not reasons, "match": matched, "shifters": sh["instances"],
            "top_ports": sh["top_ports"], "reasons": reasons}


# ------------------------------------------------------------------ (d) VDDL reaches every shifter
_INST = re.compile(r"^KULS inst (\S+) orient (\S+) row_orient (\S+) iterm_net (\S+)\s+pins (\d+) "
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
            insts[m.group(1)] = {"orient": m.group(2), "row_orient": m.group(3), "iterm_net": m.group(4),
                                 "pins": int(m.group(5)), "covered": int(m.group(6)), "status": m.group(7)}
        elif line.startswith("KULS psm_connected"):
            psm = line.split()[-1] == "1"
        elif line.startswith(("KULS psm_error", "KULS no_net")):
            errors.append(line[5:].strip())
    return {"instances": insts, "lo_nets": lonets, "psm_connected": psm, "errors": errors}


def judge_vddl(facts: dict, n_cells: int, supply: str = "VDDL", need_mx: bool = True,
               cell: str = "kuls_tscwls_x1", data_pin: str = "A", require_lo_nets: bool = False) -> dict:
    """Every shifter: supply pin logically on the supply net, at least one of its supply pin shapes lying
    inside a special-wire stripe of that net, sitting in a row of its own orientation; PSM finds the whole
    net connected; at least one shifter in an MX row. Every low-domain input port (if reported) drives
    exactly one sink, a shifter's data pin: no VDD-powered buffer sits on a VDDL-domain net."""
    reasons = list(facts.get("errors", []))
    lo = facts.get("lo_nets", {})
    if (lo or require_lo_nets) and len(lo) != n_cells:
        reasons.append(f"{len(lo)} low-domain input port(s) found, expected {n_cells}")
    for port, f in sorted(lo.items()):
        sinks = f["sinks"]
        if len(sinks) != 1 or not sinks[0].endswith(f"/{data_pin}:{cell}"):
            reasons.append(f"low-domain port {port} drives {sinks}, not one {cell}/{data_pin}")
    insts = facts.get("instances", {})
    if len(insts) != n_cells:
        reasons.append(f"{len(insts)} shifter(s) found, expected {n_cells}")
    for name, f in sorted(insts.items()):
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
def judge_corners(logs: dict, headers: dict[str, dict], spec: dict, view_lib: str,
                  platform_dir: str = "$FLOW_HOME/platforms/ihp-sg13g2") -> dict:
    """The flow's logs (readback.read_flow_logs) against spec `corners`: every OpenROAD step read exactly the
    spec's Liberty files, in order, each into its corner; synthesis read the same files; each step sourced
    exactly the spec's RC file after its SDC (a derate file would show there too); the finish step extracted
    with the spec's OpenRCX rules and model index. The Liberty files the finish step read carry the spec's
    library names and nominal PVT, and a typ corner's voltage is spec supplies.VDD. Paths as the logs give
    them (readback.norm): `view_lib` is the shifter Liberty given to the flow."""
    from kuls.block.spec import Comparison, corner_files, rc_files  # noqa: PLC0415

    cmp = Comparison(spec["tolerance"]["rel"])
    want = [[c, f] for c, f in corner_files(spec, view_lib, Path(platform_dir))]
    synth = list(dict.fromkeys(f for _, f in want))
    rc = rc_files(spec["corners"][0], Path(platform_dir))
    orr, ys = logs.get("openroad", {}), logs.get("yosys", {})
    cmp.eq("flow read: finish step (6_report) logged", True, "6_report" in orr)
    cmp.eq("flow read: a synthesis log names its Liberty", True, bool(ys))
    for step, f in sorted(orr.items()):
        cmp.eq(f"flow read: {step} Liberty [corner, file]", want, f["liberty"])
        cmp.eq(f"flow read: {step} sourced after its SDC (derate, RC)", [rc["estimate"]], f["sourced_after_sdc"])
    for step, libs in sorted(ys.items()):
        cmp.eq(f"flow read: {step} Liberty", synth, libs)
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
