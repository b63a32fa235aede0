"""Kit LVS sign-off: the kit's run_lvs.py (--run_mode=deep) against an M-style CDL, judged from its report.

    python -m kuls.signoff.lvs --gds build/X/X.gds --cdl cells/X/X.cdl --top X [--name X] [--run-dir DIR]

run_lvs.py exits 0 even when the netlists differ, so the verdict is read from its log:
"Congratulations! Netlists match." -> match; "Netlists don't match" (or neither) -> mismatch.
Writes build/results/lvs_<name>.json and exits 1 unless the netlists match.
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

from kuls.signoff import write_result

REPO = Path(__file__).resolve().parents[2]
MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"


def kit_tech() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def python_exe() -> str:
    return os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


DEVICE_MODEL = re.compile(r"\bsg13_(lv|hv)_(n|p)mos\b", re.I)


def check_cdl(cdl: Path, top: str) -> None:
    """The kit's LVS reads X-instance device lines (Hdl21's form) as empty circuits: insist that every device
    is an M line. Instances of subcircuits (a block's cells) may be X lines."""
    lines: list[str] = []
    for raw in Path(cdl).read_text().splitlines():  # join '+' continuations: a model name may sit on one
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subckts, n_m = set(), 0
    for ln in lines:
        t = ln.split()
        if not t:
            continue
        if t[0].upper() == ".SUBCKT":
            subckts.add(t[1])
        elif t[0][0] in "xX" and DEVICE_MODEL.search(ln):
            raise ValueError(f"{cdl}: X-instance device line {t[0]!r}; the kit LVS needs M-style devices")
        elif t[0][0] in "mM":
            n_m += 1
    if top not in subckts:
        raise ValueError(f"{cdl}: no subckt {top}")
    if n_m == 0:
        raise ValueError(f"{cdl}: no M device lines")


def judge(log_text: str) -> str:
    if MATCH in log_text:
        return "match"
    if MISMATCH in log_text:
        return "mismatch"
    return "error"


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, timeout: int = 900) -> Dict:
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    check_cdl(cdl, top)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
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
    return {
        "gds": str(gds), "cdl": str(cdl), "top": top, "run_dir": str(run_dir), "command": " ".join(cmd),
        "exit_code": p.returncode, "logs": [str(l) for l in logs], "verdict": verdict,
        "match": verdict == "match", "seconds": round(time.time() - t0, 1),
        "lvsdb": [str(x) for x in run_dir.glob("*.lvsdb")],
    }


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--name", default=None)
    ap.add_argument("--run-dir", default=None)
    ap.add_argument("--results-dir", default=None, help="where the json goes (default build/results)")
    a = ap.parse_args(argv)
    name = a.name or a.top
    run_dir = Path(a.run_dir) if a.run_dir else REPO / "build" / "lvs" / name
    res = run_lvs(Path(a.gds), Path(a.cdl), a.top, run_dir)
    out = write_result("lvs", name, res, Path(a.results_dir) if a.results_dir else None)
    print(f"LVS {name}: {res['verdict'].upper()} ({res['seconds']} s) -> {out}")
    return 0 if res["match"] else 1


if __name__ == "__main__":
    sys.exit(main())
