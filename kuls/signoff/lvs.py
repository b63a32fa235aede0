"""Kit LVS sign-off: the kit's run_lvs.py (--run_mode=deep) against an M-style CDL, judged from its report, and
the ties (kuls.signoff.ties: which net each well and the substrate are on, read with the kit's LVS deck files).

    python -m kuls.signoff.lvs --gds build/X/X.gds --cdl cells/X/X.cdl --top X [--name X] [--run-dir DIR]
                               [--no-ties]

run_lvs.py exits 0 even when the netlists differ, so the verdict is read from its log:
"Congratulations! Netlists match." -> match; "Netlists don't match" (or neither) -> mismatch.
A cell without devices (a row cell: its CDL subckt holds no element) cannot be compared by the kit's deck: both
its netlists are empty after the deck's alignment and it reports a mismatch, for the kit's own sg13g2_fill_1 too;
such a cell's verdict is the ties check alone (its ports, no short, each body on the supply its tap policy says).
The command line checks the ties of every cell (--no-ties: the kit's compare alone, for a cell with devices);
run_lvs() checks them where the kit cannot compare, or when asked.
The kit pairs pins by name, so the CDL's subckt line is held against the interface order read from the layout's
extraction (kuls.signoff.ports: inputs, outputs, then VDD VDDL VSS): two ports exchanged there are a mismatch.
Writes build/results/lvs_<name>.json and exits 1 unless the netlists match (and the ties and port order hold).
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
from typing import Dict, Optional

from kuls.layout.cdl import joined_lines
from kuls.signoff import ports, write_result

REPO = Path(__file__).resolve().parents[2]
MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"


def kit_tech() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def python_exe() -> str:
    return os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


DEVICE_MODEL = re.compile(r"\bsg13_(lv|hv)_(n|p)mos\b", re.I)


def check_cdl(cdl: Path, top: str) -> int:
    """The kit's LVS reads X-instance device lines (Hdl21's form) as empty circuits: insist that every device
    is an M line. Instances of subcircuits (a block's cells) may be X lines. Returns the number of M lines; none
    only for a CDL whose subckts hold no element line at all (cells without devices, like the kit's fills)."""
    lines = joined_lines(Path(cdl).read_text())     # a model name may sit on a '+' continuation
    subckts, n_m, n_top, cur = set(), 0, 0, None
    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].upper() == ".SUBCKT":
            subckts.add(t[1])
            cur = t[1]
        elif t[0].upper() == ".ENDS":
            cur = None
        elif t[0].startswith("."):
            continue
        elif t[0][0] in "xX" and DEVICE_MODEL.search(ln):
            raise ValueError(f"{cdl}: X-instance device line {t[0]!r}; the kit LVS needs M-style devices")
        else:
            n_m += t[0][0] in "mM"
            n_top += cur == top
    if top not in subckts:
        raise ValueError(f"{cdl}: no subckt {top}")
    if n_m == 0 and n_top:
        raise ValueError(f"{cdl}: no M device lines")
    return n_m


def judge(log_text: str) -> str:
    if MATCH in log_text:
        return "match"
    if MISMATCH in log_text:
        return "mismatch"
    return "error"


NO_DEVICES = ("not run: the CDL has no device; the kit's deck cannot compare a cell without devices (both of its "
              "netlists are empty after its alignment: the kit's sg13g2_fill_1 fails it too)")


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, timeout: int = 900, ties: Optional[bool] = None,
            cell: Optional[str] = None) -> Dict:
    """The kit's LVS of gds/top against cdl; the ties too when `ties`, or (None) when the cell has no device, in
    which case they are the whole verdict. `cell`: whose tap policy applies (default: top)."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    n_dev = check_cdl(cdl, top)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    if ties is None:
        ties = n_dev == 0
    tie = None
    if ties:
        from kuls.signoff import ties as T
        tie = T.check(gds, top, cdl, run_dir / "ties", cell=cell or top)
    if n_dev == 0:      # the layout's pins are the labels of its nets (no device: every pin a supply or input)
        order = ports.order_faults(ports.subckt(cdl.read_text(), top)[0],
                                   [p for lab in tie["labels"] for p in lab.split(",") if p])
        verdict = "match" if tie["ok"] and not order else "mismatch"
        return {"gds": str(gds), "cdl": str(cdl), "top": top, "run_dir": str(run_dir), "kit_lvs": NO_DEVICES,
                "verdict": verdict, "match": verdict == "match", "seconds": tie["seconds"], "ties": tie,
                "port_order": order}
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    cmd = [python_exe(), str(kit_tech() / "lvs" / "run_lvs.py"), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"]
    t0 = time.time()
    p = subprocess.run(cmd, cwd=run_dir, env=env, capture_output=True, text=True, timeout=timeout)
    out = p.stdout + "\n--- stderr ---\n" + p.stderr
    (run_dir / "run_lvs.stdout.txt").write_text(out)
    logs = sorted(run_dir.glob("*.log"))
    text = out + "".join(l.read_text(errors="replace") for l in logs)
    verdict = judge(text)
    if tie is not None and verdict == "match" and not tie["ok"]:
        verdict = "mismatch"
    # the kit pairs pins by name: the subckt line's order is held against the layout's extraction here
    extracted = sorted(run_dir.glob("*_extracted.cir"))
    order = ports.file_faults(cdl, top, extracted[0]) if len(extracted) == 1 else \
        [f"{len(extracted)} extracted netlists (*_extracted.cir) to read the layout's pins from, not one"]
    if order and verdict == "match":
        verdict = "mismatch"
    res = {
        "gds": str(gds), "cdl": str(cdl), "top": top, "run_dir": str(run_dir), "command": " ".join(cmd),
        "exit_code": p.returncode, "logs": [str(l) for l in logs], "verdict": verdict,
        "match": verdict == "match", "seconds": round(time.time() - t0, 1),
        "lvsdb": [str(x) for x in run_dir.glob("*.lvsdb")], "port_order": order,
    }
    if tie is not None:
        res["ties"] = tie
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--name", default=None)
    ap.add_argument("--run-dir", default=None)
    ap.add_argument("--results-dir", default=None, help="where the json goes (default build/results)")
    ap.add_argument("--no-ties", action="store_true", help="a cell with devices: the kit's compare alone")
    a = ap.parse_args(argv)
    name = a.name or a.top
    run_dir = Path(a.run_dir) if a.run_dir else REPO / "build" / "lvs" / name
    res = run_lvs(Path(a.gds), Path(a.cdl), a.top, run_dir, ties=None if a.no_ties else True)
    out = write_result("lvs", name, res, Path(a.results_dir) if a.results_dir else None)
    print(f"LVS {name}: {res['verdict'].upper()} ({res['seconds']} s) -> {out}")
    if "kit_lvs" in res:
        print(f"  kit LVS {res['kit_lvs']}")
    for f in res["port_order"]:
        print(f"  port order: {f}")
    if "ties" in res:
        for b in res["ties"]["bodies"]:
            print(f"  ties: {b['kind']} {b['box_nm']} on {b['net'] or '(no supply)'}")
        for f in res["ties"]["faults"]:
            print(f"  ties fault: {f}")
    return 0 if res["match"] else 1


if __name__ == "__main__":
    sys.exit(main())
