"""LVS through Magic and Netgen with the kit's setup, beside the KLayout LVS (kuls.signoff.lvs).

    python -m kuls.signoff.lvs_magic --gds build/X/X.gds --spice cells/X/X.spice --top X [--name X] [--run-dir DIR]

1. the pin shapes of the GDS are checked as drawn (kuls.views.lef.pin_shape_faults): every one a rectangle;
2. Magic (batch, -dnull -noconsole, kit magicrc) extracts the top cell with lvs_magic.tcl in the run folder;
3. Netgen compares the extraction (circuit 1) with the cell's X-style SPICE from Hdl21 (circuit 2) under the kit's
   ihp-sg13g2_setup.tcl: MOSFETs merge in parallel (w adds, l must be equal), w and l within 1 %, ng is not
   compared, so a device drawn as any number of fingers matches the schematic's total width.

A cell without devices (a row cell: no element in its SPICE subckt) is one Netgen does not compare ("has no
elements and/or nodes. Not checked."): its verdict is read from Magic's own extraction instead (judge_ext(), the
.ext file): the ports are the schematic's, and the ties are what the cell's tap policy (kuls.layout.taps) says --
a cell that ties its bodies has its substrate node on the policy's supply and no node that is not a port (a well
whose tie lost its contacts is a node of its own); a tapless cell has its substrate and a well on no port.

Both pair pins by name, so the schematic's subckt line is also held against the interface order read from
Magic's extraction (kuls.signoff.ports: inputs, outputs, then VDD VDDL VSS): two ports exchanged there fail.

Netgen exits 0 whatever it finds, so the verdict is read from its report (judge()): "match" only when the text
after the last "Final result:" is "Circuits match uniquely." and the report has no property error, no port/pin
error and no mismatch; the JSON report's top cell must agree (no property, net or element errors, same pins).
Anything else with a final result is "mismatch"; no final result (a tool failed) is "error". A pin shape that is
not a rectangle makes the run fail too, whatever Netgen says.
Writes build/results/lvs_magic_<name>.json and exits 1 unless the netlists match.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path
from typing import Dict, List, Optional, Tuple

from kuls.layout.cdl import read_subckt
from kuls.signoff import ports as P
from kuls.signoff import write_result

REPO = Path(__file__).resolve().parents[2]
TCL = Path(__file__).with_name("lvs_magic.tcl")
UNIQUE = "Circuits match uniquely."
# any of these anywhere in the report spoils a match (Netgen still prints "Circuits match uniquely." on the
# line before "Property errors were found.")
SPOILERS = ("Property errors were found", "property errors", "port errors", "failed pin matching",
            "Subcell(s) failed", "do not match")


def kit() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"


def magicrc() -> Path:
    return kit() / "magic" / "ihp-sg13g2.magicrc"


def netgen_setup() -> Path:
    return kit() / "netgen" / "ihp-sg13g2_setup.tcl"


def mos_tolerance(setup: Optional[Path] = None) -> Dict[str, float]:
    """The relative w and l tolerance the kit setup gives the sg13_lv MOS devices ({"w": 0.01, "l": 0.01})."""
    text = Path(setup or netgen_setup()).read_text()
    i = text.find("lappend devices sg13_lv_nmos")
    m = re.search(r"tolerance((?:\s*\{\w+\s+[0-9.eE+-]+\})+)", text[i:]) if i >= 0 else None
    if not m:
        raise ValueError(f"{setup or netgen_setup()}: no MOS tolerance after sg13_lv_nmos")
    return {k: float(v) for k, v in re.findall(r"\{(\w+)\s+([0-9.eE+-]+)\}", m.group(1))}


def final_result(report: str) -> Optional[str]:
    """The text after the last 'Final result:' of a Netgen report (None if there is none)."""
    i = report.rfind("Final result:")
    return None if i < 0 else report[i + len("Final result:"):].strip()


def judge_json(data, top: str) -> List[str]:
    """Errors the JSON report holds for the top cell's comparison (empty if it agrees with a match)."""
    entries = [e for e in (data or []) if isinstance(e, dict) and e.get("name") == [top, top]]
    if not entries:
        return [f"no comparison of {top} in the JSON report"]
    e = entries[-1]
    errs = []
    for key in ("properties", "badnets", "badelements"):
        if e.get(key):
            errs.append(f"{key}: {json.dumps(e[key])[:400]}")
    pins = e.get("pins") or [[], []]
    if len(pins) != 2 or sorted(pins[0]) != sorted(pins[1]):
        errs.append(f"pins differ: layout {pins[0] if pins else []} vs schematic {pins[-1] if pins else []}")
    devs = e.get("devices") or [[], []]
    if len(devs) != 2 or sorted(map(tuple, devs[0])) != sorted(map(tuple, devs[1])):
        errs.append(f"device classes differ: {devs}")
    return errs


def judge(report: str, data=None, top: Optional[str] = None) -> Tuple[str, List[str]]:
    """(verdict, reasons): 'match', 'mismatch' or 'error' from a Netgen report text (+ its JSON, if given)."""
    fin = final_result(report)
    if fin is None:
        return "error", ["no 'Final result:' in the Netgen report"]
    reasons = []
    first = fin.splitlines()[0].strip() if fin else ""
    if first != UNIQUE:
        reasons.append(f"final result: {first!r}")
    low = report.lower()
    reasons += [f"report says {s!r}" for s in SPOILERS if s.lower() in low]
    if data is not None and top is not None:
        reasons += judge_json(data, top)
    return ("match" if not reasons else "mismatch"), sorted(set(reasons), key=reasons.index)


def subckt_names(spice: Path) -> List[str]:
    return re.findall(r"^\s*\.subckt\s+(\S+)", Path(spice).read_text(), re.I | re.M)


def ext_ports(ext: str) -> List[str]:
    """The ports of a Magic .ext text, in its order."""
    return re.findall(r'^port "([^"]+)"', ext, re.M)


def judge_ext(ext: str, ports: List[str], ties) -> List[str]:
    """Faults of Magic's extraction (.ext text) of a cell without devices against its schematic ports and its
    tap policy (kuls.layout.taps.Ties)."""
    got = ext_ports(ext)
    nodes = re.findall(r'^node "([^"]+)"\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)', ext, re.M)
    sub = re.findall(r'^substrate "([^"]+)"', ext, re.M)
    faults = []
    if sorted(set(got)) != sorted(set(ports)):
        faults.append(f"ports {sorted(set(got))} are not the schematic's {sorted(set(ports))}")
    others = [(n, t) for n, t in nodes if n not in ports]
    if ties.tapless:
        if any(s in ports for s in sub):
            faults.append(f"tapless cell: its substrate is on {sub[0]}")
        if not any(t == "nw" for _, t in others):
            faults.append("tapless cell: no well of its own (a well on a supply is a tie)")
        return faults
    if sub != [ties.substrate]:
        faults.append(f"substrate on {sub or 'nothing'}, not {ties.substrate}")
    for n, t in others:
        faults.append(f"node {n} ({t}) is on no port: a body or a piece no tie holds")
    return faults


def extract(gds: Path, top: str, run_dir: Path, timeout: int = 600, caps: bool = False) -> Dict:
    """Magic batch extraction of `top` into run_dir/<top>_magic.spice (with its capacitors when `caps`)."""
    out = run_dir / f"{top}_magic.spice"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit().parents[1]), OMP_NUM_THREADS="1",
               KULS_GDS=str(gds), KULS_TOP=top, KULS_SPICE=str(out), KULS_CAPS="1" if caps else "0")
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(TCL)]
    t0 = time.time()
    p = subprocess.run(cmd, cwd=run_dir, env=env, capture_output=True, text=True, timeout=timeout,
                       stdin=subprocess.DEVNULL)
    log = p.stdout + "\n--- stderr ---\n" + p.stderr
    (run_dir / "magic.out.txt").write_text(log)
    ok = "KULS-MAGIC-DONE" in p.stdout and out.exists() and top in subckt_names(out)
    return {"command": " ".join(cmd), "exit_code": p.returncode, "ok": ok, "spice": str(out),
            "seconds": round(time.time() - t0, 2),
            "errors": [l for l in log.splitlines() if "KULS-MAGIC-ERROR" in l or l.startswith("Error")]}


def compare(layout: Path, ref: Path, top: str, run_dir: Path, timeout: int = 600) -> Dict:
    """Netgen LVS: layout (circuit 1) against the schematic (circuit 2), kit setup, report + JSON."""
    report = run_dir / "netgen_comp.out"
    cmd = ["netgen", "-batch", "lvs", f"{layout} {top}", f"{ref} {top}", str(netgen_setup()), str(report), "-json"]
    t0 = time.time()
    p = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    (run_dir / "netgen.out.txt").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    text = report.read_text(errors="replace") if report.exists() else ""
    jpath = report.with_suffix(".json")
    data = json.loads(jpath.read_text()) if jpath.exists() else None
    verdict, reasons = judge(text, data, top)
    if data is None and verdict == "match":
        verdict, reasons = "error", ["Netgen wrote no JSON report"]
    return {"command": " ".join(cmd), "exit_code": p.returncode, "report": str(report), "json": str(jpath),
            "final_result": final_result(text), "verdict": verdict, "reasons": reasons,
            "seconds": round(time.time() - t0, 2)}


def run_lvs_magic(gds: Path, spice: Path, top: str, run_dir: Path) -> Dict:
    from kuls.views.lef import LefError, pin_shape_faults  # klayout: loaded only when a run is made

    gds, spice, run_dir = Path(gds).resolve(), Path(spice).resolve(), Path(run_dir).resolve()
    if top not in subckt_names(spice):
        raise ValueError(f"{spice}: no .subckt {top}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    t0 = time.time()
    try:
        pins, unread = pin_shape_faults(gds, top), None
    except LefError as e:        # e.g. no such cell: Magic will say so too
        pins, unread = [], str(e)
    mag = extract(gds, top, run_dir)
    ports, elements = read_subckt(spice.read_text(), top)
    if mag["ok"] and not elements:      # nothing for Netgen to compare: Magic's own extraction of the ties
        from kuls.layout.taps import policy

        ext = run_dir / f"{top}.ext"
        if ext.is_file():   # its ties, and the layout's pins (the extraction's ports) against the subckt line
            text = ext.read_text()
            faults = judge_ext(text, ports, policy(top)) + P.order_faults(ports, ext_ports(text))
        else:
            faults = [f"Magic wrote no {ext.name}"]
        ng = {"verdict": "mismatch" if faults else "match", "reasons": faults, "seconds": 0,
              "note": "no device: not compared by Netgen; ports and ties read from Magic's extraction"}
    elif mag["ok"]:
        ng = compare(Path(mag["spice"]), spice, top, run_dir)
        # Netgen pairs pins by name: the subckt line's order against the interface read from Magic's netlist
        order = P.file_faults(spice, top, Path(mag["spice"]))
        if order:
            ng["reasons"] = order + ng["reasons"]
            if ng["verdict"] == "match":
                ng["verdict"] = "mismatch"
    else:
        ng = {"verdict": "error", "reasons": ["Magic wrote no netlist of " + top] + mag["errors"], "seconds": 0}
    verdict = ng["verdict"]
    reasons = list(ng["reasons"])
    if unread:
        verdict, reasons = "error", [f"pin shapes unread: {unread}"] + reasons
    if pins:
        reasons = [f"pin shape: {p}" for p in pins] + reasons
        if verdict == "match":
            verdict = "mismatch"
    return {
        "gds": str(gds), "spice": str(spice), "top": top, "run_dir": str(run_dir),
        "pin_shape_faults": pins, "magic": mag, "netgen": ng,
        "netgen_verdict": ng["verdict"], "verdict": verdict, "reasons": reasons, "match": verdict == "match",
        "seconds": round(time.time() - t0, 2),
    }


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--spice", required=True, help="the cell's X-style SPICE (cells/<cell>/<cell>.spice)")
    ap.add_argument("--top", required=True)
    ap.add_argument("--name", default=None)
    ap.add_argument("--run-dir", default=None)
    ap.add_argument("--results-dir", default=None, help="where the json goes (default build/results)")
    a = ap.parse_args(argv)
    name = a.name or a.top
    run_dir = Path(a.run_dir) if a.run_dir else REPO / "build" / "lvs_magic" / name
    res = run_lvs_magic(Path(a.gds), Path(a.spice), a.top, run_dir)
    out = write_result("lvs_magic", name, res, Path(a.results_dir) if a.results_dir else None)
    print(f"LVS (Magic/Netgen) {name}: {res['verdict'].upper()} ({res['seconds']} s) -> {out}")
    for r in res["reasons"]:
        print("  ", r)
    return 0 if res["match"] else 1


if __name__ == "__main__":
    sys.exit(main())
